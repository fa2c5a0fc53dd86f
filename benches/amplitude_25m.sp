Haaxo regulated amplitude, 25 MHz range, R1 = 60 ohm
.param freq=25e6 range=1 c0=3p hold=12u
.param target=60
.param drive1=0.50m drive2=0.66m drive3=0.84m drive4=1.05m
.include amplitude.spice
.end
