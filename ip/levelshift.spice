.subckt levelshift in out outb vdd vddd vss

* input inverter on vddd
xpi inb in vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 ; wide, 1.08 V gate drive at -40 C
xni inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* second inverter on vddd: the pin sees two small gates, not the latch
xpa ina inb vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 ; as xpi
xna ina inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* latch
xn1 outb ina vss vss sg13_hv_nmos w=8u l=0.45u ng=4 ; strong, overcomes the pmos at 1.08 V on ss
xn2 out inb vss vss sg13_hv_nmos w=8u l=0.45u ng=4 ; strong, overcomes the pmos at 1.08 V on ss
xp1 outb out vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ; weak and long
xp2 out outb vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 ; weak and long

* wire loads
xwire_inb inb vss cparasitic c=5f
xwire_ina ina vss cparasitic c=5f
xwire_out out vss cparasitic c=5f
xwire_outb outb vss cparasitic c=5f

.ends levelshift
