* a small extraction in Magic's form, typed for tests/test_pex_reduce.py
.subckt core VDD VSS A B Y
X0 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X3 Y B VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X4 Y B VDD VDD sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.5u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X6 Y B VSS rppd l=10u w=1u b=0
X7 A Y cap_cmim l=5u w=5u
C0 Y VSS 1.5e-15
C1 A
+ B 0.2f
.ends core
