* calsig: calibration with a live link (design review F4). As the cal deck, but a 160 uA peak,
* 50 MHz sine is present at IIN from before EN rises to the end of the calibration: during CAL
* the input is steered into the dummy rectifier, so the code must match the best code of the
* no-signal sweep (operating points, where the sine is zero) within 1 LSB. Prints cycles and,
* from benches/post/null.py, code_err_lsb (final code with the signal less the best code
* without it).

.include include/cells.sp
.param vdd=1.2
.param code=0
.param ten=0.3e-6
.include include/rig.sp
.include include/force.sp
* the live link: 160 uA peak at 50 MHz from 0.1 us
bin 0 IIN i={160e-6*sin(2*pi*50e6*(time-0.1e-6))*(time > 0.1e-6)}

.save v(EN) v(RDY) v(SIG) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5) v(vs) v(xana.xcomp.o2) v(xana.xcomp.d3)
.control
tran 0.1n 8.8u 0 0.2n
meas tran t_en when v(EN)=0.5 rise=1
meas tran t_rdy when v(RDY)=0.5 rise=1
let cycles = (t_rdy - t_en)/50e-9
echo cycles = $&cycles
let vddv = v(vs)[0]
let cf = (v(TRIM0)+2*v(TRIM1)+4*v(TRIM2)+8*v(TRIM3)+16*v(TRIM4)+32*v(TRIM5))/vddv
let cfin = floor(cf[length(cf)-1] + 0.5)
echo final_code = $&cfin
set vdds = "$&vddv"
set cfs = "$&cfin"
setplot const
let k = 0
* hold the logic aside: calibration state, no threshold, no hysteresis
alter vforce dc = $vdds
alter ven0 dc = $vdds
alter vfcal dc = $vdds
alter vfthr dc = 0
alter vfhys dc = 0
while k <= 63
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
