.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2q ps=6u w=2u l=0.5u
.ends cell
