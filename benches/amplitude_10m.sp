Haaxo regulated amplitude, 10 MHz range, R1 = 150 ohm
.param freq=10e6 range=0 c0=2p target=150
* Coarse levels 1.18 apart, about 0.48 to 0.85 Vpp at the gate
.param drive1=0.32m drive2=0.38m drive3=0.45m drive4=0.53m drive5=0.62m
.param settle=6u hold=3u read=1.6u spacing=0.007 loop_spacing=0.02 c1=5f loop_step=0 loop_hold=40u
.include amplitude.spice
.end
