costherm power-down current after a 128-cycle conversion, clock running
.param lenhi=0 lenlo=0
.include $ROOT/circuits/costherm.spice
.include $ROOT/benches/sensor.inc

.csparam half={vdd/2}

.control
set num_threads=1
* The sequencer's XSPICE devices make ngspice drop trtol from 7 to 1, which doubles the run time
* so the analog default is restored.
set xtrtol=7
save v(done) v(en) i(vdda) i(vddd)
* Trapezoidal integration at the default step control. The comparator's StrongARM samples levels
* that its preamplifier chain has already taken to the rails, and the comparator and the clock
* generator keep their states as charge, so no decision rests on a balance that a long step could
* tip. Trapezoidal runs about twice as fast as Gear.
option method=trap
tran 20n 200u

* IDLE WINDOW
* The window opens 20 us after DONE so that the discharge of the decoupling capacitors has ended;
* the clock keeps running through it.
meas tran done_at when v(done)=$&half rise=1
let idle_from = done_at + 20u
let idle_to = done_at + 40u
meas tran en_peak max v(en) from=$&idle_from to=$&idle_to
meas tran analog_current avg i(vdda) from=$&idle_from to=$&idle_to
meas tran digital_current avg i(vddd) from=$&idle_from to=$&idle_to
let idda_na = -analog_current * 1e9
let iddd_na = -digital_current * 1e9
let idd_na = idda_na + iddd_na
echo "idda_na = $&idda_na"
echo "iddd_na = $&iddd_na"
echo "idd_na = $&idd_na"
echo "en_idle_v = $&en_peak"
.endc
.end
