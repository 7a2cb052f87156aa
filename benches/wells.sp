* wells: lowest levels of los_rect's n-wells that are not on VDD, at rest and under an 80 uA peak at 10 MHz
* prints x_min_v, iin_min_v, xd_min_v, u_min_v, y_min_v, and xd_cal_min_v, iin_cal_min_v with the input steered to the dummy

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/los_rect.spice

.param vdd=1.2
.param amp=80u fin=10e6 cal=0

vsup VDD 0 {vdd}
ven EN 0 {vdd}
vcal CAL 0 {cal*vdd}

* bias rails from bench-side mirror diodes at 10 uA, as los_bias's references
inb 0 NB 10u
xmnb NB NB 0 0 sg13_lv_nmos w=20u l=4u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u
cnb NB 0 0.6p
ipb PB 0 10u
xmpb PB PB VDD VDD sg13_lv_pmos w=20u l=2u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u
cpb VDD PB 0.6p

* input: Norton source 1 Mohm || 20 fF plus 20 fF of route
iin 0 IIN dc 0 sin(0 {amp} {fin} 0 0 0)
rsrc IIN 0 1meg
csrc IIN 0 40f

vcm cm 0 {vdd/2}
rlp OUTP cm 100k
rln OUTN cm 100k
cfo OUTP OUTN 2p

xrect VDD 0 IIN CAL EN RP RPR RN RNR OUTP OUTN NB PB los_rect
.save v(IIN) v(xrect.x) v(xrect.xd) v(xrect.u) v(xrect.y)

.control
set num_threads=1
tran 0.5n 400n 0 0.5n
meas tran x_min_v min v(xrect.x) from=100n
meas tran iin_min_v min v(IIN) from=100n
meas tran xd_min_v min v(xrect.xd) from=100n
meas tran u_min_v min v(xrect.u) from=100n
meas tran y_min_v min v(xrect.y) from=100n

* calibration: the input swings the dummy rectifier's node
alterparam cal=1
reset
tran 0.5n 400n 0 0.5n
meas tran xd_cal_min_v min v(xrect.xd) from=100n
meas tran iin_cal_min_v min v(IIN) from=100n
.endc
.end
