Haaxo whole oscillator, 25 MHz range, R1 = 60 ohm
.param fs=25e6 c1=5f r1=60 c0=3p range=1 ibias=10u rsource=10meg connect=1
.param kick=230 kick_start=8u
* Coarse step T/25. Data from before CLOCK_READY, 130 cycles at the fine step after it, the
* envelope read over the last window of the run.
.param coarse=1.6n tstart=40u tfine=5.2u tail=55 window=15u tstop=250u

.include system.spice
.end
