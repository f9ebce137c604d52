* a cell in the form of Magic's extraction: two fingers of one device in both drain/source
* orders, a lone device, a shorted dummy, a dummy that shares a signal net, and a capacitor
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 a vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
C0 a b 1.5f
.ends cell
