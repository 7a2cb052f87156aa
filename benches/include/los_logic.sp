* los_logic: the calibration logic los_cal (rtl/los_cal.sv) in ngspice, run by Icarus through
* the XSPICE d_cosim model (ivlng), with kit buffers on both sides of the bridges.
*
* The including deck must: define .param vdd (the corner's supply), include the kit's MOS
* models and sg13g2_stdcell.spice, and have build/los_cal.vvp built (make). $ROOT below is
* replaced by the project root by the sign-off tool; for a run by hand use a copy with the
* real path. One instance a deck: the Icarus shim runs one simulation image.
*
* Bridges: thresholds at vdd/2 and out_high = vdd, so they follow the corner's supply.
* Their levels are referred to node 0: VSS must be the deck's ground. The input bridge's delay
* is 2 ps, the logic's output delay 100 ps (about a kit flop's clock to output) and the DAC
* edges 100 ps, so the kit buffers' transistors make the real edges.
*
* d_cosim port order (rtl/los_cal_cosim.sv, first name = highest bit):
*   in  din[2:0]   = {clk, en, sig}
*   out dout[10:0] = {cal, thr_en, hyst_en, trim[5:0], los, rdy}

.subckt los_logic VDD VSS CLK EN SIG CAL THR_EN HYST_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ LOS RDY

* Input buffers: each pin sees one kit gate, as it will in the placed logic.
xbi_clk clk_b CLK VDD VSS sg13g2_buf_1
xbi_en  en_b  EN  VDD VSS sg13g2_buf_1
xbi_sig sig_b SIG VDD VSS sg13g2_buf_1

aadc [clk_b en_b sig_b] [clk_d en_d sig_d] los_logic_adc
.model los_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

* The RTL. delay: output delay of the model (the default is 1 ns). Not less than 100 ps: an
* output that comes later than `delay` after the input that caused it makes d_cosim cut the
* analog step back to it.
adut [clk_d en_d sig_d] [cal_d thr_en_d hyst_en_d trim5_d trim4_d trim3_d trim2_d trim1_d
+ trim0_d los_d rdy_d] los_logic_vvp
.model los_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/los_cal.vvp"] delay=100p

adac [cal_d thr_en_d hyst_en_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d los_d rdy_d]
+ [cal_a thr_en_a hyst_en_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a los_a rdy_a]
+ los_logic_dac
* input_load: the bridge's own load on the digital net, not an analog capacitor.
.model los_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

* Output buffers: the pins are driven by kit transistors, not by the bridge.
xbo_cal   CAL     cal_a     VDD VSS sg13g2_buf_1
xbo_thr   THR_EN  thr_en_a  VDD VSS sg13g2_buf_1
xbo_hyst  HYST_EN hyst_en_a VDD VSS sg13g2_buf_1
xbo_t5    TRIM5   trim5_a   VDD VSS sg13g2_buf_1
xbo_t4    TRIM4   trim4_a   VDD VSS sg13g2_buf_1
xbo_t3    TRIM3   trim3_a   VDD VSS sg13g2_buf_1
xbo_t2    TRIM2   trim2_a   VDD VSS sg13g2_buf_1
xbo_t1    TRIM1   trim1_a   VDD VSS sg13g2_buf_1
xbo_t0    TRIM0   trim0_a   VDD VSS sg13g2_buf_1
xbo_los   LOS     los_a     VDD VSS sg13g2_buf_1
xbo_rdy   RDY     rdy_a     VDD VSS sg13g2_buf_1

.ends los_logic
