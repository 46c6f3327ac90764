* Extracted-style mixer core: fingers in both orders, dummies and wiring capacitance
.subckt coil a b vss l=1n q=10 f0=5.2e9
L1 a b {l}
.ends coil
.subckt mixer_core g_p g_n lo_p lo_n if_p if_n tail_p tail_n vb_bleed vdd vss
X0 if_p lo_p tail_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 tail_p lo_p if_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 if_n lo_n tail_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 tail_n lo_n if_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 if_n lo_p tail_n vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 tail_p g_p vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 vss g_p tail_p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X7 tail_n g_n vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X8 tail_p vb_bleed vdd vdd sg13_lv_pmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.35u pre_layout=0
X9 vdd vb_bleed tail_n vdd sg13_lv_pmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.35u pre_layout=0
X10 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.14528n ps=0.77928m w=2u l=0.13u pre_layout=0
X11 vdd vdd vdd vdd sg13_lv_pmos ad=0.51p pd=3.68u as=0 ps=0 w=1.5u l=0.35u pre_layout=0
X12 tail_n tail_n tail_n vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 if_p tail_p 5.38327e-14
Cw1 tail_n vdd 5.56967e-14
.ends mixer_core
