* Driven bench: a sinusoidal current in place of the motional arm, stepped in amplitude. A first
* run steps the drive coarsely over the range where the regulator takes over, and a second run
* steps it finely across the point where |Rneg| equals R1. With loop_step set the second run goes
* on down a staircase of long levels for the amplitude loop.

xcore XI XO IBIAS EN RANGE BOOST BOOST BOOST BOOST BOOST BOOST BOOST BOOST BIAS_OK AMP_OK VDD 0
+ haaxo_core
xsquarer XI EN CLK VDD 0 haaxo_squarer
cclock CLK 0 100f
cwire_xi XI 0 50f
cwire_xo XO 0 50f
c0 XI XO {c0}

* R1 of the crystal, held here for the figures
rtarget target 0 {target}

* Supply and reference
vsupply VDD 0 {vdd}
ireference VDD IBIAS 10u
rreference VDD IBIAS 10meg

* Control pins through kit cells; boost off, as in regulation
vrange RANGE_IN 0 {vdd*range}
xbuffer_en VDD 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
xbuffer_range RANGE_IN 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_1
xbuffer_boost 0 0 0 VDD VDD BOOST sky130_fd_sc_hd__buf_1

* Level ends. The first level is held for settle, the next four for hold and the last five, which
* only a run with loop_step set reaches, for loop_hold. All three are whole periods. A level is
* read over its last read, once the regulator's filter has settled; the bias node takes tens of
* microseconds more, so the short levels read |Rneg| higher than it settles, and only the loop
* levels follow it.
.param end0={0.25/freq} end1={end0+settle} end2={end1+hold} end3={end2+hold} end4={end3+hold}
.param end5={end4+hold} end6={end5+loop_hold} end7={end6+loop_hold} end8={end7+loop_hold}
.param end9={end8+loop_hold} end10={end9+loop_hold}
.param level1=0 level2=0 level3=0 level4=0 level5=0 level6=0 level7=0 level8=0 level9=0 level10=0

* Drive current into XI, out of XO. Each level starts on a peak of the current, where a change
* of amplitude leaves no charge on the pins.
vcarrier carrier 0 sin(0 1 {freq})
venvelope envelope 0 pwl(0 0 {end0-0.5n} 0 {end0+0.5n} {level1} {end1-0.5n} {level1}
+ {end1+0.5n} {level2} {end2-0.5n} {level2} {end2+0.5n} {level3} {end3-0.5n} {level3}
+ {end3+0.5n} {level4} {end4-0.5n} {level4} {end4+0.5n} {level5} {end5-0.5n} {level5}
+ {end5+0.5n} {level6} {end6-0.5n} {level6} {end6+0.5n} {level7} {end7-0.5n} {level7}
+ {end7+0.5n} {level8} {end8-0.5n} {level8} {end8+0.5n} {level9} {end9-0.5n} {level9}
+ {end9+0.5n} {level10} {end10} {level10})
bdrive XO XI i=v(envelope)*v(carrier)

* Pin voltage times the carrier: twice its mean over whole cycles is the in-phase amplitude
bproduct product 0 v=(v(xi)-v(xo))*v(carrier)

.options method=trap
.csparam freq={freq} r1_target={target} spacing={spacing} loop_spacing={loop_spacing} read={read}
.csparam loop_step={loop_step} c1={c1}
.csparam end1={end1} end2={end2} end3={end3} end4={end4} end5={end5} end10={end10}
.csparam drive1={drive1} drive2={drive2} drive3={drive3} drive4={drive4} drive5={drive5}
.control
save v(xi) v(xo) v(carrier) v(envelope) v(product)
* Steps of T/25. Trapezoidal integration keeps a reactance within (w h)^2/12 of its value, 0.5%,
* which goes into the load reading. The in-phase part that gives |Rneg| is not damped by it.
let step = 1 / (25 * $&freq)
let ends = vector(5)
let ends[0] = $&end1
let ends[1] = $&end2
let ends[2] = $&end3
let ends[3] = $&end4
let ends[4] = $&end5
let drives = vector(5)
let drives[0] = $&drive1
let drives[1] = $&drive2
let drives[2] = $&drive3
let drives[3] = $&drive4
let drives[4] = $&drive5
let stop = $&end5 + step
let target_ohm = @rtarget[resistance]
let c0_pf = @c0[capacitance] * 1e12
let c1_ff = $&c1 * 1e15
let read_s = $&read
let loop_step = $&loop_step
print target_ohm c0_pf c1_ff read_s loop_step
set filetype=binary

* Coarse run
alterparam level1 = $&drive1
alterparam level2 = $&drive2
alterparam level3 = $&drive3
alterparam level4 = $&drive4
alterparam level5 = $&drive5
reset
tran $&step $&stop 0 $&step
write coarse.raw v(xi) v(xo) v(carrier) v(envelope)

* |Rneg| and gate amplitude at the end of each level
let rneg = vector(5)
let vpp = vector(5)
let k = 0
while k lt 5
  let window_end = ends[k]
  let window_start = window_end - $&read
  meas tran product_mean avg v(product) from=$&window_start to=$&window_end
  meas tran gate_high max v(xi) from=$&window_start to=$&window_end
  meas tran gate_low min v(xi) from=$&window_start to=$&window_end
  let rneg[k] = -2 * product_mean / drives[k]
  let vpp[k] = gate_high - gate_low
  let k = k + 1
end

* Two coarse levels around R1, and the drive at R1 between them
let below = -1
let k = 0
while k lt 4
  if rneg[k] gt $&r1_target
    if rneg[k + 1] le $&r1_target
      let below = k
      break
    end
  end
  let k = k + 1
end
if below lt 0
  echo "no two coarse levels bracket R1, so no fine run"
  quit
end
let share = (rneg[below] - $&r1_target) / (rneg[below] - rneg[below + 1])
let vpp_guess = vpp[below] + share * (vpp[below + 1] - vpp[below])
let drive_guess = drives[below] + share * (drives[below + 1] - drives[below])

* Fine run: five levels spacing apart in amplitude, centred on the guess, then the loop staircase
* down from the guess in steps of loop_spacing. The drive is taken as proportional to the amplitude.
let fraction = $&spacing / vpp_guess
let loop_fraction = $&loop_spacing / vpp_guess
let fine = vector(10)
let k = 0
while k lt 5
  let fine[k] = drive_guess * (1 + (k - 2) * fraction)
  let fine[k + 5] = drive_guess * (1 - k * loop_fraction)
  let k = k + 1
end
let k = 0
foreach name level1 level2 level3 level4 level5 level6 level7 level8 level9 level10
  let level = fine[k]
  alterparam $name = $&level
  let k = k + 1
end
reset
if $&loop_step gt 0
  let stop = $&end10
end
tran $&step $&stop 0 $&step
write fine.raw v(xi) v(xo) v(carrier) v(envelope)
.endc
