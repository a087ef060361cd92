.subckt pair a b
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2q ps=6u w=5u l=0.5u
.ends pair
