* Capacitive tap of the LNA tank into a pseudo-differential common-source pair

.subckt buffer in_p in_n out_p out_n vb vdd vss

* tank tap, the only coupling cap between LNA and buffer
* with the device's own Cgg as the lower leg, about 0.4 of the tank swing reaches the gate, which
* keeps the trimmed gain at ss_cold just over 18.5 dB and the mixer's gates as low as that allows
XCt_p in_p g_p cap_cmim w=8.2u l=8.2u
XCt_n in_n g_n cap_cmim w=8.2u l=8.2u
XRb_p vb g_p vss rppd w=0.5u l=38u
XRb_n vb g_n vss rppd w=0.5u l=38u

* common-source pair
* 40 x 2 um at about 1.45 mA at tt, the same finger as the replica in the bias generator
XM_p out_p g_p vss vss sg13_lv_nmos w=80u l=0.13u ng=40
XM_n out_n g_n vss vss sg13_lv_nmos w=80u l=0.13u ng=40

* loads
* rppd, the resistor of the bias core, so the stage gain holds over corners
XRl_p vdd out_p vss rppd w=10u l=4.4u
XRl_n vdd out_n vss rppd w=10u l=4.4u
* 2.5 nH tunes out the transconductor gates and their extracted wiring at 5.2 GHz
XLb_p vdd out_p vss coil l=2.5n
XLb_n vdd out_n vss coil l=2.5n
.ends buffer
