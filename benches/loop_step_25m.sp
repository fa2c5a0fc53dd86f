Haaxo amplitude loop after a reference step, 25 MHz range, R1 = 60 ohm
.param fs=25e6 c1=5f r1=60 c0=3p range=1 stepped=13u
.param kick=630 kick_start=8u
* T/15, or finer with --at step; the envelope is read over 100 us before the step
.param step=2.67n save_from=20u window=100u step_at=170u stop=320u
.include loop_step.spice
.end
