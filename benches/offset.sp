* offset: input-referred offset of the whole LOS detector before and after calibration.
* The RTL calibrates (through d_cosim) with no input; then, in the same run and on the same
* mismatch sample, the bench mux holds the logic's final state aside and an operating point is
* solved at trim codes around the one found, in normal operation (CAL = 0, the input switched
* back to the rectifier with no signal: the diodes' own quiescent-current error counts, review
* case 1), threshold DAC and all hysteresis off. The comparator decides where its output node
* o2 equals the mirror node d3 (its decision device copies the mirror diode), so o2 - d3 crosses
* zero at a fractional trim code c0, the exact null of the whole chain (rectifier, pairs,
* filter and comparator). With 0.4 uA a code (input-referred, DC):
*   residual_ua = 0.4 (c0 - c_final)   offset left after calibration (either sign)
*   before_ua   = 0.4 (c0 - 32)        offset with no trim (code 32)
* benches/post/null.py computes both from the sweep lines that this deck echoes.

.include include/cells.sp
.param vdd=1.2
.param code=0
.param ten=0.3e-6
.include include/rig.sp
.include include/force.sp
* no input: the Norton source's impedance alone

.save v(EN) v(RDY) v(SIG) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5) v(vs) v(xana.xcomp.o2) v(xana.xcomp.d3)
.control
tran 0.5n 8.8u 0 2n
meas tran t_en when v(EN)=0.5 rise=1
meas tran t_rdy when v(RDY)=0.5 rise=1
let vddv = v(vs)[0]
let cf = (v(TRIM0)+2*v(TRIM1)+4*v(TRIM2)+8*v(TRIM3)+16*v(TRIM4)+32*v(TRIM5))/vddv
let cfin = floor(cf[length(cf)-1] + 0.5)
echo final_code = $&cfin
set vdds = "$&vddv"
set cfs = "$&cfin"
setplot const
let k = $cfs - 4
* hold the logic aside: normal operation, no threshold, no hysteresis
alter vforce dc = $vdds
alter ven0 dc = $vdds
alter vfcal dc = 0
alter vfthr dc = 0
alter vfhys dc = 0
while k <= $cfs + 4
  if k >= 0 & k <= 63
    let b0 = k - 2*floor(k/2)
    let b1 = floor(k/2) - 2*floor(k/4)
    let b2 = floor(k/4) - 2*floor(k/8)
    let b3 = floor(k/8) - 2*floor(k/16)
    let b4 = floor(k/16) - 2*floor(k/32)
    let b5 = floor(k/32)
    let v0 = b0*$vdds
    let v1 = b1*$vdds
    let v2 = b2*$vdds
    let v3 = b3*$vdds
    let v4 = b4*$vdds
    let v5 = b5*$vdds
    alter vftr0 dc = $&v0
    alter vftr1 dc = $&v1
    alter vftr2 dc = $&v2
    alter vftr3 dc = $&v3
    alter vftr4 dc = $&v4
    alter vftr5 dc = $&v5
    set ks = "$&k"
    op
    rusage time
    let dv = v(xana.xcomp.o2) - v(xana.xcomp.d3)
    let sg = v(sig)/$vdds
    echo sweep_code = $ks
    echo sweep_dv = $&dv
    echo sweep_sig = $&sg
    setplot const
  end
  let k = k + 1
end
.endc
.end
