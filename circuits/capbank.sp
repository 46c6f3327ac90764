* 4-bit switched cap_cmim bank across the LNA tank

.subckt capbank tank_p tank_n code0 code1 code2 code3 vdd vss

* code buffers
* codeb pulls the off-state midpoints to vdd to reverse-bias the switch junctions
XI0a codeb0 code0 vdd vss capbank_inv
XI0b gate0 codeb0 vdd vss capbank_inv
XI1a codeb1 code1 vdd vss capbank_inv
XI1b gate1 codeb1 vdd vss capbank_inv
XI2a codeb2 code2 vdd vss capbank_inv
XI2b gate2 codeb2 vdd vss capbank_inv
XI3a codeb3 code3 vdd vss capbank_inv
XI3b gate3 codeb3 vdd vss capbank_inv

* bit 0, 21 fF units
XC0p tank_p m0p cap_cmim w=3.75u l=3.75u
XS0 m0p gate0 m0n vss sg13_lv_nmos w=5u l=0.13u ng=2
XC0n m0n tank_n cap_cmim w=3.75u l=3.75u
XR0p m0p codeb0 vss rppd w=0.5u l=38u
XR0n m0n codeb0 vss rppd w=0.5u l=38u

* bit 1, 42 fF units
XC1p tank_p m1p cap_cmim w=5.3u l=5.3u
XS1 m1p gate1 m1n vss sg13_lv_nmos w=10u l=0.13u ng=4
XC1n m1n tank_n cap_cmim w=5.3u l=5.3u
XR1p m1p codeb1 vss rppd w=0.5u l=38u
XR1n m1n codeb1 vss rppd w=0.5u l=38u

* bit 2, 84 fF units
XC2p tank_p m2p cap_cmim w=7.5u l=7.5u
XS2 m2p gate2 m2n vss sg13_lv_nmos w=20u l=0.13u ng=8
XC2n m2n tank_n cap_cmim w=7.5u l=7.5u
XR2p m2p codeb2 vss rppd w=0.5u l=38u
XR2n m2n codeb2 vss rppd w=0.5u l=38u

* bit 3, 168 fF units
* switch width doubles with the unit, so every bit keeps the same Q
XC3p tank_p m3p cap_cmim w=10.6u l=10.6u
XS3 m3p gate3 m3n vss sg13_lv_nmos w=40u l=0.13u ng=16
XC3n m3n tank_n cap_cmim w=10.6u l=10.6u
XR3p m3p codeb3 vss rppd w=0.5u l=38u
XR3n m3n codeb3 vss rppd w=0.5u l=38u
.ends capbank

.subckt capbank_inv out in vdd vss
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XMn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends capbank_inv
