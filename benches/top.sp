* top: the whole LOS detector, calibration by the RTL, a 10 MHz burst at twice the code-5 threshold, then loss
* prints works, t_deassert_us, t_assert_us, idd_ma, idd_en_low_ua, trim_code, cal_cycles

.include include/cells.sp
.param vdd=1.2
* threshold code 5: 40 uA peak; the burst is 6 dB above it
.param code=5
.param fin=10e6
* timeline (s): enable, burst on, burst off, end
.param ten=0.3e-6 ton=10.8e-6 toff=14.8e-6 tend=17.8e-6
* largest step 0.5 ns, 1/200 of the burst's period: with 1 ns, ngspice 45 stopped the run at
* ss_cold at SIG's flip (doc/failures.md, item 31); 0.5 ns runs at all three corners, within
* 0.13 ns of 0.25 ns in each delay, at half its CPU (item 76)
.param tmax=0.5n

.param ipk={2*(20+4*code)*1e-6}
.include include/rig.sp
.include include/logic.sp
* the input: a 10 MHz burst of ipk from ton to toff
venv env 0 pwl(0 0 {ton} 0 {ton+1n} 1 {toff} 1 {toff+1n} 0)
bin 0 IIN i={ipk*v(env)*sin(2*pi*fin*(time-ton))}

.save v(LOS) v(RDY) v(EN) v(SIG) v(CAL) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5) i(vsup)
.tran 0.5n {tend} 0 {tmax}

* calibration: cycles from EN rising to RDY rising, and the trim code it ended on
.meas tran t_en when v(EN)='vdd/2' rise=1
.meas tran t_rdy when v(RDY)='vdd/2' rise=1
.meas tran cal_cycles param='(t_rdy-t_en)/50e-9'
.meas tran tb0 find v(TRIM0) at='ton'
.meas tran tb1 find v(TRIM1) at='ton'
.meas tran tb2 find v(TRIM2) at='ton'
.meas tran tb3 find v(TRIM3) at='ton'
.meas tran tb4 find v(TRIM4) at='ton'
.meas tran tb5 find v(TRIM5) at='ton'
.meas tran trim_code param='(tb0+2*tb1+4*tb2+8*tb3+16*tb4+32*tb5)/vdd'
* supply current with EN low, over four clock cycles, and after calibration with no input
.meas tran idd_off avg i(vsup) from=50n to=250n
.meas tran idd_en_low_ua param='-idd_off*1e6'
.meas tran idd_avg avg i(vsup) from='ton-0.7e-6' to='ton-0.1e-6'
.meas tran idd_ma param='-idd_avg*1e3'
* LOS over the three windows
.meas tran los_min_before min v(LOS) from='ten+10n' to='ton'
.meas tran los_max_burst max v(LOS) from='ton+1e-6' to='toff'
.meas tran los_min_after min v(LOS) from='toff+2e-6' to='tend'
.meas tran works param='(los_min_before > 0.8*vdd)*(los_max_burst < 0.2*vdd)*(los_min_after > 0.8*vdd)'
* response times, from the burst's onset and end
.meas tran t_fall when v(LOS)='vdd/2' fall=1 td='ton'
.meas tran t_rise when v(LOS)='vdd/2' rise=1 td='toff'
.meas tran t_deassert_us param='(t_fall-ton)*1e6'
.meas tran t_assert_us param='(t_rise-toff)*1e6'
.end
