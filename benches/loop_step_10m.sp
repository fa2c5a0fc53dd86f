Haaxo amplitude loop after a reference step, 10 MHz range, R1 = 150 ohm
.param fs=10e6 c1=5f r1=150 c0=2p range=0 stepped=13u
.param kick=630 kick_start=8u
* T/15, or finer with --at step; the envelope is read over 150 us before the step
.param step=6.67n save_from=20u window=150u step_at=300u stop=600u
.include loop_step.spice
.end
