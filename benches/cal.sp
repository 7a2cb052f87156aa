* cal: the RTL's trim search on transistors against the best code of a code sweep in the same
* run. The RTL calibrates through d_cosim with no input; then the bench takes over the logic's
* outputs (include/force.sp) in the calibration state (CAL = 1, threshold DAC and all
* hysteresis off) and steps the trim code through the final code +/- 4, reading SIG. The best
* code a search can reach is the largest code with SIG = 1 whose next code has SIG = 0
* (benches/post/null.py). Prints cycles (20 MHz cycles from EN rising to RDY rising) and
* code_err_lsb (final code less best code).

.include include/cells.sp
.param vdd=1.2
.param code=0
.param ten=0.3e-6
.param fcal=1
.include include/rig.sp
.include include/force.sp
* no input: the Norton source's impedance alone
.end
