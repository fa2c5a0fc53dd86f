* Driven bench: a sinusoidal current in place of the motional arm, stepped in amplitude in one
* transient, each level held until |Rneg| has settled. From a cold start under R1, the search
* jumps most of the way to R1 along the slope of |Rneg|, and once R1 is within a fine step the walk
* steps across it by at most fine_most. A step past R1 into a deep cut leaves the regulator cut back
* for tens of microseconds, so the jumps fall short of R1.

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

* Drive current into XI, out of XO. The control section sets each level while the run is paused
* just before a peak of the current, where a change of amplitude leaves no charge on the pins.
vcarrier carrier 0 sin(0 1 {freq})
venvelope envelope 0 dc 0
bdrive XO XI i=v(envelope)*v(carrier)

.options method=trap
.csparam freq={freq} r1_target={target} read={read} slope={slope} jump={jump} step_most={step_most}
.csparam step_least={step_least} near={near}
.csparam spacing={spacing} fine_most={fine_most} drive_start={drive_start} settle={settle}
.csparam settle_most={settle_most} hold={hold} hold_fine={hold_fine} hold_most={hold_most} check={check}
.csparam levels_most={levels_most}
.control
save v(xi) v(xo) v(carrier) v(envelope)
* Steps of T/25. Trapezoidal integration keeps a reactance within (w h)^2/12 of its value, 0.5%,
* which goes into the load reading. The in-phase part that gives |Rneg| is not damped by it.
let period = 1 / $&freq
let omega = 2 * pi * $&freq
let step = period / 25
let target_ohm = @rtarget[resistance]
let c0_pf = @c0[capacitance] * 1e12
let read_s = $&read
print target_ohm c0_pf read_s
set filetype=binary

* Level lengths in whole periods
let cycles_settle = floor($&settle / period + 0.5)
let cycles_hold = floor($&hold / period + 0.5)
let cycles_fine = floor($&hold_fine / period + 0.5)
let cycles_check = floor($&check / period + 0.5)
let longest = 0.25 * period + $&settle_most + ($&levels_most - 1) * $&hold_most + 2 * step

* A level is held until the means of its last two read windows differ by under the band, two
* fifths of the post's limit of 2% of R1 over one window.
let band = 0.4 * 0.02 * $&r1_target

* Drive off until the first peak of the carrier
let boundary = 0.25 * period
let pause = boundary - step
stop when time > $&pause
tran $&step $&longest 0 $&step

let drive = $&drive_start
let cycles = cycles_settle
let most = $&settle_most
let fine = 0
let fine_begin = 0
let levels = 0
let previous = 0
let previous_vpp = 0
let previous_drive = 0
let found = 0
let extra = 0
while levels lt $&levels_most
  let level_begin = boundary
  let level_index = length(time) - 1
  let level_drive = drive
  alter venvelope dc = $&drive
  let boundary = boundary + cycles * period
  let pause = boundary - step
  delete all
  stop when time > $&pause
  resume

  * Hold on while the last read window still differs from the one before it
  let holding = 1
  while holding gt 0
    let window_end = time[length(time) - 1]
    let window_start = window_end - $&read
    let window_before = window_start - $&read
    * Window means of the pin voltage times the carrier, with the voltage straight between time
    * points and the carrier's sine integrated exactly, as the post does. meas avg snaps a window
    * to the nearest time points and takes the product's trapezoid, and at T/25 that leaks the
    * much larger quadrature part into the mean by several ohm of |Rneg|.
    let points = length(time)
    let edge_left = time[0,points-2]
    let edge_right = time[1,points-1]
    let across = v(xi) - v(xo)
    let across_left = across[0,points-2]
    let across_slope = (across[1,points-1] - across_left) / (edge_right - edge_left)
    let piece_low = edge_left + (window_before - edge_left) * (edge_left lt window_before)
    let piece_high = edge_right + (window_start - edge_right) * (edge_right gt window_start)
    let primitive_low = (across_slope * sin(omega * piece_low) / omega - (across_left + across_slope * (piece_low - edge_left)) * cos(omega * piece_low)) / omega
    let primitive_high = (across_slope * sin(omega * piece_high) / omega - (across_left + across_slope * (piece_high - edge_left)) * cos(omega * piece_high)) / omega
    let inside = piece_high gt piece_low
    let product_before = mean((primitive_high - primitive_low) * inside) * length(inside) / (window_start - window_before)
    let piece_low = edge_left + (window_start - edge_left) * (edge_left lt window_start)
    let piece_high = edge_right + (window_end - edge_right) * (edge_right gt window_end)
    let primitive_low = (across_slope * sin(omega * piece_low) / omega - (across_left + across_slope * (piece_low - edge_left)) * cos(omega * piece_low)) / omega
    let primitive_high = (across_slope * sin(omega * piece_high) / omega - (across_left + across_slope * (piece_high - edge_left)) * cos(omega * piece_high)) / omega
    let inside = piece_high gt piece_low
    let product_mean = mean((primitive_high - primitive_low) * inside) * length(inside) / (window_end - window_start)
    let moved = 2 * (product_before - product_mean) / drive
    let holding = 0
    if abs(moved) gt band
      if boundary - level_begin lt most
        let holding = 1
        let boundary = boundary + cycles_check * period
        let pause = boundary - step
        delete all
        stop when time > $&pause
        resume
      end
    end
  end
  meas tran gate_high max v(xi) from=$&window_start to=$&window_end
  meas tran gate_low min v(xi) from=$&window_start to=$&window_end
  let rneg = -2 * product_mean / drive
  let vpp = gate_high - gate_low
  let levels = levels + 1
  let cycles = cycles_hold
  let most = $&hold_most

  * Distance to R1 in amplitude, along the slope between the last two levels once there are two
  * and it is plausible, else along the prior slope
  let along = $&slope
  let crossed = 0
  if levels gt 1
    if abs(vpp - previous_vpp) gt 0.2 * $&spacing
      let secant = (previous - rneg) / (vpp - previous_vpp)
      if secant gt 0.5 * $&slope
        if secant lt 2 * $&slope
          let along = secant
        end
      end
    end
    if (rneg - $&r1_target) * (previous - $&r1_target) le 0
      let crossed = 1
    end
  end
  let distance = (rneg - $&r1_target) / along

  if fine eq 0
    if abs(distance) le $&fine_most
      * R1 within a fine step: the walk starts with this level
      let fine = 1
      let fine_begin = level_index
      write coarse.raw v(xi) v(xo) v(carrier) v(envelope)
    end
  else
    let fine = fine + 1
    if extra gt 0
      break
    end
    if crossed gt 0
      let found = 1
      * A level this close to R1 may still lie on the other side of it in the post, which reads
      * whole cycles back from the level's end. One more level as far beyond it makes the bracket
      * hold.
      if abs(previous - $&r1_target) gt $&near * $&r1_target
        break
      end
      let extra = 1
      let cycles = cycles_fine
      let mirror = previous_drive * previous_drive / drive
      let drive = mirror
      let previous = rneg
      let previous_vpp = vpp
      continue
    end
  end

  if fine gt 0
    * A fine level is held longer before its first check, because at 5 us most fine levels are
    * still moving by more than the band.
    let cycles = cycles_fine

    * Fine step: just past R1, within [spacing, fine_most], so that an overshoot still brackets it
    let size = 1.2 * abs(distance) + 0.4 * $&spacing
    if size lt $&spacing
      let size = $&spacing
    end
    if size gt $&fine_most
      let size = $&fine_most
    end
  else
    * Jump: most of the way, so that the walk still climbs or falls towards R1. The least jump
    * carries the walk across the flat abs(Rneg) of a compressed amplifier at the hot corners, and
    * gives way near R1 so that the walk cannot jump to and fro across it.
    let size = $&jump * abs(distance)
    if size lt $&step_least
      if abs(distance) gt $&step_least
        let size = $&step_least
      end
    end
    if size gt $&step_most
      let size = $&step_most
    end
  end
  if distance gt 0
    let drive = drive * (1 + size / vpp)
  else
    let drive = drive * (1 - size / vpp)
  end
  let previous = rneg
  let previous_vpp = vpp
  let previous_drive = level_drive
end
if fine eq 0
  write coarse.raw v(xi) v(xo) v(carrier) v(envelope)
  echo "the search never came within a fine step of R1, so no fine walk"
  quit
end
if found eq 0
  echo "the fine walk did not bracket R1 in its levels"
end

* The fine levels alone, into a plot of their own
let last = length(time) - 1
set run = $curplot
set first_index = $&fine_begin
set last_index = $&last
setplot new
let time = {$run}.time[$first_index,$last_index]
let v(xi) = {$run}.v(xi)[$first_index,$last_index]
let v(xo) = {$run}.v(xo)[$first_index,$last_index]
let v(carrier) = {$run}.v(carrier)[$first_index,$last_index]
let v(envelope) = {$run}.v(envelope)[$first_index,$last_index]
setscale time
write fine.raw time v(xi) v(xo) v(carrier) v(envelope)
rusage all
.endc
