costherm fixed charge per cycle with equal front-end inputs

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK AND CONTROLS
* Edges follow the clock by 2 ns, as the sequencer's do. An unchopped run of 64 cycles is followed by
* a run chopped at its midpoint, each after 2 cycles of integrator reset.
vclk clock 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clock clk 1k
ven ensrc 0 pwl(0 0 0.502u 0 0.504u {vdd})
ren ensrc en 1k
virst irstsrc 0 pwl(0 0 12.502u 0 12.504u {vdd} 14.502u {vdd} 14.504u 0 80.502u 0 80.504u {vdd} 82.502u {vdd} 82.504u 0)
rirst irstsrc int_rst 1k
vrun runsrc 0 pwl(0 0 14.502u 0 14.504u {vdd} 78.502u {vdd} 78.504u 0 82.502u 0 82.504u {vdd} 146.502u {vdd} 146.504u 0)
rrun runsrc run 1k
vchop chopsrc 0 pwl(0 0 114.502u 0 114.504u {vdd} 146.502u {vdd} 146.504u 0)
rchop chopsrc chop 1k

* Every packet is zero with bs held low, where a bs = 1 cycle would add a full VBE packet.
vbs bssrc 0 0
rbs bssrc bs_forced 1k

* EQUAL INPUTS
* One source stands for both emitters, with the emitter's resistance and capacitor.
vfe fesrc 0 0.65
rfe fesrc ve 10k
xcfe ve 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* BLOCKS
xbias vdda 0 en vbp ibias bias
xvcm vdda 0 en vcm vcmc vcm
xopamp vdda 0 en vcm sum out ibias costherm_opamp
xsampler 0 ve ve vcm sum out d1 d1b d8 d8b v1 v1b v0 v0b p1e p1eb p2e p2eb rst sw swb sampler
xcomparator vdda 0 en vbp cclk out vcmc sw swb q comparator
xclockgen vddd 0 clk en run chop bs_forced int_rst d1 d1b d8 d8b v1 v1b v0 v0b p1e p1eb p2e p2eb rst sw swb cclk bs clockgen
cbs bs 0 10f

* UNIT CAPACITOR
* Measured here, so Cint follows the corner's MIM.
vunit unitsrc 0 pwl(0 0 1u 1)
xunit unitsrc 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
set num_threads=1
save v(xsampler.plate_a) v(xsampler.plate_b) i(vunit)
* Trapezoidal integration at the default step control. The comparator's StrongARM samples levels
* that its preamplifier chain has already taken to the rails, and the comparator and the clock
* generator keep their states as charge, so no decision rests on a balance that a long step could
* tip. Trapezoidal runs about twice as fast as Gear.
option method=trap
tran 20n 148u

meas tran unit_current avg i(vunit) from=0.2u to=0.8u
let cint = -6 * unit_current * 1u

* INTEGRATOR STATE
* The state is read on the capacitor's plates after reset and after the last transfer of each run.
let state = v(xsampler.plate_b) - v(xsampler.plate_a)
meas tran open_start find state at=14.7u
meas tran open_end find state at=78.8u
meas tran chopped_start find state at=82.7u
meas tran chopped_end find state at=146.8u
let fixed_charge_fc_unchopped = (open_end - open_start) * cint * 1e15 / 64
let fixed_charge_fc_chopped = (chopped_end - chopped_start) * cint * 1e15 / 64
echo "fixed_charge_fc_unchopped = $&fixed_charge_fc_unchopped"
echo "fixed_charge_fc_chopped = $&fixed_charge_fc_chopped"
.endc
.end
