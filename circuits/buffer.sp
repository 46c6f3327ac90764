* Capacitive tap of the LNA tank into a pseudo-differential cascode common-source pair

.subckt buffer in_p in_n out_p out_n vb vb_casc vdd vss

* tank tap
* the only coupling cap between LNA and buffer, with the device's own Cgg as the lower leg it passes
* about 0.4 of the tank swing
XCt_p in_p g_p cap_cmim w=9.5u l=9.5u
XCt_n in_n g_n cap_cmim w=9.5u l=9.5u
XRb_p vb g_p vss rppd w=0.5u l=38u
XRb_n vb g_n vss rppd w=0.5u l=38u

* common-source pair
* 54 x 2 um, 54 times the replica's finger at the same drain voltage, about 1.37 mA a side at tt
XM_p d_p g_p vss vss sg13_lv_nmos w=108u l=0.13u ng=54
XM_n d_n g_n vss vss sg13_lv_nmos w=108u l=0.13u ng=54

* cascode
* on the LNA's cascode line, holding the drains near 0.33 V so the current does not follow vdd
* through the coil
XMc_p out_p vb_casc d_p vss sg13_lv_nmos w=108u l=0.13u ng=54
XMc_n out_n vb_casc d_n vss sg13_lv_nmos w=108u l=0.13u ng=54

* loads
* rppd like the bias core, so the stage gain holds over corners
XRl_p vdd out_p vss rppd w=10u l=4.4u
XRl_n vdd out_n vss rppd w=10u l=4.4u
* 2.5 nH tunes out the transconductor gates and their extracted wiring at 5.2 GHz
XLb_p vdd out_p vss coil l=2.5n
XLb_n vdd out_n vss coil l=2.5n
.ends buffer
