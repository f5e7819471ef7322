* pair, extracted by Magic
.subckt pair a b g vss
X0 a g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1u l=0.5u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1u l=0.5u pre_layout=0
X3 b a vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1u l=0.5u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=2u l=1u pre_layout=0
X5 a b cap_cmim l=5.8u w=5.8u
Cw0 a b 1.5e-15
.ends pair
