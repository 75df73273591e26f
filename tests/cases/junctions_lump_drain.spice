.subckt lump vdd a b
X1 a b vdd vdd sg13_lv_pmos ad=7.8456p pd=99.98u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 b a vdd vdd sg13_lv_pmos ad=0 pd=0 as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
.ends lump
