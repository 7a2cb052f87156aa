.subckt los_odac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RP RPR PB

* NBO diode, 0.4 uA a finger
XOP2  vcno PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 2 PB units, 2.0 uA
XONC  vcno vcno nbo VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ cascode diode, so the NBO feed runs at Vds = V(NBO)
XOND  nbo nbo VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 5 fingers at 2.0 uA

* PBO diode, 0.4 uA a finger
XOF   sof nbo VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 5 NBO fingers, 2.0 uA
XOFC  pbo vcno sof VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XOPD  sop pbo VDD VDD sg13_lv_pmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 5 fingers at 2.0 uA
XOPDC pbo vcpo sop VDD sg13_lv_pmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ wide-swing cascode

* wide-swing cascode gate VCPO
XOGB  vcpo nbo VSS VSS sg13_lv_nmos w=10u l=4u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRGO  og vcpo VSS rppd w=0.5u l=170u b=0   $ 88k: mirrors at Vsd 0.17 V, PBO cascode >= 0.14 V at ff_hot
XOGP  og og VDD VDD sg13_lv_pmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* decoder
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

* TRIM0
XM0   s0 pbo VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 1 PBO finger, 0.4 uA
XC0   x0 vcpo s0 VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO0   RPR enb0 x0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ to RPR; switch w 1u to 4 fingers, 2u to 16, 4u at 32
XU0   VSS en0 x0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ to the dump

* TRIM1
XM1   s1 pbo VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 2 PBO fingers, 0.8 uA
XC1   x1 vcpo s1 VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XO1   RPR enb1 x1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ to RPR
XU1   VSS en1 x1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ to the dump

* TRIM2
XM2   s2 pbo VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ 4 PBO fingers, 1.6 uA
XC2   x2 vcpo s2 VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XO2   RPR enb2 x2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ to RPR
XU2   VSS en2 x2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ to the dump

* TRIM3
XM3   s3 pbo VDD VDD sg13_lv_pmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u   $ 8 PBO fingers, 3.2 uA
XC3   x3 vcpo s3 VDD sg13_lv_pmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XO3   RPR enb3 x3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ to RPR
XU3   VSS en3 x3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ to the dump

* TRIM4
XM4   s4 pbo VDD VDD sg13_lv_pmos w=32u l=2u ng=16 as=10.88p ad=10.88p ps=64.68u pd=64.68u   $ 16 PBO fingers, 6.4 uA
XC4   x4 vcpo s4 VDD sg13_lv_pmos w=32u l=2u ng=16 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XO4   RPR enb4 x4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ to RPR
XU4   VSS en4 x4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ to the dump

* TRIM5
XM5   s5 pbo VDD VDD sg13_lv_pmos w=64u l=2u ng=32 as=21.76p ad=21.76p ps=128.7u pd=128.7u   $ 32 PBO fingers, 12.8 uA
XC5   x5 vcpo s5 VDD sg13_lv_pmos w=64u l=2u ng=32 as=21.76p ad=21.76p ps=128.7u pd=128.7u
XO5   RPR enb5 x5 VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ to RPR
XU5   VSS en5 x5 VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ to the dump

* fixed 12.8 uA into RP, switches as TRIM5's held on and off
XMF   sf pbo VDD VDD sg13_lv_pmos w=64u l=2u ng=32 as=21.76p ad=21.76p ps=128.7u pd=128.7u   $ 32 fingers: code 32 is no trim
XCF   xf vcpo sf VDD sg13_lv_pmos w=64u l=2u ng=32 as=21.76p ad=21.76p ps=128.7u pd=128.7u
XOF5  RP VSS xf VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUF5  VSS VDD xf VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends los_odac
