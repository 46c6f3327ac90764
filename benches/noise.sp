* Ampvane LNA noise figure

.include benches/rx_bench.sp

* balun source, LO terminated
.param rf_source=2 lo_on=0

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

.control
set num_threads=1
noise v(xdut.tank_p,xdut.tank_n) Vemf lin 41 5.15g 5.35g
write noise.raw noise1.all

* gain check
ac lin 41 5.15g 5.35g
write noise_ac.raw v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
