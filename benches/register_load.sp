* Ampvane chain after a register load

.include benches/rx_bench.sp

* code and trim to send
.param c0=1 c1=1 c2=0 c3=0
.param t0=0 t1=1 t2=1

* RF and LO start
* The RF waits 65 ns after le, because the trim step moves the bias core and the chain's gain then
* settles with a time constant near 22 ns (0.12 dB low 55 ns after le at tt).
.param t_rf=200n
.param rf_delay={t_rf} lo_delay={t_rf}

* serial host, 50 MHz
* Bits go out c3 first and t0 last, and le rises at 135 ns, the earliest the register allows
* after the last rising sclk.
Vrst host_rst_n 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 3n 0 3.2n {vdd})
Vsclk host_sclk 0 pwl(0 0 4.9n 0 5.1n {vdd} 14.9n {vdd} 15.1n 0
+ 24.9n 0 25.1n {vdd} 34.9n {vdd} 35.1n 0 44.9n 0 45.1n {vdd} 54.9n {vdd} 55.1n 0
+ 64.9n 0 65.1n {vdd} 74.9n {vdd} 75.1n 0 84.9n 0 85.1n {vdd} 94.9n {vdd} 95.1n 0
+ 104.9n 0 105.1n {vdd} 114.9n {vdd} 115.1n 0 124.9n 0 125.1n {vdd} 134.9n {vdd} 135.1n 0)
Vsdata host_sdata 0 pwl(0 {c3*vdd} 14.9n {c3*vdd} 15.1n {c2*vdd}
+ 34.9n {c2*vdd} 35.1n {c1*vdd} 54.9n {c1*vdd} 55.1n {c0*vdd}
+ 74.9n {c0*vdd} 75.1n {t2*vdd} 94.9n {t2*vdd} 95.1n {t1*vdd}
+ 114.9n {t1*vdd} 115.1n {t0*vdd})
Vle host_le 0 pwl(0 0 134.9n 0 135.1n {vdd} 144.9n {vdd} 145.1n 0)
Rrst host_rst_n rst_n 50
Rsclk host_sclk sclk 50
Rsdata host_sdata sdata 50
Rle host_le le 50

* register cosimulation
Ahost [sclk sdata le rst_n] [sclk_d sdata_d le_d rst_n_d] host_input
Areg [sclk_d sdata_d le_d rst_n_d] [code3_d code2_d code1_d code0_d trim2_d trim1_d trim0_d] register
Aout [code3_d code2_d code1_d code0_d trim2_d trim1_d trim0_d]
+ [code3_o code2_o code1_o code0_o trim2_o trim1_o trim0_o] register_output
* The bridges' default 1 ns delays are cut to the host's own edges and about a flip-flop's
* clock-to-output delay.
.model host_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model register d_cosim simulation="ivlng" sim_args=["tank_code_register.vvp"] delay=100p
.model register_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* register outputs to the pins
* The bench drops the fixed code and trim sources of rx_bench.sp, so these alone drive the pins.
Rcode0 code0_o code0 1k
Rcode1 code1_o code1 1k
Rcode2 code2_o code2 1k
Rcode3 code3_o code3 1k
Rtrim0 trim0_o trim0 1k
Rtrim1 trim1_o trim1 1k
Rtrim2 trim2_o trim2 1k

.control
set num_threads=1
* bank gates and trim pins
save v(if_p) v(if_n) v(xdut.xbank.gate0) v(xdut.xbank.gate1) v(xdut.xbank.gate2) v(xdut.xbank.gate3)
save v(trim0) v(trim1) v(trim2)
* A 100 ps TMAX only coarsens the quiet load phase, because ngspice runs any circuit with XSPICE
* devices at trtol=1, which holds the RF record near 2.6 ps steps.
tran 4p 260n 0 100p
write register_load.raw
.endc
.end
