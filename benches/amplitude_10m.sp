Haaxo regulated amplitude, 10 MHz range, R1 = 150 ohm
.param freq=10e6 range=0 c0=2p target=150
* The run starts cold under R1 at every corner, about 0.45 Vpp at tt, and climbs
.param drive_start=0.29m slope=4000 jump=0.7 step_least=0.03 step_most=0.06 spacing=0.008 fine_most=0.013 near=0.03
.param settle=7u settle_most=18u hold=5u hold_fine=8u hold_most=24u check=0.8u read=1.6u levels_most=14
.include amplitude.spice
.end
