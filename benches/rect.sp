* rect: los_rect alone, rectified mean at 40 uA peak, 10 and 500 MHz
* prints mean_f10_ua, mean_f500_ua, ratio_f10, ratio_f500 and drop_db

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/los_rect.spice

.param vdd=1.2
.param amp=40u fin=10e6

vsup VDD 0 {vdd}
ven EN 0 {vdd}
vcal CAL 0 0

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

* shared drains held at mid-supply as los_filt holds them
vcm cm 0 {vdd/2}
rlp OUTP cm 100k
rln OUTN cm 100k
cfo OUTP OUTN 2p
cw1 RP 0 5f
cw2 RPR 0 5f
cw3 RN 0 5f
cw4 RNR 0 5f

xrect VDD 0 IIN CAL EN RP RPR RN RNR OUTP OUTN NB PB los_rect

* a ruler: a copy of R1 fed 10 uA, to read R at this corner
iruler 0 RUL 10u
xrula RUL rul_1 0 rppd w=4u l=15.36u b=0
xrulb rul_1 0 0 rppd w=4u l=15.36u b=0

.control
set num_threads=1
op
let rr = v(rul)/10e-6
let vzero = v(rp) - v(rpr) + v(rnr) - v(rn)
set rrs = "$&rr"
set vzs = "$&vzero"

* 10 MHz: periods 4 to 6
alterparam fin=10e6
reset
tran 0.5n 600n 0 0.5n
let vrr = v(rp) - v(rpr)
let vnn = v(rnr) - v(rn)
meas tran vr10 avg vrr from=400n to=600n
meas tran vn10 avg vnn from=400n to=600n
let m10 = (vr10 + vn10 - $vzs)/$rrs
set m10s = "$&m10"

* 500 MHz: 40 to 60 ns, as the flat bench
alterparam fin=500e6
reset
tran 10p 60n 0 10p
let vrr = v(rp) - v(rpr)
let vnn = v(rnr) - v(rn)
meas tran vr500 avg vrr from=40n to=60n
meas tran vn500 avg vnn from=40n to=60n
let m500 = (vr500 + vn500 - $vzs)/$rrs

let mean_f10_ua = $m10s*1e6
let mean_f500_ua = m500*1e6
let ratio_f10 = $m10s/(2/pi*40e-6)
let ratio_f500 = m500/(2/pi*40e-6)
let drop_db = 20*log10(m500/$m10s)
echo mean_f10_ua = $&mean_f10_ua
echo mean_f500_ua = $&mean_f500_ua
echo ratio_f10 = $&ratio_f10
echo ratio_f500 = $&ratio_f500
echo drop_db = $&drop_db
.endc
.end
