Haaxo whole oscillator, 25 MHz range, R1 = 60 ohm
.param fs=25e6 c1=5f r1=60 c0=3p range=1 ibias=10u rsource=10meg connect=1 stepped=13u
.param kick=230 kick_start=8u
* Coarse step T/15; the frequency takes 130 cycles at the fine step after CLOCK_READY. The
* envelope settles from the handover for 60 us, the ripple is read over the next 100 us, more
* than a period of the loop's crossover at tt and ss_n40C_1v62, and the reference steps at its
* end.
.param coarse=2.67n tstart=40u tfine=5.2u window=100u step_after=160u tail=220 tstop=600u fine_multiple=16

.include system.spice
.end
