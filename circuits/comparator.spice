.subckt comparator vdda vssa en cclk inp inn sw swb q

* INPUT FILTER
* Equal poly resistors and MIM capacitors in front of the pair hold the kickback on equal local
* capacitance during the decision, so it stays common mode whatever impedances drive inp and inn.
xrfa inp inp_local vssa sky130_fd_pr__res_high_po w=0.35 l=40 $ about 40 kohm, 4 ns with xcfa
xrfb inn inn_local vssa sky130_fd_pr__res_high_po w=0.35 l=40 $ matches xrfa
xcfa inp_local vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, twenty times the pair's gate
xcfb inn_local vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcfa

* INPUT SWAP
xswp0 inp_local swb gate_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ inputs near 0.45 V, minimum
xswn0 inn_local swb gate_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xswp1 inp_local sw gate_b vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xswn1 inn_local sw gate_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* CLOCK AND ENABLE
* reset is high while the clock is low or en is low.
xckp1 reset cclk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ drives six small gates
xckp2 reset en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xckn1 reset cclk stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ two in series
xckn2 stack en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* TAIL AND INPUT PAIR
xtail tail reset vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ short decision at ss_cold
xina drain_a gate_a tail vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ lvt for a 0.45 V input at ss_cold, small for low kickback
xinb drain_b gate_b tail vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches xina

* REGENERATION
xlpa out_a out_b drain_a vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ not lvt, which leaks 0.6 uA at ff_hot while the other side is high
xlpb out_b out_a drain_b vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xlna out_a out_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ fast pull-down of the losing side
xlnb out_b out_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* RESET SWITCHES
xrsa out_a reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, reset has 500 ns
xrsb out_b reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xrda drain_a reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xrdb drain_b reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* OUTPUT INVERTERS
* Equal loads on both outputs to keep the regeneration balanced.
xiap set_n out_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum load on the latch
xian set_n out_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xibp clear_n out_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xibn clear_n out_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* SR LATCH
* q = nand(set_n, qn)
xqp1 q set_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ drives the clockgen input
xqp2 q qn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xqn1 q set_n qstack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xqn2 qstack qn vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
* qn = nand(clear_n, q, en), so en low forces q low
xqbp1 qn clear_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ internal node
xqbp2 qn q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xqbp3 qn en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xqbn1 qn clear_n qnstack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ three in series
xqbn2 qnstack1 q qnstack2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xqbn3 qnstack2 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* WIRE LOADS
cwa out_a vssa 1f
cwb out_b vssa 1f
cwq q vssa 3f
.ends comparator
