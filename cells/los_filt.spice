.subckt los_filt VDD VSS EN OUTP OUTN

* loads, 100k to each rail
xrpu VT OUTP VSS rppd w=0.5u l=196u b=0   $ 255 ohm/sq; 50k at VDD/2 a side
xrpd OUTP VB VSS rppd w=0.5u l=196u b=0
xrnu VT OUTN VSS rppd w=0.5u l=196u b=0
xrnd OUTN VB VSS rppd w=0.5u l=196u b=0

* The loads draw 12 uA from VDD at tt, so EN switches them at their shared ends.
xmst VT enb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ 12 uA common mode: 10 mV drop
xmsb VB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmei enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ static, least size
xmep enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* averaging cap
xcf OUTP OUTN cap_cmim w=36.5u l=36.5u     $ 2 pF: tau = 2 x 50k x 2p = 200 ns

.ends los_filt
