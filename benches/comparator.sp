costherm comparator decisions, offset and timing behind the clock generator

* SUPPLIES
* The comparator has its own source so that its power is read alone.
vdda vdda 0 {vdd}
vcmp vdda_cmp 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK AND CONTROLS
* Edges follow the clock's rising edge by 2 ns, as the sequencer's do. Decisions are taken at the
* rising edges from 7.5 us on: 14 unchopped, a 12 us ramp, then 15 with chop high.
vclk clock 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clock clk 1k
ven ensrc 0 pwl(0 0 0.502u 0 0.504u {vdd})
ren ensrc en 1k
virst irstsrc 0 pwl(0 0 5.502u 0 5.504u {vdd} 7.502u {vdd} 7.504u 0)
rirst irstsrc int_rst 1k
vrun runsrc 0 pwl(0 0 7.502u 0 7.504u {vdd} 48.502u {vdd} 48.504u 0)
rrun runsrc run 1k
vchop chopsrc 0 pwl(0 0 33.502u 0 33.504u {vdd} 48.502u {vdd} 48.504u 0)
rchop chopsrc chop 1k

* BLOCKS
xbias vdda 0 en vbp ibias bias
xvcm vdda 0 en vcm vcmc vcm
xclockgen vddd 0 clk en run chop q int_rst d1 d1b d8 d8b v1 v1b v0 v0b p1e p1eb p2e p2eb rst sw swb cclk bs clockgen
xdut vdda_cmp 0 en vbp cclk out vcmc sw swb q comparator

* LOADS
* The op-amp's bias diode on ibias and the steering gates on bs
xdiode ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cbs bs 0 10f

* INTEGRATOR OUTPUT
* A second vcm divider, buffered so that the stimulus does not load it, gives the level of vcmc. The
* step source then drives out through 10 kOhm and 200 fF, the closed-loop output impedance of the
* op-amp and the integrator's load at the frequencies of the comparator's kick.
xreference vdda 0 en reference reference_tap vcm
ebuffer level 0 reference 0 1
vstep stimulus level pwl(0 0
+ 7.01u 0 7.02u 5m 8.01u 5m 8.02u -5m 9.01u -5m 9.02u 20m 10.01u 20m 10.02u -20m
+ 11.01u -20m 11.02u 200m 12.01u 200m 12.02u -200m 13.01u -200m 13.02u 5m 14.01u 5m 14.02u -5m
+ 15.01u -5m 15.02u -200m 16.01u -200m 16.02u 5m 17.01u 5m 17.02u 200m 18.01u 200m 18.02u -5m
+ 19.01u -5m 19.02u 20m 20.01u 20m 20.02u -20m 21.01u -20m 21.02u -60m
+ 27.02u 60m 33.02u -60m 33.03u 200m
+ 34.01u 200m 34.02u 5m 35.01u 5m 35.02u -5m 36.01u -5m 36.02u 20m 37.01u 20m 37.02u -20m
+ 38.01u -20m 38.02u 200m 39.01u 200m 39.02u -200m 40.01u -200m 40.02u 5m 41.01u 5m 41.02u -5m
+ 42.01u -5m 42.02u -200m 43.01u -200m 43.02u 5m 44.01u 5m 44.02u 200m 45.01u 200m 45.02u -5m
+ 46.01u -5m 46.02u 20m 47.01u 20m 47.02u -20m 48.01u -20m 48.02u 0)
xrout stimulus out 0 sky130_fd_pr__res_high_po w=0.35 l=10
xcout out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.csparam half={vdd/2}
.csparam supply={vdd}

.control
set num_threads=1
save v(out) v(vcmc) v(q) v(bs) v(cclk) v(p2e) v(xdut.above) i(vcmp) i(vddd)
* Trapezoidal integration at the default step control, as in the conversion benches.
option method=trap
tran 20n 49u

let input = v(out) - v(vcmc)
let high = 0.9 * supply
let low = 0.1 * supply

* DECISIONS
* Decision k is taken at the clock edge at 7.5 us + k us. Levels in mV; the ramp's cycles are skipped.
let levels = vector(14)
let levels[0] = 5
let levels[1] = -5
let levels[2] = 20
let levels[3] = -20
let levels[4] = 200
let levels[5] = -200
let levels[6] = 5
let levels[7] = -5
let levels[8] = -200
let levels[9] = 5
let levels[10] = 200
let levels[11] = -5
let levels[12] = 20
let levels[13] = -20
let wrong_5mv = 0
let wrong_20mv = 0
let wrong_200mv = 0
let decisions = 0
let decision_time_ns = 0
let bs_delay_ns = 0
let previous = -1
let cycle = 0
while cycle < 41
  let edge = 7.5u + cycle * 1u
  let index = -1
  let swapped = 0
  if cycle lt 14
    let index = cycle
  end
  if cycle eq 26
    let index = 4
  end
  if cycle gt 26
    let index = cycle - 27
    let swapped = 1
  end
  if index ge 0
    let level = levels[index]
    let before = edge + 5n
    let after = edge + 300n
    meas tran sample find input at=$&before
    meas tran decision find v(q) at=$&after
    let expected = (sample gt 0) ne swapped
    let taken = decision gt half
    let miss = taken ne expected
    if abs(level) eq 5
      let wrong_5mv = wrong_5mv + miss
    end
    if abs(level) eq 20
      let wrong_20mv = wrong_20mv + miss
    end
    if abs(level) eq 200
      let wrong_200mv = wrong_200mv + miss
    end
    let decisions = decisions + 1

*   Timing on the cycles where q changes
    if previous ge 0
      if taken ne previous
        let stop = edge + 400n
        let settle = low
        if taken
          let settle = high
        end
        let opened = -1
        let settled = -1
        let steered = -1
        meas tran opened when v(cclk)=$&half rise=1 from=$&edge to=$&stop
        meas tran settled when v(q)=$&settle cross=1 from=$&edge to=$&stop
        meas tran steered when v(bs)=$&settle cross=1 from=$&edge to=$&stop
        let elapsed = (settled - opened) * 1e9
        let delay = (steered - edge) * 1e9
        if opened lt 0
          let elapsed = 999
        end
        if settled lt 0
          let elapsed = 999
          let delay = 999
        end
        if steered lt 0
          let delay = 999
        end
        if elapsed gt decision_time_ns
          let decision_time_ns = elapsed
        end
        if delay gt bs_delay_ns
          let bs_delay_ns = delay
        end
      end
    end
    let previous = taken
  end
  let cycle = cycle + 1
end
echo "decisions = $&decisions"
echo "wrong_5mv = $&wrong_5mv"
echo "wrong_20mv = $&wrong_20mv"
echo "wrong_200mv = $&wrong_200mv"
echo "decision_time_ns = $&decision_time_ns"
echo "bs_delay_ns = $&bs_delay_ns"

* WINDOW
* From p2e opening to the end of cclk, on the first unchopped cycle
meas tran window_open when v(p2e)=$&half fall=1 from=8.4u to=8.6u
meas tran window_close when v(cclk)=$&half fall=1 from=8.4u to=8.8u
let window_ns = (window_close - window_open) * 1e9
echo "window_ns = $&window_ns"

* OFFSET
* The level that q copies crosses mid-supply once on the way up and once on the way down. Their mean
* cancels the lag of the chain. A ramp that never crosses reports 999.
let rising = -1
let falling = -1
meas tran rising when v(xdut.above)=$&half rise=1 from=21.1u to=27.1u
meas tran falling when v(xdut.above)=$&half fall=1 from=27.1u to=33.1u
let offset_mv = 999
if rising gt 0
  if falling gt 0
    meas tran offset_up find input at=$&rising
    meas tran offset_down find input at=$&falling
    let offset_mv = abs(offset_up + offset_down) * 500
    let lag_mv = abs(offset_up - offset_down) * 500
    echo "ramp_lag_mv = $&lag_mv"
  end
end
echo "offset_mv = $&offset_mv"

* POWER
* Averaged over the 14 unchopped decisions
meas tran comparator_current avg i(vcmp) from=7.5u to=21.5u
meas tran clockgen_current avg i(vddd) from=7.5u to=21.5u
let comparator_uw = -comparator_current * supply * 1e6
let clockgen_uw = -clockgen_current * supply * 1e6
echo "comparator_uw = $&comparator_uw"
echo "clockgen_uw = $&clockgen_uw"
.endc
.end
