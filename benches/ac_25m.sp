Haaxo negative resistance and load capacitance at the zero-amplitude bias, 25 MHz range

.param fosc=25e6 c0=3p
.csparam fosc={fosc} c0={c0}

vdd vdd 0 {vdd}

* Enable and straps through kit buffers, boost off
xbuf_en vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_range vdd 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
xbuf_boost0 0 0 0 vdd vdd boost0 sky130_fd_sc_hd__buf_2
xbuf_boost1 0 0 0 vdd vdd boost1 sky130_fd_sc_hd__buf_2
xbuf_boost2 0 0 0 vdd vdd boost2 sky130_fd_sc_hd__buf_2
xbuf_boost3 0 0 0 vdd vdd boost3 sky130_fd_sc_hd__buf_2
xbuf_boost4 0 0 0 vdd vdd boost4 sky130_fd_sc_hd__buf_2
xbuf_boost5 0 0 0 vdd vdd boost5 sky130_fd_sc_hd__buf_2
xbuf_boost6 0 0 0 vdd vdd boost6 sky130_fd_sc_hd__buf_2
xbuf_boost7 0 0 0 vdd vdd boost7 sky130_fd_sc_hd__buf_2

* Reference current, 10 uA with 10 Mohm in parallel
iref 0 ibias dc 10u
rref ibias 0 10meg

xcore xi xo ibias en range boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7 bias_ok amp_ok
+ vdd 0 haaxo_core
* The squarer stays a schematic outside the drawn core
.include ../spice/haaxo_squarer.spice
xsquarer xi en clk vdd 0 haaxo_squarer
cclk clk 0 100f

* Estimated pin wiring to the pads, outside the core
cwire_xi xi 0 50f
cwire_xo xo 0 50f

* Crystal shunt capacitance and test current
cshunt xi xo {c0}
itest xi xo dc 0 ac 1

.control
set num_threads=1
op
let pin_dc_v = v(xi)
let ibias_v = v(ibias)
print pin_dc_v ibias_v
ac lin 1 $&fosc $&fosc
let omega = 2*pi*$&fosc
let z = v(xo) - v(xi)
let rneg_ohm = -real(z)
let zload = 1/(1/z - j(omega*$&c0))
let cload_pf = -1e12/(omega*imag(zload))
print rneg_ohm cload_pf
.endc

.end
