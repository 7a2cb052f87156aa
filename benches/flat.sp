* flat: the analog half with both DACs (code 5, trim 32), 40 uA peak at 10 and 500 MHz
* prints drop_db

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
.param amp=40u fin=10e6

vsup vs 0 {vdd}
rsup vs VDD 1
iref 0 IREF 10u
rirf IREF 0 20meg
cirf IREF 0 50f

* enabled, CAL low, threshold on at code 5, trim code 32, through kit buffers; the DACs are
* the rectifier's real next stage on RP, RPR, RN and RNR
vhi hi 0 {vdd}
vlo lo 0 0
xben EN hi VDD 0 sg13g2_buf_1
xbcal CAL lo VDD 0 sg13g2_buf_1
xbthe THR_EN hi VDD 0 sg13g2_buf_1
xbhy HYST_EN lo VDD 0 sg13g2_buf_1
xbt0 THR0 hi VDD 0 sg13g2_buf_1
xbt1 THR1 lo VDD 0 sg13g2_buf_1
xbt2 THR2 hi VDD 0 sg13g2_buf_1
xbt3 THR3 lo VDD 0 sg13g2_buf_1
xbq0 TRIM0 lo VDD 0 sg13g2_buf_1
xbq1 TRIM1 lo VDD 0 sg13g2_buf_1
xbq2 TRIM2 lo VDD 0 sg13g2_buf_1
xbq3 TRIM3 lo VDD 0 sg13g2_buf_1
xbq4 TRIM4 lo VDD 0 sg13g2_buf_1
xbq5 TRIM5 hi VDD 0 sg13g2_buf_1

* input: Norton source 1 Mohm || 20 fF plus 20 fF of route
iin 0 IIN dc 0 sin(0 {amp} {fin} 0 0 0)
rsrc IIN 0 1meg
csrc IIN 0 40f

xana VDD 0 IIN IREF EN CAL THR_EN HYST_EN THR0 THR1 THR2 THR3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SIG los_analog
csig SIG 0 5f

.control
* only the filter's outputs are read, so only they are kept (40,000 points in the 500 MHz run)
save v(xana.outp) v(xana.outn)
* measures land in each analysis' own plot, so results travel as strings between runs
* -- averaged filter output: zero input, 10 MHz and 500 MHz at 40 uA peak
alterparam amp=0
reset
tran 2n 1.6u 0 2n
let vd = v(xana.outp) - v(xana.outn)
meas tran vout0 avg vd from=1.4u to=1.6u
set v0s = "$&vout0"
alterparam amp=40u
alterparam fin=10e6
reset
tran 0.5n 1.6u 0 0.5n
let vd = v(xana.outp) - v(xana.outn)
meas tran vout10 avg vd from=1.4u to=1.6u
set v10s = "$&vout10"
alterparam fin=500e6
reset
tran 40p 1.6u 0 40p
let vd = v(xana.outp) - v(xana.outn)
meas tran vout500 avg vd from=1.4u to=1.6u
set v500s = "$&vout500"
let drop_db = 20*log10(($v500s - $v0s)/($v10s - $v0s))
print drop_db

.endc
.end
