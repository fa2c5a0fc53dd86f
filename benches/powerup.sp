Haaxo power-up: supply ramp with EN tied to VDD, then EN low and high again
.param fs=25e6 c1=5f r1=60 c0=3p ramp=10u disable=50u enable=60u stop=100u
* The crystal starts to oscillate at the enable edge, and from then on the steps follow its period,
* so each window is held to 40 us, under the 100 us limit, against settling of 11 to 14 us at the
* four corners. A bias slower than 40 us fails as unsettled.

.include ../spice/haaxo_top.spice
xtop XI XO IBIAS EN RANGE CLK CLOCK_READY VDD 0 haaxo_top
.model haaxo_control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/haaxo_control.vvp"]
xcrystal XI XO 0 VDD crystal inductance={1/((6.283185307179586*fs)*(6.283185307179586*fs)*c1)} capacitance={c1} loss={r1} shunt={c0}
.include crystal.spice
cclock CLK 0 100f
cready CLOCK_READY 0 20f
cwire_xi XI 0 50f
cwire_xo XO 0 50f

* Supply ramp, and EN on the same waveform until the disable
vsupply VDD 0 pwl(0 0 {ramp} {vdd})
ireference VDD IBIAS 10u
rreference VDD IBIAS 10meg
ven EN 0 pwl(0 0 {ramp} {vdd} {disable} {vdd} {disable+2n} 0 {enable} 0 {enable+2n} {vdd})
xbuffer_range VDD 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_1

.options method=trap
.csparam disable={disable} enable={enable} stop={stop} fs={fs}
.tran 5n {stop} 0 5n
.control
save v(xi) v(xtop.xsquarer.gate) v(clock_ready)
run
let disable_s = $&disable
let enable_s = $&enable
let stop_s = $&stop
let period_s = 1/$&fs
print disable_s
print enable_s
print stop_s
print period_s
set filetype=binary
write powerup.raw v(xi) v(xtop.xsquarer.gate) v(clock_ready)
.endc
.end
