Haaxo whole oscillator, 10 MHz range, R1 = 150 ohm
.param fs=10e6 c1=5f r1=150 c0=2p range=0 ibias=10u rsource=10meg connect=1 stepped=13u
.param kick=230 kick_start=8u
* Coarse step T/15; the frequency takes 130 cycles at the fine step after CLOCK_READY. The
* envelope settles from the handover for 60 us, the ripple is read over the next 200 us, more
* than a period of the loop's crossover at tt and ss_n40C_1v62, and the reference steps at its
* end.
.param coarse=6.67n tstart=50u tfine=13u window=200u step_after=260u tail=390 tstop=1.1m fine_multiple=24

.include system.spice
.end
