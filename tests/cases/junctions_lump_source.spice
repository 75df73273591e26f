.subckt lump vss a b n1
X10 a b vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.44904n ps=5.57375m w=4u l=2u pre_layout=0
X12 vss b vss vss sg13_lv_nmos ad=0.153p pd=1.58u as=0 ps=0 w=0.45u l=0.13u pre_layout=0
C1 a vss 3.1e-15
.ends lump
