* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK AND REQUEST
vclk clock 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clock clk 1k
vrst reset 0 pwl(0 0 0.2u 0 0.202u {vdd})
vstart start 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0)
vlen1 len1 0 {lenhi*vdd}
vlen0 len0 0 {lenlo*vdd}

* SEQUENCER
* Both bridge thresholds sit at mid-supply: a band between them lets a slow edge pass through X and
* clock the counter twice.
ain [clk reset start bs len1 len0] [dclk dreset dstart dbs dlen1 dlen0] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2})
aseq [dclk dreset dstart dbs dlen1 dlen0] [den drun dchop dirst ddone d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
aout [den drun dchop dirst ddone d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [ensrc runsrc chopsrc irstsrc done r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
ren ensrc en 1k
rrun runsrc run 1k
rchop chopsrc chop 1k
rirst irstsrc int_rst 1k
cbs bs 0 10f

* SENSOR
xtop vdda 0 vddd 0 clk en run chop int_rst bs costherm
