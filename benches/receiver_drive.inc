* receiver xrx with its coil; the deck adds vmod
.include drive.inc

xrx inp inn pd_lv trim_lv0 trim_lv1 trim_lv2 trim_lv3 data vdd vddd 0 receiver

* coil with its induced voltage in series
xcoil inp inn emf_top coil
vac emf_top emf_ac dc 0 ac 1
bemf emf_ac inn v = {emf} * sin(2 * pi * 125k * time) * v(modulation) + {tone} * (sin(2 * pi * 112.5k * time) + sin(2 * pi * 137.5k * time))
xdata_load data 0 cparasitic c=10f

.control
set trim_bp = "xrx.bp"
set trim_vcm = "xrx.vcm"
.endc

* newton starts every operating point from the listening receiver at the code's own trim lines
* (benches/nodeset.py), which spares the trim search about 3000 iterations of gmin stepping a sweep
.include search_nodeset.inc
