* hoist-wake operating point of the whole receiver with pd low, from a plain dc solution
.include ../ip/dvcccta.spice
.include ../ip/filter_core.spice
.include ../ip/bias.spice
.include ../ip/vcmbuf.spice
.include ../ip/rectifier.spice
.include ../ip/slicer.spice
.include ../ip/levelshift.spice
.include ../ip/pdnet.spice
.include ../ip/receiver.spice
.include coil.spice
.param code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

vsup vdd 0 {vdd}
vlogic vddd 0 {vddd}
vpd pd_source 0 0
rpd pd_source pd_lv 10k
vtrim0 trim_source0 0 {bit0*vddd}
vtrim1 trim_source1 0 {bit1*vddd}
vtrim2 trim_source2 0 {bit2*vddd}
vtrim3 trim_source3 0 {bit3*vddd}
rtrim0 trim_source0 trim_lv0 10k
rtrim1 trim_source1 trim_lv1 10k
rtrim2 trim_source2 trim_lv2 10k
rtrim3 trim_source3 trim_lv3 10k

xrx inp inn pd_lv trim_lv0 trim_lv1 trim_lv2 trim_lv3 data vdd vddd 0 receiver
xcoil inp inn inn coil
xdata_load data 0 cparasitic c=10f

.control
op
let bgood_fraction = v(xrx.bgood)/v(vdd)
let run_fraction = v(xrx.run)/v(vdd)
let vcm_fraction = v(xrx.vcm)/v(vdd)
let supply_ua = -i(vsup)*1e6
echo "op_bgood_fraction = $&bgood_fraction"
echo "op_run_fraction = $&run_fraction"
echo "op_vcm_fraction = $&vcm_fraction"
echo "op_supply_ua = $&supply_ua"
rusage time
.endc
.end
