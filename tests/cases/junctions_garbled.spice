.subckt garbled vss a b
X0 a b vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X1 a b vss vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.1o2p ps=1.28u w=0.3u l=0.13u
.ends garbled
