.csparam half={vdd/2}
.csparam supply={vdd}
.csparam tstop={(cycles+26)*1u}
.csparam cycles={cycles}

.control
set num_threads=1
* The sequencer's XSPICE devices make ngspice drop trtol from 7 to 1, which doubles the run time
* so the analog default is restored.
set xtrtol=7
save v(run) v(done) v(xtop.ve1) v(xtop.ve8) v(xtop.p1e) v(xtop.p2e) v(xtop.out) v(xtop.vcm)
+ i(vdda) i(vddd)
+ v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11)
* Trapezoidal integration at the default step control. The comparator's StrongARM samples levels
* that its preamplifier chain has already taken to the rails, and the comparator and the clock
* generator keep their states as charge, so no decision rests on a balance that a long step could
* tip. Trapezoidal runs about twice as fast as Gear.
option method=trap
tran 20n $&tstop

* RESULT
let last = length(time) - 1
let code = 0
let weight = 1
foreach bit r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11
  let code = code + (v($bit)[last] gt half) * weight
  let weight = 2 * weight
end
let finished = v(done)[last] gt half
echo "code = $&code"
print code finished cycles > code.txt

* POWER WHILE CONVERTING
meas tran run_start when v(run)=$&half rise=1
meas tran run_stop when v(run)=$&half fall=1
meas tran analog_current avg i(vdda) from=$&run_start to=$&run_stop
meas tran digital_current avg i(vddd) from=$&run_start to=$&run_stop
let power_uw = -(analog_current + digital_current) * supply * 1e6
echo "power_uw = $&power_uw"

* FRONT END AND INTEGRATOR AT THE SAMPLING INSTANTS
set wr_singlescale
set wr_vecnames
wrdata frontend.txt v(xtop.ve1) v(xtop.ve8) v(xtop.p1e) v(xtop.p2e) v(run) v(xtop.out) v(xtop.vcm)
.endc
