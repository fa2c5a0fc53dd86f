Haaxo whole oscillator, 10 MHz range, R1 = 150 ohm
.param fs=10e6 c1=5f r1=150 c0=2p range=0 ibias=10u rsource=10meg connect=1
.param kick=1.6 kick_start=30u kick_end=50u
.param step=0.4n coarse=2n tstart=185u tfine=185u tstop=280u
.include system.spice
.end
