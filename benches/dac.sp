* dac: los_tdac and los_odac -- DC accuracy against the bias unit, hysteresis ratio, trim steps, compliance, settling
*
* Bias: IREF 10 uA (Norton, 20 Mohm || 50 fF) into the NB diode and 10 uA into the PB diode,
* each made of 10 unit fingers as the bias convention states (NMOS w=2u l=4u, PMOS w=2u l=2u).
* The second 10 uA source stands for los_bias's NB-fed PB mirror; the units are measured in
* series sources (VMN, VMP) and every error below is against the measured unit.
* Outputs: RPR and RP held at 0.15 V, RNR at VDD - 0.15 V by voltage sources (one per cell pin,
* so that the two cells are measured apart), stepped to 0 / 0.35 V and VDD / VDD - 0.35 V
* for compliance. Digital inputs: sources into kit buffers (sg13g2_buf_1), as on the chip.
* The DC points step the DC values; the transient uses the PWL edges (200 ps):
* THR 7 -> 8 and TRIM 31 -> 32 at 20 ns, HYS 0 -> 1 at 70 ns.
*
* Printed (name = number):
*   unit_n_ua, unit_p_ua          measured bias units
*   tdac_err_pct_max              worst |error| of I_T/2 against (14 + 4 code, less 1 for each
*                                 of THR2 and THR3) x 7/22 units (the map in los_tdac), codes 0..15, both sides, HYS = 0, at 0.15 V
*   tdac_err_pct_max_ends         the same at RPR = 0 / 0.35 V and RNR = VDD / VDD - 0.35 V
*   tdac_compl_pct                worst |I(end) / I(0.15 V) - 1| over codes and ends
*   tdac_np_pct_max               worst |I_N / I_P - 1| over codes (side imbalance)
*   hyst_ratio_c0/c5/c15          (I_P + I_N) with HYS = 1 over HYS = 0; hyst_db_c5 in dB
*   tdac_off_na                   worst |current| with THR_EN = 0 (HYS = 1, code 15)
*   odac_lsb_ua, odac_lsb_err_pct (I(63) - I(0)) / 63, against 0.4 x PB unit
*   odac_msb_step_ua, odac_dnl_msb_lsb, odac_dnl_min_lsb, odac_dnl_max_lsb
*   odac_zero_ua                  I(RPR) - I(RP) at code 32, both at 0.15 V
*   odac_zero_ua_ends             worst |I(RPR) - I(RP)| at code 32, RP and RPR at 0 / 0.35 V in any pairing
*   odac_compl_pct                worst |I(end) / I(0.15 V) - 1| at codes 1, 32, 63 and the RP source
*   tdac_settle_code_ns, tdac_settle_hys_ns, odac_settle_ns   to 0.5 % of the final current
*   supply_ua                     both cells' current from VDD and from RNR at THR 15, HYS 1, TRIM 63

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.2
.include sg13g2_stdcell.spice
.include cells/los_tdac.spice
.include cells/los_odac.spice
* noopiter: straight to gmin stepping (plain Newton from zero does not converge here);
* gminfactor=100: fewer, larger gmin steps. Together about 4x faster per point than the defaults.
.option noopiter gminfactor=100 method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* supply through 1 ohm
VSUP vsup 0 {vdd}
RSUP vsup vdd 1

* bias: 10 unit fingers each
IREF vdd nbi 10u
RREF nbi 0 20meg
CREF nbi 0 50f
VMN nbi nb 0
XDN nb nb 0 0 sg13_lv_nmos w=20u l=4u ng=10 as=6.8p ad=6.8p ps=40.68u pd=40.68u
IREFP pbi 0 10u
VMP pb pbi 0
XDP pb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=10 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* digital inputs through kit buffers
VT0 t0i 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
VT1 t1i 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
VT2 t2i 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
VT3 t3i 0 dc 0 pwl(0 0 20n 0 20.2n {vdd})
VEN eni 0 dc {vdd}
VHY hyi 0 dc 0 pwl(0 0 70n 0 70.2n {vdd})
VQ0 q0i 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
VQ1 q1i 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
VQ2 q2i 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
VQ3 q3i 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
VQ4 q4i 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
VQ5 q5i 0 dc 0 pwl(0 0 20n 0 20.2n {vdd})
XB0 t0 t0i vdd 0 sg13g2_buf_1
XB1 t1 t1i vdd 0 sg13g2_buf_1
XB2 t2 t2i vdd 0 sg13g2_buf_1
XB3 t3 t3i vdd 0 sg13g2_buf_1
XBE en eni vdd 0 sg13g2_buf_1
XBH hy hyi vdd 0 sg13g2_buf_1
XBQ0 q0 q0i vdd 0 sg13g2_buf_1
XBQ1 q1 q1i vdd 0 sg13g2_buf_1
XBQ2 q2 q2i vdd 0 sg13g2_buf_1
XBQ3 q3 q3i vdd 0 sg13g2_buf_1
XBQ4 q4 q4i vdd 0 sg13g2_buf_1
XBQ5 q5 q5i vdd 0 sg13g2_buf_1

* output nodes: one source per cell pin, the current is read in each
VRPT rprt 0 0.15
VRNT rnrt 0 {vdd-0.15}
VRPO rpro 0 0.15
VRPS rpo 0 0.15

* the two cells' VDD pins through an ammeter
VMD vdd vddc 0
XT vddc 0 t0 t1 t2 t3 en hy rprt rnrt nb pb los_tdac
XO vddc 0 q0 q1 q2 q3 q4 q5 rpo rpro pb los_odac

.control
set num_threads=1
* Results live in the 'const' plot; each operating point's plot is destroyed once read, so a
* failed point leaves its entry at 'bad' and no stale value can be read.
setplot const
let bad = 1e30
let vv = 0
let unit_n_ua = bad
let unit_p_ua = bad
op
let vv[0] = v(vsup)
let unit_n_ua[0] = i(vmn)*1e6/10
let unit_p_ua[0] = i(vmp)*1e6/10
destroy
setplot const

* --- 64 points: odac code k at 0.15 V; tdac code k mod 16 in condition floor(k/16):
*     0: 0.15 V, HYS 0   1: 0.15 V, HYS 1   2: RPR 0 / RNR VDD   3: RPR 0.35 / RNR VDD - 0.35
let itp = vector(64)*0 + bad
let itn = vector(64)*0 + bad
let ior = vector(64)*0 + bad
let iop = vector(64)*0 + bad
alter ven dc = $&vv
let k = 0
while k < 64
  let c = k - 16*floor(k/16)
  let cond = floor(k/16)
  let b0 = vv*(c - 2*floor(c/2))
  let b1 = vv*(floor(c/2) - 2*floor(c/4))
  let b2 = vv*(floor(c/4) - 2*floor(c/8))
  let b3 = vv*floor(c/8)
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  let hys = 0
  let vp = 0.15
  if cond = 1
    let hys = vv
  end
  if cond = 2
    let vp = 0
  end
  if cond = 3
    let vp = 0.35
  end
  let vn = vv - vp
  alter vhy dc = $&hys
  alter vrpt dc = $&vp
  alter vrnt dc = $&vn
  let q0 = vv*(k - 2*floor(k/2))
  let q1 = vv*(floor(k/2) - 2*floor(k/4))
  let q2 = vv*(floor(k/4) - 2*floor(k/8))
  let q3 = vv*(floor(k/8) - 2*floor(k/16))
  let q4 = vv*(floor(k/16) - 2*floor(k/32))
  let q5 = vv*floor(k/32)
  alter vq0 dc = $&q0
  alter vq1 dc = $&q1
  alter vq2 dc = $&q2
  alter vq3 dc = $&q3
  alter vq4 dc = $&q4
  alter vq5 dc = $&q5
  op
  let itp[k] = i(vrpt)*1e6
  let itn[k] = -i(vrnt)*1e6
  let ior[k] = i(vrpo)*1e6
  let iop[k] = i(vrps)*1e6
  destroy
  setplot const
  let k = k + 1
end

* --- odac compliance: codes 1, 32, 63 with RPR and RP both at 0 (even j) or both at 0.35 V (odd j);
*     j = 6, 7: code 32 with RPR / RP crossed at 0 / 0.35 and 0.35 / 0;
*     j = 8: THR_EN = 0 with HYS = 1, THR 15 (tdac off current), odac code 32 at 0.15 V;
*     j = 9: supply current at THR 15, HYS 1, TRIM 63, all outputs at their 0.15 V points.
let jp = vector(10)*0 + bad
let jn = vector(10)*0 + bad
let jr = vector(10)*0 + bad
let js = vector(10)*0 + bad
let isup = bad
alter vrpt dc = 0.15
let vn = vv - 0.15
alter vrnt dc = $&vn
alter vt0 dc = $&vv
alter vt1 dc = $&vv
alter vt2 dc = $&vv
alter vt3 dc = $&vv
alter vhy dc = $&vv
let j = 0
while j < 10
  let x = 1
  if j > 1
    let x = 32
  end
  if j > 3
    let x = 63
  end
  if j > 5
    let x = 32
  end
  if j = 9
    let x = 63
  end
  let va = 0.35*(j - 2*floor(j/2))
  let vb = va
  if j = 6
    let va = 0
    let vb = 0.35
  end
  if j = 7
    let va = 0.35
    let vb = 0
  end
  if j > 7
    let va = 0.15
    let vb = 0.15
  end
  let en = vv
  if j = 8
    let en = 0
  end
  alter ven dc = $&en
  alter vrpo dc = $&va
  alter vrps dc = $&vb
  let q0 = vv*(x - 2*floor(x/2))
  let q1 = vv*(floor(x/2) - 2*floor(x/4))
  let q2 = vv*(floor(x/4) - 2*floor(x/8))
  let q3 = vv*(floor(x/8) - 2*floor(x/16))
  let q4 = vv*(floor(x/16) - 2*floor(x/32))
  let q5 = vv*floor(x/32)
  alter vq0 dc = $&q0
  alter vq1 dc = $&q1
  alter vq2 dc = $&q2
  alter vq3 dc = $&q3
  alter vq4 dc = $&q4
  alter vq5 dc = $&q5
  op
  let jp[j] = i(vrpt)*1e6
  let jn[j] = -i(vrnt)*1e6
  let jr[j] = i(vrpo)*1e6
  let js[j] = i(vrps)*1e6
  if j = 9
    let isup[0] = (i(vmd) - i(vrnt))*1e6
  end
  destroy
  setplot const
  let j = j + 1
end

* --- figures (printed only if every DC point above succeeded)
let sumv = vecmax(abs(itp)) + vecmax(abs(itn)) + vecmax(abs(ior)) + vecmax(abs(iop))
let sumv = sumv + vecmax(abs(jp)) + vecmax(abs(jn)) + vecmax(abs(jr)) + vecmax(abs(js))
let sumv = sumv + abs(isup) + abs(unit_n_ua) + abs(unit_p_ua)
if sumv < 1e29
  let ipm = itp[0,15]
  let inm = itn[0,15]
  let iph = itp[16,31]
  let inh = itn[16,31]
  let iplo = itp[32,47]
  let inlo = itn[32,47]
  let iphi = itp[48,63]
  let inhi = itn[48,63]
  let code = vector(16)
  let ideal = (14 + 4*code - (floor(code/4) - 2*floor(code/8)) - (code gt 7))*7/22*unit_n_ua
  let errp = 100*(ipm/ideal - 1)
  let errn = 100*(inm/ideal - 1)
  let e1 = vecmax(abs(errp))
  let e2 = vecmax(abs(errn))
  let tdac_err_pct_max = e1
  if e2 > e1
    let tdac_err_pct_max = e2
  end
  let e1 = vecmax(abs(100*(iplo/ideal - 1)))
  let e2 = vecmax(abs(100*(inlo/ideal - 1)))
  let e3 = vecmax(abs(100*(iphi/ideal - 1)))
  let e4 = vecmax(abs(100*(inhi/ideal - 1)))
  let tdac_err_pct_max_ends = e1
  if e2 > tdac_err_pct_max_ends
    let tdac_err_pct_max_ends = e2
  end
  if e3 > tdac_err_pct_max_ends
    let tdac_err_pct_max_ends = e3
  end
  if e4 > tdac_err_pct_max_ends
    let tdac_err_pct_max_ends = e4
  end
  let e1 = vecmax(abs(100*(iplo/ipm - 1)))
  let e2 = vecmax(abs(100*(inlo/inm - 1)))
  let e3 = vecmax(abs(100*(iphi/ipm - 1)))
  let e4 = vecmax(abs(100*(inhi/inm - 1)))
  let tdac_compl_pct = e1
  if e2 > tdac_compl_pct
    let tdac_compl_pct = e2
  end
  if e3 > tdac_compl_pct
    let tdac_compl_pct = e3
  end
  if e4 > tdac_compl_pct
    let tdac_compl_pct = e4
  end
  let tdac_np_pct_max = vecmax(abs(100*(inm/ipm - 1)))
  let tdac_errp_c0_pct = errp[0]
  let tdac_errn_c0_pct = errn[0]
  let tdac_errp_c15_pct = errp[15]
  let tdac_errn_c15_pct = errn[15]
  let hr = (iph + inh)/(ipm + inm)
  let hyst_ratio_c0 = hr[0]
  let hyst_ratio_c5 = hr[5]
  let hyst_ratio_c15 = hr[15]
  let hyst_db_c5 = 20*log10(hr[5])
  let hyst_ratio_min = vecmin(hr)
  let hyst_ratio_max = vecmax(hr)
  let tdac_off_na = 1000*abs(jp[8])
  if 1000*abs(jn[8]) > tdac_off_na
    let tdac_off_na = 1000*abs(jn[8])
  end
  let odac_lsb_ua = (ior[63] - ior[0])/63
  let odac_lsb_err_pct = 100*(odac_lsb_ua/(0.4*unit_p_ua) - 1)
  let odac_i0_na = ior[0]*1000
  let st = vector(63)
  let m = 0
  while m < 63
    let st[m] = ior[m+1] - ior[m]
    let m = m + 1
  end
  let dnl = st/odac_lsb_ua - 1
  let odac_msb_step_ua = st[31]
  let odac_dnl_msb_lsb = dnl[31]
  let odac_dnl_min_lsb = vecmin(dnl)
  let odac_dnl_max_lsb = vecmax(dnl)
  let odac_zero_ua = ior[32] - iop[32]
  let z = abs(jr - js)
  let odac_zero_ua_ends = z[2]
  let m = 3
  while m < 8
    if z[m] > odac_zero_ua_ends
      let odac_zero_ua_ends = z[m]
    end
    let m = m + 1
    if m = 4
      let m = 6
    end
  end
  let oref = vector(6)
  let oref[0] = ior[1]
  let oref[1] = ior[1]
  let oref[2] = ior[32]
  let oref[3] = ior[32]
  let oref[4] = ior[63]
  let oref[5] = ior[63]
  let e1 = vecmax(abs(100*(jr[0,5]/oref - 1)))
  let e2 = vecmax(abs(100*(js[0,5]/iop[32] - 1)))
  let odac_compl_pct = e1
  if e2 > e1
    let odac_compl_pct = e2
  end
  let supply_ua = isup
  print unit_n_ua unit_p_ua
  print tdac_err_pct_max tdac_err_pct_max_ends tdac_compl_pct tdac_np_pct_max
  print tdac_errp_c0_pct tdac_errn_c0_pct tdac_errp_c15_pct tdac_errn_c15_pct
  print hyst_ratio_c0 hyst_ratio_c5 hyst_ratio_c15 hyst_db_c5 hyst_ratio_min hyst_ratio_max
  print tdac_off_na
  print odac_lsb_ua odac_lsb_err_pct odac_i0_na odac_msb_step_ua
  print odac_dnl_msb_lsb odac_dnl_min_lsb odac_dnl_max_lsb
  print odac_zero_ua odac_zero_ua_ends odac_compl_pct supply_ua
else
  echo dac_error: a DC operating point failed - no DC figure printed
end

* --- settling (PWL values): THR 7 -> 8 and TRIM 31 -> 32 at 20 ns, HYS 0 -> 1 at 70 ns;
*     settled = within 0.5 % of the current 45 ns after the edge
alter ven dc = $&vv
alter vrpo dc = 0.15
alter vrps dc = 0.15
tran 0.1n 120n 0 0.25n
let ip = i(vrpt)
let in = -i(vrnt)
let io = i(vrpo)
meas tran ipa find ip at=65n
meas tran ina find in at=65n
meas tran ioa find io at=65n
meas tran ipb find ip at=115n
meas tran inb find in at=115n
let dpa = abs(ip - ipa)/ipa
let dna = abs(in - ina)/ina
let doa = abs(io - ioa)/ioa
let dpb = abs(ip - ipb)/ipb
let dnb = abs(in - inb)/inb
meas tran tpa when dpa=0.005 cross=last from=15n to=65n
meas tran tna when dna=0.005 cross=last from=15n to=65n
meas tran toa when doa=0.005 cross=last from=15n to=65n
meas tran tpb when dpb=0.005 cross=last from=65n to=115n
meas tran tnb when dnb=0.005 cross=last from=65n to=115n
let tdac_settle_code_ns = (tpa - 20.1n)*1e9
if tna > tpa
  let tdac_settle_code_ns = (tna - 20.1n)*1e9
end
let tdac_settle_hys_ns = (tpb - 70.1n)*1e9
if tnb > tpb
  let tdac_settle_hys_ns = (tnb - 70.1n)*1e9
end
let odac_settle_ns = (toa - 20.1n)*1e9
print tdac_settle_code_ns
print tdac_settle_hys_ns
print odac_settle_ns
.endc
.end
