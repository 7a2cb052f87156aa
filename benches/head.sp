* head: headroom of the rectifier's diodes, pairs and tails, with the DACs and the filter connected
* prints head_min_mv and, per case, the least Vds - Vdsat: head_rest_mv, head_c{0,5,15}_bal_mv, head_c{0,5,15}_peak_mv

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/los_bias.spice
.include ../cells/los_rect.spice
.include ../cells/los_filt.spice
.include ../cells/los_comp.spice
.include ../cells/los_tdac.spice
.include ../cells/los_odac.spice
.include ../cells/los_analog.spice

.param vdd=1.2
.param amp=0 fin=50e6
.param thren=0 b0=0 b1=0 b2=0 b3=0

vsup vs 0 {vdd}
rsup vs VDD 1
iref 0 IREF 10u
rirf IREF 0 20meg
cirf IREF 0 50f

* input: 1 Mohm || 40 fF source
iin 0 IIN dc 0 sin(0 {amp} {fin} 0 0 0)
rsrc IIN 0 1meg
csrc IIN 0 40f

* controls through kit buffers: enabled, CAL low, hysteresis off, trim code 32
vhi hi 0 {vdd}
vlo lo 0 0
xben EN hi VDD 0 sg13g2_buf_1
xbcal CAL lo VDD 0 sg13g2_buf_1
xbhy HYST_EN lo VDD 0 sg13g2_buf_1
vthe the 0 {thren*vdd}
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
vt3 t3 0 {b3*vdd}
xbthe THR_EN the VDD 0 sg13g2_buf_1
xbt0 THR0 t0 VDD 0 sg13g2_buf_1
xbt1 THR1 t1 VDD 0 sg13g2_buf_1
xbt2 THR2 t2 VDD 0 sg13g2_buf_1
xbt3 THR3 t3 VDD 0 sg13g2_buf_1
xbq0 TRIM0 lo VDD 0 sg13g2_buf_1
xbq1 TRIM1 lo VDD 0 sg13g2_buf_1
xbq2 TRIM2 lo VDD 0 sg13g2_buf_1
xbq3 TRIM3 lo VDD 0 sg13g2_buf_1
xbq4 TRIM4 lo VDD 0 sg13g2_buf_1
xbq5 TRIM5 hi VDD 0 sg13g2_buf_1

xana VDD 0 IIN IREF EN CAL THR_EN HYST_EN THR0 THR1 THR2 THR3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SIG los_analog
csig SIG 0 5f

* shadows: saturated copies of each device at its own Vgs and Vbs, so that the Vdsat is read
* from bench devices and the core may be schematic or extracted (whose devices are renumbered)
vshd shd 0 {vdd}
vshs shs 0 {-vdd}
egdp gdp 0 xana.xrect.vgp xana.xrect.x 1
ebdp bdp 0 xana.xrect.x xana.xrect.x 1
xsdp shs gdp 0 bdp sg13_lv_pmos w=12u l=0.13u ng=4
egdn gdn 0 xana.xrect.vgn xana.xrect.x 1
ebdn bdn 0 0 xana.xrect.x 1
xsdn shd gdn 0 bdn sg13_lv_nmos w=6u l=0.5u ng=2
egmp1 gmp1 0 xana.xrect.gp1 xana.xrect.sp1 1
ebmp1 bmp1 0 VDD xana.xrect.sp1 1
xsmp1 shs gmp1 0 bmp1 sg13_lv_pmos w=24u l=0.5u ng=4
egmp2 gmp2 0 xana.xrect.gp2 xana.xrect.sp2 1
ebmp2 bmp2 0 VDD xana.xrect.sp2 1
xsmp2 shs gmp2 0 bmp2 sg13_lv_pmos w=24u l=0.5u ng=4
egmn1 gmn1 0 xana.xrect.gn1 xana.xrect.sn1 1
ebmn1 bmn1 0 0 xana.xrect.sn1 1
xsmn1 shd gmn1 0 bmn1 sg13_lv_nmos w=8u l=0.5u ng=2
egmn2 gmn2 0 xana.xrect.gn2 xana.xrect.sn2 1
ebmn2 bmn2 0 0 xana.xrect.sn2 1
xsmn2 shd gmn2 0 bmn2 sg13_lv_nmos w=8u l=0.5u ng=2
egmtp1 gmtp1 0 xana.pb VDD 1
ebmtp1 bmtp1 0 VDD VDD 1
xsmtp1 shs gmtp1 0 bmtp1 sg13_lv_pmos w=40u l=2u ng=20
egmtp2 gmtp2 0 xana.pb VDD 1
ebmtp2 bmtp2 0 VDD VDD 1
xsmtp2 shs gmtp2 0 bmtp2 sg13_lv_pmos w=40u l=2u ng=20
egmtn1 gmtn1 0 xana.nb 0 1
ebmtn1 bmtn1 0 0 0 1
xsmtn1 shd gmtn1 0 bmtn1 sg13_lv_nmos w=40u l=4u ng=20
egmtn2 gmtn2 0 xana.nb 0 1
ebmtn2 bmtn2 0 0 0 1
xsmtn2 shd gmtn2 0 bmtn2 sg13_lv_nmos w=40u l=4u ng=20

.control
set num_threads=1
* results gather in the const plot; a case whose run failed leaves its entry at bad
setplot const
let bad = 1e30
let hmin = vector(7)*0 + bad
let hdev = vector(7)*0 - 1

* rest: no input, threshold DAC off
op
let h0 = v(xana.xrect.x) - v(xana.rp) - @n.xsdp.nsg13_lv_pmos[vdss]
let h1 = v(xana.rn) - v(xana.xrect.x) - @n.xsdn.nsg13_lv_nmos[vdss]
let h2 = v(xana.xrect.sp1) - v(xana.outn) - @n.xsmp1.nsg13_lv_pmos[vdss]
let h3 = v(xana.xrect.sp2) - v(xana.outp) - @n.xsmp2.nsg13_lv_pmos[vdss]
let h4 = v(xana.outp) - v(xana.xrect.sn1) - @n.xsmn1.nsg13_lv_nmos[vdss]
let h5 = v(xana.outn) - v(xana.xrect.sn2) - @n.xsmn2.nsg13_lv_nmos[vdss]
let h6 = v(VDD) - v(xana.xrect.sp1) - @n.xsmtp1.nsg13_lv_pmos[vdss]
let h7 = v(VDD) - v(xana.xrect.sp2) - @n.xsmtp2.nsg13_lv_pmos[vdss]
let h8 = v(xana.xrect.sn1) - @n.xsmtn1.nsg13_lv_nmos[vdss]
let h9 = v(xana.xrect.sn2) - @n.xsmtn2.nsg13_lv_nmos[vdss]
let hv = vector(10)
let hv[0] = h0
let hv[1] = h1
let hv[2] = h2
let hv[3] = h3
let hv[4] = h4
let hv[5] = h5
let hv[6] = h6
let hv[7] = h7
let hv[8] = h8
let hv[9] = h9
let hw = vecmin(hv)
let kw = 0
let k = 0
while k < 10
  if hv[k] = hw
    let kw = k
  end
  let k = k + 1
end
set hws = "$&hw"
set kws = "$&kw"
destroy
setplot const
let hmin[0] = $hws
let hdev[0] = $kws

* codes 0, 5, 15: the code's threshold current on, a 50 MHz sine at the code's threshold; the balance is
* each device's mean over the last 8 periods, the peak its least value there (filter settled by 1 us)
alterparam thren=1
let j = 1
foreach c 0 5 15
  let ampv = (20 + 4*$c)*1e-6
  set amps = "$&ampv"
  alterparam amp=$amps
  let bb0 = $c - 2*floor($c/2)
  let bb1 = floor($c/2) - 2*floor($c/4)
  let bb2 = floor($c/4) - 2*floor($c/8)
  let bb3 = floor($c/8)
  set s0 = "$&bb0"
  set s1 = "$&bb1"
  set s2 = "$&bb2"
  set s3 = "$&bb3"
  alterparam b0=$s0
  alterparam b1=$s1
  alterparam b2=$s2
  alterparam b3=$s3
  reset
  save all @n.xsdp.nsg13_lv_pmos[vdss] @n.xsdn.nsg13_lv_nmos[vdss] @n.xsmp1.nsg13_lv_pmos[vdss] @n.xsmp2.nsg13_lv_pmos[vdss] @n.xsmn1.nsg13_lv_nmos[vdss] @n.xsmn2.nsg13_lv_nmos[vdss] @n.xsmtp1.nsg13_lv_pmos[vdss] @n.xsmtp2.nsg13_lv_pmos[vdss] @n.xsmtn1.nsg13_lv_nmos[vdss] @n.xsmtn2.nsg13_lv_nmos[vdss]
  * 0.25 ns, 1/80 of the period: within 0.04 mV of a 0.1 ns step at the three corners
  tran 0.25n 1.16u 0 0.25n
  linearize
  let h0 = v(xana.xrect.x) - v(xana.rp) - @n.xsdp.nsg13_lv_pmos[vdss]
  let h1 = v(xana.rn) - v(xana.xrect.x) - @n.xsdn.nsg13_lv_nmos[vdss]
  let h2 = v(xana.xrect.sp1) - v(xana.outn) - @n.xsmp1.nsg13_lv_pmos[vdss]
  let h3 = v(xana.xrect.sp2) - v(xana.outp) - @n.xsmp2.nsg13_lv_pmos[vdss]
  let h4 = v(xana.outp) - v(xana.xrect.sn1) - @n.xsmn1.nsg13_lv_nmos[vdss]
  let h5 = v(xana.outn) - v(xana.xrect.sn2) - @n.xsmn2.nsg13_lv_nmos[vdss]
  let h6 = v(VDD) - v(xana.xrect.sp1) - @n.xsmtp1.nsg13_lv_pmos[vdss]
  let h7 = v(VDD) - v(xana.xrect.sp2) - @n.xsmtp2.nsg13_lv_pmos[vdss]
  let h8 = v(xana.xrect.sn1) - @n.xsmtn1.nsg13_lv_nmos[vdss]
  let h9 = v(xana.xrect.sn2) - @n.xsmtn2.nsg13_lv_nmos[vdss]
  let i0 = length(time) - 641
  let i1 = length(time) - 1
  let hb = vector(10)
  let hp = vector(10)
  let hb[0] = mean(h0[i0,i1])
  let hp[0] = vecmin(h0[i0,i1])
  let hb[1] = mean(h1[i0,i1])
  let hp[1] = vecmin(h1[i0,i1])
  let hb[2] = mean(h2[i0,i1])
  let hp[2] = vecmin(h2[i0,i1])
  let hb[3] = mean(h3[i0,i1])
  let hp[3] = vecmin(h3[i0,i1])
  let hb[4] = mean(h4[i0,i1])
  let hp[4] = vecmin(h4[i0,i1])
  let hb[5] = mean(h5[i0,i1])
  let hp[5] = vecmin(h5[i0,i1])
  let hb[6] = mean(h6[i0,i1])
  let hp[6] = vecmin(h6[i0,i1])
  let hb[7] = mean(h7[i0,i1])
  let hp[7] = vecmin(h7[i0,i1])
  let hb[8] = mean(h8[i0,i1])
  let hp[8] = vecmin(h8[i0,i1])
  let hb[9] = mean(h9[i0,i1])
  let hp[9] = vecmin(h9[i0,i1])
  let hbw = vecmin(hb)
  let hpw = vecmin(hp)
  let kb = 0
  let kp = 0
  let k = 0
  while k < 10
    if hb[k] = hbw
      let kb = k
    end
    if hp[k] = hpw
      let kp = k
    end
    let k = k + 1
  end
  set hbs = "$&hbw"
  set hps = "$&hpw"
  set kbs = "$&kb"
  set kps = "$&kp"
  destroy all
  setplot const
  let hmin[j] = $hbs
  let hmin[j+1] = $hps
  let hdev[j] = $kbs
  let hdev[j+1] = $kps
  let j = j + 2
end

* figures, only when every case ran
if vecmax(hmin) < 1e29
  let head_min_mv = vecmin(hmin)*1e3
  let head_rest_mv = hmin[0]*1e3
  let head_c0_bal_mv = hmin[1]*1e3
  let head_c0_peak_mv = hmin[2]*1e3
  let head_c5_bal_mv = hmin[3]*1e3
  let head_c5_peak_mv = hmin[4]*1e3
  let head_c15_bal_mv = hmin[5]*1e3
  let head_c15_peak_mv = hmin[6]*1e3
  print head_min_mv
  print head_rest_mv head_c0_bal_mv head_c0_peak_mv head_c5_bal_mv head_c5_peak_mv head_c15_bal_mv head_c15_peak_mv

  echo worst device (0 xdp, 1 xdn, 2 xmp1, 3 xmp2, 4 xmn1, 5 xmn2, 6 xmtp1, 7 xmtp2, 8 xmtn1, 9 xmtn2)
  print hdev
else
  echo head_error: a case did not run - no figure printed
end
.endc
.end
