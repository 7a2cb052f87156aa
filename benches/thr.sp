* thr: assert and deassert levels of the whole LOS detector at threshold code {code}, input at {fin}
* Prints assert_err_pct, hyst_db, assert_ua, deassert_ua, lag_up_ns, lag_dn_ns, trim_code; a band
* run (band = 1) prints all but the deassert level and hyst_db.

.include include/cells.sp
.param vdd=1.2
.param code=5
.param anom={(20+4*code)*1e-6}
.param fin=50e6
.param tmax=0.5e-9
.param ten=0.3e-6
* comparator delay, added to each ramp's lag
.param tcomp=30e-9

* ngspice 45 keeps one largest step for the whole run, and the calibration needs no less than
* 0.5 ns. Above 50 MHz a 1 nF capacitor driven at 4 x fin while the input is on holds the
* truncation-error step near 1/50 of the input's period (within 0.03 dB of a fixed 40 ps step
* at 500 MHz), and nothing else in the run sees it.
.param pace={fin > 1/(40*tmax) ? 1 : 0}
* band runs, by default those above 50 MHz, leave out the deassert ramp
.param band={pace}

* envelope in units of anom: a small step before each ramp, to read the loaded filter's lag
.param t1=9.8e-6 t1s=10.2e-6 t2=10.46e-6 t3=12.46e-6 t3s=12.86e-6 t4=13.12e-6 t5=15.12e-6
.param tend=14.87e-6
.param a0=1.05 a1=1.15 a2=1.70 a3h=1.35 a3=1.25 a4=0.75
* band: the deassert ramp is left out; 2 x clears LOS in 0.4 us, then the same assert ramp at
* twice the slope, so a 500 MHz run holds 1.9 us of input
.param b1={band ? t1+0.4e-6 : t3} b1s={band ? t1+0.65e-6 : t3s} b2={band ? t1+0.91e-6 : t4}
.param b3={band ? t1+1.91e-6 : t5} bend={band ? t1+1.91e-6 : tend}
.param p1={band ? t1+2n : t1s} p2={band ? t1+3n : t2}
.include include/rig.sp
.include include/logic.sp

* input: sine of amplitude anom x env2
venv2 env2 0 pwl(0 0 {t1} 0 {t1+1n} {band ? 2 : a0} {p1} {band ? 2 : a0} {p1+1n} {band ? 2 : a1}
+ {p2} {band ? 2 : a1} {b1} {band ? 2 : a2} {b1+1n} {a3h} {b1s} {a3h} {b1s+1n} {a3} {b2} {a3} {b3} {a4})
bthr 0 IIN i={anom*v(env2)*sin(2*pi*fin*time)}
bpace pace 0 v={pace*v(env2)*sin(8*pi*fin*time)}
cpace pace 0 1n

.save v(LOS) v(RDY) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5) v(env2)
+ v(xana.outp) v(xana.outn)
.tran 0.25n {bend} 0 {tmax}

* loaded filter: three means at 40, 120 and 200 ns after each small step (in a band run the
* rising one is the input's start), each over whole periods of the ripple and at least 20 ns
.param u1s={band ? t1 : t1s}
.param wm={ceil(40e-9*fin - 1e-3)/(2*fin)}
.meas tran u0 avg par('v(xana.outp)-v(xana.outn)') from='u1s+40n' to='u1s+40n+wm'
.meas tran u1 avg par('v(xana.outp)-v(xana.outn)') from='u1s+120n' to='u1s+120n+wm'
.meas tran u2 avg par('v(xana.outp)-v(xana.outn)') from='u1s+200n' to='u1s+200n+wm'
.meas tran d0 avg par('v(xana.outp)-v(xana.outn)') from='b1s+40n' to='b1s+40n+wm'
.meas tran d1 avg par('v(xana.outp)-v(xana.outn)') from='b1s+120n' to='b1s+120n+wm'
.meas tran d2 avg par('v(xana.outp)-v(xana.outn)') from='b1s+200n' to='b1s+200n+wm'
.meas tran lag_up_ns param='-80/ln((u2-u1)/(u1-u0)) + tcomp*1e9'
.meas tran lag_dn_ns param='-80/ln((d2-d1)/(d1-d0)) + tcomp*1e9'

.meas tran tb0 find v(TRIM0) at='t1'
.meas tran tb1 find v(TRIM1) at='t1'
.meas tran tb2 find v(TRIM2) at='t1'
.meas tran tb3 find v(TRIM3) at='t1'
.meas tran tb4 find v(TRIM4) at='t1'
.meas tran tb5 find v(TRIM5) at='t1'
.meas tran trim_code param='(tb0+2*tb1+4*tb2+8*tb3+16*tb4+32*tb5)/vdd'

* ramp crossings, each taken back through the filter's response to a ramp that starts from rest:
* a lag of tau, less the part tau exp(-t/tau) that has not built up yet. A band run has no rising
* ramp, so t_fall is searched past its end and fails by design.
.param tfd={band ? bend : t2}
.meas tran t_fall when v(LOS)='vdd/2' fall=1 td='tfd'
.meas tran t_rise when v(LOS)='vdd/2' rise=1 td='b2'
.meas tran deassert_ua param='anom*1e6*(a1 + (a2-a1)/(t3-t2)*(t_fall - lag_up_ns*1e-9 - t2 + (lag_up_ns*1e-9 - tcomp)*exp(-(t_fall - tcomp - t2)/(lag_up_ns*1e-9 - tcomp))))'
.meas tran assert_ua param='anom*1e6*(a3 + (a4-a3)/(b3-b2)*(t_rise - lag_dn_ns*1e-9 - b2 + (lag_dn_ns*1e-9 - tcomp)*exp(-(t_rise - tcomp - b2)/(lag_dn_ns*1e-9 - tcomp))))'
.meas tran assert_err_pct param='100*(assert_ua/(anom*1e6) - 1)'
.meas tran hyst_db param='20*log10(deassert_ua/assert_ua)'
.end
