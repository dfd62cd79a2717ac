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
