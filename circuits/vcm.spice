.subckt vcm vdda vssa en vcm vcmc

* ENABLE
xmpinv enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L=0.5, minimum length leaks at ff_hot
xmninv enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, drives one gate
xmsw top enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ under 7 kOhm, 0.5% of the string

* DIVIDER
* Eight equal segments, six above the tap and two below, so the ratio rests on matching alone
xr1 top n1 vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ about 160 kOhm, string under 2 uA at ff_hot
xr2 n1 n2 vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ same segment
xr3 n2 n3 vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ same segment
xr4 n3 n4 vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ same segment
xr5 n4 n5 vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ same segment
xr6 n5 vcm vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ same segment
xr7 vcm n7 vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ same segment
xr8 n7 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ same segment

* COMPARATOR TAP
* vcmc hangs off vcm through one more segment with its own capacitor, so most of the comparator
* kickback is absorbed there, away from the sampling reference.
xriso vcm vcmc vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ same segment, about 80 ns with xcvcmc
xcvcm vcm vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, small enough to settle within 5 us
xcvcmc vcmc vssa sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ about 0.5 pF against comparator kickback

* WIRE LOADS
cvcm vcm vssa 10f
cvcmc vcmc vssa 5f
.ends vcm
