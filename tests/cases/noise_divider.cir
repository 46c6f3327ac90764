* Noiseless 50 Ohm source into a 200 Ohm shunt at 290 K
.options num_threads=1
.temp 16.85
V1 src 0 dc 0 ac 1
RS src in 50 noisy=0
RL in 0 200
.noise v(in) V1 dec 5 1meg 1g
.end
