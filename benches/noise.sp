* Ampvane LNA noise figure at 5.2 GHz, reset code 8, output across the LNA tank
* the source resistors are noiseless so benches/noise_post.py refers the figure to a 290 K source

.include circuits/mixer.sp
.include circuits/rx.sp

* supply through the package
Vsup sup 0 {vdd}
Lsup sup sup_l 1n
Rsup sup_l vdd 0.5

* RF source, one EMF through an ideal balun, 50 Ohm and 50 fF pad per side
Vemf emf 0 dc 0 ac 1
Erf_p rfs_p 0 emf 0 0.5
Erf_n rfs_n 0 emf 0 -0.5
Rrf_p rfs_p rf_p 50 noisy=0
Rrf_n rfs_n rf_n 50 noisy=0
Cpad_p rf_p 0 50f
Cpad_n rf_n 0 50f

* LO port terminated, no tone
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

* reference current with 1 MOhm output resistance
Iref 0 iref 50u
Rref iref 0 1meg

* tank code from static levels, reset code 8 (c3 is the most significant bit)
.param c0=0 c1=0 c2=0 c3=1
Vc0 code0 0 {c0*vdd}
Vc1 code1 0 {c1*vdd}
Vc2 code2 0 {c2*vdd}
Vc3 code3 0 {c3*vdd}

* IF load
Rif if_p if_n 1k
Cif if_p if_n 200f

Xdut rf_p rf_n lo_p lo_n if_p if_n iref code0 code1 code2 code3 vdd 0 rx

.control
set num_threads=1
noise v(xdut.tank_p,xdut.tank_n) Vemf lin 41 5.15g 5.35g
write noise.raw noise1.all

* gain from the EMF, for the post to check against the noise run
ac lin 41 5.15g 5.35g
write noise_ac.raw v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
