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

* WINDOW TIMING
* late is cclk delayed by about 5 ns through poly and MIM. The StrongARM evaluates from cclk rising
* until late falls, and the hold samples from late rising until cclk falls, so the hold only ever
* sees a settled decision and has let go before the StrongARM resets.
xrdelay cclk late_ramp vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kOhm
xcdelay late_ramp vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, 4 ns with xrdelay
xldp late_n late_ramp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ long, little crowbar current on the slow ramp
xldn late_n late_ramp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xlap late late_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xlan late late_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* idle = nor(cclk, late), reset = nand(not idle, en)
xidp1 idle_stack cclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xidp2 idle late idle_stack vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xidn1 idle cclk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xidn2 idle late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xacp active idle vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xacn active idle vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xckp1 reset active vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xckp2 reset en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xckn1 reset active reset_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ two in series
xckn2 reset_stack en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
* sample_n = nand(cclk, late)
xsmp1 sample_n cclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xsmp2 sample_n late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xsmn1 sample_n cclk sample_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ two in series
xsmn2 sample_stack late vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xsap sample sample_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xsan sample sample_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* STRONGARM
* Its pair is driven by above and below, which sit at full logic levels long before the window
* opens, so one side is off in every decision and the latch never resolves a balance. The tail is a
* bias copy behind the clock switch, so the outputs ramp over a few ns that the solver follows.
xsrca source vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ four bias units, 2 uA at tt while evaluating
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
xobp decided_n out_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ buffers out_b from the hold capacitor
xobn decided_n out_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* HOLD
* A transmission gate copies the decision onto MIM while sample is high. The memory is that charge
* alone, with no regenerative loop, so no step of the solver can tip it into the other state. 100 fF
* takes a few mV from the gate's charge and from leakage within a cycle.
xtgn decided_n sample held_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ L=0.25 for low leakage at ff_hot
xtgp decided_n sample_n held_n vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xhold held_n vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* OUTPUT
* q = nor(held_n, not en), so en low forces q low
xenp en_n en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xenn en_n en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xqp1 q_stack held_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1 $ two in series, drives the clock generator's input
xqp2 q en_n q_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1
xqn1 q held_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xqn2 q en_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* WIRE LOADS
cwamp amp vssa 1f
cwpa pre_a vssa 2f
cwpb pre_b vssa 2f
cwa out_a vssa 1f
cwb out_b vssa 1f
cwq q vssa 3f
.ends comparator
