costherm op-amp open loop into the integrator load
.param vcm={0.25*vdd}

* SUPPLIES AND BIAS
vdd vdda 0 {vdd}
ven en 0 {vdd}
vinp inp 0 {vcm}
ibias ibias 0 1u

* OPEN LOOP
* The 1 GOhm feedback closes the loop at DC only, so inn follows out there and carries the AC
* stimulus above a fraction of a hertz.
xdut vdda 0 en inp inn out ibias costherm_opamp
rfb out inn 1g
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

ac dec 40 0.01 1g
let h = -v(out)/v(inn)
let hdb = db(h)
let hph = 180/pi*cph(h)
meas ac dc_db find hdb at=0.01
let gain_db = dc_db
let a0 = 10^(gain_db/20)
let hdb3 = gain_db - 3.0103
meas ac corner when hdb=hdb3 fall=1
meas ac unity when hdb=0 fall=1
meas ac phase_unity find hph when hdb=0 fall=1
let f3db_hz = corner
let fu_hz = unity
let pm_deg = 180 + phase_unity
let gbw_hz = a0*f3db_hz
echo "gain_db = $&gain_db"
echo "f3db_hz = $&f3db_hz"
echo "gbw_hz = $&gbw_hz"
echo "fu_hz = $&fu_hz"
echo "pm_deg = $&pm_deg"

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
