* Rectifier, diode into the node
.subckt rect src n
* source resistance and shunt: the swing falls above 1 MHz
r0 src a 1k
c0 a 0 159.155p
d1 a n dtest
* node: DC load, held still at the disturbance
r1 n 0 1meg
c1 n 0 1u
.ends rect
.model dtest d is=1e-14 n=1
