* los_comp: continuous-time comparator with switchable hysteresis (hand-written)
*
* SIG = 1 when INP > INN (plus offset and hysteresis). Gates only at INP/INN.
*
* Signal path
*   NMOS pair xm1/xm2 with a split tail (xmt1, xmt2, 4 uA each) and a rppd xrs between the
*   two sources; PMOS diode loads xm3/xm4; xm5/xm6 copy both halves and xm7/xm8 fold the INN
*   half back, so o2 carries i1 - i2 (symmetric three-mirror stage: both pair drains are diode
*   nodes, so there is no Miller capacitance on either input). xm9 (a scaled copy of xm7) with
*   the xm10 current source decides at o2 = v(d3), i.e. at i1 = i2 exactly, which removes the
*   systematic offset that a logic threshold at o2 would leave. Two inverters and the kit buffer
*   follow.
*   NMOS input, not PMOS: at ss_cold (1.08 V, -20 C) the common mode reaches 0.64 V and a PMOS
*   pair plus its tail would need about 0.6 V above it; the lv NMOS needs 0.33 V (4 uA, 4 um2).
*
* Hysteresis (HYON = 1)
*   A 1 uA current Ih (xmh, one PB unit) is steered by the output state into the tail node of
*   one side: into s1 while SIG = 0, into s2 while SIG = 1. With Ih in s1 the pair balances
*   (i1 = i2) only when Rs carries Ih/2, so the trip point moves by n*Ih*Rs/2 (n ~ 1.15: the
*   pair's body effect, the gates follow the sources). Total hysteresis = n*Ih*Rs, about
*   11 mV: set by a bias current from IREF and a rppd, not by the pair's gm, so it holds
*   within +/-10 % over corners (rppd +/-10 %, +170 ppm/K) and is centred on the offset.
*   HYON = 0 holds both steering gates low: no hysteresis and no output-to-source kick.
*
* EN = 0: NB = VSS and PB = VDD (bias block), no current anywhere; xme opens the xm9 path and
*   xmpu pulls o3 high, so nint = 0 and SIG = 0, defined.
*
* Currents at tt: tails 2 x 4 uA, mirrors 2 x 4 uA, Ih 1 uA, xm10 1 uA: about 15 uA measured.
* Diffusions: as/ad/ps/pd from the kit's finger formula (z1 = 0.34 um, z2 = 0.38 um);
* for ng = 1 that is as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).

.subckt los_comp VDD VSS INP INN EN HYON SIG NB PB

* ---- input pair: 4 um2 each (matching), W/L = 16 for a low Vgs (0.33 V at ss_cold) so the
* ---- tails keep 0.1 V at the lowest common mode (0.44 V); input C about 14 fF a side
xm1 d1 INP s1 VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm2 d2 INN s2 VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ---- split tail: 4 NB units each (4 uA), L = 4 um as the bias convention
xmt1 s1 NB VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmt2 s2 NB VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* Rs = 8.8 kohm (34 squares): n*Ih*Rs ~ 11 mV; small against 2/gm (17 kohm), so the pair
* keeps most of its gain
xrs s1 s2 VSS rppd w=1u l=34u b=0

* ---- hysteresis current and its steering
* Ih = 1 uA, one PB unit; a PMOS source keeps > 0.5 V of headroom above the tail nodes
xmh nh PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* steering switches: gate at a full rail, source at 0.1..0.55 V, so the one that is on is
* strongly on; L = 0.5 um for low leakage at ff_hot
xms1 nh g1 s1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2 nh g2 s2 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hyb = not HYON (minimum inverter, static only)
xphy hyb HYON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnhy hyb HYON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* g1 = nor(nint, hyb): Ih into s1 while SIG = 0 and HYON = 1 (raises the trip point)
xpg1a g1x nint VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpg1b g1 hyb g1x VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xng1a g1 nint VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xng1b g1 hyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* g2 = nor(nintb, hyb): Ih into s2 while SIG = 1 and HYON = 1 (lowers the trip point)
xpg2a g2x nintb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpg2b g2 hyb g2x VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xng2a g2 nintb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xng2b g2 hyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- PMOS diode loads and their copies, 1:1, 4 uA: W/L = 10 keeps Vsg at 0.5 V at ss_cold,
* ---- so the pair keeps 0.3 V Vds at the top common mode; L = 0.5 um keeps d1/d2 light
* ---- (fast recovery from +/-0.6 V)
xm3 d1 d1 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm4 d2 d2 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm5 d3 d2 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xm6 o2 d1 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
* ---- NMOS mirror: 4 fingers of 1 um / 1 um, so that xm9 (one such finger) is a 1/4 copy
xm7 d3 d3 VSS VSS sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xm8 o2 d3 VSS VSS sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
* clamp: limits o2 to about v(d3) + 0.3 V when i1 > i2, so o2 swings about 0.3 V either way
* from the decision level (fast fall); off at the decision point (Vgs = 0)
xmc o2 o2 d3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- decision stage: xm9 = one finger of xm7 with 1/4 of its current (xm10, 1 PB unit), so
* ---- it trips at v(o2) = v(d3); small gate (1 um2) to keep o2 fast
xm9 o3 o2 ne VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* EN switch in the xm9 source: with EN = 0 the floating o2 cannot fight the pull-up
xme ne EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 o3 PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* EN = 0: o3 high, so SIG = 0
xmpu o3 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- logic levels: nint = not o3 (drives the kit buffer and g1), nintb = not nint (g2)
xpi1 nint o3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni1 nint o3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi2 nintb nint VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni2 nintb nint VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output through the kit buffer (pins X A VDD VSS)
xbuf SIG nint VDD VSS sg13g2_buf_1

.ends los_comp
