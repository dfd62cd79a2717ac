.subckt costherm_opamp vdda vssa en inp inn out ibias
* Sizes from opamp.sizing.toml. Every transistor is built from nf=1 units of 3 to 5 um, because the
* kit bins its models on the total width of an nf device and the sizing fits are made on 4 um units.
* The input pair is the exception: four units a side for its common centroid, each inside the lvt
* models' 1 to 3 um bin, where the tool sweeps it.

* BIAS MIRROR
* L = 4 on every PMOS for low gds. Units sit at the 3 um minimum, which keeps the diode at 0.17 uA/um,
* so VDSAT of the tail and load stays small at the top of the input range and of the output swing.
xm8a ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ diode, two units take the 1 uA sink so the mirrors step in 0.5 uA
xm8b ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm5a tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ tail, six units for 3 uA
xm5b tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm5c tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm5d tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm5e tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm5f tail ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7a out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ second-stage load, six units for 3 uA
xm7b out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7c out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7d out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7e out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm7f out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1

* INPUT PAIR
* Body on vdda. Its body effect lifts |VGS| by about 0.15 V fast, hot and at 1.62 V, where the pair's
* VSD (vcm + |VGS1| - VGS6) would otherwise fall to 0.19 V and its gm/gds to 9. It costs some input
* range at ss_cold, where 250 mV of margin is left, and keeps the n-well's capacitance off the tail.
* L = 2 is the shortest length that reaches the tool's 76 dB at tt, and keeps the right-half-plane
* zero at gm/Cdg eight times above the unity-gain frequency.
xm1a d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nf=1 $ 1.5 uA a side in weak inversion, lvt for common-mode room at ss_cold
xm1b d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nf=1 $ four units a side, ABBA over BAAB in the layout
xm1c d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nf=1
xm1d d1 inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nf=1
xm2a o1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nf=1 $ matched to xm1, common centroid with it
xm2b o1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nf=1
xm2c o1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nf=1
xm2d o1 inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=2.95 l=2 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 nf=1

* MIRROR LOAD
* Two units each at 0.25 uA/um keep VGS of the mirror, and with it o1, low enough for 0.34 V of pair
* VSD at ff_hot_1v62. L = 1.5 trades gds against the mirror and second-stage poles.
xm3a d1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ diode, two units for a common centroid with xm4
xm3b d1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm4a o1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matched to xm3
xm4b o1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1

* SECOND STAGE
* Its VDSAT and gds at the bottom of the swing, fast, hot and at 1.62 V, bound its density there.
xm6a out o1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ four units of xm4 at twice its current, so o1 rests at VGS4
xm6b out o1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm6c out o1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm6d out o1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1

* COMPENSATION
xrz o1 cz vssa sky130_fd_pr__res_high_po w=0.35 l=39.5 $ 40 kOhm at tt, 2.5/gm6, zero in the left half plane with room for the low-resistance corner
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3 $ 310 fF sets GBW near 11 MHz, top plate on the resistor side

* POWER-DOWN
* en low lifts ibias to vdda, so xm5 and xm7 turn off, and parks o1 and out at vssa. Pulling o1
* up instead would drive xm4 through the reversed pair and draw tens of uA at ff_hot.
xmpinv enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, logic only
xmninv enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, logic only
xmoffb ibias en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, no current to switch
xmoffo o1 enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small load on o1
xmoffq out enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, small junction on out
.ends costherm_opamp
