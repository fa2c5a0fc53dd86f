Haaxo whole oscillator, 10 MHz range, R1 = 150 ohm
.param fs=10e6 c1=5f r1=150 c0=2p range=0 ibias=10u rsource=10meg connect=1
.param kick=230 kick_start=8u
* Coarse step T/25. Data from before CLOCK_READY, 130 cycles at the fine step after it, the
* envelope read over the last window of the run.
.param coarse=4n tstart=50u tfine=13u tail=75 window=20u tstop=400u

.include system.spice
.end
