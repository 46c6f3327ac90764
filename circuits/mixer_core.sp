* Current-bleeding Gilbert core

.subckt mixer_core g_p g_n lo_p lo_n if_p if_n tail_p tail_n vb_bleed vdd vss

* grounded-source transconductor
* 80 x 2 um, about 3.7 mA and 35 mS per side at tt
XMg_p tail_p g_p vss vss sg13_lv_nmos w=160u l=0.13u ng=80
XMg_n tail_n g_n vss vss sg13_lv_nmos w=160u l=0.13u ng=80

* bleed sources
* about half of the transconductor current, with long L for low noise and high output resistance
XMb_p tail_p vb_bleed vdd vdd sg13_lv_pmos w=120u l=0.35u ng=80
XMb_n tail_n vb_bleed vdd vdd sg13_lv_pmos w=120u l=0.35u ng=80

* switching quad
* 80 x 2 um each, about 1 mA each at the LO zero crossing
* wide for a low impedance at the tails, whose RF swing sets the transconductor's IM3
XMq1 if_p lo_p tail_p vss sg13_lv_nmos w=160u l=0.13u ng=80
XMq2 if_n lo_n tail_p vss sg13_lv_nmos w=160u l=0.13u ng=80
XMq3 if_p lo_n tail_n vss sg13_lv_nmos w=160u l=0.13u ng=80
XMq4 if_n lo_p tail_n vss sg13_lv_nmos w=160u l=0.13u ng=80
.ends mixer_core
