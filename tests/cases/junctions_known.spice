* one pmos of a coarse cell with its net's metal1 on the source, and a narrow nmos
.subckt known vdd vss c11 x foot
X3 c11 x c11 vdd sg13_lv_pmos ad=0.306p pd=2.48u as=9.7774p ps=0.12556m w=0.9u l=0.13u pre_layout=0
X26 x c11 foot vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
C0 c11 x 1.2e-16
.ends known
