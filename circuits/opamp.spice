.subckt costherm_opamp vdda vssa en inp inn out ibias
* Sizes from opamp.sizing.toml. Every transistor is built from nf=1 units of 3 to 5 um, because the
* kit bins its models on the total width of an nf device and the sizing fits are made on 4 um units.
* The input pair is the exception, in units of half the sized width for its common centroid.

* BIAS MIRROR
xm8a ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ diode, two units take the 1 uA sink so the mirrors step in 0.5 uA
xm8b ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm5a tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ tail, four units for 2 uA, L=4 keeps gds low at the top of the input range
xm5b tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm5c tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm5d tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7a out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ second-stage load, eight units for 4 uA, L=4 for gain
xm7b out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7c out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7d out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7e out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7f out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7g out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7h out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1

* INPUT PAIR
* Body on vdda. Its body effect lifts |VGS| by about 0.15 V fast, hot and at 1.62 V, which the
* pair needs as VSD there, and costs only 40 mV of input range at ss_cold. The length is held down
* by the pair's drain-gate transcapacitance, whose right-half-plane zero at gm/Cdg must stay eight
* times above the unity-gain frequency.
xm1a d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.475 l=3 ad=0.71775 as=0.71775 pd=5.53 ps=5.53 nf=1 $ weak inversion at 0.25 uA a unit, lvt for common-mode room at ss_cold
xm1b d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.475 l=3 ad=0.71775 as=0.71775 pd=5.53 ps=5.53 nf=1 $ four units of half the sized width a side, ABBA over BAAB in the layout
xm1c d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.475 l=3 ad=0.71775 as=0.71775 pd=5.53 ps=5.53 nf=1
xm1d d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.475 l=3 ad=0.71775 as=0.71775 pd=5.53 ps=5.53 nf=1
xm2a o1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.475 l=3 ad=0.71775 as=0.71775 pd=5.53 ps=5.53 nf=1 $ matched to xm1, common centroid with it
xm2b o1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.475 l=3 ad=0.71775 as=0.71775 pd=5.53 ps=5.53 nf=1
xm2c o1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.475 l=3 ad=0.71775 as=0.71775 pd=5.53 ps=5.53 nf=1
xm2d o1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.475 l=3 ad=0.71775 as=0.71775 pd=5.53 ps=5.53 nf=1

* MIRROR LOAD
xm3 d1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ one unit at 1 uA, L=1.5 trades gds against the mirror pole
xm4 o1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched to xm3

* SECOND STAGE
xm6a out o1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ four units of xm4 at four times its current, so o1 rests at VGS4
xm6b out o1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm6c out o1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm6d out o1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1

* COMPENSATION
xrz o1 cz vssa sky130_fd_pr__res_high_po w=0.35 l=31.3 $ 31 kOhm, 2.5/gm6, zero in the left half plane with room for the low-resistance corner
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 fF sets GBW near 10 MHz, top plate on the resistor side

* POWER-DOWN
* en low lifts ibias to vdda, so xm5 and xm7 turn off, and parks o1 and out at vssa. Pulling o1
* up instead would drive xm4 through the reversed pair and draw tens of uA at ff_hot.
xmpinv enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, logic only
xmninv enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, logic only
xmoffb ibias en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, no current to switch
xmoffo o1 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small load on o1
xmoffq out enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small junction on out
.ends costherm_opamp
