* a small netlist in the form Magic writes, for tests/test_merge_fingers.py
.subckt pair VDD VSS A B Y
X0 Y A n1 VSS sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=1u l=0.13u pre_layout=0
X1 n1 A Y VSS sg13_lv_nmos ad=0.6p pd=6u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X2 Y B VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X3 n1 n1 n1 n1 sg13_lv_nmos ad=9p pd=90u as=9p ps=90u w=1u l=0.13u pre_layout=0
X4 Y VSS cap_cmim l=5u w=5u
X5 Y VSS cap_cmim l=5u w=5u
X6 VSS VSS cap_cmim l=5u w=5u
X7 A n1 rppd l=2u w=0.5u b=0
Cw0 Y A 1e-16
Cw1 A Y 2e-16
Cw2 VSS VSS 5e-16
.ends pair
