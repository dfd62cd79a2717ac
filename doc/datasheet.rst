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

- bs = 0 moves +12 Cu ΔVBE, from the 12-unit array switched from ve1 to ve8
- bs = 1 moves -Cu VBE, from one unit switched from VSSA to ve1

The comparator decides bs from the sign of the integrator output, and the
count of ones over N cycles is the result. The loop balances at

    mu = 12 ΔVBE / (12 ΔVBE + VBE)

which runs from 0.41 at -20 C to 0.59 at 105 C at tt and 1.8 V, about
0.67 C per count at 1024 cycles. These values come from the front end's
operating points in ``make plots`` (schematic, commit 7dbe1e9).

The comparator decides in a window that opens when the transfer phase has
let go of the left plates, so the integrator is frozen while it decides and
a new decision can only steer a later phase. A continuous preamplifier
chain (a resistor-loaded pair, a mirror-loaded pair and a level shift,
biased from the reference) takes the integrator output against vcmc to full
logic levels before the window opens. A StrongARM clocked by the window
samples those levels, and its decision is copied onto a MIM hold capacitor,
which keeps bs until the next window.

The loop is chopped. For the second half of each conversion the sequencer
asserts chop. The clock generator then swaps the two phases of every left
plate, swaps the comparator's inputs and swaps the plates of Cint between
the summing node and the output. The packets, the comparator's sense and
the residue on Cint all change sign together, so charge that is the same in
every cycle cancels over a conversion and the count keeps exactly the steps
of an unchopped modulator.

Pins
----

The analog core (circuits/costherm.spice) has these pins:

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

len is taken with the start request, which is accepted in IDLE and DONE
only. The outputs are registered on the rising clock edge, and bs is
counted on the falling edge, half a cycle after the comparator decided.
rst_n returns the sequencer to IDLE with en low and selects the 1024-cycle
mode. A 1024-cycle conversion ends about 1.05 ms after start at 1 MHz.

The sequencer's self-checking testbench in Icarus gave no failure in
1,132,455 checks, and its reset test no unknown output
(logic_sim bench in the run of ``.ci/run`` on commit 7dbe1e9 named under
Characteristics). The kit's stock OpenROAD flow on sky130hd routed it with no
violation. With a 5 % derate its worst slack is 1.43 ns at the slow corner
and 0.105 ns at the fast one, timed with the kit's ss 1.60 V and ff 1.95 V
views at -40 C, the nearest to the supply range
(logic_flow bench, same run).

Characteristics
---------------

Figures are from ``signoff run signoff/costherm.toml`` and
``signoff run signoff/opamp.toml`` in a run of ``.ci/run`` in a clean clone
of commit 7dbe1e9 (2026-12-25, 8 cores). Typical is tt (1.8 V, 25 C). Min
and max are over tt, ss_cold (1.62 V, -20 C, passives high) and ff_hot
(1.98 V, 105 C, passives low), with the corner that gave them in
parentheses. A row with one value was judged at one corner only.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Supply, VDDA and VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
     -
     -
   * - Temperature
     - -20
     - 25
     - 105
     - C
     -
     -
   * - Clock
     -
     - 1
     -
     - MHz
     -
     -
   * - Op-amp DC gain, integrator load
     - 70.6 (ff_hot)
     - 77.5
     - 79.2 (ss_cold)
     - dB
     - at least 60
     - extracted
   * - Op-amp phase margin, unity feedback
     - 58.9 (ff_hot)
     - 65.8
     - 71.5 (ss_cold)
     - deg
     - at least 55
     - extracted
   * - Op-amp gain-bandwidth (A0 f-3dB)
     - 8.54 (ff_hot)
     - 9.06
     - 9.24 (ss_cold)
     - MHz
     -
     - extracted
   * - Op-amp supply current
     - 6.99 (ss_cold)
     - 7.00
     - 7.00 (ff_hot)
     - µA
     -
     - extracted
   * - Virtual-ground margin
     - 281 (ss_cold)
     - 527
     - 807 (ff_hot)
     - mV
     - at least 50
     - extracted
   * - Reference settling after enable
     - 0.62 (ff_hot)
     - 0.71
     - 0.84 (ss_cold)
     - µs
     - at most 20
     - schematic
   * - Front-end settling after enable
     - 2.93 (ff_hot)
     - 3.54
     - 4.23 (ss_cold)
     - µs
     - at most 20
     - schematic
   * - VBE at the sampling instants, 128-cycle conversion
     - 563.2 (ff_hot)
     - 708.1
     - 786.2 (ss_cold)
     - mV
     -
     - schematic, extracted op-amp
   * - ΔVBE at the sampling instants, 128-cycle conversion
     - 45.8 (ss_cold)
     - 54.0
     - 68.7 (ff_hot)
     - mV
     -
     - schematic, extracted op-amp
   * - Comparator wrong decisions at ±5, ±20 and ±200 mV
     - 0
     - 0
     - 0
     - count
     - none
     - schematic
   * - Comparator offset
     - 0.52 (ss_cold)
     - 0.63
     - 1.44 (ff_hot)
     - mV
     -
     - schematic
   * - Comparator window
     - 25.2 (ff_hot)
     - 33.1
     - 46.1 (ss_cold)
     - ns
     -
     - schematic
   * - bs valid after the rising clock edge
     - 21.2 (ff_hot)
     - 27.1
     - 42.0 (ss_cold)
     - ns
     -
     - schematic
   * - Comparator power, preamplifier chain and StrongARM
     - 2.4 (ss_cold)
     - 3.5
     - 5.6 (ff_hot)
     - µW
     -
     - schematic
   * - Clock generator power
     - 7.0 (ss_cold)
     - 7.8
     - 9.0 (ff_hot)
     - µW
     -
     - schematic
   * - 128-cycle code against ideal
     - 0
     - 0
     - 0
     - count
     - at most 2
     - schematic, extracted op-amp
   * - 1024-cycle code against ideal
     -
     - 0
     -
     - count
     - at most 6 at tt
     - schematic, extracted op-amp
   * - Active power while converting
     - 29.0 (ss_cold)
     - 40.2
     - 60.5 (ff_hot)
     - µW
     - at most 130 at tt
     - schematic, extracted op-amp
   * - Power-down current, VDDA + VDDD
     -
     -
     - 4.6 (ff_hot)
     - nA
     - at most 300 at ff_hot
     - schematic, extracted op-amp
   * - Error after two-point trim
     - 0.75 (ss_cold)
     - 0.81
     - 0.81 (ff_hot)
     - C
     - at most 2.5
     - model
   * - 128-cycle count at 25 C against the model
     - 0
     - 0
     - 0
     - count
     - at most 1
     - schematic, extracted op-amp, against the model

The 128-cycle codes are 53, 61 and 76 at ss_cold, tt and ff_hot, each
equal to its ideal code. The 1024-cycle conversion runs at tt only, and its
code is 490 against an ideal 490, at 40.2 µW. Alone it takes 13 to 18
minutes on one thread, depending on the machine (Design notes, Step
control and run time). The power-down current splits into 1.3 nA on VDDA
and 3.3 nA on VDDD.

With device mismatch at tt the same run gave these figures. Min and max
are over the samples, and typical is the nominal tt run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Samples
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Op-amp DC gain, integrator load
     - 10
     - 77.46
     - 77.53
     - 77.61
     - dB
     - at least 60
     - extracted
   * - Reference settling after enable
     - 10
     - 0.68
     - 0.71
     - 0.79
     - µs
     - at most 20
     - schematic
   * - Comparator offset, magnitude
     - 5
     - 0.04
     - 0.63
     - 11.1
     - mV
     - at most 50
     - schematic
   * - Comparator wrong decisions at ±200 mV
     - 5
     - 0
     - 0
     - 0
     - count
     - none
     - schematic
   * - 128-cycle code against its own ideal
     - 5
     - 0
     - 0
     - 0
     - count
     - at most 2
     - schematic, extracted op-amp

With equal front-end inputs the fixed charge per cycle at tt is -0.67 fC
with chop held off and +0.004 fC chopped (``make fixed-charge``, 64 cycles
each, schematic with the op-amp's schematic, commit 041d52f, whose circuits
are those of 728092d), against 0.066 fC for one count at 1024 cycles.

The clock generator draws 7.8 µW at tt against the 5 µW of the plan's
budget, and the comparator 5.6 µW at ff_hot against 5 µW. Both are inside
the active-power limit, and neither has been reduced yet.

At the corner crossings (Corner crossings, ``make crossings`` on commit
361bb9b) every row holds. The op-amp's gain at ff, 1.62 V, 105 C is
60.04 dB extracted, only just above the 60 dB limit, because the input
pair's VSD falls to about 0.2 V there.

Trim
----

A part is trimmed once, at 1.8 V, from two 4096-cycle codes taken at 0 and
85 C. Readings are 1024-cycle codes at any supply from 1.62 to 1.98 V.

The integrator is reset to the comparator's threshold, so a code is not a
floor of Nμ. It lies within half a count of Nμ + 0.5 - μ. Every code, trim
or reading, is therefore converted by the same rule, with no half count
added:

    mu_hat = (code - 0.5) / (N - 1)

with N = 4096 for the trim codes and N = 1024 for a reading. The
temperature is read on the straight line through (mu_hat_0, 0 C) and
(mu_hat_85, 85 C):

    T = 85 C (mu_hat - mu_hat_0) / (mu_hat_85 - mu_hat_0)

The trim codes carry little quantization at 4096 cycles, which matters
because the line extrapolates their errors to the ends of the range. A
reading taken at another supply than the trim carries the reference's
supply sensitivity. The schematic reference moves by 4 to 6 % over the
supply range, which shifts VBE by 0.78 mV and ΔVBE by under 10 µV from 1.62
to 1.98 V (scratch runs of the bias and front end at every corner, outside
CI), about 0.3 count or 0.2 C over the whole range. The model reads at
1.62, 1.8 and 1.98 V, so its error after trim carries this term.

``make convert`` runs the 1024-cycle conversion at tt, 1.8 V, 25 C and
reads its code with the model's trim of the typical part, taken on the
cells that the conversion simulated. The conversion of the CI run on
commit 7dbe1e9 gave code 490, which the model's trim codes 1809 and 2317
read as 25.25 C (``python3 -m model.read`` on that run's code.txt, commit
7dbe1e9).

Power-down
----------

en low powers the analog blocks down:

- the reference's gates go to the rails, and its start-up path is cut and
  its sense node precharged, so start-up is armed only by a rising en
- the vcm divider's supply switch opens
- the op-amp's ibias rises to vdda, which turns off both stages, and o1 and
  out are parked at vssa
- the comparator is held in reset with its tail off, its level shift opens,
  and q is forced low
- the clock generator holds cclk low while run is low

The power-down current is measured with clk running after a short
conversion has ended, and is 4.6 nA at ff_hot in the run above. On wake-up
the sequencer allows 20 µs before the integrator reset, against 0.84 µs for
the reference and 4.23 µs for the front end at the slowest corner.

Model
-----

The model (model/) runs the chopped incremental modulator cycle by cycle
and applies the trim above. It takes every parameter from block
simulations at the corner being judged, with the op-amp extracted and the
other blocks as schematics:

- the capacitor ratio α and the unit and Cint capacitances, read from the
  sampler's MIM units at the corner
- VBE and ΔVBE from a DC sweep of the bias and front end from -20 to 105 C
  in 1 C steps at 1.62, 1.8 and 1.98 V, held against a start-up transient
  at the corner and moved by the shift at the sampling instants, which a
  24-cycle run of the front end under the sampler's switching load gives
  (its first and last cycles left out)
- the integrator leak, from the op-amp's DC gain and the capacitances at
  the summing node
- the fixed charge per cycle of each half of a conversion, from a run of
  sampler, op-amp, comparator and clock generator with equal inputs
- kT/C noise, the charge noise of one packet from .noise with the sampler
  held in each phase, added each cycle from a fixed seed (an estimate,
  since ngspice has no periodic noise analysis)
- the quantization of the 4096-cycle trim codes and the 1024-cycle readings
- pnp spread, from 10 samples with the kit's mismatch and fixed seeds 1 to
  10, each with its own front-end sweep and its own capacitor ratio

The error after trim is the worst over -20 to 105 C, the three supplies
and the nominal part and its samples. Each sample keeps the nominal
part's sampling shift, fixed charge, leak and noise.

The figures below are from the model and model_match benches in the run
of ``.ci/run`` on commit 7dbe1e9 named under Characteristics. The
per-supply errors are read from the model bench's trim_error.csv in that
run. The model_match rows run at 25 C at the corner's process, supply
and passives.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Error after trim, worst
     - 0.81
     - 0.75
     - 0.81
     - C
   * - where it lies
     - 1.62 V, 51 C, seed 10
     - 1.62 V, 42 C, seed 2
     - 1.62 V, 51 C, seed 10
     -
   * - Error after trim at 1.62 V, worst of all parts
     - 0.81
     - 0.75
     - 0.81
     - C
   * - Error after trim at 1.8 V, worst of all parts
     - 0.68
     - 0.67
     - 0.76
     - C
   * - Error after trim at 1.98 V, worst of all parts
     - 0.73
     - 0.71
     - 0.78
     - C
   * - Error after trim, nominal part
     - 0.65
     - 0.71
     - 0.78
     - C
   * - Trim codes at 0 and 85 C, nominal part
     - 1809, 2317
     - 1805, 2313
     - 1810, 2318
     - count
   * - Capacitor ratio α
     - 12.000
     - 12.000
     - 12.000
     -
   * - Op-amp DC gain, biased by the bias cell
     - 77.45
     - 79.10
     - 69.27
     - dB
   * - Integrator leak per cycle
     - 292
     - 241
     - 750
     - ppm
   * - Fixed charge per cycle, first half
     - -0.66
     - -0.66
     - -0.77
     - fC
   * - Fixed charge per cycle, chopped half
     - +0.71
     - +0.55
     - +0.83
     - fC
   * - kT/C noise per packet, estimate
     - 0.23
     - 0.22
     - 0.25
     - fC rms
   * - Shift of ve1 at the sampling instants
     - -57
     - -59
     - -53
     - µV
   * - Shift of ΔVBE at the sampling instants
     - -59
     - -54
     - -51
     - µV
   * - 128-cycle count at 25 C, model / transistors / ideal
     - 61 / 61 / 61
     - 61 / 61 / 61
     - 61 / 61 / 61
     - count

The fixed charge is given in Cint's own orientation, in which the chopped
half changes sign, so the two halves cancel to first order. The worst error
after trim meets the specification's 2.5 C at every corner, and also the
1 C stretch. It stays well under the 1.9 C of the plan's error budget,
because the budget adds its terms at their limits.

Curves
------

.. image:: frontend_temperature.png

VBE and ΔVBE of the front end over temperature at tt, 1.8 V, from the
operating points of the bias and front-end schematics (``make plots`` on
commit 7dbe1e9).

.. image:: opamp_open_loop.png

Open-loop response of the integrator's op-amp at tt, 1.8 V, 25 C, into the
integrator load, from the schematic (the same ``make plots`` run).

.. image:: trim_error.png

Error after two-point trim against temperature at 1.62, 1.8 and 1.98 V,
from the model at tt (``make plots`` on commit 7dbe1e9, which runs
``signoff sim signoff/costherm.toml model --corner tt``). The lines are the nominal part, and each shaded band spans the
10 mismatch samples at its supply. The grey lines mark the trim
temperatures. The sawtooth is the quantization of the 1024-cycle reading,
and the readings at 1.62 V sit slightly above those at 1.98 V because the
reference moves with the supply.

.. image:: opamp_layout.png

The op-amp as drawn by layout/opamp.tcl (``make layout-plot`` on commit
3007b06), 68.4 by 48.4 µm. The input pair is a common centroid of four
units a side, ABBA over BAAB with a dummy at each row end, between the PMOS
mirrors above and the NMOS mirror and second stage below. Cc and Rz sit
beside the second stage.

Op-amp sizing
-------------

The op-amp is a two-stage Miller amplifier with a pfet_01v8_lvt input pair,
an NMOS mirror load and an NMOS common-source second stage, all built from
repeated nf=1 units. ``make sizing`` sweeps nfet_01v8, pfet_01v8 and
pfet_01v8_lvt in ngspice at tt, 25 C, fits each quantity as a convex
piecewise-linear function (a maximum of affine planes) in log space per
channel length, and solves the program for the highest GBW at 7 µA. gds, VDSAT and \|VGS\| are upper-bound
fits and 1/gm a convex fit. The gain constraint is padded by the worst fit
error (5.1 %, on gds), and the predicted gain written to
circuits/opamp.sizing.toml is the unpadded one.

We changed three things from the published monomial formulation
(Hershenson, Boyd and Lee, "Optimal design of a CMOS op-amp via geometric
programming", IEEE TCAD 2001):

- Monomial device models cannot follow the short-channel devices. On the
  same sweeps a single monomial misses gds by up to 75 %, where the
  piecewise-linear fits stay within 5.1 %.
- The long input pair's drain-gate capacitance puts a right-half-plane zero
  near the unity-gain frequency. The program models gm - sCdg and requires
  gm/Cdg of at least 8 times the unity-gain frequency on each signal device.
  Without it the predicted phase margin was 66 degrees against 51 simulated.
- GBW is A0 times f-3dB in the tool and in the testbench, and the phase
  margin is read at the unity-gain crossover.

Both formulations were run on the same sweeps and the resulting op-amps
simulated at tt, 1.8 V, 25 C by the tool's own deck (schematic, with the
tool's two input units a side):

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

The monomial row is from ``make sizing-monomial`` on commit 728092d
(2026-12-25). The piecewise-linear prediction is the one in
circuits/opamp.sizing.toml, and its simulation is the tool's deck run on
the netlist typed out from that file, a scratch run on commit 728092d
outside CI.

Both programs land on nearly the same sizes (the pair's units are 4.90
against 4.95 µm and Rz is 32.1 against 31.3 µm long), so the two op-amps
simulate alike. The difference lies in the prediction. The monomial fits
predict the gain 1.51 dB low and the GBW 3.5 % low, and with a worst fit
error of 75 % on gds their program cannot bound the gain that it promises.
The piecewise-linear fits predict the gain 0.47 dB low and the GBW 0.6 %
low, and their pad keeps the gain constraint safe.

The drawn op-amp splits each side of the pair into four units of half the
width for its common centroid. That gives 77.5 dB at tt extracted, and the
sizing check on the schematic stays within 0.61 dB and 0.53 % of the
prediction (run of ``.ci/run`` on commit 7dbe1e9).

The sizing tool predicts the typical corner only. At ff, 105 C and 1.62 V,
a crossing that no sign-off corner holds, the gain falls to 60.04 dB
extracted (Corner crossings), because the pair's VSD drops to about 0.2 V.
The tool's deck at that crossing with low passives gives 63.43 dB for the
tool's two units a side and 60.02 dB for the drawn op-amp's schematic
(scratch runs on commit 728092d, outside CI), so the loss there comes
from splitting the pair rather than from the layout. The tool checks pair headroom at
tt values plus the slow-cold shift, so a fast-hot headroom constraint is
still to be added.

Not built yet
-------------

- The sizing tool checks the input pair's headroom at tt values plus the
  slow-cold shift only. A fast-hot headroom constraint is still to be
  added (Op-amp sizing).
- A second sensor channel through a shared analog multiplexer, which the
  specification names as further work.
