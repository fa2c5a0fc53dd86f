Haaxo whole oscillator, 10 MHz range, R1 = 150 ohm
.param fs=10e6 c1=5f r1=150 c0=2p range=0 ibias=10u rsource=10meg connect=1
.param kick=1.6 kick_start=30u kick_end=50u
* Data from the end of the kick, 150 cycles at the fine step after CLOCK_READY
.param coarse=2n tstart=50u tfine=15u tstop=400u

* End of the run, 75 us after CLOCK_READY
.control
stop when v(since) > 75
.endc

.include system.spice
.end
