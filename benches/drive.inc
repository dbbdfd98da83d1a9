* supplies, power-down release and trim lines; the deck gives release_run, and park_again after it for a
* second power-down of 20 us (a time beyond the run leaves it out)
.param search=1 code=8 emf=0 tone=0
.param idle={(1-search)*vlogic}
.param vsup={search*3.3+(1-search)*vdd}
.param vlogic={search*1.2+(1-search)*vddd}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

vsup vdd 0 {vsup}
vlogic vddd 0 {vlogic}
vpd pd_source 0 pwl(0 {idle} {release_run} {idle} {release_run+100n} 0
+ {release_run+park_again} 0 {release_run+park_again+100n} {idle}
+ {release_run+park_again+20u} {idle} {release_run+park_again+20.1u} 0)
rpd pd_source pd_lv 10k
vtrim0 trim_source0 0 {bit0*vlogic}
vtrim1 trim_source1 0 {bit1*vlogic}
vtrim2 trim_source2 0 {bit2*vlogic}
vtrim3 trim_source3 0 {bit3*vlogic}
rtrim0 trim_source0 trim_lv0 10k
rtrim1 trim_source1 trim_lv1 10k
rtrim2 trim_source2 trim_lv2 10k
rtrim3 trim_source3 trim_lv3 10k

* input loads of the logic lines
xload_pd pd_lv 0 cparasitic c=50f
xload_trim0 trim_lv0 0 cparasitic c=50f
xload_trim1 trim_lv1 0 cparasitic c=50f
xload_trim2 trim_lv2 0 cparasitic c=50f
xload_trim3 trim_lv3 0 cparasitic c=50f
