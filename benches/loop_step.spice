* Amplitude loop after a step of the reference current: the core regulates a kicked crystal with
* boost off, and IBIAS steps up once the envelope has settled.

xcore XI XO IBIAS EN RANGE BOOST BOOST BOOST BOOST BOOST BOOST BOOST BOOST BIAS_OK AMP_OK VDD 0
+ haaxo_core
xsquarer XI EN CLK VDD 0 haaxo_squarer
cclock CLK 0 100f

* Pins to the pads, outside the core
cwire_xi XI 0 50f
cwire_xo XO 0 50f

* Crystal, kicked near the regulated amplitude once the bias has settled
xcrystal XI XO KICK CONNECT crystal inductance={1/((6.283185307179586*fs)*(6.283185307179586*fs)*c1)}
+ capacitance={c1} loss={r1} shunt={c0}
.include crystal.spice
vconnect CONNECT 0 1

* Motional EMF pulse of half a period, as in the system benches: it sets the motional current
* whatever the integration step does to the resonance, and grows with absolute temperature as
* the regulated amplitude does.
vkick_pulse KICK_PULSE 0 pulse(0 1 {kick_start} {0.05/fs} {0.05/fs} {0.45/fs} 1)
bkick KICK 0 v={kick}*(temper+273.15)/300.15*v(KICK_PULSE)

* Supply and stepped reference
vsupply VDD 0 {vdd}
ireference VDD IBIAS pwl(0 10u {step_at} 10u {step_at+10n} {stepped})
rreference VDD IBIAS 10meg

* Control pins through kit cells; boost off, as in regulation
vrange RANGE_IN 0 {vdd*range}
xbuffer_en VDD 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
xbuffer_range RANGE_IN 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_1
xbuffer_boost 0 0 0 VDD VDD BOOST sky130_fd_sc_hd__buf_1

.options method=trap
.csparam fs={fs} step_at={step_at} window={window}
.tran {step} {stop} {save_from} {step}
.control
set num_threads=1
save v(xi)
run
let frequency_hz = $&fs
let step_at_s = $&step_at
let ripple_window_s = $&window
print frequency_hz step_at_s ripple_window_s
set filetype=binary
write loop_step.raw v(xi)
.endc
