* Driven bench: a sinusoidal current in place of the motional arm, in six steps of amplitude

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

* Drive current into XI, out of XO
vcarrier carrier 0 sin(0 1 {freq})
venvelope envelope 0 pwl(0 {drive1} {hold} {drive1} {hold+2n} {drive2} {2*hold} {drive2}
+ {2*hold+2n} {drive3} {3*hold} {drive3} {3*hold+2n} {drive4} {4*hold} {drive4}
+ {4*hold+2n} {drive5} {5*hold} {drive5} {5*hold+2n} {drive6} {6*hold} {drive6})
bdrive XO XI i=v(envelope)*v(carrier)

.options method=trap
.tran {0.02/freq} {6*hold} 0 {0.02/freq}
.control
save v(xi) v(xo) v(carrier) v(envelope)
run
let target_ohm = @rtarget[resistance]
let c0_pf = @c0[capacitance] * 1e12
print target_ohm
print c0_pf
set filetype=binary
write drive.raw v(xi) v(xo) v(carrier) v(envelope)
.endc
