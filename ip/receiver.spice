.subckt receiver inp inn pd_lv trim_lv0 trim_lv1 trim_lv2 trim_lv3 data vdd vddd vss

* release sequence and level shifters
* pd and pdb release every block, and hold starts the blank timer once run rises
xpdnet pd_lv trim_lv0 trim_lv1 trim_lv2 trim_lv3 bgood vdd vddd vss pd pdb trim0 trim1 trim2 trim3 run hold pdnet

* bias, trim and vcm
xbias trim0 trim1 trim2 trim3 vdd vss pd pdb ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 ibr ibs ith vcm bgood bias

* filter, with its test outputs returned to vcm
xfilter inp inn vcm bp vcm vcm iop ib1_1 ib1_2 ib1_3 ib2_1 ib2_2 ib2_3 vdd vss pd frun filter_core

* rectifier and slicer
xrectifier iop env ibr vcm vdd vss pd rectifier
xslicer env ith ibs hold blank data vdd vddd vss pd slicer

* wire loads between blocks
xw1 vcm vss cparasitic c=60f
xw2 iop vss cparasitic c=25f
xw3 env vss cparasitic c=15f
xw4 data vss cparasitic c=10f
xw5 ith vss cparasitic c=15f
xw6 bp vss cparasitic c=20f
xw7 run vss cparasitic c=15f
xw8 blank vss cparasitic c=15f
xw9 pd vss cparasitic c=40f
xw10 hold vss cparasitic c=40f

* filter park released by run, or by a timer from pd at the latest
* placed last, so the mismatch draws of every other device keep their order
xparkrelease run pd frun vdd vss parkrelease
xw11 frun vss cparasitic c=15f
.ends receiver
