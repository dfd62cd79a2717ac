Design review
=============

The plan was reviewed before design work started. The reviewers had only the
specification and the plan, and reported only faults they could show with a
failing case. Every fault below was accepted and the plan was changed. No
limit was eased.

A second reading of the plan, with no simulation, raised three further cases.
Each held for the plan. They are listed after the first round with what the
runs of the built design showed.

The first cut was then read as netlists and waveforms, and its conversion
rerun at ss_cold with the comparator's nodes saved. Two faults came from
those runs, and a reviewer with no part in the revised plan showed three
more. They are the third table.

The whole built design was then read as netlists, layout, model and logic,
and its conversions rerun with the comparator's nodes saved. Those faults
are the fourth table. The plan for the drawn sensing core and the second
channel went to one more reviewer, whose faults are the last table. Where a
fault is fixed by work that has not been built yet, the last column says
so.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss_cold, 1.62 V, -20 C: with pfet_01v8 (\|VTH\| near 1.1 V) the input
       pair's upper common-mode limit lands between 15 mV below and 65 mV
       above vcm = 0.405 V
     - high
     - Input pair of the op-amp and of the comparator in pfet_01v8_lvt, tail
       L of at least 2 µm, headroom inequalities in the sizing program use
       the slow-cold threshold shift
     - virtual_ground_margin row at every corner (opamp_ac)
   * - tt, 1024 cycles: one count is 0.066 fC per cycle, while right-plate
       switch charge is 0.25 to 0.45 fC and the comparator's kick on vcm adds
       1 to 3 counts
     - high
     - Chopped loop (left-plate order and comparator sense swap for the
       second half), own vcm tap for the comparator, half-size dummies
     - conversion_typical and conversion_corners rows, and
       ``make fixed-charge``, which prints the fixed charge per cycle with
       chop held off and chopped
   * - tt, 1024 cycles: the time average of ve1 reads 0.35 to 1.2 mV low
       although its sampled value is right, so the reference code is 1.5 to
       6 counts low for a perfect circuit
     - high
     - ve1 and ve8 are read 1 ns before the p1e and p2e switches open and
       those samples are averaged, 1 pF MIM on each emitter
     - conversion rows; tests/test_conversion.py checks the measurement on a
       signal with a known kick, a factor of 2 and a swapped edge
   * - Model, 1024 cycles, alpha = 12: at 0.67 C per count the extrapolated
       trim line weights the trim codes' errors by 1.24 and 0.24, giving
       +/-0.83 C where 0.6 C was budgeted
     - medium
     - 4096-cycle trim mode for the two trim codes, half a count added to
       readings, budget restated
     - trim_error and trim_error_stretch rows (model bench, 0.815 C worst
       in the clean-clone CI run of commit 7dbe1e9); the 4096 mode is in
       rtl/sequencer.sv and its full count in tests/logic/sequencer_tb.sv.
       The half count was dropped later (last table)
   * - ff_hot, en low: a start-up injector that stays on into the
       power-down clamps draws 0.3 to 50 µA
     - high
     - en cuts the start-up path and forces its sense node off
     - powerdown_current row at ff_hot on the real bias cell
   * - Any corner, every node at zero: vbp = 0 turns the PMOS mirror on and
       the core starts without help, so a start-up fault would pass
     - high
     - The startup bench holds en low for at least 2 µs with no initial
       conditions and times from en rising
     - iref_settling rows; the planted start-up fault must fail at every
       corner
   * - ff_hot, en low, clk running: a StrongARM left in evaluate sits at
       mid-rail drawing tens of µA, or keeps toggling
     - medium
     - en holds the comparator in reset with its tail off and forces its
       latch; the clock generator holds cclk while run is low
     - powerdown bench, clk running after a conversion
   * - tt schematic: a crossover GBW reads 13 % below gm1/(2 pi Cc) at 60
       degrees of phase margin, and a padded gain reads 2.2 dB above the
       fitted one
     - medium
     - The sizing tool writes the unpadded gain, GBW is A0 times f-3dB in
       the tool and the testbench, PM is read at the crossover
     - sizing_gain_error and sizing_gbw_error rows; a sizing test on a
       two-pole response with a known A0 times f-3dB

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - N = 1024, steady inputs: chop reverses the packets but not the
       residue left on Cint at N/2, so each half ends on a whole count and
       the code steps by two (N mu = 512.9 gives 512, 513.1 gives 514)
     - high
     - Cint's plates are swapped between the summing node and the output
       when chop is asserted, so the residue changes sign with the packets.
       The reference is an unchopped ideal modulator.
     - conversion_typical and conversion_corners rows, against the
       unchopped ideal code of benches/conversion.py. With the plate swap the
       1024-cycle code at tt is 490 against an unchopped ideal of 490
       (CI run of 2026-12-25, schematic)
   * - Trim taken at 1.8 V and readings at 1.62 or 1.98 V: a 10 % change of
       emitter current moves VBE by 2.6 mV, about one count, which trim
       can't remove
     - medium
     - The model trims at 1.8 V and reads from front-end runs at 1.62,
       1.8 and 1.98 V, reporting the worst error, with a budget for the
       reference's supply sensitivity
     - trim_error row (model bench, every corner). The worst error lies at
       1.62 V at every corner, 0.815 C at tt and ff_hot and 0.753 C at
       ss_cold, in the clean-clone CI run of commit 7dbe1e9
   * - After a conversion, clk keeps running while en is low: a clock
       generator without en keeps its phases and drivers switching, about
       2.8 µA on VDDD, and a power-down figure of VDDA alone misses it
     - high
     - clk is gated by en at the clock generator's input, parking every
       phase, and the powerdown bench measures VDDA plus VDDD
     - powerdown_current row at ff_hot (benches/powerdown.sp). With clk
       running after a conversion, VDDA draws 0.63 nA and VDDD 3.26 nA
       (CI run of 2026-12-25, schematic)

The first cut read and run
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss_cold, 128 cycles: code 86 against 53 with trapezoidal 2 ns steps,
       86 of 128 decisions wrong by more than 5 mV and q stuck at 1 with the
       integrator at vssa. With Gear the latch flipped 500 ns after a right
       decision. At the default step control the codes were 46 and 34
     - high
     - The StrongARM evaluates only in a short window after phase 2 has
       let go of the left plates, and its decision is held as charge on a
       MIM capacitor until the next window. A continuous preamplifier chain takes
       the input to full logic levels first, so the StrongARM's pair is
       steered all one way. The clock generator's flip-flops became
       charge-storage latches that close hundreds of ns after their data
       last changed
     - conversion_corners at every corner, and the comparator deck's rows
       of zero wrong decisions at +-5, +-20 and +-200 mV at every corner,
       clocked by the clock generator
   * - The 2 ns step cap makes CI slow and hides races: convert_128 took
       312 s at ss_cold, convert_1024 28.5 minutes on one thread
     - high
     - The conversion, power-down, fixed-charge and comparator benches run
       at the default step control with trapezoidal integration, which
       each deck names
     - The convert_1024 run time, recorded in doc/design_notes.rst, and
       ``make step-check``
   * - A +-5 mV comparator row under mismatch cannot pass: the lvt pair's
       sigma is about 14 mV at W = 4, L = 0.5 µm
     - high
     - +-5 mV is judged at the nominal corners only. Under mismatch the
       offset is held to 50 mV (a quarter of a count) and the +-200 mV
       decisions must be right
     - comparator_offset_mismatch and comparator_200mv_mismatch, five
       fixed-seed samples at tt
   * - The step comparison does not fit in CI: a 0.5 ns cap needs about 20
       minutes for 128 cycles
     - medium
     - A make target at 128 cycles whose results are recorded, failures
       too
     - ``make step-check``, recorded in doc/design_notes.rst
   * - Half a count added to readings biases every trimmed reading by 0.28
       to 0.40 C, because a code lies within half a count of
       N mu + 0.5 - mu
     - medium
     - Trim codes and readings are converted by the same rule with no half
       count added
     - trim_error and trim_error_stretch rows (model bench), and
       tests/test_model.py, where an ideal modulator at an exact rational
       mu gives its known count and trim of a linear sensor gives zero
       error


The built design read and run
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - tt: the fixed charge per cycle is read over 8-cycle windows that
       hold the one-off charges of reset release, the chop swap and the
       run's end, and the model repeats them every cycle (+0.026 fC
       against +0.0003 fC from the settled cycles, about one count at
       1024 cycles)
     - medium
     - Slope of the integrator's state over the settled cycles of each
       half, with reset release and the swap as single events at cycle 0
       and N/2
     - Not built yet. It comes with the model repairs that go with the
       drawn sensing core
   * - The trim error is read on a 1 C grid against a 0.67 C sawtooth with
       one noise draw a point: ff_hot gives 0.81 C there and 0.997 C on a
       0.05 C grid
     - high
     - A 0.05 C grid or the sawtooth's peaks, the worst error without
       noise, plus three times the noise's sigma from .noise
     - Not built yet (model repairs, as above)
   * - 7 of 11 one-line mutations of the model survive its tests and CI
       (fixed-charge scale, noise units, sampling-shift sign, halves
       swapped, leak inverted, trim supply, phase-2 noise scale)
     - medium
     - Known-answer tests for each of these quantities
     - Not built yet (model repairs, as above)
   * - "pnp spread" names what is mostly MOS mismatch of the bias and the
       current sources
     - low
     - The model and datasheet say what each sample redraws, and that the
       pnp's process spread enters through the corners
     - Not built yet (model repairs, as above)
   * - A layout script with a Tcl error still leaves a signed-off GDS,
       because Magic exits 0 and the old GDS stays
     - high
     - ``make layout`` removes the GDS and LEF first, runs Magic with
       stdin closed and fails unless a new GDS was written
     - tests/test_layout.py, which runs the rule on a script with a Tcl
       error
   * - Swapping two entries of the input pair's order keeps every
       connection, so LVS passes, and the extracted netlist has no
       gradient. The planted "centroid swap" was a miswire
     - high
     - A centroid bench reads the GDS and prints each matched group's
       centroid offset and the active units on each array's edge. The
       miswire fault is renamed, and a true order swap is planted
     - pair_centroid, load_centroid, mirror_centroid and the three
       edge-unit rows of signoff/opamp.toml; faults pair_drain_miswire
       (lvs) and pair_order_swap (pair_centroid)
   * - The drawn op-amp cannot be placed in a chip: ports are small labels
       inside the block, trunks cross it with no obstruction, cell names
       are generic, and there is no LEF
     - medium
     - Ports on metal at the cell's edge, the costherm\_ prefix on every
       cell, a LEF written by Magic and listed in the configuration, and
       a pin table in the datasheet
     - signoff's lef check in signoff/opamp.toml; the datasheet's op-amp
       pin table
   * - A state register left out of reset still gives no unknown output,
       because the default branch turns x into IDLE in simulation
     - medium
     - The reset test counts unknown bits in the state, cycle, count and
       mode registers
     - Not built yet. It comes with the sequencer repairs
   * - The shortest power-down between conversions (en low for one cycle)
       is never simulated on the transistors
     - medium
     - A bench that converts, powers down for one cycle and converts
       again, with both codes right
     - Not built yet (sequencer repairs, as above)
   * - ff, 1.62 V, 105 C, extracted: 60.04 dB with the output at vcm and
       57.4 dB at vcm - 0.12 V, while the locked corners pair ff with
       1.98 V, so CI never saw it
     - high
     - The op-amp's configuration adds the corner ff_hot_1v62 and reads
       the least gain and phase margin over the settled swing. The
       pair's body moves to vdda, and the sizing tool bounds the second
       stage and the pair's headroom at that corner. The op-amp is
       resized and redrawn
     - opamp_gain_extracted and opamp_phase_margin_extracted at four
       corners (signoff/opamp.toml), opamp_gain and opamp_gain_mismatch
       (signoff/costherm.toml), and ``make crossings``
   * - en rising before VDDA is up, or high while VDDA ramps, leaves the
       reference off until the next start request
     - medium
     - The datasheet requires VDDA in range before en rises
     - The datasheet's Pins and Power-down sections. No bench runs it

The plan for the drawn sensing core and the second channel
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A dtemp on the pnp's X line never reaches its inner transistor, so
       both channels give the same codes and a crossed mux passes
     - high
     - Heat the inner transistor through alter of its instance dtemp, and
       require the two codes to differ by the predicted count
     - Not built yet. It comes with the second channel
   * - Current sources at the remote hotspot read low by 0.03 to 0.08 C per
       C of difference between the hotspot and the IP
     - high
     - The remote channel's sources stay beside the bias and feed the
       array over force wires; the mux samples over sense wires
     - Not built yet (second channel, as above)
   * - CI passes 30 minutes once the drawn blocks' configurations run
       after the sensor's
     - medium
     - The configurations run side by side
     - Not built yet. It comes with the drawn sensing core, whose
       configurations bring the extra run time
   * - Dummies cannot close every row of the planned arrays, and Cint
       drawn 3 + 3 fails LVS against a schematic with all six units the
       same way round
     - medium
     - 7 by 7 MIM and 5 by 5 pnp arrays with dummy rings, the figure being
       active units on the edge, and Cint's orientation written into the
       schematic
     - Not built yet (drawn sensing core). The centroid bench's edge
       count is already in use for the op-amp
   * - Noise as three times its sigma outgrows its 0.1 C budget line
     - medium
     - k = 3 stated, noise line 0.3 C, sum 2.1 C
     - Not built yet (model repairs)
