Haaxo whole oscillator with no crystal, C0 only, 25 MHz range
.param fs=25e6 c1=5f r1=60 c0=3p range=1 ibias=10u rsource=10meg connect=0 stepped=10u step_after=1 fine_multiple=16
.param kick=0 kick_start=2u
* Data from the start at the coarse step: no frequency is read here
.param step=0.8n coarse=0.8n tstart=0 tfine=1 tail=1e6 window=0 tstop=135u
* The reference holds: no step within the run
.include system.spice
.end
