* fingers of two devices, one drawn the other way round, and a finger of another length
.subckt block d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=1p pd=4u as=3p ps=10u w=2u l=1u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X3 d s g vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
Cw0 d vss 1e-15
.ends block
