* Whole oscillator with its logic: the crystal is kicked to just under the flag amplitude, then
* boost, flag, count, step-down, CLOCK_READY and regulation run on their own, and the reference
* steps once the loop has settled.

.include ../spice/haaxo_top.spice
xtop XI XO IBIAS EN RANGE CLK CLOCK_READY VDD 0 haaxo_top
.model haaxo_control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/haaxo_control.vvp"]
xcrystal XI XO KICK CONNECT crystal inductance={1/((6.283185307179586*fs)*(6.283185307179586*fs)*c1)} capacitance={c1} loss={r1} shunt={c0}
.include crystal.spice
cclock CLK 0 100f
cready CLOCK_READY 0 20f
cwire_xi XI 0 50f
cwire_xo XO 0 50f

* Supply, with the reference drawn from it so that the power counts it
vsupply VDD 0 {vdd}
ireference VDD IBIAS {ibias}
rreference VDD IBIAS {rsource}

* Reference step, step_after after CLOCK_READY, once the ripple window has been read. The loop's
* response to it gives the margin. A behavioural current source here fed the pin about 10 uA from
* the start, so a linear source carries the step instead.
bstep STEP 0 v=u(v(SINCE)-{step_after*1e6})
gstep VDD IBIAS STEP 0 {stepped-ibias}

* Enable edge and range strap through kit cells
ven_in EN_IN 0 pwl(0 0 1u 0 1.002u {vdd})
xbuffer_en EN_IN 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
vrange_in RANGE_IN 0 {vdd*range}
xbuffer_range RANGE_IN 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_1

* Motional EMF pulse of half a period once the bias has settled. It sets the motional current
* whatever the integration step does to the resonance, where a burst at fs misses a crystal that a
* coarse trapezoidal step has pulled by thousands of ppm. It grows with absolute temperature as the
* flag amplitude does, so that the crystal starts just under the flag at every corner.
vconnect CONNECT 0 {connect}
vkick_pulse KICK_PULSE 0 pulse(0 1 {kick_start} {0.05/fs} {0.05/fs} {0.45/fs} 1)
bkick KICK 0 v={kick}*(temper+273.15)/300.15*v(KICK_PULSE)

* Time since CLOCK_READY rose, at 1 V a microsecond. A deck can end its run on it.
csince SINCE 0 1u
rsince SINCE 0 1T
bsince 0 SINCE i=u(v(CLOCK_READY)-{vdd/2})
bdone DONE 0 v=u(v(SINCE)-{tail})

* Trapezoidal integration lowers the frequency by (w h)^2/12, 90 to 200 ppm at T/190 to T/128,
* which system.py works out from the steps and takes out. The frequency is read over the first
* tfine after CLOCK_READY, where two sines in quadrature at fine_multiple times the crystal's
* frequency, switched onto bare capacitors, hold the error control near T/(8 fine_multiple) with
* no step over T/100. The 10 MHz runs need 24 where 16 serves at 25 MHz. The rest of the run takes
* the coarse step. Voltage sources are used because a behavioural source's capacitor does not
* bind the step.
vfine_sine FINE_SINE 0 sin(0 1 {fine_multiple*fs})
vfine_cosine FINE_COSINE 0 sin(0 1 {fine_multiple*fs} 0 0 90)
bwindow WINDOW 0 v=u(v(SINCE)-1e-3)*u({tfine*1e6}-v(SINCE))
sfine_sine FINE_SINE FINE_SINE_LOAD WINDOW 0 window_switch
sfine_cosine FINE_COSINE FINE_COSINE_LOAD WINDOW 0 window_switch
cfine_sine FINE_SINE_LOAD 0 1p
cfine_cosine FINE_COSINE_LOAD 0 1p
.model window_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.options method=trap
.csparam fs={fs} c1={c1} c0={c0} window={window} step_after={step_after}
.tran {coarse} {tstop} {tstart} {coarse}
.control
* XSPICE lowers trtol to 1 for the whole circuit, which doubles the steps on every clock edge.
* ngspice's own default of 7 is restored.
set xtrtol=7
save v(clk) v(xi) v(xo) v(clock_ready) v(xtop.amp_ok) v(xtop.boost0) i(vsupply) v(since) v(done)
stop when v(done) > 0.5
run
rusage all
let crystal_hz = $&fs * (1 + $&c1 / (2 * ($&c0 + 8e-12)))
let ripple_window_s = $&window
let step_after_s = $&step_after
print crystal_hz ripple_window_s step_after_s
set filetype=binary
write system.raw v(clk) v(xi) v(xo) v(clock_ready) v(xtop.amp_ok) v(xtop.boost0) i(vsupply)
.endc
