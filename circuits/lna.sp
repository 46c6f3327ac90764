* Differential cascode LNA with inductive degeneration and LC load tank

.subckt lna rf_p rf_n out_p out_n vb vb_casc vdd vss

* input DC block and gate bias
XCdc_p rf_p in_p cap_cmim w=45u l=45u
XCdc_n rf_n in_n cap_cmim w=45u l=45u
* 10 kOhm keeps the bias network out of the match and below 0.1 dB of NF
XRb_p vb in_p vss rppd w=1u l=38u
XRb_n vb in_n vss rppd w=1u l=38u

* matching coils
XLg_p in_p g_p vss coil l=4.0n
XLg_n in_n g_n vss coil l=4.0n
XLs_p s_p vss vss coil l=0.3n
XLs_n s_n vss vss coil l=0.3n

* input pair
* 80 x 2 um, Cgg near 0.2 pF resonates with Lg + Ls at 5.2 GHz, about 2.1 mA at tt
XM1_p c_p g_p s_p vss sg13_lv_nmos w=160u l=0.13u ng=80
XM1_n c_n g_n s_n vss sg13_lv_nmos w=160u l=0.13u ng=80

* cascode
* the input pair's size, so its 1/40 replica in the bias generator fixes the drains near 0.3 V
XM2_p out_p vb_casc c_p vss sg13_lv_nmos w=160u l=0.13u ng=80
XM2_n out_n vb_casc c_n vss sg13_lv_nmos w=160u l=0.13u ng=80

* load tank
* 1 nH with an rppd de-Q resistor for a loaded Q near 4, so the bank moves the gain by a few dB only
XLd_p out_p vdd vss coil l=1.0n
XLd_n out_n vdd vss coil l=1.0n
XRq_p out_p vdd vss rppd w=4u l=9.8u
XRq_n out_n vdd vss rppd w=4u l=9.8u
* fixed tank cap, about 0.55 pF, puts the gain peak at 5.2 GHz between codes 7 and 8 at tt
XCt_p out_p vss cap_cmim w=19.2u l=19.2u
XCt_n out_n vss cap_cmim w=19.2u l=19.2u
.ends lna
