* anstel calibration logic in d_cosim, with kit buffers toward the analog side

.subckt cal_logic CLK RST_N CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CAL DONE VALID VDD VSS

* inputs
* The bridge levels come from the global parameter vdd, which every deck
* defines for its corner, because a bridge cannot read a supply node.
ain [%vd(CMP VSS) %vd(RST_N VSS) %vd(CLK VSS)] [cmp_d rst_n_d clk_d] cal_logic_in
.model cal_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* search logic
* delay stands for the kit flip-flop's clock to output time.
alogic [cmp_d rst_n_d clk_d] [valid_d done_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] cal_logic_sim
.model cal_logic_sim d_cosim simulation="$ROOT/build/rtl/anstel_cal_cosim.so" delay=150p

* outputs
aout [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d cal_d done_d valid_d]
+ [%vd(trim0_a VSS) %vd(trim1_a VSS) %vd(trim2_a VSS) %vd(trim3_a VSS) %vd(trim4_a VSS)
+ %vd(trim5_a VSS) %vd(cal_a VSS) %vd(done_a VSS) %vd(valid_a VSS)] cal_logic_out
.model cal_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

xbuf_trim0 TRIM0 trim0_a VDD VSS sg13g2_buf_1
xbuf_trim1 TRIM1 trim1_a VDD VSS sg13g2_buf_1
xbuf_trim2 TRIM2 trim2_a VDD VSS sg13g2_buf_1
xbuf_trim3 TRIM3 trim3_a VDD VSS sg13g2_buf_1
xbuf_trim4 TRIM4 trim4_a VDD VSS sg13g2_buf_1
xbuf_trim5 TRIM5 trim5_a VDD VSS sg13g2_buf_1
xbuf_cal CAL cal_a VDD VSS sg13g2_buf_1
xbuf_done DONE done_a VDD VSS sg13g2_buf_1
xbuf_valid VALID valid_a VDD VSS sg13g2_buf_1

.ends cal_logic
