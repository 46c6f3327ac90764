* Common-source sg13_lv_nmos, noise with the contribution of every device
.lib cornerMOSlv.lib mos_tt
Vdd vdd 0 1.2
Vg g 0 dc 0.6 ac 1
RD vdd d 2k
XM1 d g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

.control
set num_threads=1
* the points-per-summary argument makes ngspice list each device's vectors
noise v(d) Vg dec 2 1k 1g 1
write noise_nmos.raw noise1.all
set filetype=ascii
write noise_nmos_ascii.raw noise1.all
.endc
.end
