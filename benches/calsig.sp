* calsig: calibration with a live link (design review F4). As the cal deck, but a 160 uA peak,
* 50 MHz sine is present at IIN from before EN rises until the sweep starts. During CAL the input
* is steered into the dummy rectifier, so the code must match the best code found without the
* signal (the sweep runs with the input at zero) within 1 LSB. Prints cycles and code_err_lsb.

.include include/cells.sp
.param vdd=1.2
.param code=0
.param ten=0.3e-6
.param fcal=1
.include include/rig.sp
.include include/force.sp
* the live link: 160 uA peak at 50 MHz from 0.1 us to the last zero crossing 25 ns or more
* before the sweep starts (tsw)
.param tlink={0.1e-6+20e-9*floor((tsw-25e-9-0.1e-6)/20e-9)}
bin 0 IIN i={160e-6*sin(2*pi*50e6*(time-0.1e-6))*(time > 0.1e-6)*(time < tlink)}
.end
