* Ampvane LNA stability: 4-port S-parameters of the whole rx, RF pins to the LNA tank, codes 0, 8 and 15
* figures come from benches/stability_post.py

.include circuits/mixer.sp
.include circuits/rx.sp

.param c0=0 c1=0 c2=0 c3=0

* supply through the package
Vsup sup 0 {vdd}
Lsup sup sup_l 1n
Rsup sup_l vdd 0.5

* RF ports, 50 Ohm each, 50 fF pad per side; the LNA blocks DC at its own input
Vp1 rf_p 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rf_n 0 dc 0 ac 1 portnum 2 z0 50
Cpad_p rf_p 0 50f
Cpad_n rf_n 0 50f

* tank ports, DC blocked so the tank keeps its bias
Cblk_p xdut.tank_p tank_port_p 10n
Cblk_n xdut.tank_n tank_port_n 10n
Vp3 tank_port_p 0 dc 0 ac 1 portnum 3 z0 50
Vp4 tank_port_n 0 dc 0 ac 1 portnum 4 z0 50

* LO port terminated, no tone
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

* reference current with 1 MOhm output resistance
Iref 0 iref 50u
Rref iref 0 1meg

* tank code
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

sp dec 50 10meg 20g
write sp_code0.raw

alterparam c3=1
reset
sp dec 50 10meg 20g
write sp_code8.raw

alterparam c0=1
alterparam c1=1
alterparam c2=1
reset
sp dec 50 10meg 20g
write sp_code15.raw
.endc
.end
