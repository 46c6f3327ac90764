* IF load with PMOS sources held by a common-mode loop

.subckt if_load if_p if_n cm_out ifs_gate ifs_ref amp_tail vdd vss

* load resistors
* 254 Ohm per side, 0.69 mA/um at -40 C
* rsil, not rppd like the bias core, because its +3100 ppm/K raises the IF impedance when hot by about
* as much as the quad's rising output conductance takes away
XRl_p vdd if_p vss rsil w=2u l=72u
XRl_n vdd if_n vss rsil w=2u l=72u

* IF sources
* the quad current that R_L does not carry, about 1 mA at tt, so the IF rests one reference drop below vdd
* L = 0.3 um triples the output resistance of a minimum device, and the width keeps vdsat near 0.18 V
* at 1 mA and 85 C
XMs_p if_p ifs_gate vdd vdd sg13_lv_pmos w=500u l=0.3u ng=100
XMs_n if_n ifs_gate vdd vdd sg13_lv_pmos w=500u l=0.3u ng=100

* common-mode sense
* 20 kOhm per side, 2.5% load on the 1 kOhm differential output
XRs_p if_p cm vss rppd w=0.5u l=39u
XRs_n if_n cm vss rppd w=0.5u l=39u

* reference
* about 27 uA from the bias generator in 11 kOhm, 0.3 V below vdd
XRref vdd ifs_ref vss rppd w=0.5u l=21.5u

* error amplifier input pair
* 25 uA a side with the common mode only 0.3 V below vdd
* a wide pair, diode loads near weak inversion and a separate output branch keep every device
* saturated at 1.08 V
XMa1 amp_a cm amp_tail vss sg13_lv_nmos w=8u l=1u ng=4
XMa2 amp_b ifs_ref amp_tail vss sg13_lv_nmos w=8u l=1u ng=4
XMa3 amp_a amp_a vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XMa4 amp_b amp_b vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8

* output branch
* a high common mode raises the sources' gate
XMa5 cm_out amp_a vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XMa6 amp_c amp_b vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XMa7 amp_c amp_c vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMa8 cm_out amp_c vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* dominant pole
* about 4.5 pF with the sources' own gate capacitance, for a loop of 11 to 24 MHz
* a faster loop would follow the 20 MHz beat of a two-tone test and turn it into IM3
* returned to vdd, so a supply step leaves the sources' current alone
XCc ifs_gate vdd cap_cmim w=45u l=45u
.ends if_load
