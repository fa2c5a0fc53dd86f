Haaxo regulated amplitude, 25 MHz range, R1 = 60 ohm
.param freq=25e6 range=1 c0=3p target=60
* Coarse levels 1.12 apart, about 0.48 to 0.76 Vpp at the gate
.param drive1=0.85m drive2=0.95m drive3=1.06m drive4=1.19m drive5=1.33m
.param settle=6u hold=3u read=1.6u spacing=0.010 loop_spacing=0.02 c1=5f loop_step=0 loop_hold=30u
.include amplitude.spice
.end
