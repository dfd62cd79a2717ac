costherm datasheet
==================

costherm is a duty-cycled temperature sensor for SKY130. It wakes from
power-down on a start request, lets its bias and front end settle for 20
clock cycles, and converts in 128, 256, 1024 or 4096 cycles of a 1 MHz clock.
The 1024-cycle count is the 10-bit reading. Two-point trim at 0 and 85 C maps
the count to temperature.

The op-amp is drawn, and every figure of the op-amp, and every simulation
that contains it, uses its extracted netlist. The other blocks are
schematics with estimated wire loads and junction areas. The run behind
each figure is named with it.

Operation
---------

A pnp front end gives VBE from one device (ve1) and a PTAT difference
ΔVBE = ve1 - ve8 from a 1:8 emitter ratio, both at about 2.5 µA. Each clock
cycle the sampler moves one charge packet into the integrator capacitor:

- bs = 0: +12 Cu ΔVBE, from the 12-unit array switched from ve1 to ve8
- bs = 1: -Cu VBE, from one unit switched from VSSA to ve1

The comparator decides bs from the sign of the integrator output, and the
count of ones over N cycles is the result. The loop balances at

    mu = 12 ΔVBE / (12 ΔVBE + VBE)

which runs from 0.41 at -20 C to 0.60 at 105 C (tt, 1.8 V), about
0.67 C per count at 1024 cycles.

The comparator decides in a window of 25 to 46 ns that opens when the
transfer phase has let go of the left plates, so the integrator is frozen
while it decides and a new decision can only steer a later phase. A
continuous preamplifier chain (a resistor-loaded pair, a mirror-loaded
pair and a level shift, biased from the reference) takes the integrator
output against vcmc to full logic levels before the window opens. A
StrongARM clocked by the window samples those levels, and its decision is
copied onto a MIM hold capacitor, which keeps bs until the next window.

The loop is chopped. For the second half of each conversion the sequencer
asserts chop. The clock generator then swaps the two phases of every left
plate, swaps the comparator's inputs and swaps the plates of Cint between
the summing node and the output. The packets, the comparator's sense and
the residue on Cint all change sign together, so charge that is the same in
every cycle cancels over a conversion and the count keeps exactly the steps
of an unchopped modulator.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - analog supply, 1.62 to 1.98 V
   * - vddd, vssd
     - supply
     - clock generator and switch drivers, same range as vdda
   * - clk
     - input
     - 1 MHz conversion clock
   * - en
     - input
     - analog enable from the sequencer, high while awake
   * - run
     - input
     - high for the N conversion cycles
   * - chop
     - input
     - high for the second half of a conversion
   * - int_rst
     - input
     - integrator reset, two cycles before run
   * - bs
     - output
     - comparator decision, valid within 50 ns of the rising clock edge

The sequencer (rtl/sequencer.sv) has these ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - clock, asynchronous reset to IDLE
   * - start
     - input
     - conversion request, ignored while a conversion runs
   * - len[1:0]
     - input
     - 0: 128, 1: 256, 2: 1024, 3: 4096 cycles
   * - bs
     - input
     - comparator decision, counted on the falling clock edge
   * - en, run, chop, int_rst
     - output
     - to the analog core
   * - done
     - output
     - high while the result is held
   * - result[11:0]
     - output
     - count of ones, saturated at 1023 in the 1024-cycle mode

Sequence
--------

.. list-table::
   :header-rows: 1

   * - State
     - Cycles
     - en
     - run
     - chop
     - int_rst
   * - IDLE
     - until start
     - 0
     - 0
     - 0
     - 0
   * - WAKE
     - 20
     - 1
     - 0
     - 0
     - 0
   * - RESET
     - 2
     - 1
     - 0
     - 0
     - 1
   * - CONVERT
     - N
     - 1
     - 1
     - second N/2
     - 0
   * - DONE
     - until start
     - 0
     - 0
     - 0
     - 0

Characteristics
---------------

Figures are from ``signoff run signoff/costherm.toml`` and
``signoff run signoff/opamp.toml`` in a run of ``.ci/run`` in a clean clone
of commit 041d52f (2026-12-25), at tt (1.8 V, 25 C), ss_cold (1.62 V, -20 C, passives high) and
ff_hot (1.98 V, 105 C, passives low). Op-amp figures are extracted, the
rest are schematic with the extracted op-amp.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Supply, VDDA and VDDD
     - 
     - 1.62 to 1.98 V
     - 
     - 
   * - Clock
     - 
     - 1 MHz
     - 
     - 
   * - Op-amp DC gain, integrator load
     - at least 60 dB
     - 77.5
     - 79.2
     - 70.6 dB
   * - Op-amp phase margin, unity feedback
     - at least 55 deg
     - 65.8
     - 71.5
     - 58.9 deg
   * - Op-amp gain-bandwidth (A0 f-3dB)
     - 
     - 9.06
     - 9.24
     - 8.54 MHz
   * - Op-amp supply current
     - 
     - 7.0
     - 7.0
     - 7.0 µA
   * - Virtual-ground margin
     - at least 50 mV
     - 527
     - 281
     - 807 mV
   * - Reference settling after enable
     - at most 20 µs
     - 0.71
     - 0.84
     - 0.62 µs
   * - Front-end settling after enable
     - at most 20 µs
     - 3.54
     - 4.23
     - 2.93 µs
   * - Comparator wrong decisions at +-5, +-20, +-200 mV
     - none
     - 0
     - 0
     - 0
   * - Comparator offset
     - 
     - 0.63
     - 0.52
     - 1.44 mV
   * - bs valid after the rising clock edge
     - 
     - 27.1
     - 42.0
     - 21.2 ns
   * - Comparator power, preamplifier chain and StrongARM
     - 
     - 3.5
     - 2.4
     - 5.6 µW
   * - Clock generator power
     - 
     - 7.8
     - 7.0
     - 9.0 µW
   * - 128-cycle code against ideal
     - at most 2 counts
     - 0
     - 0
     - 0 count
   * - 128-cycle code / ideal code
     - 
     - 61 / 61
     - 53 / 53
     - 76 / 76
   * - Active power while converting
     - at most 130 µW at tt
     - 40.2
     - 29.0
     - 60.5 µW
   * - Power-down current, VDDA + VDDD
     - at most 300 nA at ff_hot
     - 
     - 
     - 4.6 nA

The 1024-cycle conversion runs at tt only. Its code is 490 against an
ideal 490, at 40.2 µW. Alone it takes 13 to 18 minutes on one thread,
depending on the machine (Design notes, Step control and run time).

With device mismatch at tt, the op-amp's gain in 10 samples is 77.46 to
77.61 dB, the reference settles within 0.68 to 0.79 µs in 10 samples, and
the comparator's offset in 5 samples is 0.04 to 11.1 mV with no wrong
decision at +-200 mV. In 5 samples of the 128-cycle conversion every code
equals its own ideal code.

With equal front-end inputs the fixed charge per cycle at tt is -0.67 fC
with chop held off and +0.004 fC chopped (``make fixed-charge``, 64 cycles
each, schematic with the op-amp's schematic, commit 041d52f), against
0.066 fC for one count at 1024 cycles.

The clock generator draws 7.8 µW at tt against the 5 µW of the plan's
budget, and the comparator 5.6 µW at ff_hot against 5 µW (comparator
bench, schematic, in the clean-clone run of ``.ci/run`` on commit 3007b06). Both are inside
the active-power limit, and neither has been reduced yet.

At the corner crossings (doc/crossings.rst, ``make crossings`` on commit
361bb9b) every row holds. The op-amp's gain at ff, 1.62 V, 105 C is 60.04 dB extracted, only
just above the 60 dB limit, because the input pair's VSD falls to about
0.2 V there.

Curves
------

.. image:: frontend_temperature.png

VBE and ΔVBE of the front end over temperature at tt, 1.8 V, from the bias
and front-end schematics (``make plots`` on commit 3007b06).

.. image:: opamp_open_loop.png

Open-loop response of the integrator's op-amp at tt, 1.8 V, 25 C, into the
integrator load, from the schematic (``make plots`` on commit 3007b06).

.. image:: opamp_layout.png

The op-amp as drawn by layout/opamp.tcl (``make layout-plot`` on commit
3007b06), 68.4 by
48.4 µm. The input pair is a common centroid of four units a side, ABBA
over BAAB with a dummy at each row end, between the PMOS mirrors above
and the NMOS mirror and second stage below. Cc and Rz sit beside the
second stage.

Op-amp sizing
-------------

The op-amp is a two-stage Miller amplifier with a pfet_01v8_lvt input pair,
an NMOS mirror load and an NMOS common-source second stage, all built from
repeated nf=1 units. ``make sizing`` sweeps nfet_01v8 and pfet_01v8_lvt in
ngspice at tt, 25 C, fits each quantity as a convex piecewise-linear function
(a maximum of affine planes) in log space per channel length, and solves the
program for the highest GBW at 7 µA. gds, VDSAT and \|VGS\| are upper-bound
fits and 1/gm a convex fit. The gain constraint is padded by the worst fit
error (5.1 %, on gds), and the predicted gain written to
circuits/opamp.sizing.toml is the unpadded one.

We changed three things from the published monomial formulation
(Hershenson, Boyd and Lee, "Optimal design of a CMOS op-amp via geometric
programming", IEEE TCAD 2001):

- Monomial device models cannot follow the short-channel devices. On the
  same sweeps a single monomial misses gds/ID by up to 75 %, where the
  piecewise-linear fits stay within 5.1 %.
- The long input pair's drain-gate capacitance puts a right-half-plane zero
  near the unity-gain frequency. The program models gm - sCdg and requires
  gm/Cdg of at least 8 times the unity-gain frequency on each signal device.
  Without it the predicted phase margin was 66 degrees against 51 simulated.
- GBW is A0 times f-3dB in the tool and in the testbench, and the phase
  margin is read at the unity-gain crossover.

Both formulations were run on the same sweeps (``make sizing`` and
``make sizing-monomial``) and the resulting op-amps simulated at tt:

.. list-table::
   :header-rows: 1

   * - Fits
     - Predicted gain
     - Simulated gain
     - Predicted GBW
     - Simulated GBW
   * - monomial
     - 77.08 dB
     - 78.59 dB
     - 9.28 MHz
     - 9.62 MHz
   * - piecewise linear
     - 78.14 dB
     - 78.61 dB
     - 9.59 MHz
     - 9.65 MHz

Both op-amps were simulated as the tools sized them, with two input units
a side. The drawn op-amp splits each side into four units of half the
width for its common centroid, which gives 77.5 dB at tt extracted and
keeps the sizing check within 0.61 dB and 0.53 % on the schematic.

The sizing tool predicts the typical corner only. At ff, 105 C and 1.62 V,
a crossing that no sign-off corner holds, the gain falls to 60.04 dB
extracted (63.4 dB with the tool's two units a side on the schematic)
because the pair's VSD drops to about 0.2 V. The tool checks pair headroom
at tt values plus the slow-cold shift, so a fast-hot headroom constraint is
still to be added.

Not built yet
-------------

These parts of the specification are not built yet and stand in
signoff/pending, which every CI run prints:

- The model (quantization, kT/C noise, integrator leak, pnp spread and
  two-point trim) and with it the trim_error row. Its trim must be taken at
  1.8 V and its readings from front-end runs at 1.62, 1.8 and 1.98 V, with
  the worst error reported, because trim can't remove a VBE shift between
  trim and use. The schematic reference moves by 4 to 6 % over the supply
  range, which shifts VBE by 0.78 mV and ΔVBE by under 10 µV from 1.62 to
  1.98 V (scratch runs of the bias and front end at every corner, outside
  CI), about 0.3 count or 0.2 C over the whole range, which the model's
  budget must carry.
- The model's agreement with the 128-cycle transistor conversion
  (model_agreement).
- The sequencer's self-checking bench, its reset test and its run through
  the stock OpenROAD flow.
- The planted faults for swapped pnps and the logic.
