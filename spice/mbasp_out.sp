.subckt mbasp_out vdd vss en enb phi setp m0 d0 d1 d2 d3 d4 d5 d6 d7
+ a0 a1 a2 a3 ab0 ab1 ab2 ab3 b0 b1 b2 b3 bb0 bb1 bb2 bb3
+ c0 c1 c2 c3 cb0 cb1 cb2 cb3 e0 e1 e2 e3 eb0 eb1 eb2 eb3 pwm sync

* code register, cleared while en is low
xcode0 q0 qn0 phi d0 en vdd vss sg13g2_dfrbp_1
xcode1 q1 qn1 phi d1 en vdd vss sg13g2_dfrbp_1
xcode2 q2 qn2 phi d2 en vdd vss sg13g2_dfrbp_1
xcode3 q3 qn3 phi d3 en vdd vss sg13g2_dfrbp_1
xcode4 q4 qn4 phi d4 en vdd vss sg13g2_dfrbp_1
xcode5 q5 qn5 phi d5 en vdd vss sg13g2_dfrbp_1
xcode6 q6 qn6 phi d6 en vdd vss sg13g2_dfrbp_1
xcode7 q7 qn7 phi d7 en vdd vss sg13g2_dfrbp_1

* one-hot selects, each pair of bits
xa0 a0 q0 q1 vdd vss sg13g2_nor2_1
xab0 ab0 a0 vdd vss sg13g2_inv_1
xa1 a1 qn0 q1 vdd vss sg13g2_nor2_1
xab1 ab1 a1 vdd vss sg13g2_inv_1
xa2 a2 q0 qn1 vdd vss sg13g2_nor2_1
xab2 ab2 a2 vdd vss sg13g2_inv_1
xa3 a3 qn0 qn1 vdd vss sg13g2_nor2_1
xab3 ab3 a3 vdd vss sg13g2_inv_1
xb0 b0 q2 q3 vdd vss sg13g2_nor2_1
xbb0 bb0 b0 vdd vss sg13g2_inv_1
xb1 b1 qn2 q3 vdd vss sg13g2_nor2_1
xbb1 bb1 b1 vdd vss sg13g2_inv_1
xb2 b2 q2 qn3 vdd vss sg13g2_nor2_1
xbb2 bb2 b2 vdd vss sg13g2_inv_1
xb3 b3 qn2 qn3 vdd vss sg13g2_nor2_1
xbb3 bb3 b3 vdd vss sg13g2_inv_1

* segment 3's first level; its lines cross the whole segment (about 75 fF with the pass gates)
* and must settle before tap 0 reaches its pass gate, about 0.5 ns after the launch, so each line
* and its complement has its own inv_4
xc0n c0n qn4 qn5 vdd vss sg13g2_nand2_1
xc0 c0 c0n vdd vss sg13g2_inv_4
xcb0n cb0n q4 q5 vdd vss sg13g2_nor2_1
xcb0 cb0 cb0n vdd vss sg13g2_inv_4
xc1n c1n q4 qn5 vdd vss sg13g2_nand2_1
xc1 c1 c1n vdd vss sg13g2_inv_4
xcb1n cb1n qn4 q5 vdd vss sg13g2_nor2_1
xcb1 cb1 cb1n vdd vss sg13g2_inv_4
xc2n c2n qn4 q5 vdd vss sg13g2_nand2_1
xc2 c2 c2n vdd vss sg13g2_inv_4
xcb2n cb2n q4 qn5 vdd vss sg13g2_nor2_1
xcb2 cb2 cb2n vdd vss sg13g2_inv_4
xc3n c3n q4 q5 vdd vss sg13g2_nand2_1
xc3 c3 c3n vdd vss sg13g2_inv_4
xcb3n cb3n qn4 qn5 vdd vss sg13g2_nor2_1
xcb3 cb3 cb3n vdd vss sg13g2_inv_4

* segment 3's second level
xe0 e0 q6 q7 vdd vss sg13g2_nor2_1
xeb0 eb0 e0 vdd vss sg13g2_inv_1
xe1 e1 qn6 q7 vdd vss sg13g2_nor2_1
xeb1 eb1 e1 vdd vss sg13g2_inv_1
xe2 e2 q6 qn7 vdd vss sg13g2_nor2_1
xeb2 eb2 e2 vdd vss sg13g2_inv_1
xe3 e3 qn6 qn7 vdd vss sg13g2_nor2_1
xeb3 eb3 e3 vdd vss sg13g2_inv_1

* output, set by the launch, cleared by m0 or en low
xtie high vdd vss sg13g2_tiehi
xclear clearb m0 enb vdd vss sg13g2_nor2_1
xpulse pulse pulsen setp high clearb vdd vss sg13g2_dfrbp_1
xpwm pwm pulse vdd vss sg13g2_buf_2

* sync toggles once a period
xtoggle toggle togglen phi togglen en vdd vss sg13g2_dfrbp_1
xsync sync toggle vdd vss sg13g2_buf_2
.ends
