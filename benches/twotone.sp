* Ampvane transistor two-tone and compression, 5.20 and 5.22 GHz to a 700 and 720 MHz IF

.include benches/rx_bench.sp

* available power per tone
.param pin_dbm=-30 second_tone=1 record=105n
.param emf_side={0.5*sqrt(0.8*pow(10,pin_dbm/10))}
.param rf_tones=2 rf_emf={emf_side} rf_emf2={emf_side*second_tone}

* reset code 8
.param c0=0 c1=0 c2=0 c3=1

.tran 4p {record} 0 4p

.control
set num_threads=1
* block boundaries for the fits
save v(if_p) v(if_n) v(xdut.xmix.tail_p) v(xdut.xmix.tail_n) v(xdut.tank_p) v(xdut.tank_n)
save v(xdut.xmix.gm_p) v(xdut.xmix.gm_n) v(xdut.xmix.ql_p) v(xdut.xmix.ql_n) v(xdut.vb_bleed) v(vdd)
run
write twotone.raw
.endc
.end
