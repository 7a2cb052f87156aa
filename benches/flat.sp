* flat: rectifier core and filter at 10 and 500 MHz, 40 uA peak, and the rectified means
* prints drop_db, mean_c{0,5,15}_f{10,50,500}_ua, ratio_c{0,5,15}_f{10,50,500}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/los_bias.spice
.include ../cells/los_rect.spice
.include ../cells/los_filt.spice
.include ../cells/los_comp.spice

.param vdd=1.2
.param amp=40u fin=10e6

vsup vs 0 {vdd}
rsup vs VDD 1
iref 0 IREF 10u
rirf IREF 0 20meg
cirf IREF 0 50f
* enable high, CAL low (normal operation), comparator hysteresis on, through kit buffers
ven ens 0 {vdd}
xben EN ens VDD 0 sg13g2_buf_1
vcal cals 0 0
xbcal CAL cals VDD 0 sg13g2_buf_1
xbhy HYON ens VDD 0 sg13g2_buf_1

* input: Norton source 1 Mohm || 20 fF plus 20 fF of route
iin 0 IIN dc 0 sin(0 {amp} {fin} 0 0 0)
rsrc IIN 0 1meg
csrc IIN 0 40f

xbias VDD 0 IREF EN NB PB los_bias
xrect VDD 0 IIN CAL EN RP RPR RN RNR OUTP OUTN NB PB los_rect
xfilt VDD 0 EN OUTP OUTN los_filt
xcomp VDD 0 OUTP OUTN EN HYON SIG NB PB los_comp
cwo1 OUTP 0 5f
cwo2 OUTN 0 5f
csig SIG 0 5f
* RP..RNR carry the DACs in the macro; here 5 fF of wire each
cw1 RP 0 5f
cw2 RPR 0 5f
cw3 RN 0 5f
cw4 RNR 0 5f

* a ruler: a copy of R1 (rppd w=4u l=31u) fed 10 uA, to read R at this corner
iruler 0 RUL 10u
xruler RUL 0 0 rppd w=4u l=31u b=0

.control
* -- rest point: R and the zero-input pair inputs
op
let rr = v(rul)/10e-6
let vzero = v(rp) - v(rpr) + v(rnr) - v(rn)
* measures land in each analysis' own plot, so results travel as strings between runs
set rrs = "$&rr"
set vzs = "$&vzero"
print rr

* -- averaged filter output: zero input, 10 MHz and 500 MHz at 40 uA peak
alterparam amp=0
reset
tran 2n 1.6u 0 2n
let vd = v(outp) - v(outn)
meas tran vout0 avg vd from=1.4u to=1.6u
set v0s = "$&vout0"
alterparam amp=40u
alterparam fin=10e6
reset
tran 0.5n 1.6u 0 0.5n
let vd = v(outp) - v(outn)
meas tran vout10 avg vd from=1.4u to=1.6u
set v10s = "$&vout10"
alterparam fin=500e6
reset
tran 20p 1.6u 0 20p
let vd = v(outp) - v(outn)
meas tran vout500 avg vd from=1.4u to=1.6u
set v500s = "$&vout500"
let drop_db = 20*log10(($v500s - $v0s)/($v10s - $v0s))
print drop_db

* -- rectified means at codes 0, 5, 15 and 10, 50, 500 MHz (short runs: 4 periods, then 2)
foreach c 0 5 15
  foreach f 10 50 500
    let ampv = (20+4*$c)*1e-6
    let fv = $f*1e6
    set amps = "$&ampv"
    set fs = "$&fv"
    let per = 1/fv
    let t0 = 4*per
    let t1 = 6*per
    let tstep = per/200
    set t0s = "$&t0"
    set t1s = "$&t1"
    set tss = "$&tstep"
    if $f = 500
      set t0s = 40e-9
      set t1s = 60e-9
    end
    alterparam amp=$amps
    alterparam fin=$fs
    reset
    tran $tss $t1s 0 $tss
    let vrr = v(rp) - v(rpr)
    let vnn = v(rnr) - v(rn)
    meas tran vr avg vrr from=$t0s to=$t1s
    meas tran vn avg vnn from=$t0s to=$t1s
    let mean = (vr + vn - $vzs)/$rrs
    let mua = mean*1e6
    let rat = mean/(2/pi*$amps)
    echo mean_c{$c}_f{$f}_ua = $&mua
    echo ratio_c{$c}_f{$f} = $&rat
  end
end
.endc
.end
