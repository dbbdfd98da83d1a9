* widths of the devices in design/targets.toml are written by design/size.py
.subckt slicer env ith ibs hold blank data vdd vddd vss pd

* envelope
xrenv env vss vss rppd w=0.5u l=4966u b=0 ; 2.59 MOhm
xcenv env vss cap_cmim w=51u l=51u ; 3.9 pF gives 10 us with the envelope resistor

* threshold reference
xrref ith hys vss rppd w=0.5u l=3433u b=0 ; 1.79 MOhm, centres the coil-referred threshold at 4.7 mV
xrhys hys vss vss rppd w=0.5u l=381.4u b=0 ; tenth of the reference, shorted when tripped
xmhys hys trip vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* bias from ibs
xmb0 ibs ibs vss vss sg13_hv_nmos w=0.6u l=10u ng=1 ; 100 nA unit, v_ov 0.21 V
xmb1 bp ibs vss vss sg13_hv_nmos w=0.6u l=10u ng=1
xmp0 bp bp vdd vdd sg13_hv_pmos w=1u l=10u ng=1 ; 100 nA unit, v_ov 0.22 V
xmp1 tail bp vdd vdd sg13_hv_pmos w=2u l=10u ng=2 ; 200 nA tail
xmp2 o2 bp vdd vdd sg13_hv_pmos w=2u l=10u ng=2 ; 200 nA second stage

* comparator
xm1 a env tail vdd sg13_hv_pmos w=8.00u l=4u ng=2 ; 64 um2 pair keeps the offset near 1 mV
xm2 o1 ith tail vdd sg13_hv_pmos w=8.00u l=4u ng=2
xm3 a a vss vss sg13_hv_nmos w=1.2u l=20u ng=1 ; strong inversion, adds 0.4 of its offset at the input
xm4 o1 a vss vss sg13_hv_nmos w=1.2u l=20u ng=1
xm5 o2 o1 vss vss sg13_hv_nmos w=1.2u l=10u ng=1 ; twice the load's w/l at twice its current, a quarter of its gate area on o1

* blank timer
* hold resets the ramp until run. a copy of ibs then ramps xcramp from vss, and blank ends when the ramp passes
* the threshold reference, so blank scales with the rc of the reference and with the inverse of the bias current
xmp3 ramp bp vdd vdd sg13_hv_pmos w=1u l=20u ng=1 ; 50 nA
xcramp ramp vss cap_cmim w=47.5u l=47.5u ; 3.38 pF, about 37 us after run at slow
xmb11 ramp hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp4 btail bp vdd vdd sg13_hv_pmos w=1u l=20u ng=1 ; 50 nA tail
xmb6 bfold ith btail vdd sg13_hv_pmos w=2u l=2u ng=1
xmb7 bout ramp btail vdd sg13_hv_pmos w=2u l=2u ng=1
xmb8 bfold bfold vss vss sg13_hv_nmos w=2u l=4u ng=1
xmb9 bout bfold vss vss sg13_hv_nmos w=2u l=4u ng=1
xmb10 elapsed bout vss vss sg13_hv_nmos w=1u l=2u ng=1
xmp5 elapsed bp vdd vdd sg13_hv_pmos w=1u l=40u ng=1 ; 25 nA pull-up
xpbl blank elapsed vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnbl blank elapsed vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* hold and output logic
* o2 drives the pull-up device next to trip, and the enables sit above it at vdd. with o2 at the top, n1 and n2
* idled a threshold above trip on leakage and snapped to vdd inside the regenerative data edge, where a transient stopped
xpi pdb pd vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xni pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xpn1 n1 pd vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; enable at the top, n1 at vdd once released
xpn2 n2 blank n1 vdd sg13_hv_pmos w=1u l=0.4u ng=1
xpn3 trip o2 n2 vdd sg13_hv_pmos w=1u l=0.4u ng=1 ; the only pull-up device that switches with data
xnn1 trip o2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xnn2 trip blank vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xnn3 trip pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xpt tripb trip vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xnt tripb trip vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* shift down to vddd
xpd data tripb vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 ; 1.08 V drive at -40 C for 10 fF
xnd data tripb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* hold and power-down switches
xsw1 env blank vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xsw2 env pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xsw3 ibs pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw4 bp pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsw6 o1 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw7 a pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw8 o2 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xsw10 btail pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; at vss, so the pair conducts no current into its parked drains
xsw11 bfold pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw12 bout pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsw13 elapsed hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; held until run, because the timer sees ramp and ith both near vss while the bias starts
* last of the transistors, so the mismatch draws of the others stay
xsw14 n1 pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 ; n1 at vdd in power-down, so release does not move it
xsw15 n2 blank vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; n2 at vss while blank, not floating between two off devices

* wire loads
xwire_a a vss cparasitic c=5f
xwire_o1 o1 vss cparasitic c=5f
xwire_o2 o2 vss cparasitic c=5f
xwire_trip trip vss cparasitic c=5f
xwire_tripb tripb vss cparasitic c=5f
xwire_n1 n1 vss cparasitic c=5f
xwire_n2 n2 vss cparasitic c=5f
xwire_hys hys vss cparasitic c=5f
xwire_data data vss cparasitic c=5f
xwire_bout bout vss cparasitic c=5f
xwire_elapsed elapsed vss cparasitic c=5f
xwire_blank blank vss cparasitic c=5f

.ends slicer
