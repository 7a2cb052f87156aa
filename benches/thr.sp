* thr: assert and deassert levels of the whole LOS detector at threshold code {code}, 50 MHz,
* after a calibration by the RTL (d_cosim), on transistors. Pin conditions as in rig.sp.
* From 0.2 us after RDY (0.7 us, 3.5 filter time constants, after the release) the input's
* amplitude is held at 1.15 x the nominal threshold for 0.7 us (above the assert level, below
* the deassert level: LOS stays high), ramps to 1.70 x over 3 us (LOS falls: deassert level),
* is held at 1.25 x for 0.7 us (LOS stays low), and ramps toward 0.75 x at 0.5 x in 3 us (LOS
* rises: assert level); the run ends 2.6 us into that ramp, at 0.817 x, so with the filter's
* lag of 0.23 us assert levels down to -14 % are seen (limit -10 %); a lower one gives no
* value, which fails. A ramp shows the level late by the filter's lag; the lag is read in the
* same run from a copy of los_filt (a ruler fed a 2 uA differential step during calibration:
* its time constant), plus 30 ns for the comparator, and taken off:
*   level = A(t_cross - lag). Ramp rate 0.183 A/us, so a 20 % error in that lag is 0.7 %.
* Prints: assert_err_pct = 100 (assert / (20 + 4 code) uA - 1); hyst_db = 20 log(deassert /
* assert); assert_ua, deassert_ua, lag_ns, trim_code.

.include include/cells.sp
.param vdd=1.2
.param code=5
.param anom={(20+4*code)*1e-6}
.param fin=50e6
.param ten=0.3e-6
* envelope (in units of anom): times of the holds and ramps
.param t1=8.5e-6 t2=9.2e-6 t3=12.2e-6 t4=12.9e-6 t5=15.9e-6 tend=15.5e-6
.param a1=1.15 a2=1.70 a3=1.25 a4=0.75
.include include/rig.sp
.include include/logic.sp
* the input: a 50 MHz sine of amplitude anom x env2
venv2 env2 0 pwl(0 0 {t1} 0 {t1+1n} {a1} {t2} {a1} {t3} {a2} {t3+1n} {a3} {t4} {a3} {t5} {a4})
bthr 0 IIN i={anom*v(env2)*sin(2*pi*fin*time)}

* lag ruler: a copy of the averaging filter fed a 2 uA differential step at 2 us
xruler VDD 0 RULP RULN los_filt
irulp 0 RULP pwl(0 0 2e-6 0 2.001e-6 2e-6)
iruln RULN 0 pwl(0 0 2e-6 0 2.001e-6 2e-6)
cwrul1 RULP 0 5f
cwrul2 RULN 0 5f

.save v(LOS) v(RDY) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5) v(RULP) v(RULN) v(env2)
.tran 0.25n {tend} 0 0.5n
* the ruler's step response v(t) = V (1 - exp(-t/tau)) sampled 200 ns and 400 ns after the
* step: v400/v200 = 1 + exp(-200 ns/tau)
.meas tran rp_0 find v(RULP) at=1.9e-6
.meas tran rn_0 find v(RULN) at=1.9e-6
.meas tran rp_1 find v(RULP) at=2.201e-6
.meas tran rn_1 find v(RULN) at=2.201e-6
.meas tran rp_2 find v(RULP) at=2.401e-6
.meas tran rn_2 find v(RULN) at=2.401e-6
.meas tran tau_ns param='-200/ln(((rp_2-rn_2) - (rp_0-rn_0))/((rp_1-rn_1) - (rp_0-rn_0)) - 1)'
.meas tran lag_ns param='tau_ns + 30'
.meas tran tb0 find v(TRIM0) at='t1'
.meas tran tb1 find v(TRIM1) at='t1'
.meas tran tb2 find v(TRIM2) at='t1'
.meas tran tb3 find v(TRIM3) at='t1'
.meas tran tb4 find v(TRIM4) at='t1'
.meas tran tb5 find v(TRIM5) at='t1'
.meas tran trim_code param='(tb0+2*tb1+4*tb2+8*tb3+16*tb4+32*tb5)/vdd'
.meas tran t_fall when v(LOS)='vdd/2' fall=1 td='t2'
.meas tran t_rise when v(LOS)='vdd/2' rise=1 td='t4'
.meas tran deassert_ua param='anom*1e6*(a1 + (a2-a1)*(t_fall - lag_ns*1e-9 - t2)/(t3-t2))'
.meas tran assert_ua param='anom*1e6*(a3 + (a4-a3)*(t_rise - lag_ns*1e-9 - t4)/(t5-t4))'
.meas tran assert_err_pct param='100*(assert_ua/(anom*1e6) - 1)'
.meas tran hyst_db param='20*log10(deassert_ua/assert_ua)'
.end
