* rig: the whole LOS detector with the datasheet's pin conditions, for the whole-circuit decks
* (top, thr, offset, cal). The including deck sets .param vdd, code and ten (EN rising, s),
* includes the kit's models and cells, and drives IIN with its own ideal current source.
*   IIN: the Norton source's 1 Mohm || 20 fF plus 20 fF of route. The source resistance is
*        .param rsrc (1 Mohm, the pin condition); the sensitivity run (design review F3,
*        `make sens200k`) sets it to 200 kohm.
*   IREF: 10 uA from 20 Mohm || 50 fF.  VDD through 1 ohm from {vdd}.
*   CLK 20 MHz, EN and THR[3:0] from 200 ps edges through kit buffers (the chip's drivers).
*   LOS and RDY each load one kit gate and 20 fF.
* The deck adds the logic: include/logic.sp (the logic drives the analog directly, as in the
* macro) or include/force.sp (the logic inside a bench wrapper that sweeps the trim code after
* the calibration).

vsup vs 0 {vdd}
rsup vs VDD 1
iref 0 IREF 10u
rirf IREF 0 20meg
cirf IREF 0 50f

.param rsrc=1e6
rsrc IIN 0 {rsrc}
csrc IIN 0 40f

* nclk: clock pulses before CLK stops (0: never), so a run can stop it after RDY
.param nclk=0
vclk clks 0 pulse(0 {vdd} 0 200p 200p 24.8n 50n {nclk})
ven ens 0 pwl(0 0 {ten} 0 {ten+200p} {vdd})
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
xbclk CLK clks VDD 0 sg13g2_buf_1
xben EN ens VDD 0 sg13g2_buf_1
xbt0 THR0 t0s VDD 0 sg13g2_buf_1
xbt1 THR1 t1s VDD 0 sg13g2_buf_1
xbt2 THR2 t2s VDD 0 sg13g2_buf_1
xbt3 THR3 t3s VDD 0 sg13g2_buf_1

xana VDD 0 IIN IREF EN CAL THR_EN HYST_EN THR0 THR1 THR2 THR3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SIG los_analog
xllos losl LOS VDD 0 sg13g2_inv_1
clos LOS 0 20f
xlrdy rdyl RDY VDD 0 sg13g2_inv_1
crdy RDY 0 20f

* ngspice lowers trtol from 7 to 1 for the whole circuit when an XSPICE device (the d_cosim
* bridge, in every deck that includes this rig) is in it; xtrtol keeps the default of 7
* (doc/failures.md: the same figures to 4 digits at tt, thr and top, with 30 % fewer solver
* iterations).
.control
set xtrtol=7
.endc
