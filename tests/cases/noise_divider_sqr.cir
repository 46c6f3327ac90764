* Same divider as noise_divider.cir, written with sqrnoise set
.temp 16.85
V1 src 0 dc 0 ac 1
RS src in 50 noisy=0
RL in 0 200

.control
set num_threads=1
set sqrnoise
noise v(in) V1 dec 5 1meg 1g
write noise_sqr.raw noise1.all noise2.all
.endc
.end
