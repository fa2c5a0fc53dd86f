Haaxo driven level held 300 us, 25 MHz range
.param freq=25e6 range=1 c0=3p drive=1.1m stop=300u
.include settling.spice
.end
