Haaxo noise at the regulated operating point, 25 MHz range, R1 = 60 ohm
.param fs=25e6 c1=5f r1=60 c0=3p range=1
.param kick=650 kick_start=12u
* T/25. The envelope is read over the last window, once the loop has settled.
.param step=1.6n window=10u stop=200u

xcore XI XO IBIAS EN RANGE BOOST BOOST BOOST BOOST BOOST BOOST BOOST BOOST BIAS_OK AMP_OK VDD 0
+ haaxo_core
* A 0 V source at the squarer's input, against which its own noise is referred
vsquarer XI SQUARER_IN dc 0 ac 0
xsquarer SQUARER_IN EN CLK VDD 0 haaxo_squarer
cclock CLK 0 100f

* Pins to the pads, outside the core
cwire_xi XI 0 50f
cwire_xo XO 0 50f

* Crystal, kicked near the regulated amplitude. The arm is open at the operating point, so the
* noise analyses see the pins with C0 alone across them.
xcrystal XI XO KICK CONNECT crystal inductance={1/((6.283185307179586*fs)*(6.283185307179586*fs)*c1)}
+ capacitance={c1} loss={r1} shunt={c0}
.include crystal.spice
vconnect CONNECT 0 pwl(0 0 1u 0 1.001u 1)

* Motional EMF pulse of half a period. A burst at fs would miss the resonance, which the coarse
* step pulls by thousands of ppm.
vkick KICK 0 pulse(0 {kick} {kick_start} {0.05/fs} {0.05/fs} {0.45/fs} 1)

* Test currents between the pins, for the noise and impedance runs, and from XO to ground, against
* which the amplifier's own current noise is read
itest XI XO dc 0 ac 1
idrain XO 0 dc 0 ac 0

* Supply and reference
vsupply VDD 0 {vdd}
ireference VDD IBIAS 10u
rreference VDD IBIAS 10meg

* Control pins through kit cells; boost off, as in regulation
vrange RANGE_IN 0 {vdd*range}
xbuffer_en VDD 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
xbuffer_range RANGE_IN 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_1
xbuffer_boost 0 0 0 VDD VDD BOOST sky130_fd_sc_hd__buf_1

* KLU breaks .noise, so the whole deck runs on the sparse solver.
.options method=trap sparse
.csparam fs={fs} r1={r1} c0={c0} step={step} window={window} stop={stop}
.control
set num_threads=1

* Regulated run
save v(xi) v(xo) v(xcore.pbias) v(xcrystal.arm2) v(xcrystal.arm3) i(vsupply)
tran $&step $&stop 0 $&step
let window_start = $&stop - $&window
let early_end = window_start
let early_start = early_end - $&window
meas tran gate_high max v(xi) from=$&window_start to=$&stop
meas tran gate_low min v(xi) from=$&window_start to=$&stop
meas tran early_high max v(xi) from=$&early_start to=$&early_end
meas tran early_low min v(xi) from=$&early_start to=$&early_end
meas tran pbias_run_v avg v(xcore.pbias) from=$&window_start to=$&stop
meas tran supply_run avg i(vsupply) from=$&window_start to=$&stop
let arm_v = v(xcrystal.arm2) - v(xcrystal.arm3)
meas tran arm_rms rms arm_v from=$&window_start to=$&stop
let vpp_run_v = gate_high - gate_low
let vpp_early_v = early_high - early_low
let supply_run_ua = -1e6 * supply_run
let drive_uw = 1e6 * arm_rms * arm_rms / $&r1
print vpp_run_v vpp_early_v pbias_run_v supply_run_ua drive_uw
set pbias_target = "$&pbias_run_v"

* Reference current that holds PBIAS where the regulated run holds it on average. The cut is
* taken from the reference at the PMOS diode, so this is the regulated mean bias with no swing.
save all
dc ireference 2u 10u 0.05u
meas dc ibias_run_a when v(xcore.pbias)=$pbias_target
let ibias_run_ua = 1e6 * ibias_run_a
print ibias_run_ua
alter ireference dc = $&ibias_run_a

* Operating point and pin impedance with C0
op
let supply_op_ua = -1e6 * i(vsupply)
print supply_op_ua
ac lin 1 $&fs $&fs
let impedance = v(xo) - v(xi)
let rneg_op_ohm = -real(impedance)
let reactance_op_ohm = imag(impedance)
print rneg_op_ohm reactance_op_ohm

* Frequency pushing: the pins' reactance again with 5 uA taken out of the amplifier at XO
alter idrain dc = 5u
ac lin 1 $&fs $&fs
let reactance_pushed_ohm = imag(v(xo) - v(xi))
let pushed_ua = 5
print reactance_pushed_ohm pushed_ua
alter idrain dc = 0

* A noise run leaves its densities in the current plot. A sweep adds a plot of totals after it,
* so its densities are one plot back.

* Noise current across the pins near the carrier
noise v(xi,xo) itest lin 1 $&fs $&fs
let pins_noise_pa = 1e12 * inoise_spectrum
let pins_open_nv = 1e9 * onoise_spectrum
print pins_noise_pa pins_open_nv

* The amplifier's current noise into XO, which pushes the frequency
noise v(xo) idrain dec 10 1k 100meg
setplot previous
let frequency_points = length(frequency)
let index = 0
while index lt frequency_points
  let point_hz = frequency[index]
  let point_pa = 1e12 * inoise_spectrum[index]
  echo drain_noise_at $&point_hz $&point_pa
  let index = index + 1
end

* Gate noise alone, and the squarer's input-referred noise with the gate's share in it
noise v(xi) itest lin 1 $&fs $&fs
let gate_noise_nv = 1e9 * onoise_spectrum
print gate_noise_nv
noise v(xsquarer.first) vsquarer lin 1 $&fs $&fs
let squarer_input_nv = 1e9 * inoise_spectrum
print squarer_input_nv
.endc
