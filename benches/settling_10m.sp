Haaxo driven level held 300 us, 10 MHz range
.param freq=10e6 range=0 c0=2p drive=0.41m stop=300u
.include settling.spice
.end
