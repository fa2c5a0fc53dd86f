* One driven level held long, with the regulator's and the bias's inner nodes saved, to find what
* a driven reading waits for.

xcore XI XO IBIAS EN RANGE BOOST BOOST BOOST BOOST BOOST BOOST BOOST BOOST BIAS_OK AMP_OK VDD 0
+ haaxo_core
xsquarer XI EN CLK VDD 0 haaxo_squarer
cclock CLK 0 100f
cwire_xi XI 0 50f
cwire_xo XO 0 50f
c0 XI XO {c0}

* Supply and reference
vsupply VDD 0 {vdd}
ireference VDD IBIAS 10u
rreference VDD IBIAS 10meg

* Control pins through kit cells; boost off
vrange RANGE_IN 0 {vdd*range}
xbuffer_en VDD 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1
xbuffer_range RANGE_IN 0 0 VDD VDD RANGE sky130_fd_sc_hd__buf_1
xbuffer_boost 0 0 0 VDD VDD BOOST sky130_fd_sc_hd__buf_1

* Drive from a peak of the carrier on
vcarrier carrier 0 sin(0 1 {freq})
venvelope envelope 0 pwl(0 0 {0.25/freq-0.5n} 0 {0.25/freq+0.5n} {drive})
bdrive XO XI i=v(envelope)*v(carrier)
bproduct product 0 v=(v(xi)-v(xo))*v(carrier)

.options method=trap
.csparam freq={freq} drive={drive} stop={stop}
.control
save v(xi) v(xo) v(product) v(xcore.pbias) v(xcore.cut) v(xcore.nbias) v(xcore.prange)
+ v(xcore.xregulator_filtered) v(xcore.xregulator_detector_drain) v(xcore.xregulator_detector_gate)
+ v(xcore.xregulator_reference) v(xcore.xregulator_cut_gate) v(xcore.xregulator_excess)
+ i(vsupply)
let step = 1 / (25 * $&freq)
let drive_a = $&drive
print drive_a
tran $&step $&stop 0 $&step
set filetype=binary
write settling.raw
.endc
