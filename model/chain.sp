* chain: the analog half's DAC currents, offset null, filter time constant and rectified mean
* writes dc sweeps as tables and prints the transient figures as "name = number"

.param fin=50e6 afix=0 dacrun=1
.param tstair=0.45e-6 tst=0.3e-6

vsup vs 0 {vdd}
rsup vs VDD 1
iref 0 IREF 10u
rirf IREF 0 20meg
cirf IREF 0 50f

* input: Norton source, 1 Mohm || 20 fF and 20 fF of route; envelope in uA
rsrc IIN 0 1meg
csrc IIN 0 40f
venv env 0 pwl(0 {afix} {tst} {afix} {tst+1n} 10 {tst+tstair} 10 {tst+tstair+1n} 20
+ {tst+2*tstair} 20 {tst+2*tstair+1n} 28.28 {tst+3*tstair} 28.28 {tst+3*tstair+1n} 40
+ {tst+4*tstair} 40 {tst+4*tstair+1n} 56.57 {tst+5*tstair} 56.57 {tst+5*tstair+1n} 80
+ {tst+6*tstair} 80 {tst+6*tstair+1n} 113.1 {tst+7*tstair} 113.1)
bin 0 IIN i=1e-6*v(env)*sin(2*pi*fin*time)

* DAC codes 0 to 31, 30 ns each from 10 ns, as a binary count of 200 ps edges (bit 4 is
* HYST_EN); a trim step of 4 codes at 2 us for the filter's time constant (tran only)
vthren THR_EN 0 pwl(0 0 2n 0 2.2n {vdd*dacrun} 980n {vdd*dacrun} 980.2n 0)
vt0 THR0 0 pulse(0 {vdd*dacrun} 40n 200p 200p 29.8n 60n 16)
vt1 THR1 0 pulse(0 {vdd*dacrun} 70n 200p 200p 59.8n 120n 8)
vt2 THR2 0 pulse(0 {vdd*dacrun} 130n 200p 200p 119.8n 240n 4)
vt3 THR3 0 pulse(0 {vdd*dacrun} 250n 200p 200p 239.8n 480n 2)
vhy HYST_EN 0 pulse(0 {vdd*dacrun} 490n 200p 200p 479.8n 960n 1)
vtstep tstep 0 pwl(0 0 2u 0 2.0002u {vdd*dacrun} 2.5u {vdd*dacrun} 2.5002u 0)
ven EN 0 {vdd}
vcalsel calsel 0 0
bcal CAL 0 v={vdd}*v(calsel)

* trim pins from a selector level (dc sweeps)
vtrims trims 0 32
bm0 TRIM0 0 v={vdd}*(v(trims) - 2*floor(v(trims)/2 + 1e-3))
bm1 TRIM1 0 v={vdd}*(floor(v(trims)/2 + 1e-3) - 2*floor(v(trims)/4 + 1e-3))
bm2 TRIM2 0 v={vdd}*(floor(v(trims)/4 + 1e-3) - 2*floor(v(trims)/8 + 1e-3)) + v(tstep)
bm3 TRIM3 0 v={vdd}*(floor(v(trims)/8 + 1e-3) - 2*floor(v(trims)/16 + 1e-3))
bm4 TRIM4 0 v={vdd}*(floor(v(trims)/16 + 1e-3) - 2*floor(v(trims)/32 + 1e-3))
bm5 TRIM5 0 v={vdd}*(floor(v(trims)/32 + 1e-3) - 2*floor(v(trims)/64 + 1e-3))

xana VDD 0 IIN IREF EN CAL THR_EN HYST_EN THR0 THR1 THR2 THR3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TRIM5 SIG los_analog
xlsig sigl SIG VDD 0 sg13g2_inv_1

* ruler: a copy of R1 fed 10 uA reads R at this corner
iruler 0 RUL 10u
xrula RUL rul_1 0 rppd w=4u l=15.36u b=0
xrulb rul_1 0 0 rppd w=4u l=15.36u b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* offset null: trim sweeps in calibration (CAL high) and in operation (CAL low)
alter vcalsel dc = 1
dc vtrims 24 40 1
wrdata trim_cal.txt v(xana.xcomp.o2) v(xana.xcomp.d3) v(xana.rpr) v(xana.outp) v(xana.outn) v(rul)
alter vcalsel dc = 0
dc vtrims 24 40 1
wrdata trim_run.txt v(xana.xcomp.o2) v(xana.xcomp.d3) v(xana.rpr) v(xana.outp) v(xana.outn) v(rul)

* DAC codes and the filter's step, no input
alter vtrims dc = 32
alterparam tst = 1
reset
tran 1n 2.5u 0 2n
let vd = v(xana.outp) - v(xana.outn)
let vt = v(xana.rpr) - v(xana.rnr)
meas tran vt_rest find vt at=1.9u
let c = 0
while c < 32
  let tm = 38n + 30n*c
  meas tran vt_$&c find vt at=$&tm
  let c = c + 1
end
meas tran u0 avg vd from=2.04u to=2.06u
meas tran u1 avg vd from=2.12u to=2.14u
meas tran u2 avg vd from=2.20u to=2.22u

* amplitude stair at 50 MHz, a step each 0.45 us after 0.3 us at rest
alterparam tst = 0.3e-6
alterparam dacrun = 0
reset
tran 0.25n 3.45u 0 0.5n
let vr = v(xana.rp) - v(xana.rn)
meas tran vr_0 avg vr from=0.15u to=0.3u
let c = 1
while c < 8
  let tb = 0.15u + 0.45u*c
  let te = 0.3u + 0.45u*c
  meas tran vr_$&c avg vr from=$&tb to=$&te
  let c = c + 1
end

* 40 uA from the start at 10, 200 and 500 MHz, each read 0.4 to 0.6 us in, once the booster's
* bias has settled; steps of 1/50 of the period at 200 and 500 MHz
alterparam afix = 40
alterparam tst = 1
alterparam fin = 10e6
reset
tran 0.5n 600n 0 0.5n
let vr = v(xana.rp) - v(xana.rn)
meas tran vr_f10 avg vr from=400n to=600n
alterparam fin = 200e6
reset
tran 100p 600n 0 100p
let vr = v(xana.rp) - v(xana.rn)
meas tran vr_f200 avg vr from=400n to=600n
alterparam fin = 500e6
reset
tran 40p 600n 0 40p
let vr = v(xana.rp) - v(xana.rn)
meas tran vr_f500 avg vr from=400n to=600n
alterparam afix = 0
alterparam fin = 50e6
reset
tran 0.5n 300n 0 0.5n
let vr = v(xana.rp) - v(xana.rn)
meas tran vr_f0 avg vr from=200n to=300n
.endc
.end
