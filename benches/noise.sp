* noise: the comparator input's noise at rest, an estimate from .noise (the detector works on a
* large signal, which .noise cannot hold); prints onoise_uv, the rms noise
* across the filter (1 kHz to 1 GHz)

.include include/cells.sp
.param vdd=1.2
.param code=5

vsup vs 0 {vdd}
rsup vs VDD 1
iref 0 IREF 10u
rirf IREF 0 20meg
cirf IREF 0 50f
iin 0 IIN dc 0 ac 1
rsrc IIN 0 1meg
csrc IIN 0 40f
vhi hi 0 {vdd}
vlo lo 0 0
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
xben EN hi VDD 0 sg13g2_buf_1
xbcal CAL lo VDD 0 sg13g2_buf_1
xbthr THR_EN lo VDD 0 sg13g2_buf_1
xbhys HYST_EN lo VDD 0 sg13g2_buf_1
xbt0 THR0 t0s VDD 0 sg13g2_buf_1
xbt1 THR1 t1s VDD 0 sg13g2_buf_1
xbt2 THR2 t2s VDD 0 sg13g2_buf_1
xbt3 THR3 t3s VDD 0 sg13g2_buf_1
xbr0 TRIM0 lo VDD 0 sg13g2_buf_1
xbr1 TRIM1 lo VDD 0 sg13g2_buf_1
xbr2 TRIM2 lo VDD 0 sg13g2_buf_1
xbr3 TRIM3 lo VDD 0 sg13g2_buf_1
xbr4 TRIM4 lo VDD 0 sg13g2_buf_1
xbr5 TRIM5 hi VDD 0 sg13g2_buf_1
xana VDD 0 IIN IREF EN CAL THR_EN HYST_EN THR0 THR1 THR2 THR3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SIG los_analog
* SIG's load in the macro: the logic's input buffer
xlsig sigl SIG VDD 0 sg13g2_buf_1


.control
set num_threads=1
* KLU breaks .noise here: the default solver for this run
option sparse
op
noise v(xana.outp,xana.outn) iin dec 20 1k 1g
setplot noise2
let onoise_uv = onoise_total*1e6
echo onoise_uv = $&onoise_uv
.endc
.end
