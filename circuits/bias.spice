.subckt bias vdda vssa en vbp ibias

* ENABLE
xmpinv enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ L=0.5, minimum length leaks at ff_hot
xmninv enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, drives two gates

* CORE
xmp1a vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ long for output resistance, moderate inversion for headroom at ss_cold
xmp1b vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ repeated unit
xmp2a vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same two units as xmp1, the front end copies this diode
xmp2b vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ repeated unit
xmn1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one unit, near weak inversion at 1 uA
xmn2a vbp vbn vsrc vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ four units for the 1:4 ratio
xmn2b vbp vbn vsrc vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ repeated unit
xmn2c vbp vbn vsrc vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ repeated unit
xmn2d vbp vbn vsrc vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ repeated unit
xr1 vsrc r12 vssa sky130_fd_pr__res_high_po w=0.69 l=33 $ four segments of about 16 kOhm set 1 uA at tt
xr2 r12 r23 vssa sky130_fd_pr__res_high_po w=0.69 l=33 $ same segment
xr3 r23 r34 vssa sky130_fd_pr__res_high_po w=0.69 l=33 $ same segment
xr4 r34 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=33 $ same segment

* OUTPUT SINK
xmn3 ibias vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ copy of xmn1, 1 uA

* START-UP
* kick is precharged to vdda in power-down and floats when en rises, so xminj pulls vbp down until
* the core conducts and xmsense discharges kick. xmkeep then holds kick low with a standing current
* of about 70 nA. Start-up is therefore armed only by an en low to high edge.
xmkeep kick vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak copy of the core PMOS
xmsense kick vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ four times xmn1, so it wins against xmkeep
xminj vbp kick inj vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ peaks at tens of uA, off within 0.1 us
xmstart inj en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, only a series switch

* POWER-DOWN CLAMPS
xmcp vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ L=0.5 keeps its leakage out of the core
xmcn vbn enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum length, low leakage in NMOS
xmck kick en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ small, charges only kick

* WIRE LOADS
cvbp vbp vssa 5f
cvbn vbn vssa 3f
ckick kick vssa 2f
.ends bias
