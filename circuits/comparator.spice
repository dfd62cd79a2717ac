.subckt comparator vdda vssa en vbp cclk inp inn sw swb q

* INPUT SWAP
xswp0 inp swb gate_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ inputs near 0.45 V, minimum
xswn0 inn swb gate_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xswp1 inp sw gate_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xswn1 inn sw gate_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* PREAMPLIFIER
* The whole chain is continuous, so it tracks the integrator through phase 2 and has settled when
* the window opens. The tail copies the bias current and the loads are the same poly as the bias
* resistor, so the load drop and a gain of about 5 hold over the corners.
xpta pre_tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ two bias units, 1 uA at tt, off with vbp at vdda in power-down
xptb pre_tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpra pre_a gate_a pre_tail pre_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ lvt for a 0.45 V input at ss_cold, own well
xprb pre_b gate_b pre_tail pre_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches xpra
xrla1 pre_a load_a1 vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ five segments, about 800 kOhm, 0.4 V at 0.5 uA
xrla2 load_a1 load_a2 vssa sky130_fd_pr__res_high_po w=0.35 l=160
xrla3 load_a2 load_a3 vssa sky130_fd_pr__res_high_po w=0.35 l=160
xrla4 load_a3 load_a4 vssa sky130_fd_pr__res_high_po w=0.35 l=160
xrla5 load_a4 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=160
xrlb1 pre_b load_b1 vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ matches the a side
xrlb2 load_b1 load_b2 vssa sky130_fd_pr__res_high_po w=0.35 l=160
xrlb3 load_b2 load_b3 vssa sky130_fd_pr__res_high_po w=0.35 l=160
xrlb4 load_b3 load_b4 vssa sky130_fd_pr__res_high_po w=0.35 l=160
xrlb5 load_b4 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=160

* SECOND STAGE
* A mirror-loaded pair takes the preamplifier's output to a level that swings from vssa to about 0.9 V.
xsta stage_tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one bias unit, 0.5 uA at tt
xsa amp pre_a stage_tail stage_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ rises when inp is above inn
xsb mirror pre_b stage_tail stage_tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches xsa
xma mirror mirror vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ long for output resistance
xmb amp mirror vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* LEVEL SHIFT
* A common-source NMOS against a bias unit gives full logic levels on below. en low opens the
* branch and lifts below, so nothing is left at mid-supply in power-down.
xlsl below vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ one bias unit
xlsn below amp shift vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ threshold near 0.5 V, inside the swing of amp
xlse shift en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ series switch
xlsu below en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ power-down pull-up
xdcp above below vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xdcn above below vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* WINDOW SAMPLE
* While cclk is high a transmission gate copies above onto a MIM capacitor, which holds it for the
* rest of the cycle. The memory is that charge alone, with no regenerative loop, so no step of the
* solver can tip it into another state. 100 fF takes a few mV from the gate's charge and from leakage
* within a cycle.
xwinp cclk_n cclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xwinn cclk_n cclk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xtgn above cclk held vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ L=0.25 for low leakage at ff_hot
xtgp above cclk_n held vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xhold held vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* OUTPUT
* q = held and en
xqnp q_n held vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xqnp2 q_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xqnn q_n held q_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ two in series
xqnn2 q_stack en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xqp q q_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ drives the clockgen input
xqn q q_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* WIRE LOADS
cwamp amp vssa 1f
cwpa pre_a vssa 2f
cwpb pre_b vssa 2f
cwq q vssa 3f
.ends comparator
