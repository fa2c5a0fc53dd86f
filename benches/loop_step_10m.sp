Haaxo amplitude loop after a reference step, 10 MHz range, R1 = 150 ohm
.param fs=10e6 c1=5f r1=150 c0=2p range=0
.param kick=3.2 kick_start=10u kick_end=30u
* T/40; the step comes 400 us after the kick, and the run holds two loop periods after it
.param step=2.5n save_from=250u step_at=430u stop=1.8m
.include loop_step.spice
.end
