* steady: a steady signal must keep LOS low (design review F1: a coupling path that blocked DC
* would let the filtered mean decay and LOS assert with the signal present).
* The analog half alone, at trim code 32, in normal operation (CAL = 0, THR_EN = HYST_EN = 1,
* every control through a kit buffer), threshold code 5 (40 uA): a 10 MHz sine
* of twice the threshold (80 uA peak) from 1 us, held for 21 us. The logic is left out here:
* with the signal 6 dB above the threshold, LOS is !SIG, and the trim moves the levels by a few
* percent at most. Prints:
*   t_deassert_us  SIG rising after the onset
*   steady_ok      1 only if SIG rose by 1.9 us and stays high from 2 us to the end (20 us)
*   sig_min        the least SIG over that window, over vdd
.include include/cells.sp
.param vdd=1.2
.param code=5
.param ipk={2*(20+4*code)*1e-6} fin=10e6 ton=0.5e-6 tend=22e-6

vsup vs 0 {vdd}
rsup vs VDD 1
iref 0 IREF 10u
rirf IREF 0 20meg
cirf IREF 0 50f
bin 0 IIN i={ipk*sin(2*pi*fin*(time-ton))*(time > ton)}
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
xbthr THR_EN hi VDD 0 sg13g2_buf_1
* HYST_EN rises at 0.2 us, as the logic raises it at the release: held high at DC, the hysteresis
* gate's loop through SIG leaves the operating point without a solution
vhys hys 0 pwl(0 0 0.2u 0 0.2002u {vdd})
xbhys HYST_EN hys VDD 0 sg13g2_buf_1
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

.save v(SIG)
.tran 1n {tend} 0 2n
.meas tran t_up when v(SIG)='vdd/2' rise=1 td='ton'
.meas tran t_deassert_us param='(t_up-ton)*1e6'
.meas tran sig_low min v(SIG) from=2e-6 to='tend'
.meas tran sig_min param='sig_low/vdd'
.meas tran steady_ok param='(sig_low > 0.8*vdd)*(t_up < 1.9e-6)'
.end
