* hoist-wake drive of the correlator bench: the coil's gain into the receiver model, and the word's pulse widths
.control
pre_osdi hoist_wake.osdi
.endc

.include coil.spice
.include logic_model.inc
.include drive.inc
.options method=gear reltol=1e-4
.param emf=0

xcoil inp inn emf_top coil
vac emf_top emf_ac dc 0 ac 1
bemf emf_ac inn v = {emf} * sin(2 * pi * 125k * time) * v(modulation)

.control
set num_threads=1
ac lin 1 125k 125k
let coil_gain = abs(v(inp) - v(inn))
let emf_peak = 10m / coil_gain
echo emf_peak = $&emf_peak
alterparam emf = $&emf_peak
reset
save v(data)
tran 0.1u $&stop 0 0.1u
wrdata drive.txt v(data)
.endc
.end
