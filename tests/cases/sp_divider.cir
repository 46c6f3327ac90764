* Resistive two-port: S11 = 0.25, S21 = S12 = 0.5, S22 = 0 at 50 Ohm
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in out 50
R2 out 0 100

.control
set num_threads=1
sp lin 3 1g 3g
write sp_divider.raw
.endc
.end
