Haaxo whole oscillator with a weak crystal, 25 MHz range
.param fs=25e6 c1=5f r1=60 c0=3p range=1 ibias=10u rsource=10meg connect=1
.param kick=1.3 kick_start=30u kick_end=40u
* Data from the start at the coarse step: no frequency is read here
.param coarse=0.8n tstart=0 tfine=0 tstop=600u
.include system.spice
.end
