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
operating points in ``make plots`` (schematic, commit b6590a7).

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
     - analog enable from the sequencer, high while awake. It must rise
       only after VDDA is within its range.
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
(logic_sim bench in the run of ``.ci/run`` on commit b6590a7 named under
Characteristics). The kit's stock OpenROAD flow on sky130hd routed it with no
violation. With a 5 % derate its worst slack is 1.43 ns at the slow corner
and 0.105 ns at the fast one, timed with the kit's ss 1.60 V and ff 1.95 V
views at -40 C, the nearest to the supply range
(logic_flow bench, same run).

Characteristics
---------------

Figures are from ``signoff run signoff/costherm.toml`` and
``signoff run signoff/opamp.toml`` in a run of ``.ci/run`` in a clean clone
of commit b6590a7 (2026-12-25, 8 cores). Typical is tt (1.8 V, 25 C). Min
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
   * - Op-amp DC gain, integrator load, least over the swing
     - 75.3 (ff_hot)
     - 76.5
     - 76.5 (tt)
     - dB
     - at least 60
     - extracted
   * - Op-amp phase margin, unity feedback, least over the swing
     - 62.1 (ff_hot)
     - 72.0
     - 77.7 (ss_cold)
     - deg
     - at least 55
     - extracted
   * - Op-amp gain-bandwidth (A0 f-3dB)
     - 10.00 (ff_hot)
     - 10.19
     - 10.19 (tt)
     - MHz
     -
     - extracted
   * - Op-amp supply current
     - 6.98 (ss_cold)
     - 6.99
     - 7.00 (ff_hot)
     - µA
     -
     - extracted
   * - Virtual-ground margin
     - 257 (ss_cold)
     - 502
     - 783 (ff_hot)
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
     - 1
     -
     - count
     - at most 6 at tt
     - schematic, extracted op-amp
   * - Active power while converting
     - 29.0 (ss_cold)
     - 40.2
     - 60.4 (ff_hot)
     - µW
     - at most 130 at tt
     - schematic, extracted op-amp
   * - Power-down current, VDDA + VDDD
     -
     -
     - 4.8 (ff_hot)
     - nA
     - at most 300 at ff_hot
     - schematic, extracted op-amp
   * - Error after two-point trim
     - 0.73 (ss_cold)
     - 0.75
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
code is 489 against an ideal 490, at 40.2 µW. With the first drawn op-amp it
gave 490 (clean-clone CI run of commit 7dbe1e9). One count is within the
plan's budget of 3 and the specification's 6. Alone it takes 13 to 18
minutes on one thread, depending on the machine (Design notes, Step
control and run time). The power-down current splits into 1.4 nA on VDDA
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
   * - Op-amp DC gain, integrator load, least over the swing
     - 10
     - 76.40
     - 76.55
     - 76.70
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
with chop held off and -0.0007 fC chopped (``make fixed-charge``, 64 cycles
each, schematic with the op-amp's schematic, commit b6590a7), against
0.066 fC for one count at 1024 cycles.

The clock generator draws 7.8 µW at tt against the 5 µW of the plan's
budget, and the comparator 5.6 µW at ff_hot against 5 µW. Both are inside
the active-power limit, and neither has been reduced yet.

At the corner crossings (Corner crossings, ``make crossings`` on commit
94c6ed8, whose circuits and layout are those of the run above) every row
holds. The op-amp's least gain over the swing there is 69.7 dB extracted,
at ff, 1.62 V, 105 C, which signoff/opamp.toml now judges as its fourth
corner (Op-amp).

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
commit b6590a7 gave code 489, which the model's trim codes 1808 and 2317
read as 24.70 C (``python3 -m model.read`` on that run's code.txt, commit
b6590a7).

Power-down
----------

en low powers the analog blocks down:

- the reference's gates go to the rails, and its start-up path is cut and
  its sense node precharged, so start-up is armed only by a rising en
- VDDA must be within its range before a start request. If en rises before
  VDDA is up, or is high while VDDA ramps, the reference does not start,
  and it stays off until the next start request.
- the vcm divider's supply switch opens
- the op-amp's ibias rises to vdda, which turns off both stages, and o1 and
  out are parked at vssa
- the comparator is held in reset with its tail off, its level shift opens,
  and q is forced low
- the clock generator holds cclk low while run is low

The power-down current is measured with clk running after a short
conversion has ended, and is 4.8 nA at ff_hot in the run above. On wake-up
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
of ``.ci/run`` on commit b6590a7 named under Characteristics. The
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
     - 0.75
     - 0.73
     - 0.81
     - C
   * - where it lies
     - 1.98 V, 105 C, nominal
     - 1.62 V, 64 C, seed 3
     - 1.62 V, 25 C, seed 10
     -
   * - Error after trim at 1.62 V, worst of all parts
     - 0.72
     - 0.73
     - 0.81
     - C
   * - Error after trim at 1.8 V, worst of all parts
     - 0.66
     - 0.63
     - 0.68
     - C
   * - Error after trim at 1.98 V, worst of all parts
     - 0.75
     - 0.71
     - 0.76
     - C
   * - Error after trim, nominal part
     - 0.75
     - 0.71
     - 0.71
     - C
   * - Trim codes at 0 and 85 C, nominal part
     - 1808, 2317
     - 1805, 2313
     - 1809, 2317
     - count
   * - Capacitor ratio α
     - 12.000
     - 12.000
     - 12.000
     -
   * - Op-amp DC gain, biased by the bias cell
     - 78.27
     - 78.34
     - 76.69
     - dB
   * - Integrator leak per cycle
     - 266
     - 264
     - 319
     - ppm
   * - Fixed charge per cycle, first half
     - -0.67
     - -0.66
     - -0.79
     - fC
   * - Fixed charge per cycle, chopped half
     - +0.69
     - +0.55
     - +0.82
     - fC
   * - kT/C noise per packet, estimate
     - 0.19
     - 0.19
     - 0.20
     - fC rms
   * - Shift of ve1 at the sampling instants
     - -58
     - -58
     - -51
     - µV
   * - Shift of ΔVBE at the sampling instants
     - -59
     - -53
     - -49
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
commit b6590a7).

.. image:: opamp_open_loop.png

Open-loop response of the integrator's op-amp at tt, 1.8 V, 25 C, into the
integrator load, from the schematic (the same ``make plots`` run).

.. image:: trim_error.png

Error after two-point trim against temperature at 1.62, 1.8 and 1.98 V,
from the model at tt (``make plots`` on commit b6590a7, which runs
``signoff sim signoff/costherm.toml model --corner tt``). The lines are the nominal part, and each shaded band spans the
10 mismatch samples at its supply. The grey lines mark the trim
temperatures. The sawtooth is the quantization of the 1024-cycle reading,
and the readings at 1.62 V sit slightly above those at 1.98 V because the
reference moves with the supply.

.. image:: opamp_layout.png

The op-amp as drawn by layout/opamp.tcl (``make layout-plot`` on commit
65db42c), 75.7 by 50.3 µm. From the bottom: the NMOS row (dummy, xm6, xm6,
xm3, xm4, xm4, xm3, xm6, xm6, dummy) with its power-down switches at the
left, the input pair in two rows (ABBA over BAAB, a dummy at each row end),
and the PMOS mirror and loads in two rows, the upper in reverse order of
the lower. Cc sits to the right of the second stage with Rz below it.

Op-amp
------

The integrator's op-amp (circuits/opamp.spice, cell costherm_opamp) is a
two-stage Miller amplifier with a pfet_01v8_lvt input pair, an NMOS mirror
load and an NMOS common-source second stage, all built from repeated nf=1
units. The pair's n-well is tied to vdda. Its body effect raises \|VGS\| of
the pair, which gives the pair its VSD at ff, 1.62 V and 105 C, and keeps
the n-well's capacitance off the tail node.

The virtual ground stays at vcm = 0.25 VDDA. Raising it would also have
given the pair and the second stage more headroom, but it would have moved
the operating points of the sampler's switches, the comparator's input
stage and every model parameter, while the body tie alone leaves the input
range 257 mV of margin at ss_cold against the 50 mV that it needs.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Units x W / L (µm)
     - Current
   * - xm1, xm2 (input pair)
     - pfet_01v8_lvt
     - 4 a side x 2.95 / 2
     - 1.5 µA a side
   * - xm3, xm4 (mirror)
     - nfet_01v8
     - 2 each x 3 / 1.5
     - 1.5 µA
   * - xm6 (second stage)
     - nfet_01v8
     - 4 x 3 / 1.5
     - 3 µA
   * - xm5 (tail)
     - pfet_01v8
     - 6 x 3 / 4
     - 3 µA
   * - xm7 (second-stage load)
     - pfet_01v8
     - 6 x 3 / 4
     - 3 µA
   * - xm8 (bias diode)
     - pfet_01v8
     - 2 x 3 / 4
     - 1 µA
   * - Cc
     - cap_mim_m3_1
     - 12.3 x 12.3
     - 310 fF
   * - Rz
     - res_high_po
     - 0.35 x 39.5
     - 40.2 kΩ

The drawn cell is 75.7 by 50.3 µm. Its pins sit on metal at the cell's
edge, and ``make layout`` writes its LEF with Magic. Positions are from the
cell's lower-left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Side
     - Function
   * - vdda
     - metal3, 0.5 µm
     - top, x = 3.25 µm
     - supply
   * - vssa
     - metal3, 0.5 µm
     - bottom, x = 42.51 µm
     - ground and substrate
   * - en
     - metal2, 0.4 µm
     - left, y = 42.05 µm
     - enable, high while the sensor is awake
   * - ibias
     - metal2, 0.4 µm
     - left, y = 41.25 µm
     - bias current, see below
   * - inp
     - metal2, 0.4 µm
     - left, y = 24.08 µm
     - non-inverting input (vcm)
   * - inn
     - metal2, 0.4 µm
     - left, y = 23.28 µm
     - inverting input (summing node)
   * - out
     - metal2, 0.4 µm
     - right, y = 35.59 µm
     - output

The ibias pin is the drain of the bias diode xm8, whose source is vdda.
The driver must sink 1 µA from it, which the tail and the second stage
mirror at 3 µA each, in steps of 0.5 µA. The pin then sits 1.01 V (ff_hot)
to 1.21 V (ss_cold) below vdda, so the driver needs compliance down to
0.41 V at 1.62 V (scratch operating points of the schematic on commit
65db42c, outside CI). With en low the op-amp pulls ibias to vdda, so the
driver must tolerate ibias at vdda in power-down. The bias cell's ibias
output meets this. Adjacent left-side pins are 0.4 µm apart, which a chip
router may want spread.

The op-amp's configuration (signoff/opamp.toml) judges the extracted
layout at tt, ss_cold, ff_hot and ff_hot_1v62 (ff, 1.62 V, 105 C, passives
low). Gain and phase margin are the least over the integrator's settled
output swing, from vcm - 0.14 V to vcm + 0.15 V. The conversions hold the
output between vcm - 0.135 V (ss_cold) and vcm + 0.144 V (ff_hot) after
their transfers (convert_128's out_low_mv and out_high_mv in the run named
under Characteristics, with the extracted op-amp).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_1v62
     - Limit
   * - DC gain, least over the swing (dB)
     - 76.55
     - 76.47
     - 75.35
     - 69.74
     - at least 60
   * - DC gain at vcm (dB)
     - 78.28
     - 78.55
     - 76.99
     - 72.73
     -
   * - DC gain at vcm + 0.15 V (dB)
     - 79.16
     - 79.50
     - 77.89
     - 74.05
     -
   * - Phase margin, least over the swing (deg)
     - 71.99
     - 77.72
     - 62.09
     - 62.73
     - at least 55
   * - GBW, A0 f-3dB at vcm (MHz)
     - 10.19
     - 10.09
     - 10.00
     - 9.61
     -
   * - Supply current (µA)
     - 6.99
     - 6.98
     - 7.00
     - 6.98
     -
   * - Virtual-ground margin (mV)
     - 502
     - 257
     - 783
     - 554
     - at least 50

These figures are from ``signoff run signoff/opamp.toml`` (extracted layout)
in the run named under Characteristics. The least gain lies at the bottom
of the swing at every corner. With 10 mismatch samples at tt the least gain
is 76.40 to 76.70 dB and the phase margin 71.0 to 73.6 degrees (opamp_ac in
signoff/costherm.toml, extracted, same run).

Magic counts about 14 fF of Cc twice, as a wire capacitance from cz to out
beside the MIM model, which already covers the plate. Without it the
extracted phase margin is 59.84 degrees at ff_hot and 60.52 degrees at
ff_hot_1v62 (scratch copies of the extracted netlist on commit 65db42c).
Those lower figures are the true margin, and they still meet the
specification's 55 degrees (Design notes, Op-amp layout).

Op-amp sizing
-------------

``make sizing`` sweeps nfet_01v8, pfet_01v8 and pfet_01v8_lvt in ngspice at
tt and 25 C, ss and -20 C, and ff and 105 C, fits each quantity as a convex
piecewise-linear function (a maximum of affine planes) in log space per
channel length, and solves the program for the highest GBW at 7 µA. The
lvt device is swept at the units' own width, with its n-well 0.75 vdd above
its gate as the circuit biases it, and at each corner's supply. gds, VDSAT
and \|VGS\| are upper-bound fits and 1/gm a convex fit. The gain
constraints are padded by the worst error of the fits that build them
(1.44 dB at tt, 1.58 dB at the fast corner), and the predicted gains
written to circuits/opamp.sizing.toml are the unpadded ones.

The program holds these at once:

- 76 dB at tt, with the tail's headroom at the top of the input range at
  ss_cold (the tt fits with the slow-cold \|VGS\| shift of the lvt device)
- at ff, 1.62 V and 105 C, from that corner's own fits: the pair's VSD
  above its VDSAT, the mirror in saturation, the second stage's VDSAT below
  the lowest output level (vcm - 0.14 V, 0.265 V), and 68 dB with gds6 and
  gds7 taken at that level
- a second pole at least twice the unity-gain frequency, the Rz C1 pole
  three times, and gm/Cdg of every signal device eight times

The tool predicts the gain at vcm and the GBW at tt, ss_cold and ff_hot,
each with its corner's fits and the kit's MIM and res_high_po values for
that corner's passives. sizing_check simulates the op-amp's schematic in the
integrator load at each of these corners against that corner's prediction.
The tt figures are judged by the specification's rows, the other two by rows
of our own with the same limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted gain
     - Simulated gain
     - Error
     - Predicted GBW
     - Simulated GBW
     - Error
   * - tt
     - 77.98 dB
     - 78.28 dB
     - 0.30 dB
     - 10.71 MHz
     - 10.70 MHz
     - 0.08 %
   * - ss_cold
     - 78.15 dB
     - 78.55 dB
     - 0.41 dB
     - 10.59 MHz
     - 10.54 MHz
     - 0.49 %
   * - ff_hot
     - 76.95 dB
     - 76.99 dB
     - 0.04 dB
     - 10.60 MHz
     - 10.57 MHz
     - 0.30 %

The limits are 2 dB and 15 %. The predictions are from
circuits/opamp.sizing.toml and the simulations from the sizing_check bench
(schematic) in the run named under Characteristics. The tool also predicts
70.25 dB at the bottom of the swing at ff_hot_1v62, where the extracted
layout gives 69.74 dB.

We changed four things from the published monomial formulation
(Hershenson, Boyd and Lee, "Optimal design of a CMOS op-amp via geometric
programming", IEEE TCAD 2001):

- Monomial device models cannot follow the kit's devices. On the same
  sweeps a single monomial misses gds by up to 75.7 % and gm by up to 15 %
  (pfet_01v8 at L = 4 µm). The piecewise-linear fits stay within 8.9 % on
  gds and 0.9 % on gm at the lengths the tool uses, L = 1 to 4 µm. The
  table of worst errors at L = 0.15, 0.25, 0.5, 1, 2 and 4 µm is the
  sizing fit accuracy page (doc/sizing_fits.rst, ``make sizing-fits``).
  At L = 0.15 and 0.25 µm, where the quantities are not convex in log
  space, a one-sided bound misses by slightly more than a two-sided
  monomial (\|VGS\| of pfet_01v8 at 0.15 µm, 10.0 against 7.8 %), and the
  lvt device has no model below 0.35 µm.
- The long input pair's drain-gate capacitance puts a right-half-plane zero
  near the unity-gain frequency. The program models gm - sCdg and requires
  gm/Cdg of at least 8 times the unity-gain frequency on each signal device.
  Without it the predicted phase margin was 66 degrees against 51 simulated.
- The headroom and gain at the fast, hot, low-supply corner come from that
  corner's own sweeps, because one scaled set of tt fits cannot follow the
  change of gds/ID there (its ratio to tt spans 0.83 to 2.05 over the NMOS
  fit domain).
- GBW is A0 times f-3dB in the tool and in the testbench, and the phase
  margin is read at the unity-gain crossover.

Both formulations were run on the same sweeps, and each op-amp was
simulated at tt, 1.8 V, 25 C by the tool's own deck (schematic):

.. list-table::
   :header-rows: 1

   * - Fits
     - Predicted gain
     - Simulated gain
     - Predicted GBW
     - Simulated GBW
   * - monomial
     - 76.43 dB
     - 76.81 dB
     - 12.15 MHz
     - 12.46 MHz
   * - piecewise linear
     - 77.98 dB
     - 78.28 dB
     - 10.71 MHz
     - 10.70 MHz

The monomial row is from ``make sizing-monomial`` on commit 1a453b3, and the
piecewise-linear row is the tt row above. The monomial program chose
L = 1 µm for the NMOS devices and L = 3 µm for the pair, with a smaller Cc
(240 fF), and promises more GBW. Its gain lands close at tt, but with a
worst fit error of 77 % on gds it has no pad, so nothing bounds the gain
that it promises at any corner. The piecewise-linear program pays about
1.5 MHz of GBW for gain constraints that hold by construction.

Not built yet
-------------

- A second sensor channel through a shared analog multiplexer, which the
  specification names as further work.
- The front end, sampler and bias reference are schematics. Their drawn
  layouts, and the configurations with their locked rows, are not built
  yet.
