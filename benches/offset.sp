* offset: input-referred offset of the whole LOS detector before and after calibration.
* The RTL calibrates (through d_cosim) with no input. Then, in the same transient and on the same
* mismatch sample, the bench takes over the logic's outputs (include/force.sp) in normal
* operation (CAL = 0: the input switched back to the rectifier, with no signal, so the diodes'
* own quiescent-current error counts, review case 1), threshold DAC and all hysteresis off,
* and steps the trim code through the logic's final code +/- 4. The comparator decides where
* its node o2 equals its mirror node d3, so o2 - d3 crosses zero at a fractional code c0, the
* exact null of the whole chain (rectifier, pairs, filter, comparator). At 0.4 uA a code
* (input-referred, DC), benches/post/null.py prints:
*   residual_ua = 0.4 (c0 - final code)   the offset left after calibration (either sign)
*   before_ua   = 0.4 (c0 - 32)           the offset with no trim (code 32)

.include include/cells.sp
.param vdd=1.2
.param code=0
.param ten=0.3e-6
.param fcal=0
.include include/rig.sp
.include include/force.sp
* no input: the Norton source's impedance alone
.end
