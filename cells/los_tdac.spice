* los_tdac: threshold current DAC with hysteresis segment, IHP SG13G2 (sg13_lv MOS, rppd).
*
* Function (per side; the P side sources into RPR, the N side sinks from RNR):
*   threshold  I_T/2 = u (13 + 4c), less one finger for each of THR2 and THR3,  c = THR[3:0], u = 0.318 uA: the rectifier's mean at the
*              threshold (20 + 4c uA peak), not the ideal (1/pi)(20 + 4c) (map below)
*   hysteresis H/2   = u (5 + 1.65c), added while HYS = 1
*   THR_EN = 0 steers every threshold and hysteresis current to the dump.
*
* Fine unit. Every mirror device is a finger identical to the bias convention's unit
* (NMOS w=2u l=4u, PMOS w=2u l=2u), so each ratio is a finger count. In this kit the current
* per um of a weakly inverted finger depends on its width (a 2.546u finger reads 5 % more per um
* than a 2u one), so the non-integer 4/pi is made by counts, not by width: 7 NB units feed a
* 22-finger PMOS diode, giving the fine unit u = 7/22 uA = 0.31818 uA a finger
* (ideal 1/pi = 0.31831 uA, -0.04 %). One code step (1.273 uA a side) is 4 fingers.
*
* Weights, in fingers of u (edit the finger count and w together, w = 2u x fingers):
*   threshold  base 13, bits 4 / 8 / 15 / 31
*   hysteresis base  5, bits 2 / 3 / 7 / 13
* The map is the rectifier's, not the ideal (2/pi) x peak (design review F2 and the second
* review's case 3). With M(A) the mean rectified current that the pairs see at a sine of peak
* A (flat bench, tt, 50 MHz: M(20) = 7.30, M(40) = 19.11, M(80) = 44.17 uA, about (2/pi) A
* less a class-AB deficit of 5.4-6.8 uA) and h = 0.91 uA the comparator's own half-hysteresis
* referred to that mean (10.9 mV at 5.96 mV/uA):
*   assert     I_T(c) = M(20 + 4c) + h,                   per side I_T/2 = u x fingers
*   deassert   I_T(c) + H(c) = M(1.414 (20 + 4c)) - h
* I_T needs about 12.9 / 31.5 / 70.9 fingers at codes 0 / 5 / 15, and H about 4.8 / 13.5 / 30.
* Tuned on the thr bench at tt (50 MHz, after calibration): base 11 with bits 4/8/16/32 gave
* assert errors of -16.1 / -3.05 / -0.29 % at codes 0 / 5 / 15; one finger is about 7 / 2.9 /
* 1.3 % there, so base 12 and a 31-finger MSB (codes 8-15 one finger lower) centred codes 5
* and 15: -0.44 / -0.29 %, but code 0 stayed at -10.07 % (limit 10 %). Base 13 with a
* 15-finger bit 2 keeps the finger sums of codes 4-7 and 12-15 (5 and 15 among them) and lifts
* codes 0-3 and 8-11 by one finger, nearer the fingers that M needs (about 3.7 a code below
* code 5, 3.9 above). Every bit still exceeds the sum of the bits below it (15 > 12,
* 31 > 27): monotonic. Hysteresis with
* base 5 and bits 2/3/7/13: 3.54 / 3.07 / 2.89 dB at codes 0 / 5 / 15 (thr bench, tt).
* (The first cut had the ideal map, base 20 and 8: the deassert level was out of reach of a
* 1.7x ramp at code 5; doc/failures.md.)

* Mirrors. The NMOS of this kit has a strong drain dependence even at l = 4 um (about 0.4 % per
* 10 mV of Vds), the PMOS at l = 2 um a weak one (about 0.05 % per 10 mV), so every mirror is
* cascoded and each output's mirror Vds equals its reference's:
*   NB -> 7-unit feed: cascode gate from a replica stack (unit diode under a cascode diode),
*         so the feed's Vds equals V(NB) of the bias block's diode.
*   PBT: 22-finger PMOS diode, wide-swing cascoded (cascode gate VCPT); outputs use the same
*         cascode gate at the same current per finger, so every PMOS mirror Vsd is equal.
*   NBT: 22-finger NMOS diode stacked under a 22-finger cascode diode (VCNT); outputs use VCNT
*         at the same current per finger, so every NMOS mirror Vds equals V(NBT).
* What is left is the NMOS cascodes' own drain dependence: a replica cascode's drain sits at its
* gate, an output's at VDD - Vgs(switch), so the N-side cascodes are 8 um long.
* From the bias turning on, the outputs settle to 0.5 % in 0.7 (P side) to 1.0 us (N side).
*
* Switching: current steering. Each weight's cascode drain goes to the output or to a dump
* (VSS for the P side, VDD for the N side) through a pair of switches of the cascode's own
* polarity, driven by complementary CMOS levels from kit gates. The mirrors never turn off, so
* the bias lines PBT, NBT, VCPT, VCNT (tens of pF of gate) are not kicked by a code or HYS change
* and the output settles in the time of one switch node (about 1.5 ns). An off switch is held
* 0.45 V or more beyond cut-off, so it leaks nothing at ff_hot. The on switch works near its
* threshold and acts as a second cascode.
*
* Needs the kit's standard cells (sg13g2_stdcell.spice) for the decoder.
* Static current, all codes: outputs 2 x 32 uA (steered: 101 fingers of u a side), bias 17 uA.
* Residual with EN = 0 (NB = VSS, PB = VDD): subthreshold leakage of the feeds, 1.1 uA in all
* at ff_hot, 26 nA at tt; a clamp would need a power-down pin, which this port list has not.
*
.subckt los_tdac VDD VSS THR0 THR1 THR2 THR3 THR_EN HYS RPR RNR NB PB

*---------------------------------------------------------------------------------------------
* Bias 1: replica stack for the cascode of the NB-fed feed (VCNB = V(NB) + Vgs of a cascode
* finger at 1 uA). Fed by one PB unit (about 1 uA; a 5 % error moves VCNB by 1.6 mV only).
XRBP  vcnb PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRBC  vcnb vcnb nr VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRBN  nr nr VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Bias 2: 7 NB units (7.000 uA) feed the PBT diode; Vds held at V(NB) by the replica cascode.
XF7   sf7 NB VSS VSS sg13_lv_nmos w=14u l=4u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XF7C  pbt vcnb sf7 VSS sg13_lv_nmos w=14u l=4u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* Bias 3: PBT, 22 PMOS fingers carrying 7 uA (u = 0.31818 uA a finger), wide-swing cascode.
XPD   spd pbt VDD VDD sg13_lv_pmos w=44u l=2u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
XPDC  pbt vcpt spd VDD sg13_lv_pmos w=44u l=2u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u

* Bias 4: VCPT = (gate of a PMOS diode at the PBT finger current) - 2 uA x RG.
* 2 NB units into 6 fingers = 0.333 uA a finger (PBT: 0.318), so G sits 1.6 mV from PBT.
* The PMOS mirrors then run at Vsd ~ 0.17 V (saturated, > 4 Ut) and the PBT cascode keeps
* Vsd >= 0.14 V at ff_hot, where Vsg(PBT) = 0.31 V. RG 260 ohm/sq x 340 sq = 88 kohm.
XGB   vcpt NB VSS VSS sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRG   g vcpt VSS rppd w=0.5u l=170u b=0
XGP   g g VDD VDD sg13_lv_pmos w=12u l=2u ng=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* Bias 5: NBT. 22 PBT fingers (7 uA) into a 22-finger NMOS diode stacked under a 22-finger
* cascode diode; VCNT = V(NBT) + Vgs(cascode) is the cascode gate of every N-side output.
XFP   sfp pbt VDD VDD sg13_lv_pmos w=44u l=2u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
XFPC  vcnt vcpt sfp VDD sg13_lv_pmos w=44u l=2u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
XNDC  vcnt vcnt nbt VSS sg13_lv_nmos w=44u l=8u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u
XND   nbt nbt VSS VSS sg13_lv_nmos w=44u l=4u ng=22 as=14.96p ad=14.96p ps=88.68u pd=88.68u

*---------------------------------------------------------------------------------------------
* Decoder (kit cells): en_x = 1 steers weight x to the outputs; enb_x is its complement.
XDTB  enb_tb THR_EN VDD VSS sg13g2_inv_1
XDTBI en_tb enb_tb VDD VSS sg13g2_inv_1
XDT0  enb_t0 THR0 THR_EN VDD VSS sg13g2_nand2_1
XDT0I en_t0 enb_t0 VDD VSS sg13g2_inv_1
XDT1  enb_t1 THR1 THR_EN VDD VSS sg13g2_nand2_1
XDT1I en_t1 enb_t1 VDD VSS sg13g2_inv_1
XDT2  enb_t2 THR2 THR_EN VDD VSS sg13g2_nand2_1
XDT2I en_t2 enb_t2 VDD VSS sg13g2_inv_1
XDT3  enb_t3 THR3 THR_EN VDD VSS sg13g2_nand2_1
XDT3I en_t3 enb_t3 VDD VSS sg13g2_inv_1
XDHB  enb_hb HYS THR_EN VDD VSS sg13g2_nand2_1
XDHBI en_hb enb_hb VDD VSS sg13g2_inv_1
XDH0  enb_h0 THR0 THR_EN HYS VDD VSS sg13g2_nand3_1
XDH0I en_h0 enb_h0 VDD VSS sg13g2_inv_1
XDH1  enb_h1 THR1 THR_EN HYS VDD VSS sg13g2_nand3_1
XDH1I en_h1 enb_h1 VDD VSS sg13g2_inv_1
XDH2  enb_h2 THR2 THR_EN HYS VDD VSS sg13g2_nand3_1
XDH2I en_h2 enb_h2 VDD VSS sg13g2_inv_1
XDH3  enb_h3 THR3 THR_EN HYS VDD VSS sg13g2_nand3_1
XDH3I en_h3 enb_h3 VDD VSS sg13g2_inv_1

*---------------------------------------------------------------------------------------------
* P side: sources into RPR. Per weight: mirror (gate PBT), cascode (gate VCPT), PMOS switch
* to RPR (on when enb = 0) and PMOS switch to the VSS dump (on when en = 0).
* Switch width: 1u up to 4 fingers, 2u up to 16, 4u above (keeps the switch node <= 0.6 V).
* threshold base: 13 fingers (the rectifier's measured mean at 20 uA, see the map above)
XPMTB sp_tb pbt VDD VDD sg13_lv_pmos w=26u l=2u ng=13 as=8.84p ad=8.84p ps=52.68u pd=52.68u
XPCTB xp_tb vcpt sp_tb VDD sg13_lv_pmos w=26u l=2u ng=13 as=8.84p ad=8.84p ps=52.68u pd=52.68u
XPOTB RPR enb_tb xp_tb VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPDTB VSS en_tb xp_tb VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* threshold bit 0: 4 fingers
XPMT0 sp_t0 pbt VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPCT0 xp_t0 vcpt sp_t0 VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPOT0 RPR enb_t0 xp_t0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDT0 VSS en_t0 xp_t0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* threshold bit 1: 8 fingers
XPMT1 sp_t1 pbt VDD VDD sg13_lv_pmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XPCT1 xp_t1 vcpt sp_t1 VDD sg13_lv_pmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XPOT1 RPR enb_t1 xp_t1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPDT1 VSS en_t1 xp_t1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* threshold bit 2: 15 fingers
XPMT2 sp_t2 pbt VDD VDD sg13_lv_pmos w=30u l=2u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XPCT2 xp_t2 vcpt sp_t2 VDD sg13_lv_pmos w=30u l=2u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XPOT2 RPR enb_t2 xp_t2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPDT2 VSS en_t2 xp_t2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* threshold bit 3: 31 fingers (the map's slope over codes 8-15, see above)
XPMT3 sp_t3 pbt VDD VDD sg13_lv_pmos w=62u l=2u ng=31 as=21.08p ad=21.08p ps=124.7u pd=124.7u
XPCT3 xp_t3 vcpt sp_t3 VDD sg13_lv_pmos w=62u l=2u ng=31 as=21.08p ad=21.08p ps=124.7u pd=124.7u
XPOT3 RPR enb_t3 xp_t3 VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPDT3 VSS en_t3 xp_t3 VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* hysteresis base: 5 fingers
XPMHB sp_hb pbt VDD VDD sg13_lv_pmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPCHB xp_hb vcpt sp_hb VDD sg13_lv_pmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPOHB RPR enb_hb xp_hb VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPDHB VSS en_hb xp_hb VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hysteresis bit 0: 2 fingers
XPMH0 sp_h0 pbt VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPCH0 xp_h0 vcpt sp_h0 VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPOH0 RPR enb_h0 xp_h0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDH0 VSS en_h0 xp_h0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hysteresis bit 1: 3 fingers
XPMH1 sp_h1 pbt VDD VDD sg13_lv_pmos w=6u l=2u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPCH1 xp_h1 vcpt sp_h1 VDD sg13_lv_pmos w=6u l=2u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPOH1 RPR enb_h1 xp_h1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDH1 VSS en_h1 xp_h1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hysteresis bit 2: 7 fingers
XPMH2 sp_h2 pbt VDD VDD sg13_lv_pmos w=14u l=2u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XPCH2 xp_h2 vcpt sp_h2 VDD sg13_lv_pmos w=14u l=2u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XPOH2 RPR enb_h2 xp_h2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPDH2 VSS en_h2 xp_h2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hysteresis bit 3: 13 fingers
XPMH3 sp_h3 pbt VDD VDD sg13_lv_pmos w=26u l=2u ng=13 as=8.84p ad=8.84p ps=52.68u pd=52.68u
XPCH3 xp_h3 vcpt sp_h3 VDD sg13_lv_pmos w=26u l=2u ng=13 as=8.84p ad=8.84p ps=52.68u pd=52.68u
XPOH3 RPR enb_h3 xp_h3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPDH3 VSS en_h3 xp_h3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

*---------------------------------------------------------------------------------------------
* N side: sinks from RNR. Per weight: mirror (gate NBT), cascode (gate VCNT), NMOS switch to
* RNR (on when en = 1) and NMOS switch to the VDD dump (on when enb = 1). Same finger counts.
* threshold base: 13 fingers (the rectifier's measured mean at 20 uA, see the map above)
XNMTB sn_tb nbt VSS VSS sg13_lv_nmos w=26u l=4u ng=13 as=8.84p ad=8.84p ps=52.68u pd=52.68u
XNCTB yn_tb vcnt sn_tb VSS sg13_lv_nmos w=26u l=8u ng=13 as=8.84p ad=8.84p ps=52.68u pd=52.68u
XNOTB RNR en_tb yn_tb VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNDTB VDD enb_tb yn_tb VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* threshold bit 0: 4 fingers
XNMT0 sn_t0 nbt VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNCT0 yn_t0 vcnt sn_t0 VSS sg13_lv_nmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNOT0 RNR en_t0 yn_t0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDT0 VDD enb_t0 yn_t0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* threshold bit 1: 8 fingers
XNMT1 sn_t1 nbt VSS VSS sg13_lv_nmos w=16u l=4u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNCT1 yn_t1 vcnt sn_t1 VSS sg13_lv_nmos w=16u l=8u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNOT1 RNR en_t1 yn_t1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNDT1 VDD enb_t1 yn_t1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* threshold bit 2: 15 fingers
XNMT2 sn_t2 nbt VSS VSS sg13_lv_nmos w=30u l=4u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XNCT2 yn_t2 vcnt sn_t2 VSS sg13_lv_nmos w=30u l=8u ng=15 as=10.2p ad=10.2p ps=60.68u pd=60.68u
XNOT2 RNR en_t2 yn_t2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNDT2 VDD enb_t2 yn_t2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* threshold bit 3: 31 fingers (the map's slope over codes 8-15, see above)
XNMT3 sn_t3 nbt VSS VSS sg13_lv_nmos w=62u l=4u ng=31 as=21.08p ad=21.08p ps=124.7u pd=124.7u
XNCT3 yn_t3 vcnt sn_t3 VSS sg13_lv_nmos w=62u l=8u ng=31 as=21.08p ad=21.08p ps=124.7u pd=124.7u
XNOT3 RNR en_t3 yn_t3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNDT3 VDD enb_t3 yn_t3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* hysteresis base: 5 fingers
XNMHB sn_hb nbt VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNCHB yn_hb vcnt sn_hb VSS sg13_lv_nmos w=10u l=8u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNOHB RNR en_hb yn_hb VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNDHB VDD enb_hb yn_hb VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hysteresis bit 0: 2 fingers
XNMH0 sn_h0 nbt VSS VSS sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNCH0 yn_h0 vcnt sn_h0 VSS sg13_lv_nmos w=4u l=8u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNOH0 RNR en_h0 yn_h0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDH0 VDD enb_h0 yn_h0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hysteresis bit 1: 3 fingers
XNMH1 sn_h1 nbt VSS VSS sg13_lv_nmos w=6u l=4u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNCH1 yn_h1 vcnt sn_h1 VSS sg13_lv_nmos w=6u l=8u ng=3 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XNOH1 RNR en_h1 yn_h1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNDH1 VDD enb_h1 yn_h1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* hysteresis bit 2: 7 fingers
XNMH2 sn_h2 nbt VSS VSS sg13_lv_nmos w=14u l=4u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XNCH2 yn_h2 vcnt sn_h2 VSS sg13_lv_nmos w=14u l=8u ng=7 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XNOH2 RNR en_h2 yn_h2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNDH2 VDD enb_h2 yn_h2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hysteresis bit 3: 13 fingers
XNMH3 sn_h3 nbt VSS VSS sg13_lv_nmos w=26u l=4u ng=13 as=8.84p ad=8.84p ps=52.68u pd=52.68u
XNCH3 yn_h3 vcnt sn_h3 VSS sg13_lv_nmos w=26u l=8u ng=13 as=8.84p ad=8.84p ps=52.68u pd=52.68u
XNOH3 RNR en_h3 yn_h3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNDH3 VDD enb_h3 yn_h3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends los_tdac
