Haaxo C2 and C3 banks, small-signal C-V at 25 MHz around the amplifier bias

vdd vdd 0 {vdd}

* Amplifier bias, 25 MHz range, boost off
xbuf_en vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_range vdd 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
xbuf_boost 0 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2
iref 0 ibias dc 10u
rref ibias 0 10meg
xcore xi xo ibias en range boost boost boost boost boost boost boost boost bias_ok amp_ok vdd 0
+ haaxo_core
xsquarer xi en clk vdd 0 haaxo_squarer
cclk clk 0 100f
cwire_xi xi 0 50f
cwire_xo xo 0 50f

* Banks alone from their schematic, each pin driven from its own source
* The MIM units return to VSS and the gates to VDD, so the current in vbank_vss gives the MIM share.
.include ../spice/haaxo_capacitors.spice
xbanks c3 c2 bank_vdd bank_vss haaxo_capacitors
vbank_vdd bank_vdd 0 {vdd}
vbank_vss bank_vss 0 0
vc3 c3 0 dc 0.6 ac 1
vc2 c2 0 dc 0.6 ac 1

.control
set num_threads=1

* Pin DC of the amplifier
op
let pin_dc_v = v(xi)
print pin_dc_v
let low = pin_dc_v - 0.45
let high = pin_dc_v + 0.45
set bias_mid = "$&pin_dc_v"
set bias_low = "$&low"
set bias_high = "$&high"

* Sweep, written to cv.txt
foreach volts 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
  alter vc3 dc = $volts
  alter vc2 dc = $volts
  ac lin 1 25e6 25e6
  let c3 = -imag(i(vc3))/(2*pi*25e6)*1e12
  let c2 = -imag(i(vc2))/(2*pi*25e6)*1e12
  echo $volts $&c3 $&c2 >> cv.txt
  destroy
end

* Bias and swing ends
alter vc3 dc = $bias_low
alter vc2 dc = $bias_low
ac lin 1 25e6 25e6
let c3_low_pf = -imag(i(vc3))/(2*pi*25e6)*1e12
let c2_low_pf = -imag(i(vc2))/(2*pi*25e6)*1e12
print c3_low_pf c2_low_pf
alter vc3 dc = $bias_high
alter vc2 dc = $bias_high
ac lin 1 25e6 25e6
let c3_high_pf = -imag(i(vc3))/(2*pi*25e6)*1e12
let c2_high_pf = -imag(i(vc2))/(2*pi*25e6)*1e12
print c3_high_pf c2_high_pf
alter vc3 dc = $bias_mid
alter vc2 dc = $bias_mid
ac lin 1 25e6 25e6
let c3_mid_pf = -imag(i(vc3))/(2*pi*25e6)*1e12
let c2_mid_pf = -imag(i(vc2))/(2*pi*25e6)*1e12
print c3_mid_pf c2_mid_pf

* MIM share at the bias
alter vc2 ac = 0
ac lin 1 25e6 25e6
let c3_mim_pct = -100*imag(i(vbank_vss))/imag(i(vc3))
print c3_mim_pct
alter vc3 ac = 0
alter vc2 ac = 1
ac lin 1 25e6 25e6
let c2_mim_pct = -100*imag(i(vbank_vss))/imag(i(vc2))
print c2_mim_pct
.endc

.end
