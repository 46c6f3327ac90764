* Two identical uncoupled amplifiers, ports in_p, out_p, in_n, out_n
V1 inp 0 dc 0 ac 1 portnum 1 z0 50
V2 outp 0 dc 0 ac 0 portnum 2 z0 50
V3 inn 0 dc 0 ac 0 portnum 3 z0 50
V4 outn 0 dc 0 ac 0 portnum 4 z0 50

.subckt amp in out
RIN in 0 40
CIN in 0 0.3p
G1 out 0 in 0 0.08
RFB in out 600
CFB in out 0.05p
ROUT out 0 300
COUT out 0 0.2p
.ends

XP inp outp amp
XN inn outn amp

.control
set num_threads=1
sp lin 5 1g 9g
write sp_pair.raw
.endc
.end
