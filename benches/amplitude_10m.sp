Haaxo regulated amplitude, 10 MHz range, R1 = 150 ohm
.param freq=10e6 range=0 c0=2p hold=15u
.param target=150
.param drive1=0.20m drive2=0.265m drive3=0.335m drive4=0.42m
.include amplitude.spice
.end
