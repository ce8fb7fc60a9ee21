* pair, extracted by Magic
.subckt pair left right gate tail vss
X0 left gate tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.6u pre_layout=0
X1 tail gate left vss sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=5u l=0.6u pre_layout=0
X2 right gate tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.6u pre_layout=0
X3 left gate tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1.2u pre_layout=0
X4 left tail cap_cmim l=10u w=10u
Cw0 left right 1e-16
Cw1 left vss 2.5e-15
.ends pair
