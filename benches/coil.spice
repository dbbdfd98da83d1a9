.subckt coil p n emf
* 2.4 mH with 94.2 Ohm gives Q 20 at 125 kHz, and 675 pF tunes it there
l1 p a 2.4m
r1 a emf 94.2
c1 p n 675p
.ends coil
