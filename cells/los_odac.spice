* los_odac: 6-bit offset-binary trim current DAC, IHP SG13G2 (sg13_lv MOS, rppd).
*
* Function: sources x * 0.4 uA into RPR (x = TRIM[5:0]) and a fixed 32 * 0.4 = 12.8 uA into RP,
* so x = 32 is no trim and the range is -12.8 .. +12.4 uA input-referred (a larger code raises
* the threshold).
*
* Fine unit. Every mirror device is a finger identical to the bias convention's unit
* (NMOS w=2u l=4u, PMOS w=2u l=2u); ratios are finger counts (in this kit a narrower finger,
* 0.8u for 0.4 uA, would not scale with width, and W >= 1u is the rule). 2 PB units (2.0 uA)
* feed a 5-finger NMOS diode (NBO, 0.4 uA a finger), 5 NBO fingers feed a 5-finger PMOS diode
* (PBO, 0.4 uA a finger), and each bit is 2^k PBO fingers.
*
* Weights, in fingers of 0.4 uA (edit the finger count and w together, w = 2u x fingers):
*   TRIM0..5: 1 / 2 / 4 / 8 / 16 / 32      fixed RP source: 32 (the same device as TRIM5)
* The MSB step (31 -> 32) is 32 fingers against 31 fingers at the same gate, cascode and switch
* current density, so it is one LSB up to the random mismatch of the fingers.
*
* Mirrors are cascoded as in los_tdac: NBO is stacked under a cascode diode (VCNO) so the NBO
* feed runs at Vds = V(NBO); PBO is a wide-swing cascoded diode (VCPO = a PMOS diode at the PBO
* finger current less 2 uA x RGO), so every PMOS mirror runs at the same Vsd (about 0.17 V).
* The RP and RPR outputs have the same cascode and switch, so the code-32 zero does not depend on
* RP against RPR within 0 .. 0.35 V.
*
* Switching: current steering between the output and a VSS dump through two PMOS switches,
* driven by complementary CMOS levels from kit inverters (see los_tdac for the reasons): the
* PBO and VCPO lines are not kicked during the calibration search.
* The fixed RP branch carries the same pair of switches, held on and off, so that it matches TRIM5.
*
* Needs the kit's standard cells (sg13g2_stdcell.spice) for the inverters.
* From the bias turning on, the outputs settle to 0.5 % in 0.8 us (inside the calibration's
* 2 us start wait); a code change settles in 0.5 ns.
* Static current: 38.0 uA outputs (steered) + 6 uA bias.
*
.subckt los_odac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RP RPR PB

*---------------------------------------------------------------------------------------------
* Bias 1: 2 PB units (2.0 uA) into the stacked NBO diode: 5 fingers under 5 cascode fingers.
* The PB units run at Vsd = VDD - VCNO, 0.40 .. 0.95 V against the bias diode's 0.40 .. 0.55 V:
* the LSB reads up to 3 % high at ff_hot, which the calibration absorbs (it needs monotonicity).
XOP2  vcno PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XONC  vcno vcno nbo VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XOND  nbo nbo VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Bias 2: 5 NBO fingers (2.0 uA), cascoded by VCNO, feed the PBO diode.
XOF   sof nbo VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XOFC  pbo vcno sof VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Bias 3: PBO, 5 PMOS fingers at 2.0 uA, wide-swing cascode (gate VCPO).
XOPD  sop pbo VDD VDD sg13_lv_pmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XOPDC pbo vcpo sop VDD sg13_lv_pmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Bias 4: VCPO = (gate of a 5-finger PMOS diode at about 0.4 uA a finger) - 2 uA x RGO.
* RGO 260 ohm/sq x 340 sq = 88 kohm: PMOS mirrors at Vsd ~ 0.17 V, PBO cascode >= 0.14 V at ff_hot.
XOGB  vcpo nbo VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRGO  og vcpo VSS rppd w=0.5u l=170u b=0
XOGP  og og VDD VDD sg13_lv_pmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u

*---------------------------------------------------------------------------------------------
* Decoder (kit inverters): en_k = TRIM_k, enb_k = !TRIM_k.
XD0   enb0 TRIM0 VDD VSS sg13g2_inv_1
XD0I  en0 enb0 VDD VSS sg13g2_inv_1
XD1   enb1 TRIM1 VDD VSS sg13g2_inv_1
XD1I  en1 enb1 VDD VSS sg13g2_inv_1
XD2   enb2 TRIM2 VDD VSS sg13g2_inv_1
XD2I  en2 enb2 VDD VSS sg13g2_inv_1
XD3   enb3 TRIM3 VDD VSS sg13g2_inv_1
XD3I  en3 enb3 VDD VSS sg13g2_inv_1
XD4   enb4 TRIM4 VDD VSS sg13g2_inv_1
XD4I  en4 enb4 VDD VSS sg13g2_inv_1
XD5   enb5 TRIM5 VDD VSS sg13g2_inv_1
XD5I  en5 enb5 VDD VSS sg13g2_inv_1

*---------------------------------------------------------------------------------------------
* Bits: mirror (gate PBO), cascode (gate VCPO), PMOS switch to RPR (on when enb = 0), PMOS
* switch to the VSS dump (on when en = 0). Switch width 1u up to 4 fingers, 2u up to 16, 4u at 32.
* TRIM0: 1 finger
XM0   s0 pbo VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC0   x0 vcpo s0 VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO0   RPR enb0 x0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XU0   VSS en0 x0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM1: 2 fingers
XM1   s1 pbo VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XC1   x1 vcpo s1 VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XO1   RPR enb1 x1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XU1   VSS en1 x1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM2: 4 fingers
XM2   s2 pbo VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XC2   x2 vcpo s2 VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XO2   RPR enb2 x2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XU2   VSS en2 x2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* TRIM3: 8 fingers
XM3   s3 pbo VDD VDD sg13_lv_pmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XC3   x3 vcpo s3 VDD sg13_lv_pmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XO3   RPR enb3 x3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU3   VSS en3 x3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* TRIM4: 16 fingers
XM4   s4 pbo VDD VDD sg13_lv_pmos w=32u l=2u ng=16 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XC4   x4 vcpo s4 VDD sg13_lv_pmos w=32u l=2u ng=16 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XO4   RPR enb4 x4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU4   VSS en4 x4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* TRIM5: 32 fingers
XM5   s5 pbo VDD VDD sg13_lv_pmos w=64u l=2u ng=32 as=21.76p ad=21.76p ps=128.7u pd=128.7u
XC5   x5 vcpo s5 VDD sg13_lv_pmos w=64u l=2u ng=32 as=21.76p ad=21.76p ps=128.7u pd=128.7u
XO5   RPR enb5 x5 VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU5   VSS en5 x5 VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Fixed RP source: 32 fingers, switch to RP held on (gate VSS), dump switch held off (gate VDD).
XMF   sf pbo VDD VDD sg13_lv_pmos w=64u l=2u ng=32 as=21.76p ad=21.76p ps=128.7u pd=128.7u
XCF   xf vcpo sf VDD sg13_lv_pmos w=64u l=2u ng=32 as=21.76p ad=21.76p ps=128.7u pd=128.7u
XOF5  RP VSS xf VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUF5  VSS VDD xf VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends los_odac
