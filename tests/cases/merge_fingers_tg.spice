* Three fingers of one nmos, one turned round, a pmos finger and a resistor, for tests/test_merge_fingers.py
.subckt core a b g gb vdd vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=4.4u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=4.4u l=0.45u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4.4u
+ l=0.45u pre_layout=0
X3 a gb b vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
X4 a g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4.4u l=1u pre_layout=0
X5 a b vss rppd l=30.59u w=4u b=0
Cw0 a vss 2e-15
.ends core
