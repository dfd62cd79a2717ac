.subckt sampler vssa ve1 ve8 vcm sum out d1 d1b d8 d8b v1 v1b v0 v0b p1e p1eb p2e p2eb rst sw swb


* VBE UNIT
xcv right_plate vbe_plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5     $ same unit as the array

* LEFT PLATE D
* The PMOS wells sit on ve1, the highest voltage these switches pass, because the cell has no
* supply pin.
xd1n delta_plate d1 ve1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1     $ lvt: 0.8 V source at ss_cold, 600 fF in 3 ns
xd1p delta_plate d1b ve1 ve1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1     $ helps where the NMOS is weakest
xd8n delta_plate d8 ve8 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1     $ matches the ve1 gate
xd8p delta_plate d8b ve8 ve1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* LEFT PLATE V
* v0b is not used: a PMOS cannot pass vssa.
xv1n vbe_plate v1 ve1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ one unit only, minimum width
xv1p vbe_plate v1b ve1 ve1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ minimum width
xv0n vbe_plate v0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1     $ full gate drive at 0 V

* RIGHT PLATES
* Each dummy takes back the channel charge that its switch leaves on the side that is kept.
xr1 right_plate p1e vcm vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1     $ 650 fF in 2 ns, twice the dummy
xr1d right_plate p1eb right_plate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ half of xr1
xr2 right_plate p2e sum vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1      $ same as xr1
xr2d sum p2eb sum vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1     $ half of xr2

* INTEGRATING CAPACITOR
xci1 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5    $ 6 units
xci2 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci3 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci4 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci5 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xci6 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PLATE SWAP
xsa0 plate_a swb sum vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ 2 kohm at 0.5 V, zero far above the loop
xsb0 plate_b swb out vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsa1 plate_a sw out vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsb1 plate_b sw sum vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* RESET
xrst sum rst out vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ held for 2 cycles, minimum width

* PARKING DURING RESET
* Every plate is held at its first phase-1 voltage while rst is high. Left floating, the plates
* would dump a large charge into vcm when the first phase 1 closes.
xpark_right right_plate rst vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, 2 us to settle
xpark_delta delta_plate rst ve1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum, 0.1 us into 600 fF at ss_cold
xpark_vbe vbe_plate rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ minimum

* WIRE LOADS
cwright right_plate vssa 4f
cwdelta delta_plate vssa 4f
cwsum sum vssa 2f
cwca plate_a vssa 2f
cwcb plate_b vssa 2f
.ends sampler
