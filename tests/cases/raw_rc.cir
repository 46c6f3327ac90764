* Divider with a pole at 1 MHz, written as binary and ASCII raw files
V1 in 0 dc 1 ac 1 pwl(0 0 1n 1)
R1 in out 1k
R2 out 0 3k
C1 out 0 212.2066p

.control
set num_threads=1
op
tran 0.1n 1n
ac lin 3 1meg 3meg
write rc_binary.raw op1.all tran1.all ac1.all
set filetype=ascii
write rc_ascii.raw op1.all tran1.all ac1.all
.endc
.end
