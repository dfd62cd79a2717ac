costherm op-amp open loop into the integrator load
.param vcm={0.25*vdd}

* SUPPLIES AND BIAS
vdd vdda 0 {vdd}
ven en 0 {vdd}
vinp inp 0 {vcm}
ibias ibias 0 1u

* OPEN LOOP
* The 1 GOhm feedback closes the loop at DC only, so inn follows out there and carries the AC
* stimulus above a fraction of a hertz. vshift in the feedback path sets the DC output to
* vcm + vshift, which moves the output over the integrator's settled swing.
xdut vdda 0 en inp inn out ibias costherm_opamp
vshift out fb 0
rfb fb inn 1g
cac inn stim 1
vstim stim 0 dc 0 ac 1

* INTEGRATOR LOAD
* Cint (6 Cu) in series with the 13 sampling units on the summing node, as in the transfer phase,
* plus the comparator input and the Cint switch junctions.
xcint1 out sum sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint2 out sum sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint3 out sum sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint4 out sum sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint5 out sum sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcint6 out sum sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs2 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs3 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs4 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs5 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs6 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs7 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs8 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs9 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs10 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs11 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs12 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs13 sum 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
rsum sum inp 1g
xccmp out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsw out 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* COMMON-MODE SWEEP
* A second copy with out held at vcm and both inputs swept upward. Its supply current is the fixed
* bias and output branches plus the tail, so the tail is that current less its value at the top of
* the sweep, where the pair is cut off.
vdd2 vdda2 0 {vdd}
ibias2 ibias2 0 1u
vcmx cmx 0 {vcm}
vout2 out2 0 {vcm}
xdut2 vdda2 0 en cmx cmx out2 ibias2 costherm_opamp

.control
set num_threads=1
save vdd#branch vdd2#branch out inn inp vdda
op
let idd = -vdd#branch
let idd_ua = idd*1e6
echo "idd_ua = $&idd_ua"

* OUTPUT SWING
* In the 128-cycle conversions the integrator's output holds between vcm - 0.135 V (ss_cold) and
* vcm + 0.144 V (ff_hot) after its transfers, so the sweep runs from vcm - 0.14 V to vcm + 0.15 V.
* Gain and phase margin are the least over it. The second stage has the least headroom at the bottom.
* Each ac run makes a new plot, so the results are kept in control variables.
set gain_db = 1000
set pm_deg = 1000
foreach level -0.14 -0.12 -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1 0.125 0.15
  alter vshift dc = $level
  ac dec 40 0.01 1g
  let h = -v(out)/v(inn)
  let hdb = db(h)
  let hph = 180/pi*cph(h)
  let level_db = hdb[0]
  meas ac unity when hdb=0 fall=1
  meas ac phase_unity find hph when hdb=0 fall=1
  let level_pm = 180 + phase_unity
  if level_db lt $gain_db
    set gain_db = $&level_db
  end
  if level_pm lt $pm_deg
    set pm_deg = $&level_pm
  end
  if $level eq 0
    let hdb3 = level_db - 3.0103
    meas ac corner when hdb=hdb3 fall=1
    let gbw = 10^(level_db/20)*corner
    set vcm_gain_db = $&level_db
    set vcm_pm_deg = $&level_pm
    set f3db_hz = $&corner
    set fu_hz = $&unity
    set gbw_hz = $&gbw
  end
  if $level eq -0.14
    set low_gain_db = $&level_db
  end
  if $level eq 0.15
    set high_gain_db = $&level_db
  end
end
echo "gain_db = $gain_db"
echo "pm_deg = $pm_deg"
echo "vcm_gain_db = $vcm_gain_db"
echo "low_gain_db = $low_gain_db"
echo "high_gain_db = $high_gain_db"
echo "vcm_pm_deg = $vcm_pm_deg"
echo "f3db_hz = $f3db_hz"
echo "gbw_hz = $gbw_hz"
echo "fu_hz = $fu_hz"
alter vshift dc = 0

* The sweep ends 0.3 V above vdd, so the pair is off there even with ff_hot leakage.
op
let vstart = v(inp)
let vstop = v(vdda) + 0.3
set vcm = $&vstart
dc vcmx $&vstart $&vstop 1m
let itail = -vdd2#branch - (-vdd2#branch[length(vdd2#branch)-1])
let itail_low = 0.99*itail[0]
meas dc top when itail=itail_low fall=1
let cm_margin_mv = 1000*(top - $vcm)
echo "cm_margin_mv = $&cm_margin_mv"
.endc
.end
