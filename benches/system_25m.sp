Haaxo whole oscillator, 25 MHz range, R1 = 60 ohm
.param fs=25e6 c1=5f r1=60 c0=3p range=1 ibias=10u rsource=10meg connect=1
.param kick=1.3 kick_start=30u kick_end=40u
* Data from the end of the kick, 150 cycles at the fine step after CLOCK_READY
.param coarse=0.8n tstart=40u tfine=6u tstop=250u

* End of the run, 50 us after CLOCK_READY
.control
stop when v(since) > 50
.endc

.include system.spice
.end
