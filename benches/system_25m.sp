Haaxo whole oscillator, 25 MHz range, R1 = 60 ohm
.param fs=25e6 c1=5f r1=60 c0=3p range=1 ibias=10u rsource=10meg connect=1
.param kick=1.3 kick_start=30u kick_end=40u
.param step=0.16n coarse=0.8n tstart=90u tfine=90u tstop=160u
.include system.spice
.end
