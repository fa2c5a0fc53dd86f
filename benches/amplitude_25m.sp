Haaxo regulated amplitude, 25 MHz range, R1 = 60 ohm
.param freq=25e6 range=1 c0=3p target=60
* Coarse levels 1.18 apart, about 0.48 to 0.85 Vpp at the gate
.param drive1=0.85m drive2=1.00m drive3=1.18m drive4=1.40m drive5=1.65m
.param settle=6u hold=3u read=1.6u spacing=0.007 loop_spacing=0.02 c1=5f loop_step=0 loop_hold=30u
.include amplitude.spice
.end
