* three rppd segments in series with a floating net, for the reduction test
.subckt block a b g vss
X0 a n1 vss rppd l=100u w=2u
X1 n1 n2 vss rppd l=100u w=2u
X2 n2 b vss rppd l=200u w=2u
X3 b g a vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
Rfloat0 f1 0 1e15
Cw0 n1 vss 4e-15
Cw1 n2 g 2e-15
Cw2 f1 a 2e-15
Cw3 f1 g 2e-15
Cw4 a g 1e-15
.ends block
