Design notes
============

Failures met while building the sensor, each with its cause and the fix
that went in. Figures are from schematic simulation at the corner named.

Reference and front end
-----------------------

- The first start-up circuit pulled its sense node up through a long PMOS
  with its gate at vssa. It drew 0.5 to 0.8 µA at all times, and at ss the
  minimum-width device at L = 20 µm could not hold the node. The node is now
  precharged to vdda in power-down and held low after start-up by a weak copy
  of the core PMOS (about 70 nA).
- A second start-up, an NMOS injector into vbn gated by vbp, turned off while
  the core still carried only nanoamperes, so the reference took 19.5 µs to
  settle at ss_cold. We went back to an injector sensed on vbn that pulls vbp
  down until the NMOS core conducts (0.84 µs at ss_cold).
- The minimum-length PMOS switch at the top of the vcm divider leaked 147 nA
  at ff_hot in power-down. Every PMOS switch and clamp in the analog blocks
  is now L = 0.5 µm, which leaks about 6 pA.
- With 2 pF on vcm and 1 pF on vcmc the divider took 6.7 µs to settle at
  ss_cold. The decoupling is now 1 pF and 0.5 pF (4.2 µs).
- Trapezoidal integration made the reference current alternate by ±2 % from
  step to step in the startup bench, which read as a slow drift. That bench
  uses Gear integration.
- The startup bench first added its three out-of-band flags, so the index of
  the last violation was multiplied and the settling time read 6.2 µs
  instead of 5.6 µs. The flags are now combined with a comparison.
- The bias cell first used m= for its 1:4 and mirror units. Copies made with
  m= share one mismatch draw, so the units are now repeated instances.

Op-amp and sizing tool
----------------------

- The first cut had the bias diode M8 on an internal node instead of the
  ibias port, so the mirrors were off and the gain read -38 dB. The diode now
  sits on ibias.
- In power-down, o1 was first pulled to vdda, which drove the mirror through
  the reversed input pair and drew 62 µA at ff_hot. o1 and out are now pulled
  to vssa by NMOS switches (0.14 nA at ff_hot).
- With L = 1 µm on the loads and the pair the gain at ff_hot was 59.4 dB.
  L = 2 µm gives 73 dB.
- Upper-bound fits of gds/ID over the whole length range had 25 to 67 %
  error, because the kit's binned models are not convex across bin edges in
  L and log(gds/ID) turns concave in deep weak inversion. The tool now
  enumerates L on the sweep grid with a fit per length and a narrower box per
  device. The worst error is 5.1 % (gds), 1 % or less elsewhere.
- SLSQP stopped with "positive directional derivative" on the program with
  one constraint per fit plane. The program is solved by Kelley's cutting
  planes with HiGHS linear programs, about 12 s for the 75 length
  combinations.
- The GBW constraint compared rad/s with Hz, and the sized design predicted
  24 degrees of phase margin. The constraint was corrected.
- A device with nf=4, w=16 drew 31 % less current than four w=4 units,
  because the models bin on total width. Every transistor of the op-amp is
  built from repeated nf=1 units 3 to 5 µm wide, like the swept device.
- Phase margin was predicted at 66 degrees and simulated at 51. The long
  pair's drain-gate capacitance puts a right-half-plane zero near the
  unity-gain frequency. The tool now models gm - sCdg and requires gm/Cdg of
  at least 8 times the unity-gain frequency on each signal device (68.75
  predicted, 68.98 simulated at tt).
- Phase margin at ff_hot fell to 59.0 degrees with the low passives, where Rz
  drops. Rz went from 2/gm6 to 2.5/gm6 (31 kOhm), giving 61.7 degrees.
- The common-mode sweep of opamp_ac first stopped at vcm + 1.5 V, only 15 mV
  past the pair's turn-off at ff_hot. It now runs to vdd + 0.3 V.
- At ff, 1.62 V and 105 C the first drawn op-amp gave 57.0 dB with its output
  at vcm - 0.13 V and 60.0 dB at vcm (scratch runs of its schematic outside
  CI). The pair's VSD (vcm + \|VGS1\| - VGS3)
  was only 0.19 V there, so each input device had a gm/gds of 9 and the first
  stage gave 18 dB, and gds6 rose by 40 % as the output fell to 0.275 V. The
  pair's n-well now sits on vdda. Its body effect lifts \|VGS1\| and gives the
  pair 0.34 V of VSD at that point, while the input range at ss_cold keeps
  257 mV of margin. The sizing tool now bounds the pair's VSD, the second
  stage's VDSAT and the gain at that point from sweeps at ff, 105 C and
  1.62 V. Raising vcm would have helped too, but it moves the sampler's
  switches, the comparator's input stage and the model, so vcm stays at
  0.25 VDDA. The least gain over the swing there is 69.7 dB extracted
  (signoff/opamp.toml in the clean-clone CI run named in the README).
- A single ratio of gds/ID between the ff, 105 C and the tt sweeps ran from
  0.83 to 2.05 over the NMOS fit box, so a worst-case scalar shift on the tt
  fits would have doubled gds6 where the op-amp sits. The fast-hot
  constraints use fits of the corner's own sweeps instead. The slow-cold
  \|VGS\| shift of the tail headroom was kept.
- The pair's fits were made at W = 4 µm with the body on the source, while
  the schematic used 2.475 µm units, in another width bin of the lvt models,
  with another body. The lvt device is now swept at 2.5 µm with its n-well
  0.75 vdd above the gate, as the circuit biases it, and the tool sizes the
  four units a side directly.
- The tool's typical formulas for the MIM and res_high_po put Rz 2 % below
  the kit's model. Both are now read from the kit's parameter files at each
  corner.
- The NMOS fits started at VDS = 0.3 V, above where xm6 sits at the bottom
  of the swing (0.265 V). The fit box now starts at 0.25 V.
- With the new constraints the old phase-margin settings (second pole at 2.6
  times the unity-gain frequency, the Rz C1 pole at 5 times) gave 87 degrees
  at tt for only 7.8 MHz. They are now 2.0 and 3.0 times, which give 10.7 MHz
  and 67 degrees at ff_hot on the schematic.
- The sweeps ran ngspice in the project's root, where it left a
  ``bsim4v5.out`` file. They now run in build/sizing/.
- ``text * comment`` at the end of a device line is not a comment in ngspice:
  a ``w=9`` written after it changed the device. End-of-line comments use
  ``$``.

Sampler, comparator and clock generator
---------------------------------------

- The clock generator drew 5.3 µA with en low at ff_hot. pfet_01v8 at
  L = 0.15 µm leaks about 116 nA/µm there, against 13 pA/µm at L = 0.25 µm.
  Every PMOS of the clock generator and the comparator is now L = 0.25 µm
  (3.2 nA).
- The comparator burned 0.78 µW at ff_hot, because its lvt cross-coupled
  PMOS leak about 0.6 µA while the other side is high. They are now regular
  pfet_01v8 at L = 0.25 µm (0.18 µW).
- 1 mV decisions always gave q = 1. Unequal source impedances turned the
  tail's kick into about 5 mV of differential input. Equal poly and MIM
  filters (about 4 ns) now sit in front of the input swap, and the pair was
  halved to W = 1 µm.
- chop from the sequencer changes at the clock's rising edge, while the
  previous phase 2 has not closed, so it changed the steering of the last
  packet before the midpoint. It is retimed inside the clock generator and
  taken when p2e opens. Taking it on p1e glitched d1 against d8 at the start
  of phase 1.
- A 3 ns p2e glitch appeared at the start of run, because phase 2 was gated
  by the slow delayed clock while run_sync rose. Phase 2 is now
  NOR(clock_late, run_sync_n).
- Plates left floating during int_rst dumped charge into vcm, worth about
  two packets in the first cycle. Every plate is now parked at its first
  phase-1 voltage while rst is high.
- The delayed clock led run by only 8.3 ns at ff_hot with low passives. The
  delay RC was lengthened (9.6 ns).
- cclk was first derived from p1e, which at ss_cold left bs valid later than
  50 ns after the clock edge. cclk now rises when p2e has opened and falls
  at the end of phase 1.

Comparator and step control
---------------------------

The first cut let the StrongARM evaluate for about 500 ns, from p2e opening
to the end of phase 1, and every sensor bench held the step to 2 ns. Its
code at ss_cold then followed the solver: 86 against an ideal 53 with
trapezoidal steps of 2 ns, 94 with Gear, 46 and 34 at the default step
control. The failures below were met while mending it.

- The StrongARM regenerates with a time constant of about 0.2 ns. An
  implicit step of a few ns converges to the latch's balanced equilibrium
  and stays there, because nothing changes that the truncation-error
  control could see. At ss_cold the first cut rested with out_a and out_b
  near 0.74 V for 30 to 60 ns and tipped either way. It also held q = 0
  until the integrator was about 250 mV above vcmc, and with lvt
  cross-coupled PMOS (a scratch run) it erred the other way by 100 to
  260 mV.
- A StrongARM behind one resistor-loaded preamplifier stage (gain about 5)
  and a 50 ns window decided a +200 mV input wrong in one long run at
  ff_hot, with about 600 mV across its pair. The evaluation fell into one
  or two steps of about 0.4 ns, so the solver picked the state.
- With a second resistor-loaded stage (gain about 27 at ss_cold) and a
  current-limited tail, a -4.6 mV input put 128 mV across the StrongARM's
  pair. At ss_cold its outputs sat at 0.8 V for the whole 35 ns window and
  q ended at 0.75 V. The pair was not steered hard enough to leave the
  latch a single DC solution.
- The fix is a continuous chain that takes the input to full logic levels
  before the window opens: the resistor-loaded stage, a mirror-loaded
  stage and a common-source level shift give above and below, which
  resolve 1 mV at tt and ss_cold alone. The StrongARM's pair is driven by
  above and below, so one side is off in every decision and its state has
  a single DC solution. Its tail is four bias units behind the clock
  switch, so the outputs ramp over a few ns that the solver follows.
- The window is now a one-shot (cclk = armed and not armed delayed
  through poly and MIM), so nothing after it can change q. It lasts 25.2
  ns at ff_hot, 33.1 ns at tt and 46.1 ns at ss_cold (comparator bench,
  schematic, clean-clone CI run of commit 728092d).
- An SR latch set through NAND gates on cclk directly from above and below
  flipped q from 1 to 0 in the single 2.3 ns trapezoidal step in which
  cclk fell, with the input at +55 mV. With Gear the same latch flipped
  while holding. Codes came out 1 to 2 counts off, with one or two
  decisions per corner wrong by 40 to 98 mV. A decision held as charge on
  a 100 fF MIM behind a transmission gate did not flip, and gave codes
  within a count at every corner.
- With the StrongARM back in front of an SR latch, the conversions and the
  comparator bench decided right at the three corners. But the comparator
  bench gave one wrong decision at +-200 mV at the crossing of ss at
  1.98 V and 105 C and another at ss with low passives, and one of five
  mismatch samples at tt gave 3 wrong decisions at +-200 mV. Trapezoidal
  steps rang on q and qn by +-30 mV, and the latch flipped in one step
  with set and clear both inactive. The same deck run outside signoff
  decided right, so the outcome was numerical. Damped trapezoidal
  integration (xmu = 0.4) cleared one crossing and made the other worse.
  The SR latch is gone. The StrongARM's decision is buffered and copied
  onto a 100 fF MIM through a transmission gate, which samples from about
  5 ns after cclk rises until cclk falls, while the StrongARM evaluates
  from cclk rising until 5 ns after cclk falls. The hold never sees the
  StrongARM in reset, and the order comes from one poly and MIM delay.
- The first replacements for the clock generator's six-NAND flip-flops
  were NAND latches. run_hold lost its state in the clock-low half, and 2
  of the first 14 phase-2 pulses were missing. A 128-cycle conversion took
  about 310 s of CPU with trapezoidal ringing on the latch nodes, and gave
  72 against 76 at ff_hot. Each latch now stores its state as charge on a
  100 fF MIM behind a transmission gate, with no cross-coupled loop, and
  closes hundreds of ns after its data last changed. A conversion then
  takes 85 to 90 s of CPU.
- run is held while the delayed clock is high, so phase 2 is blocked by
  the delayed clock itself before the latch opens. chop is taken in the
  gap after phase 2 and the plate swap in phase 1 after the window.
- With the window opening on p2e, a new decision reached the left plates
  of the ending phase 2 a few ns after p2e opened. That is harmless in the
  circuit, since the right plates already float, but at the default step
  control one step of about 12 ns spanned p2e opening, the decision and
  the plate switch, and part of the plate's move reached the integrator.
  One of five mismatch samples at tt gave 65 against its ideal 62, and the
  crossing of ss with low passives gave 56 against 53. Offsets injected
  into the op-amp (+-7 mV) and the comparator (+-11 mV) at tt did not
  reproduce it. The window now opens when phase 2 has let go of the left
  plates, so a decision can only steer a later phase. Every mismatch
  sample and that crossing then gave exactly their ideal codes.
- The comparator bench first referenced its stimulus to an unbuffered
  second vcm divider. Each step pulled the divider by about 40 fC, so the
  "200 mV" input was 191 mV. The divider is buffered in the bench.
- ``compose levels values`` with 14 values gave only 7 elements when the
  deck ran under signoff, and the index warnings voided the run. The
  levels are set one element at a time in a ``vector(14)``.

Step control and run time
-------------------------

The conversion, power-down, fixed-charge and comparator benches run at the
default step control with trapezoidal integration, which each deck names.
The start-up bench keeps Gear (see above) and a 10 ns maximum step, which
sets the resolution of its settling times: at ss_cold on commit 3007b06 its
figures were 0.840 and 4.230 µs with the cap and 0.840 and 4.240 µs at the
default control. ``make step-check`` runs convert_128 at tt twice, at the
default control and with the step capped at 0.5 ns, and fails if the codes
differ by more than a count. CPU times are those of each run on one thread.

.. list-table::
   :header-rows: 1

   * - Commit
     - Default control
     - 0.5 ns cap
   * - 23854ac (StrongARM and SR latch, window on p2e)
     - 61, 223 s
     - 61, 867 s
   * - 0a424e8 (window after phase 2)
     - 61, 99 s
     - 61, 715 s
   * - 8bd156d (decision held on MIM)
     - 61, 121 s
     - 61, 769 s
   * - b6590a7 (resized and redrawn op-amp)
     - 61, 181 s
     - 61, 1108 s

The b6590a7 runs shared the machine with a clean-clone CI run, so their
CPU times are longer than an idle machine's.

The 1024-cycle conversion at tt on commit 8bd156d gave 490 against an ideal
490 in 783 s of CPU on one thread (13.0 minutes, measured outside CI with
``signoff sim`` alone), against 28.5 minutes with the first cut's 2 ns cap.
The same run on commit cab6fe0, whose circuits are those of 8bd156d, took
17.7 minutes (1056 s of user CPU) on another machine, measured the same
way; in that machine's clean-clone CI run it took 18.6 minutes of wall time
beside the other benches, and the whole of CI 21 minutes. The 20-minute
aim for this run (costherm architecture, CPU time) is met on both
machines, with less margin on the second. With the resized and redrawn op-amp the
1024-cycle conversion gives 489 against an ideal 490, and the rows of
signoff/costherm.toml took 22.1 minutes of wall time in the clean-clone CI
run of commit b6590a7. Its time alone on one thread was not measured
again.

Conversion benches
------------------

- An adc_bridge with separate low and high thresholds passes a slow clock
  edge through the unknown state, which the SystemVerilog sequencer sees as
  two rising edges. Both thresholds sit at mid-supply.
- In a .control block, ``>`` redirects output, so a comparison written with it
  created a file and returned nothing. Comparisons use ``gt``.
- ``print`` names each value with its plot (``tran1.code``), which the
  post-processing first rejected as a missing value. The reader now strips
  the plot name, and a test case holds the printed form.
- ngspice drops trtol from 7 to 1 as soon as XSPICE devices are present, which
  doubled the run time of a conversion (2 s per cycle at tt). The conversion
  and power-down benches restore 7 with ``set xtrtol=7``.
- With a 20 ns maximum step, flip-flops in the clock generator and the
  comparator's latch settled in the wrong state when a step of 3 to 15 ns
  spanned their trigger edge: p2e went missing in 4 of 128 cycles and sw
  flipped in the middle of a conversion. A 5 ns cap was not enough. The
  sensor benches then held the step to 2 ns, which made a 1024-cycle
  conversion take about 28 minutes on one thread. The cap was dropped once
  the comparator and clock generator were mended (see above).
- The integrator's settled swing was first read just before p2e opens,
  and the last transfer of a 128-cycle conversion at ss_cold read vcm -
  0.325 V (a scratch run of the schematic outside CI). en falls at the clock edge inside that last transfer phase, so
  the op-amp was already powering down. The swing is read just before p1e
  opens, where the output holds what the last transfer left.
- The 128-cycle conversions swing from vcm - 0.135 V (ss_cold) to vcm +
  0.144 V (ff_hot) with the resized op-amp, beyond the vcm + 0.12 V that
  the plan took (convert_128 in the clean-clone CI run named in the
  README). The op-amp's gain and phase margin are read from vcm - 0.14 V to
  vcm + 0.15 V.
- Each ``ac`` run in a ``.control`` loop makes a new plot, and a vector set
  with ``let`` in an earlier plot can't be read from it. The op-amp bench
  keeps its least gain and phase margin in control variables (``set``).
- Breakpoints every 5 ns in a window after each clock edge, with 20 ns steps
  elsewhere, ran a 128-cycle conversion 1.5 times faster but gave code 117
  against 76 at ff_hot, so we did not keep them. ``.option bypass=1`` ran
  15 % faster but moved the tt code from 62 to 64, so we did not keep it
  either.

Op-amp layout
-------------

- Tcl's integer division placed the drain and source straps of the l = 3
  input devices 0.5 µm inside the gate (``$l / 2``), and LVS found 55 nets
  against 12. The script divides by 2.0.
- With one poly contact the device generator centres the device's bounding
  box rather than its gate, so the gate straps missed the contact by about
  0.18 µm and every gate floated in LVS. Both poly contacts are drawn
  without their metal1, and the gate strap lands through its own contact.
- The input pair's w = 2.475 µm puts half the width off the 5 nm grid, and
  the contact missed the local interconnect by 2.5 nm (8 KLayout and 24
  Magic enclosure errors). The contact is placed from the width rounded up
  to 0.01 µm.
- Guard rings with metal1 on all four sides gave contact-spacing and
  metal1-width errors at their corners. Metal1 now runs on the left and
  right sides only, and the local-interconnect ring stays closed.
- The gate strap of the minimum NMOS switches came 0.13 µm from their
  source and drain metal. It is widened to 0.29 µm and starts 0.03 µm below
  the contact.
- The metal3 pad of the cz via stack was 0.16 µm², under the 0.24 µm²
  minimum, and is now 0.5 by 0.5 µm.
- The first floorplan, with the metal3 trunks at the sides of the cell and
  Rz upright at its right edge, gave 57.8 degrees of phase margin extracted
  at ff_hot against 62.1 on the schematic. Deleting groups of extracted
  capacitance showed d1, o1, tail and out each costing 1.5 to 3.6 degrees.
  The d1, o1 and tail trunks now run down the middle of the cell 3 µm
  apart, with tail between d1 and o1 and Rz under the second stage, which
  cut d1 from 19.4 to 11.2 fF and o1 from 26.8 to 19.6 fF. The margin is
  58.9 degrees at ff_hot, which meets the 55 degree limit but not the 60
  degrees of the plan's budget. Most of what remains was the lvt pair's
  n-well on tail (about 48 fF to the substrate). The resized op-amp has its
  pair's n-well on vdda and gives 62.1 degrees extracted at ff_hot.
- The input pair is split into four units of half the sized width a side
  (w = 2.475 µm) for the ABBA over BAAB centroid. The units lie outside the
  3 to 5 µm range of the sizing fits, and the schematic's gain at ff_hot
  fell from 73.2 to 70.6 dB, with the sizing check still at 0.61 dB and
  0.53 % at tt. The tool now sizes the four units a side directly
  (w = 2.95 µm, inside the lvt models' 1 to 3 µm width bin).

- Once the schematic tied the pair's body to vdda, LVS failed with "port
  vdda lacks 2 pfet_01v8_lvt body". The pair's n-well ring is now tapped to
  vdda. With the old floorplan this change alone moved the extracted phase
  margin at ff_hot from 58.9 to 56.9 degrees, which the resize recovered.
- A script helper named ``snap`` replaced Magic's own command of that name,
  which the kit's generators call, and the script stopped with "wrong # args".
  It is now named ``ongrid``.
- The kit's guard ring sets the cell's FIXED_BBOX property, so the first LEF
  came out 49.35 by 16.81 µm, the size of the last ring drawn. The script
  clears the property before it writes the LEF.
- Without ``-pinonly``, ``lef write`` made each pin its whole bus (inp was
  25 µm long). Each pin is now the labelled last micron of its bus or trunk
  at the cell's edge.
- In the first cut of the rewritten script Rz's o1 end had a via1 but no
  via2 to the o1 trunk, and LVS found 13 nets against 12. The link was
  added.
- The resized Cc (12.3 µm) reached over the second stage's vssa via2, which
  gave capm.8 DRC errors and shorted vssa to out in LVS. The out trunk now
  sits so that Cc clears the second stage's ring by 1.5 µm.
- signoff refused the centroid bench without a ``cell``, and then because it
  never read ``$SIGNOFF_NETLIST``. The bench now checks that the GDS holds
  the same devices, model by model, as the netlist that signoff extracted.
- A scratch extraction of a pnp placed from its library cell made Magic
  write an .ext file beside the cell in the PDK. The centroid bench extracts
  a flattened copy in its own folder, so it cannot do this.
- Magic counts part of Cc twice. The extraction adds 14.2 fF from cz to out
  beside the MIM device (9.3 fF with the old 9.8 µm Cc). Extracting the
  generator's capacitor alone gives 2.61, 9.13 and 20.56 fF at sides of 5,
  9.8 and 15 µm, which fits 84.8 aF/µm² of area and 24.7 aF/µm of
  perimeter. The area term is Magic's metal4 over metal3 value
  (84.03 aF/µm²): Magic keeps capm on a plane of its own and sees the top
  plate's metal4 over the bottom plate's metal3, where in silicon capm lies
  between them at the top plate's potential. The MIM model already covers
  the plate (C = ca (w + dw)(l + dw), whose dw term is its perimeter term,
  7.4 fF at tt and 2.4 fF at ff_hot for this Cc), so the extra 14.2 fF is
  about 5 % of Cc counted twice. It makes the extracted phase margin look
  better, not worse: removing it from scratch copies of the extracted
  netlist took ff_hot from 62.09 to 59.84 degrees and ff_hot_1v62 from 62.73
  to 60.52 degrees, both above 55. We kept the sign-off's extraction as it
  is, and the true margin is the lower figure.

Model
-----

- The plan took the sampled front-end voltages to equal their DC values,
  because the emitter nodes recover within a few ns of each packet. The
  model's 24-cycle switching run shows sampled ve1 and ΔVBE 50 to 60 µV
  below DC at every corner (tt: -57 and -59 µV), and convert_1024's own
  samples at tt agree (708.144 and 54.041 mV sampled, 708.205 and 54.096 mV
  in the model's DC sweep at 25 C and 1.8 V). These figures come from the
  model and convert_1024 benches in the clean-clone CI run of commit
  7dbe1e9. That is about 0.25 count at 1024 cycles. The model shifts its
  DC sweeps by the difference that it measures at the corner, and trim
  removes what is left.
- The fixed charge per cycle with equal inputs is 0.66 to 0.77 fC
  unchopped (model bench, every corner, same run), above the 0.25 to 0.45 fC that the
  design review estimated for switch charge alone. The chop leaves +0.026
  fC at tt, -0.052 fC at ss_cold and +0.029 fC at ff_hot averaged over both
  halves, inside the 0.15 fC budget. The model takes the two halves'
  measured charges separately, so the first-order cancellation and what it
  leaves are both in its codes.
- The noise estimate from .noise is 0.22 to 0.25 fC per packet (same
  run). In scratch runs of the model outside CI most of it was the
  op-amp's noise in phase 2, kT/C of the sampling capacitors alone was
  about 0.05 fC, and the noise added about 0.1 C at the worst reading,
  inside the noise budget.
- With Q1 and Q8 swapped every packet drives the integrator the same way,
  both trim codes come out 0 and the trim line has no slope. The trim then
  reports the error of the best constant reading (half the range, 62.5 C)
  rather than dividing by zero, so that the planted fault fails the
  trim_error row by its figure.

Sequencer and flow
------------------

- The first floorplan of the sequencer (30 % utilisation, 1 µm core
  margin) put a power stripe at the die's edge, which left 7 to 8 metal
  spacing violations against the edge pins in trial runs of the flow, and detailed routing ran for
  many minutes trying to clear them. An explicit 100 by 100 µm die with a
  90 µm core keeps the stripes' via stacks clear of the pins, and the route
  is clean.
- The kit has no standard-cell Liberty at 1.62 V, 1.98 V or -20 C. Of the
  nearest views, in trial runs of the flow outside CI, ss at -40 C and
  1.60 V left less setup slack than ss at 100 C (1.4437 against 1.4653 ns), and ff at -40 C and 1.95 V less hold
  slack than ff at 100 C (0.0716 against 0.0868 ns), so both flow corners
  sit at -40 C, just outside the sensor's range.
- OpenROAD's fast-corner hold slack moves by a few ps with the Liberty
  loaded as the slow corner in the same session (0.0868 against 0.0911 ns
  for the same fast view). The logic_flow bench reads the slack that the
  flow's own per-corner report gives after routing.
