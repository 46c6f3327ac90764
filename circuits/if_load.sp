* Resistive IF load

.subckt if_load if_p if_n vdd vss
* rsil tracks the transconductor's gm over temperature
XRl_p vdd if_p vss rsil w=4u l=141u
XRl_n vdd if_n vss rsil w=4u l=141u
.ends if_load
