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

Open: step sensitivity of the comparator
----------------------------------------

- The StrongARM regenerates in well under 1 ns. With steps of 2 ns or more
  the implicit integration damps that regeneration, so the latch rests near
  balance (out_a and out_b near 0.74 V) for 30 to 60 ns and tips either way.
  In a 128-cycle run at tt with the benches' 2 ns step one decision came out
  q = 1 with the integrator 180 mV below vcmc, and bs settled as late as
  116 ns after the clock edge. The codes still land within a count of the
  ideal (62 against 61 at 128 cycles, 491 against 490 at 1024), but the code
  moves by a count or two with numerical detail (``.option bypass=1`` gave
  64). Not fixed. The next comparator should make its decision a unique DC
  solution, for example a continuously biased preamplifier that tracks the
  integrator through phase 2 and feeds a latch gated by cclk.
- Transmission-gate latches in place of the six-NAND flip-flops cut the
  clock generator from 290 to 198 devices, but their small storage node
  flipped when the latch closed at 2 ns steps, giving 11 spurious p2e
  pulses during wake. The six-NAND flip-flops stay. A 254-device version
  that kept them, with AOI22 steering and a shared hold chain, gave code 55
  against an ideal 61 at tt, so it was not kept either.
- Phase 2 is blocked by the same delayed clock that clocks the run
  flip-flop, and stays clean only because the flip-flop is slower than the
  NOR gate. Blocking it with the inverted delayed clock, which falls first,
  makes the order causal. This change is not in the design yet.

Open: comparator at ss_cold
---------------------------

- At ss_cold (1.62 V, -20 C) the 128-cycle code is 86 against an ideal 53.
  A 60 µs run that saved the integrator and the decisions shows the
  comparator holding q = 0 while the integrator output is 85 to 285 mV above
  vcmc, and deciding q = 1 only from about 250 mV. The StrongARM's
  cross-coupled PMOS are pfet_01v8, whose threshold is near 1.1 V there,
  stacked under the tail and the input pair on a 1.62 V supply.
- With the cross-coupled PMOS changed to pfet_01v8_lvt at L = 0.5 µm (a
  scratch run only, not in the design) the comparator errs the other way,
  deciding q = 1 with the output 100 to 260 mV below vcmc, so the stack's
  headroom alone does not explain it. Not fixed. The comparator needs a
  redesign for the slow-cold corner, together with the step sensitivity
  above.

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
  sensor benches hold the step to 2 ns, which makes a 1024-cycle conversion
  take about 28 minutes on one thread.
- Breakpoints every 5 ns in a window after each clock edge, with 20 ns steps
  elsewhere, ran a 128-cycle conversion 1.5 times faster but gave code 117
  against 76 at ff_hot, so we did not keep them. ``.option bypass=1`` ran
  15 % faster but moved the tt code from 62 to 64, so we did not keep it
  either.
