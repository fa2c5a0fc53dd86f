Haaxo whole oscillator with a weak crystal, 25 MHz range
.param fs=25e6 c1=5f r1=60 c0=3p range=1 ibias=10u rsource=10meg connect=1 stepped=10u step_after=1 fine_multiple=16
.param kick=230 kick_start=8u
* Data from the start at the coarse step of T/25: no frequency is read here
.param coarse=1.6n tstart=0 tfine=0 tail=1e6 window=0 tstop=400u
* The reference holds: no step within the run
.include system.spice
.end
