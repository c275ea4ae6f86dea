* three fingers of one device, one drawn the other way round, a second device and a capacitor
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=5u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=30u as=4p ps=40u w=5u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=5p pd=50u as=6p ps=60u w=5u l=1u pre_layout=0
X3 a b g vss sg13_lv_nmos ad=1p pd=10u as=1p ps=10u w=5u l=1u pre_layout=0
Cw0 a b 1.5e-15
.ends pair
