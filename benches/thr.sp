* thr: assert and deassert levels of the whole LOS detector at threshold code {code}, 50 MHz
* Prints assert_err_pct, hyst_db, assert_ua, deassert_ua, lag_up_ns, lag_dn_ns, trim_code.

.include include/cells.sp
.param vdd=1.2
.param code=5
.param anom={(20+4*code)*1e-6}
.param fin=50e6
* largest step: 1/40 of the input's period, 0.5 ns at 50 MHz and below
.param tmax={min(0.5e-9, 1/(40*fin))}
.param ten=0.3e-6
* comparator delay, added to each ramp's lag
.param tcomp=30e-9

* envelope in units of anom: a small step before each ramp, to read the loaded filter's lag
.param t1=9.8e-6 t1s=10.2e-6 t2=10.46e-6 t3=12.46e-6 t3s=12.86e-6 t4=13.12e-6 t5=15.12e-6
.param tend=14.87e-6
.param a0=1.05 a1=1.15 a2=1.70 a3h=1.35 a3=1.25 a4=0.75
.include include/rig.sp
.include include/logic.sp

* input: 50 MHz sine of amplitude anom x env2
venv2 env2 0 pwl(0 0 {t1} 0 {t1+1n} {a0} {t1s} {a0} {t1s+1n} {a1} {t2} {a1} {t3} {a2}
+ {t3+1n} {a3h} {t3s} {a3h} {t3s+1n} {a3} {t4} {a3} {t5} {a4})
bthr 0 IIN i={anom*v(env2)*sin(2*pi*fin*time)}

.save v(LOS) v(RDY) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5) v(env2)
+ v(xana.outp) v(xana.outn)
.tran 0.25n {tend} 0 {tmax}

* loaded filter: three 20 ns means at 40, 120 and 200 ns after each small step
.meas tran u0 avg par('v(xana.outp)-v(xana.outn)') from='t1s+40n' to='t1s+60n'
.meas tran u1 avg par('v(xana.outp)-v(xana.outn)') from='t1s+120n' to='t1s+140n'
.meas tran u2 avg par('v(xana.outp)-v(xana.outn)') from='t1s+200n' to='t1s+220n'
.meas tran d0 avg par('v(xana.outp)-v(xana.outn)') from='t3s+40n' to='t3s+60n'
.meas tran d1 avg par('v(xana.outp)-v(xana.outn)') from='t3s+120n' to='t3s+140n'
.meas tran d2 avg par('v(xana.outp)-v(xana.outn)') from='t3s+200n' to='t3s+220n'
.meas tran lag_up_ns param='-80/ln((u2-u1)/(u1-u0)) + tcomp*1e9'
.meas tran lag_dn_ns param='-80/ln((d2-d1)/(d1-d0)) + tcomp*1e9'

.meas tran tb0 find v(TRIM0) at='t1'
.meas tran tb1 find v(TRIM1) at='t1'
.meas tran tb2 find v(TRIM2) at='t1'
.meas tran tb3 find v(TRIM3) at='t1'
.meas tran tb4 find v(TRIM4) at='t1'
.meas tran tb5 find v(TRIM5) at='t1'
.meas tran trim_code param='(tb0+2*tb1+4*tb2+8*tb3+16*tb4+32*tb5)/vdd'

* ramp crossings, each taken back by its lag
.meas tran t_fall when v(LOS)='vdd/2' fall=1 td='t2'
.meas tran t_rise when v(LOS)='vdd/2' rise=1 td='t4'
.meas tran deassert_ua param='anom*1e6*(a1 + (a2-a1)*(t_fall - lag_up_ns*1e-9 - t2)/(t3-t2))'
.meas tran assert_ua param='anom*1e6*(a3 + (a4-a3)*(t_rise - lag_dn_ns*1e-9 - t4)/(t5-t4))'
.meas tran assert_err_pct param='100*(assert_ua/(anom*1e6) - 1)'
.meas tran hyst_db param='20*log10(deassert_ua/assert_ua)'
.end
