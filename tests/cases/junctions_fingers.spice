* the kit's nmos with w=2u and ng=2, and pmos with w=3u and ng=3, as Magic writes their fingers
.subckt fingers vdd vss g h a b c d e
X0 b g a vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X1 a g b vss sg13_lv_nmos ad=12.5p pd=150u as=0.19p ps=1.38u w=1u l=0.13u
X3 e h d vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u
X4 c h vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X5 d h c vdd sg13_lv_pmos ad=0 pd=0 as=0.19p ps=1.38u w=1u l=0.13u
.ends fingers
