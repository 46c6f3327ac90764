* Current-bleeding Gilbert core: grounded-source transconductor, switching quad, PMOS bleed

.subckt mixer_core g_p g_n lo_p lo_n if_p if_n vb_bleed vdd vss

* grounded-source transconductor
* 25 mS at 2.5 mA per side, 1.5 um fingers as in the bias replica
XMg_p tail_p g_p vss vss sg13_lv_nmos w=120u l=0.13u ng=80
XMg_n tail_n g_n vss vss sg13_lv_nmos w=120u l=0.13u ng=80

* bleed sources
* 1.0 mA of the 2.5 mA per tail, long L for low noise and high output resistance
XMb_p tail_p vb_bleed vdd vdd sg13_lv_pmos w=50u l=0.5u ng=40
XMb_n tail_n vb_bleed vdd vdd sg13_lv_pmos w=50u l=0.5u ng=40

* switching quad
* 20 x 2 um each, 0.75 mA at the LO zero crossing
XMq1 if_p lo_p tail_p vss sg13_lv_nmos w=40u l=0.13u ng=20
XMq2 if_n lo_n tail_p vss sg13_lv_nmos w=40u l=0.13u ng=20
XMq3 if_p lo_n tail_n vss sg13_lv_nmos w=40u l=0.13u ng=20
XMq4 if_n lo_p tail_n vss sg13_lv_nmos w=40u l=0.13u ng=20
.ends mixer_core
