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

* STRONGARM
* Its pair is driven by above and below, which sit at full logic levels long before the window
* opens, so one side is off in every decision and the latch never resolves a balance. The tail is a
* bias copy behind the clock switch, so the outputs ramp over a few ns that the solver follows.
xckp1 reset cclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ reset = nand(cclk, en)
xckp2 reset en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xckn1 reset cclk reset_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ two in series
xckn2 reset_stack en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xsrca source vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ four bias units, 2 uA at tt while the window is open
xsrcb source vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsrcc source vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsrcd source vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xtail tail reset source vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ clock switch
xina drain_a above tail vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ gates at the rails, so regular threshold
xinb drain_b below tail vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xlpa out_a out_b drain_a vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xlpb out_b out_a drain_b vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xlna out_a out_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xlnb out_b out_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xrsa out_a reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ reset switches
xrsb out_b reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xrda drain_a reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xrdb drain_b reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xiap set_n out_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ equal loads on both outputs
xian set_n out_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xibp clear_n out_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xibn clear_n out_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* SR LATCH
* q = nand(set_n, qn) and qn = nand(clear_n, q, en), so en low forces q low
xqp1 q set_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ drives the clock generator's input
xqp2 q qn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xqn1 q set_n q_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xqn2 q_stack qn vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xqbp1 qn clear_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xqbp2 qn q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xqbp3 qn en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xqbn1 qn clear_n qn_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ three in series
xqbn2 qn_stack1 q qn_stack2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xqbn3 qn_stack2 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* WIRE LOADS
cwamp amp vssa 1f
cwpa pre_a vssa 2f
cwpb pre_b vssa 2f
cwa out_a vssa 1f
cwb out_b vssa 1f
cwq q vssa 3f
.ends comparator
