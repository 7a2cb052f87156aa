.subckt los_comp VDD VSS INP INN EN HYON SIG NB PB

* input pair
xm1 d1 INP s1 VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ 4 um2 for matching; W/L 16 for Vgs 0.33 V at ss_cold
xm2 d2 INN s2 VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* split tail
xmt1 s1 NB VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ 4 NB units, 4 uA
xmt2 s2 NB VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xrs s1 s2 VSS rppd w=1u l=34u b=0   $ 8.8k: n x Ih x Rs = 11 mV, small against 2/gm (17k)

* hysteresis current and its steering
xmh nh PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ Ih = 1 PB unit
xms1 nh g1 s1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ l 0.5u for low leakage at ff_hot
xms2 nh g2 s2 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hyb = not HYON
xphy hyb HYON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ static, least size
xnhy hyb HYON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* g1 = nor(nint, hyb), Ih into s1 while SIG = 0
xpg1a g1x nint VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpg1b g1 hyb g1x VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xng1a g1 nint VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xng1b g1 hyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* g2 = nor(nintb, hyb), Ih into s2 while SIG = 1
xpg2a g2x nintb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpg2b g2 hyb g2x VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xng2a g2 nintb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xng2b g2 hyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* diode loads and their copies
xm3 d1 d1 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u   $ W/L 10: Vsg 0.5 V at ss_cold; l 0.5u keeps d1 light
xm4 d2 d2 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm5 d3 d2 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm6 o2 d1 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* NMOS mirror
xm7 d3 d3 VSS VSS sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u   $ 4 fingers, so xm9 is a 1/4 copy
xm8 o2 d3 VSS VSS sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xmc o2 o2 d3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ clamp: o2 within 0.3 V of d3, off at the trip

* decision stage
xm9 o3 o2 ne VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ one xm7 finger at 1/4 current: trips at o2 = d3
* Open xm9's source with EN low, so the floating o2 cannot fight the pull-up.
xme ne EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 o3 PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 1 PB unit
xmpu o3 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ EN low: SIG = 0

* output levels
xpi1 nint o3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni1 nint o3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi2 nintb nint VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni2 nintb nint VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf SIG nint VDD VSS sg13g2_buf_1

* estimated wire loads, 1 fF an inner net
cwd1 d1 VSS 1f
cwd2 d2 VSS 1f
cws1 s1 VSS 1f
cws2 s2 VSS 1f
cwnh nh VSS 1f
cwg1 g1 VSS 1f
cwg2 g2 VSS 1f
cwg1x g1x VSS 1f
cwg2x g2x VSS 1f
cwhyb hyb VSS 1f
cwd3 d3 VSS 1f
cwo2 o2 VSS 1f
cwo3 o3 VSS 1f
cwne ne VSS 1f
cwnint nint VSS 1f
cwnintb nintb VSS 1f

.ends los_comp
