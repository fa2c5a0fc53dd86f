Haaxo negative resistance at the third overtone with boost on, 10 MHz range

.param fosc=10e6 c0=2p
.csparam fosc={fosc}

vdd vdd 0 {vdd}

* Enable and straps through kit buffers, boost on
xbuf_en vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_range 0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
xbuf_boost0 vdd 0 0 vdd vdd boost0 sky130_fd_sc_hd__buf_2
xbuf_boost1 vdd 0 0 vdd vdd boost1 sky130_fd_sc_hd__buf_2
xbuf_boost2 vdd 0 0 vdd vdd boost2 sky130_fd_sc_hd__buf_2
xbuf_boost3 vdd 0 0 vdd vdd boost3 sky130_fd_sc_hd__buf_2
xbuf_boost4 vdd 0 0 vdd vdd boost4 sky130_fd_sc_hd__buf_2
xbuf_boost5 vdd 0 0 vdd vdd boost5 sky130_fd_sc_hd__buf_2
xbuf_boost6 vdd 0 0 vdd vdd boost6 sky130_fd_sc_hd__buf_2
xbuf_boost7 vdd 0 0 vdd vdd boost7 sky130_fd_sc_hd__buf_2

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

* Fundamental, for comparison
ac lin 1 $&fosc $&fosc
let rneg_boost_ohm = -real(v(xo) - v(xi))
print rneg_boost_ohm

* Third overtone
let overtone = 3*$&fosc
ac lin 1 $&overtone $&overtone
let rneg_overtone_ohm = -real(v(xo) - v(xi))
print rneg_overtone_ohm
.endc

.end
