* Resistive IF load

.subckt if_load if_p if_n vdd vss
* rppd, the resistor of the bias core, about 250 Ohm per side
XRl_p vdd if_p vss rppd w=10u l=9.5u
XRl_n vdd if_n vss rppd w=10u l=9.5u
.ends if_load
