squarer_drive: haaxo_squarer driven from a sine on XI into 100 fF

.param vpp_in=0.4
.param freq=25e6
.param cycles=20
* The gate node's high-pass settles with a time constant near 0.45 us, so the window starts at 2 us.
.param settle=2u
.param window_start={settle}
.param window_end={settle + cycles/freq}
.options method=trap

* Supplies
vsupply vdd 0 {vdd}
vlogic logic 0 {vdd}

* Gate drive
vdrive drive 0 sin(0.55 {vpp_in/2} {freq})
rdrive drive xi 100
cgate xi 0 16p

* Enable through a kit buffer
xenable logic 0 0 logic logic en sky130_fd_sc_hd__buf_2

xsquarer xi en clk vdd 0 haaxo_squarer

* Clock pin and the logic's input buffer
cload clk 0 100f
xclock_buffer clk 0 0 logic logic clock_logic sky130_fd_sc_hd__buf_2

.tran {0.002/freq} {window_end} {window_start} {0.002/freq}

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xi) v(xsquarer.gate) i(vsupply)
run
wrdata clock.txt v(clk)

* Supply current over the window
* The time step is not uniform, so we integrate rather than take the mean of the samples.
let start = time[0]
let stop = time[length(time) - 1]
let charge = integ(i(vsupply))
let supply_ua = -1e6*(charge[length(time) - 1] - charge[0])/(stop - start)
echo "supply_ua = $&supply_ua"

* Gate swing and input bias
let xi_vpp = vecmax(v(xi)) - vecmin(v(xi))
echo "xi_vpp = $&xi_vpp"
meas tran bias_v avg v(xsquarer.gate) from=$&start to=$&stop
.endc

.end
