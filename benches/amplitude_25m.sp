Haaxo regulated amplitude, 25 MHz range, R1 = 60 ohm
.param freq=25e6 range=1 c0=3p target=60
* The run starts cold under R1 at every corner, about 0.45 Vpp at tt, and climbs
.param drive_start=0.80m slope=1500 jump=0.7 step_least=0.03 step_most=0.06 spacing=0.008 fine_most=0.013 near=0.03
.param settle=7u settle_most=18u hold=5u hold_fine=8u hold_most=24u check=0.8u read=1.6u levels_most=14
.include amplitude.spice
.end
