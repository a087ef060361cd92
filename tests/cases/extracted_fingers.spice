* three fingers of one device, one drawn the other way round, and a lone device
.subckt pair vdd vss a b g
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X4 a vss cap_cmim l=10u w=10u
Cw0 a vss 1.5e-15
.ends pair
