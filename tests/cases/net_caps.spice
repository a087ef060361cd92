X0 a g b vss sg13_lv_nmos w=1u l=1u
C0 a vss 1.5f
C1 a b 2e-15
C2 b vss 0.25f
