* Ampvane LNA noise figure

.include benches/rx_bench.sp

* one RF EMF through the balun, LO port terminated
.param rf_source=2 lo_on=0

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
