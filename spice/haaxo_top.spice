* Haaxo top level: drawn core, squarer, kit interface cells and the start-up logic

.subckt haaxo_top XI XO IBIAS EN RANGE CLK CLOCK_READY VDD VSS
xcore XI XO IBIAS EN RANGE BOOST0 BOOST1 BOOST2 BOOST3 BOOST4 BOOST5 BOOST6 BOOST7
+ BIAS_OK AMP_OK VDD VSS haaxo_core
xsquarer XI EN CLK VDD VSS haaxo_squarer

* Logic inputs through kit buffers
xbuffer_clk CLK VSS VSS VDD VDD CLK_LOGIC sky130_fd_sc_hd__buf_1
xbuffer_en EN VSS VSS VDD VDD EN_LOGIC sky130_fd_sc_hd__buf_1
xbuffer_bias_ok BIAS_OK VSS VSS VDD VDD BIAS_OK_LOGIC sky130_fd_sc_hd__buf_1
xbuffer_amp_ok AMP_OK VSS VSS VDD VDD AMP_OK_LOGIC sky130_fd_sc_hd__buf_1

* One threshold per bridge: a window hands U to the logic for the length of every edge.
ato_logic [CLK_LOGIC EN_LOGIC BIAS_OK_LOGIC AMP_OK_LOGIC] [clk_d en_d bias_ok_d amp_ok_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* Start-up logic, whose d_cosim model haaxo_control_logic each deck names with its Icarus image
acontrol [clk_d en_d bias_ok_d amp_ok_d]
+ [boost7_d boost6_d boost5_d boost4_d boost3_d boost2_d boost1_d boost0_d clock_ready_d]
+ haaxo_control_logic

* Logic outputs through kit buffers
afrom_logic [boost0_d boost1_d boost2_d boost3_d boost4_d boost5_d boost6_d boost7_d clock_ready_d]
+ [BOOST0_LOGIC BOOST1_LOGIC BOOST2_LOGIC BOOST3_LOGIC BOOST4_LOGIC BOOST5_LOGIC BOOST6_LOGIC
+ BOOST7_LOGIC CLOCK_READY_LOGIC] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100e-12 t_fall=100e-12
xbuffer_boost0 BOOST0_LOGIC VSS VSS VDD VDD BOOST0 sky130_fd_sc_hd__buf_1
xbuffer_boost1 BOOST1_LOGIC VSS VSS VDD VDD BOOST1 sky130_fd_sc_hd__buf_1
xbuffer_boost2 BOOST2_LOGIC VSS VSS VDD VDD BOOST2 sky130_fd_sc_hd__buf_1
xbuffer_boost3 BOOST3_LOGIC VSS VSS VDD VDD BOOST3 sky130_fd_sc_hd__buf_1
xbuffer_boost4 BOOST4_LOGIC VSS VSS VDD VDD BOOST4 sky130_fd_sc_hd__buf_1
xbuffer_boost5 BOOST5_LOGIC VSS VSS VDD VDD BOOST5 sky130_fd_sc_hd__buf_1
xbuffer_boost6 BOOST6_LOGIC VSS VSS VDD VDD BOOST6 sky130_fd_sc_hd__buf_1
xbuffer_boost7 BOOST7_LOGIC VSS VSS VDD VDD BOOST7 sky130_fd_sc_hd__buf_1
xbuffer_ready CLOCK_READY_LOGIC VSS VSS VDD VDD CLOCK_READY sky130_fd_sc_hd__buf_1
.ends haaxo_top
