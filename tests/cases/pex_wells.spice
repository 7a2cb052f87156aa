* a small extraction in Magic's form with a PMOS on its own well, typed for tests/test_pex_reduce.py
.subckt core VDD VSS A Y
X0 VSS A Y Y sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
C0 Y VSS 1.5e-15
.ends core
