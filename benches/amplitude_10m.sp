Haaxo regulated amplitude, 10 MHz range, R1 = 150 ohm
.param freq=10e6 range=0 c0=2p target=150
* Coarse levels 1.12 apart, about 0.48 to 0.76 Vpp at the gate
.param drive1=0.32m drive2=0.36m drive3=0.40m drive4=0.45m drive5=0.50m
.param settle=6u hold=3u read=1.6u spacing=0.010 loop_spacing=0.02 c1=5f loop_step=0 loop_hold=40u
.include amplitude.spice
.end
