.subckt frontend vdda vssa vbp ve1 ve8

* CURRENT SOURCES
* Five units of the bias diode give 2.5 uA a side. Interleave the units of both sides in layout.
xm1a ve1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ bias mirror unit
xm1b ve1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ bias mirror unit
xm1c ve1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ bias mirror unit
xm1d ve1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ bias mirror unit
xm1e ve1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ bias mirror unit
xm8a ve8 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ bias mirror unit
xm8b ve8 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ bias mirror unit
xm8c ve8 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ bias mirror unit
xm8d ve8 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ bias mirror unit
xm8e ve8 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ bias mirror unit

* PNP ARRAY
* 3x3 common centroid, q1 in the centre
xq1 vssa vssa ve1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ single device
xq8a vssa vssa ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight
xq8b vssa vssa ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight
xq8c vssa vssa ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight
xq8d vssa vssa ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight
xq8e vssa vssa ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight
xq8f vssa vssa ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight
xq8g vssa vssa ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight
xq8h vssa vssa ve8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of eight

* EMITTER RESERVOIRS
xc1 ve1 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF reservoir for the sampling charge
xc8 ve8 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, same as xc1

* WIRE LOADS
cve1 ve1 vssa 10f
cve8 ve8 vssa 10f
.ends frontend
