Haaxo regulated amplitude, 10 MHz range, R1 = 150 ohm
.param freq=10e6 range=0 c0=2p hold=15u
.param target=150
.param drive1=0.28m drive2=0.34m drive3=0.41m drive4=0.49m drive5=0.59m drive6=0.71m
.include amplitude.spice
.end
