* GATES
.subckt clockgen_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ L=0.25 cuts the ff_hot leakage 10000 times
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum
.ends clockgen_inv

.subckt clockgen_drive a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ switch gates and wire, edges under 1 ns
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends clockgen_drive

* Long channels limit the crowbar current while the input ramps slowly on an RC node.
.subckt clockgen_slow a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ long L for low crowbar current
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
.ends clockgen_slow

.subckt clockgen_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ as the inverter
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xna y a stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ two in series
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
.ends clockgen_nand2

.subckt clockgen_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ as the inverter
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
xna y a stack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1 $ three in series
xnb stack1 b stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1
xnc stack2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 nf=1
.ends clockgen_nand3

.subckt clockgen_nor2 a b y vdd vss
xpa stack a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1 $ two in series
xpb y b stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
.ends clockgen_nor2

* Poly and MIM hold the delay within about 20% over the corners, where a gate chain would vary
* twice as much.
.subckt clockgen_rc a y vss length=20 side=10
xr a y vss sky130_fd_pr__res_high_po w=0.35 l={length}
xc y vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends clockgen_rc

* Dynamic latch, transparent while enable is high. The level is held as charge on a MIM capacitor
* with no regenerative loop, because a cross-coupled latch here was tipped into its other state by a
* solver step that spanned a clock edge. Every latch closes hundreds of ns after its data last changed
* and is refreshed or cleared every cycle. 100 fF takes a few mV from the switch charge and from
* leakage within a cycle.
.subckt clockgen_latch d enable clear q q_n vdd vss
x1 enable enable_n vdd vss clockgen_inv
xn d enable store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ L=0.25 for low leakage at ff_hot
xp d enable_n store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xc store vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclear store clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
x2 store q_n vdd vss clockgen_inv
x3 q_n q vdd vss clockgen_inv
.ends clockgen_latch

.subckt clockgen vddd vssd clk en run chop q int_rst d1 d1b d8 d8b v1 v1b v0 v0b p1e p1eb p2e p2eb rst sw swb cclk bs

* CLOCK GATING
xgate clk en clock_n vddd vssd clockgen_nand2
xgated clock_n clock_gated vddd vssd clockgen_inv

* DELAYED CLOCK
* run and chop change within a few ns of the clock's rising edge. Everything that gates or samples
* them waits for this delayed clock, about 10 ns later.
xdelay clock_gated clock_ramp vssd clockgen_rc length=60 side=12
xlate_n clock_ramp clock_late_n vddd vssd clockgen_slow
xlate clock_late_n clock_late vddd vssd clockgen_inv
xopen_n clock_late open_n vddd vssd clockgen_inv
xopen open_n open vddd vssd clockgen_inv

* RUN HOLD
* Transparent while the clock is high, so run_hold changes only while clock_late blocks phase 2, and
* opens two gates after clock_late so that the block is in place first.
xrunhold run open en_n run_hold run_hold_n vddd vssd clockgen_latch

* PHASE SOURCES
xsource1 clock_late run source1_n vddd vssd clockgen_nand2
xsource2 clock_late run_hold_n source2 vddd vssd clockgen_nor2
xsource2_n source2 source2_n vddd vssd clockgen_inv

* PHASE 1
xearly1 source1_n hold2 early1 vddd vssd clockgen_nor2
xp1eb early1 p1eb vddd vssd clockgen_drive
xp1e p1eb p1e vddd vssd clockgen_drive
xtrail1 p1e trail1_ramp vssd clockgen_rc length=20 side=10
xtrail1_n trail1_ramp trail1_n vddd vssd clockgen_slow
xphase1 p1eb trail1_n phase1 vddd vssd clockgen_nand2

* PHASE 2
xearly2 source2_n hold1 early2 vddd vssd clockgen_nor2
xp2eb early2 p2eb vddd vssd clockgen_drive
xp2e p2eb p2e vddd vssd clockgen_drive
xtrail2 p2e trail2_ramp vssd clockgen_rc length=20 side=10
xtrail2_n trail2_ramp trail2_n vddd vssd clockgen_slow
xphase2 p2eb trail2_n phase2 vddd vssd clockgen_nand2

* NON-OVERLAP
* A phase may start only after the other late phase has been low for the gap.
xgap1 phase1 hold1_ramp vssd clockgen_rc length=34 side=14
xhold1_n hold1_ramp hold1_n vddd vssd clockgen_slow
xhold1 hold1_n hold1 vddd vssd clockgen_inv
xgap2 phase2 hold2_ramp vssd clockgen_rc length=34 side=14
xhold2_n hold2_ramp hold2_n vddd vssd clockgen_slow
xhold2 hold2_n hold2 vddd vssd clockgen_inv

* COMPARATOR WINDOW
* armed rises once phase 2 has let go of the left plates, and falls with phase 1. cclk is its first
* 25 ns or so, and swap is the rest of it. Opening on p2e instead let a new decision move the left
* plates of the ending phase 2 a few ns after p2e opened, and a long step that spanned both edges
* carried part of that packet into the integrator.
xarmed source1_n phase2 armed vddd vssd clockgen_nor2
xarmed_delay armed armed_ramp vssd clockgen_rc length=200 side=10
xarmed_late_n armed_ramp armed_late_n vddd vssd clockgen_slow
xarmed_late armed_late_n armed_late vddd vssd clockgen_inv
xcclk_n armed armed_late_n cclk_n vddd vssd clockgen_nand2
xcclk cclk_n cclk vddd vssd clockgen_drive
xswap_n armed armed_late swap_n vddd vssd clockgen_nand2
xswap swap_n swap vddd vssd clockgen_inv

* CLEARS
xen_n en en_n vddd vssd clockgen_inv
xrst_n int_rst en rst_n vddd vssd clockgen_nand2
xrst rst_n rst vddd vssd clockgen_drive

* CHOP RETIMING
* The steering takes chop only in the gap after phase 2 at the clock's rising edge, so no phase sees
* its plates change order.
xgap phase1 phase2 gap vddd vssd clockgen_nor2
xgap_rise_n gap clock_late gap_rise_n vddd vssd clockgen_nand2
xgap_rise gap_rise_n gap_rise vddd vssd clockgen_inv
xchopsync chop gap_rise run_hold_n chop_sync chop_sync_n vddd vssd clockgen_latch

* STEERING PHASES
* phase_a = p1 chop + p2 ~chop carries the decision, phase_b is the other phase.
xa1 phase1 chop_sync a1_n vddd vssd clockgen_nand2
xa2 phase2 chop_sync_n a2_n vddd vssd clockgen_nand2
xphase_a a1_n a2_n phase_a vddd vssd clockgen_nand2
xb1 phase1 chop_sync_n b1_n vddd vssd clockgen_nand2
xb2 phase2 chop_sync b2_n vddd vssd clockgen_nand2
xphase_b b1_n b2_n phase_b vddd vssd clockgen_nand2
xphase_b_n phase_b phase_b_n vddd vssd clockgen_inv

* DECISION
xbs_n q en bs_n vddd vssd clockgen_nand2
xbs bs_n bs vddd vssd clockgen_drive
xtake1 bs phase_a take1_n vddd vssd clockgen_nand2
xtake0 bs_n phase_a take0_n vddd vssd clockgen_nand2

* PLATE CONTROLS
* d1 = phase_b + bs phase_a, d8 = ~bs phase_a, v1 = bs phase_a, v0 = phase_b + ~bs phase_a
xd1_raw phase_b_n take1_n d1_raw vddd vssd clockgen_nand2
xd8_raw take0_n d8_raw vddd vssd clockgen_inv
xv1_raw take1_n v1_raw vddd vssd clockgen_inv
xv0_raw phase_b_n take0_n v0_raw vddd vssd clockgen_nand2

* BREAK BEFORE MAKE
* Each control waits until the other one's complement has risen and passed two more gates.
xd1_n d1_raw d8_off d1_n vddd vssd clockgen_nand2
xd1 d1_n d1 vddd vssd clockgen_drive
xd1b d1 d1b vddd vssd clockgen_drive
xd1_off_n d1b d1_off_n vddd vssd clockgen_inv
xd1_off d1_off_n d1_off vddd vssd clockgen_inv
xd8_n d8_raw d1_off d8_n vddd vssd clockgen_nand2
xd8 d8_n d8 vddd vssd clockgen_drive
xd8b d8 d8b vddd vssd clockgen_drive
xd8_off_n d8b d8_off_n vddd vssd clockgen_inv
xd8_off d8_off_n d8_off vddd vssd clockgen_inv

xv1_n v1_raw v0_off v1_n vddd vssd clockgen_nand2
xv1 v1_n v1 vddd vssd clockgen_drive
xv1b v1 v1b vddd vssd clockgen_drive
xv1_off_n v1b v1_off_n vddd vssd clockgen_inv
xv1_off v1_off_n v1_off vddd vssd clockgen_inv
xv0_n v0_raw v1_off v0_n vddd vssd clockgen_nand2
xv0 v0_n v0 vddd vssd clockgen_drive
xv0b v0 v0b vddd vssd clockgen_drive
xv0_off_n v0b v0_off_n vddd vssd clockgen_inv
xv0_off v0_off_n v0_off vddd vssd clockgen_inv

* PLATE SWAP
* Cint and the comparator inputs swap in phase 1 after the window, so the decision of the first
* chopped cycle still sees the old orientation and the integrator has settled by phase 2.
xswsync chop swap run_hold_n sw_state sw_state_n vddd vssd clockgen_latch
xsw_n sw_state swb_off sw_n vddd vssd clockgen_nand2
xsw sw_n sw vddd vssd clockgen_drive
xswb_n sw_state_n sw_off swb_n vddd vssd clockgen_nand2
xswb swb_n swb vddd vssd clockgen_drive
xsw_gap sw sw_ramp vssd clockgen_rc length=25 side=10
xsw_off sw_ramp sw_off vddd vssd clockgen_slow
xswb_gap swb swb_ramp vssd clockgen_rc length=25 side=10
xswb_off swb_ramp swb_off vddd vssd clockgen_slow

* WIRE LOADS
cwp1e p1e vssd 5f
cwp2e p2e vssd 5f
cwp1eb p1eb vssd 5f
cwp2eb p2eb vssd 5f
cwd1 d1 vssd 3f
cwd8 d8 vssd 3f
cwsw sw vssd 5f
cwswb swb vssd 5f
cwcclk cclk vssd 5f
.ends clockgen
