* thrhold: assert and deassert levels at threshold code {code}, 50 MHz, from held amplitudes
* Prints hold_assert_ua, hold_deassert_ua, hold_assert_err_pct, hold_hyst_db, trim_code.

.include include/cells.sp
.param vdd=1.2
.param code=5
.param anom={(20+4*code)*1e-6}
.param fin=50e6
.param ten=0.3e-6
* report of the search (benches/rtl/los_thrhold_cosim.sv): fall 669 and 10 cycles later
.param trep={ten+25e-9+668*50e-9}
.param tend={trep+0.8e-6}
.include include/rig.sp

.subckt los_logic_hold VDD VSS CLK EN SIG CAL THR_EN HYST_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TRIM5 LOS RDY A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10
* as los_logic (include/los_logic.sp), with the search's amplitude code out
xbi_clk clk_b CLK VDD VSS sg13g2_buf_1
xbi_en  en_b  EN  VDD VSS sg13g2_buf_1
xbi_sig sig_b SIG VDD VSS sg13g2_buf_1
aadc [clk_b en_b sig_b] [clk_d en_d sig_d] los_hold_adc
.model los_hold_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
adut [clk_d en_d sig_d] [cal_d thr_en_d hyst_en_d trim5_d trim4_d trim3_d trim2_d trim1_d
+ trim0_d los_d rdy_d a10_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d] los_hold_vvp
.model los_hold_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/los_thrhold.vvp"] delay=100p
adac [cal_d thr_en_d hyst_en_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d los_d rdy_d]
+ [cal_a thr_en_a hyst_en_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a los_a rdy_a]
+ los_hold_dac
.model los_hold_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p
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
* amplitude code: bench stimulus, 1 ns edges as the thr deck's envelope
aamp [a10_d a9_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d]
+ [A10 A9 A8 A7 A6 A5 A4 A3 A2 A1 A0] los_hold_amp
.model los_hold_amp dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise=1n t_fall=1n
.ends los_logic_hold

xlog VDD 0 CLK EN SIG CAL THR_EN HYST_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 LOS RDY
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 los_logic_hold
ramp0 A0 0 1meg
ramp1 A1 0 1meg
ramp2 A2 0 1meg
ramp3 A3 0 1meg
ramp4 A4 0 1meg
ramp5 A5 0 1meg
ramp6 A6 0 1meg
ramp7 A7 0 1meg
ramp8 A8 0 1meg
ramp9 A9 0 1meg
ramp10 A10 0 1meg

* input: 50 MHz sine of amplitude anom x env, env = code / 1000
benv env 0 v={(v(A0)+2*v(A1)+4*v(A2)+8*v(A3)+16*v(A4)+32*v(A5)+64*v(A6)+128*v(A7)
+ +256*v(A8)+512*v(A9)+1024*v(A10))/1000}
bthr 0 IIN i={anom*v(env)*sin(2*pi*fin*time)}

.save v(LOS) v(RDY) v(SIG) v(env) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5)
.tran 0.25n {tend} 0 0.5n

.meas tran tb0 find v(TRIM0) at='trep-1e-6'
.meas tran tb1 find v(TRIM1) at='trep-1e-6'
.meas tran tb2 find v(TRIM2) at='trep-1e-6'
.meas tran tb3 find v(TRIM3) at='trep-1e-6'
.meas tran tb4 find v(TRIM4) at='trep-1e-6'
.meas tran tb5 find v(TRIM5) at='trep-1e-6'
.meas tran trim_code param='(tb0+2*tb1+4*tb2+8*tb3+16*tb4+32*tb5)/vdd'
.meas tran env_a find v(env) at='trep+0.25e-6'
.meas tran env_d find v(env) at='trep+0.75e-6'
.meas tran hold_assert_ua param='anom*1e6*env_a'
.meas tran hold_deassert_ua param='anom*1e6*env_d'
.meas tran hold_assert_err_pct param='100*(env_a - 1)'
.meas tran hold_hyst_db param='20*log10(env_d/env_a)'
.end
