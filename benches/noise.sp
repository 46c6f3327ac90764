* Ampvane LNA noise figure

.include benches/rx_bench.sp

* RF source, one EMF through an ideal balun, 50 Ohm and 50 fF pad per side
* The source resistors are noiseless, so the post can refer the figure to a 290 K source at every corner.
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

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

.control
set num_threads=1
noise v(xdut.tank_p,xdut.tank_n) Vemf lin 41 5.15g 5.35g
write noise.raw noise1.all

* gain from the EMF, for the post to check against the noise run
ac lin 41 5.15g 5.35g
write noise_ac.raw v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
