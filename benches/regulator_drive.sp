regulator_drive: haaxo_regulator alone, XI driven in amplitude steps and slow ramps

.param freq=25e6
.param rdrive=1k
.param cgate=16p
.param cregulator=0.35p
.param first=10u
.param hold=7u
.param edge=0.1u
.param ramp=20u
.param ramp_start={first + 7*hold + 5u}
.param slow_start={ramp_start + 2*ramp + 6u}
.param drive_gain={1/sqrt(1 + (6.283185307*freq*rdrive*(cgate + cregulator))**2)}
.csparam freq={freq}
.csparam supply={vdd}
.csparam first={first}
.csparam hold={hold}
.csparam ramp={ramp}
.csparam ramp_start={ramp_start}
.csparam slow_start={slow_start}

* Tight tolerance, kept from when the detector's bias node was 2 Mohm. At tt a reltol of 1e-4
* now reads the same figures within 0.1% for the same run time.
.options method=trap reltol=1e-5

* Supplies
vsupply vdd 0 {vdd}
vlogic logic 0 {vdd}

* Enable and bias_ok through kit buffers
xenable logic 0 0 logic logic en sky130_fd_sc_hd__buf_2
xbias_ok logic 0 0 logic logic bias_ok sky130_fd_sc_hd__buf_2

* Bench copy of the bias block's NMOS diode
ibias 0 nbias dc 10u
xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 as=1.74 ad=1.74 ps=15.48 pd=15.48

* Cut sink at the level of the bias block's PMOS diode
vcut cut 0 {vdd - 1.0}

* Amplitude steps (V peak to peak at XI)
vsteps steps 0 pwl(
+ 0 0 {first} 0
+ {first + edge} 0.30 {first + hold} 0.30
+ {first + hold + edge} 0.40 {first + 2*hold} 0.40
+ {first + 2*hold + edge} 0.50 {first + 3*hold} 0.50
+ {first + 3*hold + edge} 0.56 {first + 4*hold} 0.56
+ {first + 4*hold + edge} 0.62 {first + 5*hold} 0.62
+ {first + 5*hold + edge} 0.68 {first + 6*hold} 0.68
+ {first + 6*hold + edge} 0.80 {first + 7*hold} 0.80
+ {first + 7*hold + edge} 0 )

* Flag ramps, given at 27 C and scaled with absolute temperature like the
* flag thresholds, so that every corner is crossed. The last one repeats the ramp
* down at half the rate, so that the flag's own lag can be taken off its fall.
vramps ramps 0 pwl(
+ 0 0 {first + 7*hold} 0
+ {ramp_start} 0 {ramp_start + edge} 0.15
+ {ramp_start + ramp} 0.50 {ramp_start + ramp + 1u} 0.50
+ {ramp_start + 2*ramp + 1u} 0.10
+ {slow_start - 4u} 0.10 {slow_start - 4u + edge} 0.50 {slow_start} 0.50
+ {slow_start + 2*ramp} 0.10 )
bamplitude amplitude 0 v = v(steps) + v(ramps)*(temper + 273.15)/300.15

* Gate drive through 1 kohm into 16 pF, scaled so that XI sees the program
bdrive drive 0 v = 0.55 + 0.5*v(amplitude)/{drive_gain}*sin(6.283185307*{freq}*time)
rdrive drive xi {rdrive}
cgate xi 0 {cgate}

.include spice/haaxo_regulator.spice
xregulator xi nbias cut en bias_ok amp_ok vdd 0 haaxo_regulator

.control
save v(xi) v(amplitude) v(amp_ok) i(vcut) i(vsupply)
let timestep = 1/(50*freq)
let finish = slow_start + 2*ramp
tran $&timestep $&finish 0 $&timestep

* Step ends
let logic_half = 0.5*supply
let window = 1u
let levels = vector(8)
let cuts = vector(8)
let supplies = vector(8)
let k = 0
foreach level 000 300 400 500 560 620 680 800
  let stop = first + k*hold
  let start = stop - window
  meas tran cut_average avg i(vcut) from=$&start to=$&stop
  meas tran flag_average avg v(amp_ok) from=$&start to=$&stop
  meas tran supply_average avg i(vsupply) from=$&start to=$&stop
  let cut_ua_$level = 1e6*cut_average
  let amp_ok_$level = flag_average gt logic_half
  print cut_ua_$level amp_ok_$level
  let levels[k] = 1e-3*$level
  let cuts[k] = 1e6*cut_average
  let supplies[k] = -1e6*supply_average
  let k = k + 1
end

* Regulated point, where the cut reaches 4.6 uA, taken between the two steps
* that bracket it
let above = 1
while above lt 7
  if cuts[above] ge 4.6
    break
  end
  let above = above + 1
end
let below = above - 1
let share = (4.6 - cuts[below])/(cuts[above] - cuts[below])
let regulated_vpp = levels[below] + share*(levels[above] - levels[below])
let supply_ua = supplies[below] + share*(supplies[above] - supplies[below])
print regulated_vpp supply_ua

* Ripple at the step above regulation
let stop = first + above*hold
let ripple_start = stop - 4/freq
meas tran cut_max max i(vcut) from=$&ripple_start to=$&stop
meas tran cut_min min i(vcut) from=$&ripple_start to=$&stop
let ripple_pct = 100*(cut_max - cut_min)/(1e-6*cuts[above])
print ripple_pct

* Filter time constant on the step into the regulated point
let step_time = first + (above - 1)*hold
let target = 1e-6*(cuts[below] + 0.632*(cuts[above] - cuts[below]))
meas tran crossing when i(vcut)=$&target rise=1 from=$&step_time
let tau_us = 1e6*(crossing - step_time)
print tau_us

* Flag rise on the ramp up, read one filter delay before the edge
let rise_from = ramp_start
meas tran rise_time when v(amp_ok)=$&logic_half rise=1 from=$&rise_from
let rise_at = rise_time - 1e-6*tau_us
meas tran rise_vpp find v(amplitude) at=$&rise_at

* Flag fall, settled. The flag lags the gate by more than the cut does, so tau_us
* can't be taken off its fall. A lag L on a ramp at r reads A - r L, and the falls
* at r and r/2 give both A and L.
let fall_from = ramp_start + ramp + 1u
let fall_to = fall_from + ramp
meas tran fall_time when v(amp_ok)=$&logic_half fall=1 from=$&fall_from
meas tran slow_fall_time when v(amp_ok)=$&logic_half fall=1 from=$&slow_start
meas tran fast_fall_vpp find v(amplitude) at=$&fall_time
meas tran slow_fall_vpp find v(amplitude) at=$&slow_fall_time
meas tran ramp_top find v(amplitude) at=$&fall_from
meas tran ramp_bottom find v(amplitude) at=$&fall_to
let fall_vpp = 2*slow_fall_vpp - fast_fall_vpp
let fall_lag_us = 1e6*2*(slow_fall_vpp - fast_fall_vpp)/((ramp_top - ramp_bottom)/ramp)
print fall_vpp fall_lag_us

* Flag thresholds against the regulated amplitude
let flag_ratio = rise_vpp/regulated_vpp
let flag_fall_ratio = fall_vpp/regulated_vpp
print flag_ratio flag_fall_ratio
.endc

.end
