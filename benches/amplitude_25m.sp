Haaxo regulated amplitude, 25 MHz range, R1 = 60 ohm
.param freq=25e6 range=1 c0=3p hold=12u
.param target=60
.param drive1=0.70m drive2=0.85m drive3=1.00m drive4=1.20m drive5=1.45m drive6=1.75m
.include amplitude.spice
.end
