* small extracted core, written for the finger-merge tests
.subckt core g d s vdd vss
X0 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=2.00u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.30p pd=2.00u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=2.00u w=2u l=0.26u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=2.00u w=1u l=0.13u pre_layout=0
X4 d g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=2.00u w=2u l=0.13u pre_layout=0
X5 d vss s vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.30p ps=2.00u
+ w=2u l=0.13u pre_layout=0
X6 s vss d vdd sg13_lv_pmos ad=0.30p pd=2.00u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
C0 d vss 1.5f
C1 g s 0.25f
C2 s vss 2f
.ends core
