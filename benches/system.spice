* Whole oscillator with its logic: the crystal is kicked to just under the flag amplitude, then
* boost, flag, count, step-down, CLOCK_READY and regulation run on their own.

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

* Enable edge and range strap through kit cells
ven_in EN_IN 0 pwl(0 0 1u 0 1.002u {vdd})
xbuffer_en EN_IN 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
vrange_in RANGE_IN 0 {vdd*range}
xbuffer_range RANGE_IN 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_1

* Motional EMF at resonance between kick_start and kick_end, after the bias has settled. It
* grows with absolute temperature as the flag amplitude does, so that the crystal starts just
* under the flag at every corner.
vconnect CONNECT 0 {connect}
bkick KICK 0 v={kick}*(temper+273.15)/300.15*sin(2*pi*{fs}*time)*u(time-{kick_start})*u({kick_end}-time)

* Trapezoidal integration lowers the frequency by (w h)^2/12, so the steps must be T/250 or less
* once data is kept. A sine at 44 times the crystal's frequency into a bare capacitor holds the
* error control there; before tfine the run takes the coarse step. system.py checks the steps.
vfine FINE 0 sin(0 1 {44*fs} {tfine})
cfine FINE 0 1p

.options method=trap
.csparam fs={fs} c1={c1} c0={c0}
.tran {coarse} {tstop} {tstart} {coarse}
.control
save v(clk) v(xi) v(xo) v(clock_ready) v(xtop.amp_ok) v(xtop.boost0) i(vsupply)
run
let crystal_hz = $&fs * (1 + $&c1 / (2 * ($&c0 + 8e-12)))
print crystal_hz
set filetype=binary
write system.raw v(clk) v(xi) v(xo) v(clock_ready) v(xtop.amp_ok) v(xtop.boost0) i(vsupply)
.endc
