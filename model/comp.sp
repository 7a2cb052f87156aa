* comp: the comparator's trip points with HYON high and low and its delay, from the filter's
* Thevenin source; prints trip and delay figures as "name = number"

.param vcm=0.6 hyon=1

vsup vs 0 {vdd}
rsup vs VDD 1
cdec VDD 0 10p
iref 0 IREF 10u
rirf IREF 0 20meg
cirf IREF 0 50f
ven EN 0 {vdd}
xbias VDD 0 IREF EN NB PB los_bias

* differential input in volts on dr: ramps -20, +20, -20 mV at 10 mV/us, or a step (tran 3)
vdr dr 0 pwl(0 -20m 0.5u -20m 4.5u 20m 8.5u -20m)
binp inps 0 v={vcm} + v(dr)/2
binn inns 0 v={vcm} - v(dr)/2
rsp inps INP 50k
rsn inns INN 50k
cf INP INN 2p

vhyon HYON 0 {vdd*hyon}
xcomp VDD 0 INP INN EN HYON SIG NB PB los_comp
xlsig sigl SIG VDD 0 sg13g2_inv_1

.control
set num_threads=1

* HYON high: both trip points on the comparator's own pins; a 1 ns largest step, as in
* benches/comp.sp, because 5 ns ran into SIG's edge with Gear's second order at ff_hot
tran 1n 8.5u 0 1n
let vin = v(inp) - v(inn)
meas tran t_up when v(sig)=0.5*v(vdd) rise=1
meas tran t_dn when v(sig)=0.5*v(vdd) fall=1
meas tran trip_up_on find vin at=t_up
meas tran trip_dn_on find vin at=t_dn
let vddv = mean(v(vs))
set vddval = "$&vddv"
let hold = trip_dn_on - 20m
let over_up = trip_up_on + 10m
let over_dn = trip_dn_on - 10m
set hold = "$&hold"
set over_up = "$&over_up"
set over_dn = "$&over_dn"

* HYON low: slow ramps of +-5 mV
alter vhyon dc = 0
alter @vdr[pwl] = [ 0 -5m 0.5u -5m 3.5u 5m 6.5u -5m ]
tran 1n 6.5u 0 5n
let vin = v(inp) - v(inn)
meas tran t_up when v(sig)=0.5*v(vdd) rise=1
meas tran t_dn when v(sig)=0.5*v(vdd) fall=1
meas tran trip_up_off find vin at=t_up
meas tran trip_dn_off find vin at=t_dn

* delay: HYON high, 1 kohm source, steps to 10 mV beyond each trip point
alter vhyon dc = $vddval
alter rsp = 1k
alter rsn = 1k
alter @vdr[pwl] = [ 0 $hold 0.5u $hold 0.501u $over_up 1.5u $over_up 1.501u $over_dn 2.5u $over_dn ]
tran 0.1n 2.5u 0 1n
meas tran t_rise when v(sig)=0.5*v(vdd) rise=1 td=0.5u
meas tran t_fall when v(sig)=0.5*v(vdd) fall=1 td=1.5u
let delay_rise = t_rise - 0.5005u
let delay_fall = t_fall - 1.5005u
echo delay_rise_s = $&delay_rise
echo delay_fall_s = $&delay_fall
.endc
.end
