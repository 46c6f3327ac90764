* Lumped coil, Q set at 5.2 GHz, 5 fF per nH to vss at each end

.subckt coil a b vss l=1n q=10 f0=5.2e9
L1 a mid {l}
R1 mid b {2*3.14159265*f0*l/q}
C1 a vss {5f*l/1n}
C2 b vss {5f*l/1n}
.ends coil
