* los_comp bench: hysteresis, offset, delay, supply current, sign at full swing, EN = 0
*
* Run from the project root: PDK=ihp-sg13g2 ngspice -b benches/comp.sp
* Prints "name = number": hyst_on_mv, hyst_off_mv, offset_mv, t_rise_ns, t_fall_ns, idd_ua,
* and also hyst_centre_mv, t_rec_rise_ns, t_rec_fall_ns, sign_ok, sig_en0_v, idd_en0_ua.
*
* Run A (tran, 6.6 us), HYON = 1: differential ramps -20 -> +20 -> -20 mV (13 mV/us) through
*   50 kohm a side with 2 pF across (the averaging filter's Thevenin source). Trip points are
*   read as the differential voltage at the comparator's own pins (INP - INN) when SIG crosses
*   VDD/2, so the lag of the source network does not enter the figures. idd_ua is the mean
*   DUT supply current over 0.1-0.3 us (EN = 1, HYON = 1, input held at -20 mV, SIG = 0).
* Run B (tran, 5.5 us), HYON = 0: slow ramps (3 mV/us) over +/- 4 mV about the centre of the
*   run A loop; offset_mv is the mean of its two trip points, hyst_off_mv their difference.
*   The remaining ramp lag of the comparator reads as about 0.2 mV of apparent hysteresis.
* Run C (tran, 3 us), HYON = 1: source impedance altered to 1 kohm a side (2 pF kept, 4 ns,
*   counted in the delays): steps from 20 mV short of the run A trip point to 10 mV beyond it,
*   rise then fall; delays from the source step's midpoint to SIG at VDD/2. Then recovery:
*   held at -0.6 V, step to 10 mV beyond the rising trip point (t_rec_rise_ns); held at
*   +0.6 V, step to 10 mV beyond the falling one (t_rec_fall_ns); SIG is checked at the end
*   of each hold (sign_ok). Then EN = 0 with +0.6 V in: sig_en0_v and idd_en0_ua.
* Figures whose measure fails are not printed; the line "meas_failed = n" counts them.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include cells/los_comp.spice

.param vdd=1.2
* input common mode offset from VDD/2 (the specification allows +/- 0.1 V)
.param vcm_off=0
.csparam vhalf={vdd/2}
.option method=gear reltol=1e-4

* ---- supplies: the DUT alone on vdut (through 1 ohm), bench cells and bias diodes on vbench
vdut vdds 0 {vdd}
rdut vdds vddc 1
* local decoupling of the macro supply: without it the 1 ohm feed leaves vddc a sub-ps node
* and a regenerative edge can stop the solver ("timestep too small", seen at ss, 1.32 V, -20 C)
cdec vddc 0 10p
vbench vddb 0 {vdd}

* ---- bias convention: 10 uA into the NB and PB unit diodes (10 units each)
inb 0 nb 10u
xdn nb nb 0 0 sg13_lv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
ipb pb 0 10u
xdp pb pb vddb vddb sg13_lv_pmos w=20u l=2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
* EN = 0 pulls NB to VSS and PB to VDD, as the bias block does
xenb enb en vddb 0 sg13g2_inv_1
xnboff nb enb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpboff pb en vddb vddb sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- run selector, altered by the control block: 0 = run A, 1 = run B, 2 = run C
vrun nrun 0 0

* ---- digital controls through kit buffers from 200 ps edges
* EN: high; in run C it falls at 2.7 us
ven_src en_s 0 PWL(0 {vdd} 2.7u {vdd} 2.7002u 0)
ben en_m 0 v = v(nrun) > 1.5 ? v(en_s) : {vdd}
xbuf_en en en_m vddb 0 sg13g2_buf_1
* HYON: 1 in runs A and C, 0 in run B
bhy hy_m 0 v = (v(nrun) > 0.5) && (v(nrun) < 1.5) ? 0 : {vdd}
xbuf_hy hyon hy_m vddb 0 sg13g2_buf_1

* ---- differential input (source volts, before the 50 kohm / 2 pF network)
* run A: wide ramps up and down, HYON = 1
vra nda 0 PWL(0 -20m 0.3u -20m 3.3u 20m 3.6u 20m 6.6u -20m)
* run B: slow ramps +/- 4 mV about the centre tc of the run A loop (altered in), HYON = 0;
* the tran starts from the operating point at tc - 4 mV, so no source settling is needed
vtc ntc 0 0
vwb wb 0 PWL(0 -4m 0.1u -4m 2.8u 4m 5.5u -4m)
* run C: level = wu*tu + wd*td + wc, with tu/td the trip points of run A (altered in)
vtu ntu 0 0
vtd ntd 0 0
vwu wu 0 PWL(0 1 600n 1 610n 0 1600n 0 1601n 1 1900n 1 1910n 0)
vwd wd 0 PWL(0 0 600n 0 610n 1 1200n 1 1210n 0 2300n 0 2301n 1 2600n 1 2610n 0)
vwc wc 0 PWL(0 -20m 300n -20m 301n 10m 600n 10m 610n 20m 900n 20m 901n -10m 1200n -10m
+ 1210n -0.6 1600n -0.6 1601n 10m 1900n 10m 1910n 0.6 2300n 0.6 2301n -10m 2600n -10m 2610n 0.6)
bdiff nd 0 v = v(nrun) < 0.5 ? v(nda) : (v(nrun) < 1.5 ? v(ntc) + v(wb) : v(wu)*v(ntu) + v(wd)*v(ntd) + v(wc))
vcm ncm 0 {vdd/2+vcm_off}
bp psrc 0 v = v(ncm) + 0.5*v(nd)
bn nsrc 0 v = v(ncm) - 0.5*v(nd)
rsp psrc inp 50k
rsn nsrc inn 50k
cin inp inn 2p

* ---- device under test, output loaded by one kit gate input and 20 fF
xdut vddc 0 inp inn en hyon sig nb pb los_comp
xload sigb sig vddb 0 sg13g2_inv_1
cload sig 0 20f

.control
set num_threads=1
* Values that must outlive a tran (each tran makes a new plot) are kept in shell variables.
* A figure is printed only after its measure succeeded: every measure target is first set to
* the sentinel 1e30 (a failed measure keeps the old value) and checked after.
set nfail = 0
* ---------------- run A: hysteresis loop, HYON = 1 ----------------
* largest step 1 ns: with 5 ns the step into SIG's falling edge stopped the run at ff_hot with
* wcs passives ('timestep too small' on vddc)
tran 1n 6.6u 0 1n
let vpin = v(inp) - v(inn)
let tu1 = 1e30
let td1 = 1e30
let iddm = 1e30
meas tran tu1 find vpin when v(sig)=$&vhalf rise=1 from=0.3u to=3.6u
meas tran td1 find vpin when v(sig)=$&vhalf fall=1 from=3.6u to=6.6u
meas tran iddm avg i(vdut) from=0.1u to=0.3u
set okA = 0
if (tu1 lt 1e29) and (td1 lt 1e29)
  set okA = 1
  let hyst_on_mv = (tu1 - td1)*1000
  let hyst_centre_mv = 0.5*(tu1 + td1)*1000
  print hyst_on_mv
  print hyst_centre_mv
  let tc_v = 0.5*(tu1 + td1)
  set tu_s = "$&tu1"
  set td_s = "$&td1"
  set tc_s = "$&tc_v"
else
  let nf = $nfail + 1
  set nfail = "$&nf"
end
if iddm lt 1e29
  let idd_ua = -iddm*1e6
  print idd_ua
else
  let nf = $nfail + 1
  set nfail = "$&nf"
end
if $okA eq 1
* ---------------- run B: HYON = 0, slow ramps about the loop centre ----------------
  alter vtc dc = $tc_s
  alter vrun dc = 1
  tran 1n 5.5u 0 5n
  let vpin = v(inp) - v(inn)
  let tu0 = 1e30
  let td0 = 1e30
  meas tran tu0 find vpin when v(sig)=$&vhalf rise=1 from=0.1u to=2.8u
  meas tran td0 find vpin when v(sig)=$&vhalf fall=1 from=2.8u to=5.5u
  if (tu0 lt 1e29) and (td0 lt 1e29)
    let hyst_off_mv = (tu0 - td0)*1000
    let offset_mv = 0.5*(tu0 + td0)*1000
    print hyst_off_mv
    print offset_mv
  else
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
* ---------------- run C: delay, recovery, EN = 0 ----------------
  alter vtu dc = $tu_s
  alter vtd dc = $td_s
  alter vrun dc = 2
  alter rsp = 1k
  alter rsn = 1k
  tran 0.2n 3u 0 1n
  let tr = 1e30
  let tf = 1e30
  let trr = 1e30
  let trf = 1e30
  let slo = 1e30
  let shi = 1e30
  let sen0 = 1e30
  let iden0 = 1e30
  meas tran tr when v(sig)=$&vhalf rise=1 from=300n to=600n
  meas tran tf when v(sig)=$&vhalf fall=1 from=900n to=1200n
  meas tran trr when v(sig)=$&vhalf rise=1 from=1600n to=1900n
  meas tran trf when v(sig)=$&vhalf fall=1 from=2300n to=2600n
  meas tran slo find v(sig) at=1590n
  meas tran shi find v(sig) at=2290n
  meas tran sen0 find v(sig) at=2990n
  meas tran iden0 avg i(vdut) from=2900n to=3000n
  let vh = $&vhalf
  if tr lt 1e29
    let t_rise_ns = (tr - 300.5e-9)*1e9
    print t_rise_ns
  else
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  if tf lt 1e29
    let t_fall_ns = (tf - 900.5e-9)*1e9
    print t_fall_ns
  else
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  if trr lt 1e29
    let t_rec_rise_ns = (trr - 1600.5e-9)*1e9
    print t_rec_rise_ns
  else
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  if trf lt 1e29
    let t_rec_fall_ns = (trf - 2300.5e-9)*1e9
    print t_rec_fall_ns
  else
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  if (slo lt 1e29) and (shi lt 1e29)
    let sign_ok = (slo lt 0.2*vh) and (shi gt 1.8*vh)
    print sign_ok
  else
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  if (sen0 lt 1e29) and (iden0 lt 1e29)
    let sig_en0_v = sen0
    let idd_en0_ua = -iden0*1e6
    print sig_en0_v
    print idd_en0_ua
  else
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
else
  let nf = $nfail + 8
  set nfail = "$&nf"
end
echo "meas_failed = $nfail"
.endc
.end
