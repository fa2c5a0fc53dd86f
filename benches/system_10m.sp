Haaxo whole oscillator, 10 MHz range, R1 = 150 ohm
.param fs=10e6 c1=5f r1=150 c0=2p range=0 ibias=10u rsource=10meg connect=1
.param kick=0.9 kick_start=2u kick_end=22u
.param step=0.4n coarse=2n tstart=160u tfine=160u tstop=265u
.include system.spice
.end
