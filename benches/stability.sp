* Ampvane LNA stability

.include benches/rx_bench.sp

.param c0=0 c1=0 c2=0 c3=0

* RF ports, LO terminated
.param rf_source=3 lo_on=0

* The RF ports need no DC block, because the LNA blocks DC at its own input.
Vp1 rf_p 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rf_n 0 dc 0 ac 1 portnum 2 z0 50

* tank ports, DC blocked
Cblk_p xdut.tank_p tank_port_p 10n
Cblk_n xdut.tank_n tank_port_n 10n
Vp3 tank_port_p 0 dc 0 ac 1 portnum 3 z0 50
Vp4 tank_port_n 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1

* code 0
sp dec 50 10meg 20g
write sp_code0.raw

* code 8
alterparam c3=1
reset
sp dec 50 10meg 20g
write sp_code8.raw

* code 15
alterparam c0=1
alterparam c1=1
alterparam c2=1
reset
sp dec 50 10meg 20g
write sp_code15.raw
.endc
.end
