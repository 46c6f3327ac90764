* Current-bleeding Gilbert core: grounded-source transconductor, switching quad, PMOS bleed

.subckt mixer_core g_p g_n lo_p lo_n if_p if_n vb_bleed vdd vss

* grounded-source transconductor
* about 2.4 mA per side at tt (operating point), 1.5 um fingers as in the bias replica
XMg_p tail_p g_p vss vss sg13_lv_nmos w=120u l=0.13u ng=80
XMg_n tail_n g_n vss vss sg13_lv_nmos w=120u l=0.13u ng=80

* bleed sources
* about 0.8 mA of the 2.4 mA per tail at tt, long L for low noise and high output resistance
XMb_p tail_p vb_bleed vdd vdd sg13_lv_pmos w=50u l=0.5u ng=40
XMb_n tail_n vb_bleed vdd vdd sg13_lv_pmos w=50u l=0.5u ng=40

* switching quad
* 20 x 2 um each, about 0.79 mA each at the LO zero crossing (1.57 mA per tail at tt)
XMq1 if_p lo_p tail_p vss sg13_lv_nmos w=40u l=0.13u ng=20
XMq2 if_n lo_n tail_p vss sg13_lv_nmos w=40u l=0.13u ng=20
XMq3 if_p lo_n tail_n vss sg13_lv_nmos w=40u l=0.13u ng=20
XMq4 if_n lo_p tail_n vss sg13_lv_nmos w=40u l=0.13u ng=20
.ends mixer_core
