costherm bias and front-end start-up

* SUPPLY AND ENABLE
vdda vdda 0 {vdd}
ven enable 0 pwl(0 0 2u 0 2.002u {vdd})
ren enable en 1k

* BLOCKS
xbias vdda 0 en vbp ibias bias
xfrontend vdda 0 vbp ve1 ve8 frontend
xvcm vdda 0 en vcm vcmc vcm

* NEXT STAGES
* The op-amp's bias diode is modelled by a kit PMOS diode and the sampler by a little more
* capacitance on each node.
viref ibias sense 0
xdiode sense sense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xload1 ve1 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xload8 ve8 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xloadcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xloadcmc vcmc 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Gear integration, because trapezoidal ringing on the diode current alone exceeds the 1% band
.option method=gear
.csparam half={vdd/2}

.control
set num_threads=1
save v(en) i(viref) v(ve1) v(ve8) v(vcm)
tran 10n 42u 0 10n

meas tran ten when v(en)=$&half rise=1
let tend = time[length(time) - 1]
let last = length(time) - 1
let index = vector(length(time))
let after = time ge ten

* REFERENCE CURRENT
* A current under 100 nA at the end means the core never started, and the run length is reported
* so that the row fails.
let iref = -i(viref)
let ifinal = iref[last]
let outside = (abs(iref - ifinal) gt 0.01 * abs(ifinal)) * after
let lastout = vecmax(outside * index)
let iref_settle_us = (time[lastout + 1] - ten) * 1e6
if ifinal lt 100e-9
  let iref_settle_us = (tend - ten) * 1e6
end
echo "iref_settle_us = $&iref_settle_us"

* FRONT-END VOLTAGES
let outside = (abs(v(ve1) - v(ve1)[last]) gt 1m) + (abs(v(ve8) - v(ve8)[last]) gt 1m)
let outside = ((outside + (abs(v(vcm) - v(vcm)[last]) gt 1m)) gt 0) * after
let lastout = vecmax(outside * index)
let vfe_settle_us = (time[lastout + 1] - ten) * 1e6
if ifinal lt 100e-9
  let vfe_settle_us = (tend - ten) * 1e6
end
echo "vfe_settle_us = $&vfe_settle_us"
.endc
.end
