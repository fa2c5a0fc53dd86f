Haaxo amplitude loop after a reference step, 25 MHz range, R1 = 60 ohm
.param fs=25e6 c1=5f r1=60 c0=3p range=1
.param kick=2.6 kick_start=10u kick_end=20u
* T/40; the step comes 160 us after the kick, and the run holds two loop periods after it
.param step=1n save_from=100u step_at=180u stop=700u
.include loop_step.spice
.end
