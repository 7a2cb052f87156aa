* stab: the booster loop of los_rect and its load's bias loop by Tian's double injection, at rest and at +-40 and +-160 uA DC
* prints pm_LOOP_POINT_deg and gm_LOOP_POINT_db for each loop and bias point, then the least: phase_margin_deg, gain_margin_db

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/los_bias.spice
.include ../cells/los_rect.spice
.include ../cells/los_filt.spice
.include ../cells/los_comp.spice

.param vdd=1.2
.param idc=0

vsup vs 0 {vdd}
rsup vs VDD 1
iref 0 IREF 10u
rirf IREF 0 20meg
cirf IREF 0 50f
ven ens 0 {vdd}
xben EN ens VDD 0 sg13g2_buf_1
vcal cals 0 0
xbcal CAL cals VDD 0 sg13g2_buf_1
xbhy HYON ens VDD 0 sg13g2_buf_1

* input: the flat bench's Norton source, here with a DC current
iin 0 IIN dc {idc}
rsrc IIN 0 1meg
csrc IIN 0 40f

xbias VDD 0 IREF EN NB PB los_bias
xrect VDD 0 IIN CAL EN RP RPR RN RNR OUTP OUTN NB PB los_rect
xfilt VDD 0 EN OUTP OUTN los_filt
xcomp VDD 0 OUTP OUTN EN HYON SIG NB PB los_comp
cwo1 OUTP 0 5f
cwo2 OUTN 0 5f
csig SIG 0 5f
cw1 RP 0 5f
cw2 RPR 0 5f
cw3 RN 0 5f
cw4 RNR 0 5f

* injection across xrbo (AO to AOC) for the booster loop and across xrf (AO to AOG, xbl's gate)
* for its load's bias loop: a floating current source across a resistor is a voltage source of
* i x R in series with it (Norton), so each loop is broken without a series element
iserb xrect.ao xrect.aoc dc 0 ac 0
ishb 0 xrect.ao dc 0 ac 0
iserl xrect.ao xrect.aog dc 0 ac 0
ishl 0 xrect.ao dc 0 ac 0
* copies of xrbo and xrf fed 1 A of AC read their R at this corner
irulb 0 RULB dc 0 ac 1
xrulb RULB 0 0 rppd w=2u l=1.6u b=0
irull 0 RULL dc 0 ac 1
xrull RULL 0 0 rhigh w=0.5u l=308u b=0

.control
set num_threads=1
let pm_least = 1000
let gm_least = 1000
let failed = 0
let loop = 0
foreach lp booster load
  if loop = 0
    set ser = iserb
    set sh = ishb
    set fwd = aoc
    set rul = rulb
  else
    set ser = iserl
    set sh = ishl
    set fwd = aog
    set rul = rull
  end
  let k = 0
  foreach pt rest p40 m40 p160 m160
    if k = 0
      alterparam idc=0
    end
    if k = 1
      alterparam idc=40u
    end
    if k = 2
      alterparam idc=-40u
    end
    if k = 3
      alterparam idc=160u
    end
    if k = 4
      alterparam idc=-160u
    end
    let k = k + 1
    reset

* voltage injection
    alter $ser acmag=1
    alter $sh acmag=0
    ac dec 40 1e3 1e11
    let tv = -v(xrect.ao)/(v(xrect.ao) + v($rul))
    set pv = $curplot

* current injection
    alter $ser acmag=0
    alter $sh acmag=1
    ac dec 40 1e3 1e11
    let ifw = (v(xrect.ao) - v(xrect.$fwd))/v($rul)
    alter $sh acmag=0
    let ti = (1 - ifw)/ifw
    let tv = {$pv}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*ph(t)
    let re = real(t)
    let im = imag(t)
    let n = length(t)
    let f = real(frequency)

* unity-gain crossings: phase margin 180 - abs(phase), interpolated in dB
    let pm = 1000
    let ncross = 0
    let j = 1
    while j < n
      if (tdb[j-1] >= 0 and tdb[j] < 0) or (tdb[j-1] < 0 and tdb[j] >= 0)
        let a = tdb[j-1]/(tdb[j-1] - tdb[j])
        let pma = 180 - abs(tph[j-1])
        let pmb = 180 - abs(tph[j])
        let pmx = pma + a*(pmb - pma)
        let fx = f[j]
        echo stab: $lp $pt: unity loop gain at $&fx Hz, phase margin $&pmx deg
        if pmx < pm
          let pm = pmx
        end
        let ncross = ncross + 1
      end
      let j = j + 1
    end

* phase crossings of 180 degrees (T real and negative): gain margin -20 log abs(T). Above the
* sweep the loop only rolls off, so its attenuation at 100 GHz bounds any crossing beyond it.
    let gm = -tdb[n-1]
    let j = 1
    while j < n
      if re[j] < 0 and ((im[j-1] >= 0 and im[j] < 0) or (im[j-1] < 0 and im[j] >= 0))
        let a = im[j-1]/(im[j-1] - im[j])
        let gmx = -(tdb[j-1] + a*(tdb[j] - tdb[j-1]))
        let fx = f[j]
        echo stab: $lp $pt: 180 degrees at $&fx Hz, gain margin $&gmx dB
        if gmx < gm
          let gm = gmx
        end
      end
      let j = j + 1
    end

    let peak = vecmax(tdb)
    if ncross = 0
      echo stab: $lp $pt: the loop gain never reaches 1 (peak $&peak dB): probe or booster broken
      let failed = 1
    else
      echo pm_{$lp}_{$pt}_deg = $&pm
      echo gm_{$lp}_{$pt}_db = $&gm
      let pm_least = min(pm_least, pm)
      let gm_least = min(gm_least, gm)
    end
  end
  let loop = loop + 1
end

* a point without a unity-gain crossing leaves both figures unprinted, so both rows fail
if failed = 0
  let phase_margin_deg = pm_least
  let gain_margin_db = gm_least
  print phase_margin_deg gain_margin_db
end
.endc
.end
