costherm
========

costherm is a duty-cycled on-die temperature sensor for SKY130. A start request
wakes it from power-down, the bias and front end settle for 20 clock cycles,
and a first-order incremental delta-sigma modulator converts the ratio of a
PTAT voltage to a bandgap-like reference in 1024 cycles of a 1 MHz clock. The
count is the 10-bit result, and two-point trim at 0 and 85 C maps it to
temperature. The analog blocks power down again after the last cycle.

The integrator's two-stage Miller op-amp is sized by our own
geometric-programming tool (sizing/), which fits convex piecewise-linear
device models to ngspice sweeps of the PDK's transistors.

Block diagram
-------------

```
 start, len, rst_n ──►┌───────────┐  en, run, chop, int_rst      done, result[11:0]
               clk ──►│ sequencer │─────────────────┐                ▲
                      │   (SV)    │◄──── bs ─────┐  │                │
                      └───────────┘              │  ▼
 ┌──────┐ vbp ┌──────────┐ ve1, ve8 ┌────────────┴┐  phases  ┌──────────┐◄── clk
 │ bias ├────►│ frontend ├─────────►│   sampler   │◄─────────┤ clockgen │
 └──┬───┘     └──────────┘          │ 13 Cu, Cint │          └────┬─────┘
    │ ibias      ┌─────┐   vcm      │             │               │ cclk
    │            │ vcm ├───────────►│             │               ▼
    │            └──┬──┘            └──┬───────▲──┘        ┌────────────┐
    │               │ vcmc          sum│       │out        │ comparator ├──► q
    ▼               └──────────────────┼───────┼──────────►└─────▲──────┘
 ┌────────────────────────────────────┴┐      │                 │
 │                opamp                ├──────┴─────────────────┘
 └─────────────────────────────────────┘
```

Every block is one hand-written SPICE subcircuit in circuits/, and
circuits/costherm.spice only connects them. The sequencer is
rtl/sequencer.sv and runs inside the circuit testbenches through d_cosim
with Icarus. Its own testbenches are in tests/logic/, and flow/ runs it
through the stock OpenROAD flow for sky130hd.

The Python model (model/) runs the chopped incremental modulator cycle by
cycle with quantization, integrator leak, the capacitor ratio, the fixed
charge per cycle, kT/C noise (an estimate from .noise) and pnp spread from
fixed-seed mismatch samples, all taken from block simulations at the corner
being judged, and applies two-point trim at 0 and 85 C.

Results
-------

The op-amp is drawn (layout/opamp.tcl), so its figures and every
simulation that contains it use its extracted netlist. The other blocks
are schematics with estimated wire loads and junction areas. The figures
below come from a run of `.ci/run` in a clean clone of commit b6590a7
(2026-12-25, 8 cores, empty HOME), which ran `signoff run` on
signoff/costherm.toml and signoff/opamp.toml. "Worst" is the worst corner
of tt (1.8 V, 25 C), ss_cold (1.62 V, -20 C, passives high) and ff_hot
(1.98 V, 105 C, passives low), or of the mismatch samples where the row
has them. The op-amp's own configuration adds ff_hot_1v62 (ff, 1.62 V,
105 C, passives low), and its gain and phase margin are the least over the
integrator's settled output swing, vcm - 0.14 V to vcm + 0.15 V.

| Figure | Limit | Value | Source | Status |
|---|---|---|---|---|
| Op-amp DC gain over the swing, four corners | at least 60 dB | 69.7 dB (ff_hot_1v62), 75.3 dB ff_hot, 76.5 dB tt, 76.5 dB ss_cold | extracted | met |
| Op-amp phase margin over the swing, four corners | at least 55 deg | 62.1 deg (ff_hot), 62.7 deg ff_hot_1v62, 72.0 deg tt, 77.7 deg ss_cold | extracted | met |
| Op-amp DC gain over the swing, 10 mismatch samples | at least 60 dB | 76.4 dB | extracted | met |
| Virtual-ground margin | at least 50 mV | 257 mV (ss_cold) | extracted | met |
| Gain against the sizing tool, tt | at most 2 dB | 0.30 dB | schematic | met |
| GBW against the sizing tool, tt | at most 15 % | 0.08 % | schematic | met |
| Gain against the sizing tool, ss_cold and ff_hot | at most 2 dB | 0.41 dB (ss_cold) | schematic | met |
| GBW against the sizing tool, ss_cold and ff_hot | at most 15 % | 0.49 % (ss_cold) | schematic | met |
| Input pair's centroid offset, inn against inp units | at most 0.01 um | 0 | drawn layout | met |
| Centroid offset of the PMOS and NMOS mirror groups | at most 0.01 um | 0 | drawn layout | met |
| Active units on an array's outer edge | none | 0 | drawn layout | met |
| Reference settling after enable | at most 20 us | 0.84 us (ss_cold) | schematic | met |
| Front-end settling after enable | at most 20 us | 4.23 us (ss_cold) | schematic | met |
| Reference settling, 10 mismatch samples | at most 20 us | 0.79 us | schematic | met |
| 1024-cycle code against ideal, tt | at most 6 counts | 1 (489 against 490) | schematic, extracted op-amp | met |
| 128-cycle code against ideal | at most 2 counts | 0 at every corner | schematic, extracted op-amp | met |
| 128-cycle code against ideal, 5 mismatch samples | at most 2 counts | 0 in every sample | schematic, extracted op-amp | met |
| Wrong comparator decisions at +-5, +-20, +-200 mV | none | none at any corner | schematic | met |
| Comparator offset, 5 mismatch samples | at most 50 mV | 11.1 mV | schematic | met |
| Wrong decisions at +-200 mV, 5 mismatch samples | none | none | schematic | met |
| Active power, tt | at most 130 uW | 40.2 uW | schematic, extracted op-amp | met |
| Power-down current, VDDA + VDDD, ff_hot | at most 300 nA | 4.8 nA | schematic, extracted op-amp | met |
| 128-cycle count at 25 C against the model | at most 1 count | 0 at every corner | schematic, extracted op-amp, against the model | met |
| Error after two-point trim | at most 2.5 C | 0.81 C (ff_hot) | model | met |
| Error after two-point trim, stretch | at most 1 C | 0.81 C | model | met, gates nothing |
| Sequencer testbench failures | none | 0 in 1,132,455 checks | RTL, Icarus | met |
| Unknown outputs after reset | none | 0 | RTL, Icarus | met |
| Routing violations, stock OpenROAD flow | none | 0 | routed layout | met |
| Worst slack, slow and fast, 5 % derate | at least 0 ns | 1.43 ns slow, 0.105 ns fast | routed layout | met |

The drawn op-amp has no DRC error in KLayout's deck or Magic's, matches
its schematic in LVS, and its LEF passes signoff's lef check. Its ports sit
on metal at the cell's edge, and its cells are named costherm_opamp and
costherm_opamp_*. The rows on the sizing tool at ss_cold and ff_hot, the
centroid and edge rows, the comparator rows and the 128-cycle mismatch row
are the project's own, in signoff/costherm.toml and signoff/opamp.toml.
The tool's predictions at three corners and the fit accuracy of its models
are in the datasheet (Op-amp sizing) and doc/sizing_fits.rst. That run of
`.ci/run` took 1533 s (25.5 minutes), of which the rows of
signoff/costherm.toml took 22.1 minutes, most of it the 1024-cycle
conversion. The 1024-cycle conversion alone, on one thread,
took 13.0 minutes on another machine (commit 8bd156d) and 17.7 minutes on
this one (commit cab6fe0), so the run time follows the machine.

The planted faults must be caught: tests/faults/startup_never_fires.patch
must fail the reference-settling row at every corner,
tests/faults/pnp_swap.patch (Q1 and Q8 swapped) the error after trim,
tests/faults/count_not_cleared.patch the sequencer's testbench,
tests/faults/pair_drain_miswire.patch (one pair drain on o1) the op-amp's
LVS, and tests/faults/pair_order_swap.patch (two entries of the pair's
common-centroid order swapped, every connection kept) the pair's centroid
row. All five were caught in that run, and both configurations ended
SIGNOFF PASS. signoff/pending, which CI prints, lists the blocks that are
not drawn yet (bias, front end and sampler), whose locked limits files are
copied but not yet included by a configuration of their own.

The conversion, power-down, fixed-charge and comparator benches run at the
default step control with trapezoidal integration; the start-up bench uses
Gear with a 10 ns maximum step, which sets the resolution of its settling
times.
`make step-check` runs convert_128 at tt at the default control and with
a 0.5 ns step cap; both gave code 61 on commit 8bd156d and again on
commit b6590a7 with the resized op-amp (doc/design_notes.rst). The fixed charge per cycle with equal front-end
inputs, from `make fixed-charge` at tt on commit b6590a7 (schematic, the
op-amp too), is -0.67 fC with chop held off and -0.0007 fC chopped (one
count at 1024 cycles is about 0.066 fC). `make crossings` runs each
block's shortest bench at the corner crossings outside CI and writes
doc/crossings.rst, where every row is met on commit 94c6ed8. The datasheet
is doc/datasheet.rst, the design review doc/design_review.rst and the
design failures met doc/design_notes.rst.

Set-up and use
--------------

The project needs ngspice (45 or later, with XSPICE and d_cosim), Icarus
Verilog, Magic, Yosys, OpenROAD with OpenROAD-flow-scripts under
$FLOW_HOME, KLayout (and its Python module for the layout plot), Python
3.11 with pip, GNU make, the SKY130 PDK under $PDK_ROOT, and
`signoff`, the sign-off command, which must be installed on the machine.
Each configuration's run ends with its own verdict line. Only a run whose
last line reads SIGNOFF PASS is signed off, and the sensor is signed off
only when the runs of every configuration in signoff/ end so; SIGNOFF OPEN
means that everything that failed is on the pending list in
signoff/pending.

One 1024-cycle conversion at typical, printing the code and the
temperature that it reads with the model's trim of the typical part:

    make convert

The tests (pytest, then `signoff run` on every configuration in signoff/):

    make test

Both install the Python packages of requirements.txt and build the sequencer
from source first. `.ci/run` also installs the system packages and runs
`make test` from a clean build.

Other targets: `make sizing` reruns the op-amp sizing and rewrites
circuits/opamp.sizing.toml, `make sizing-fits` rewrites the fit accuracy
page doc/sizing_fits.rst, `make layout` draws the op-amp into
build/layout/costherm_opamp.gds and .lef (and fails if the script fails),
`make layout-plot` redraws doc/opamp_layout.png from it,
`make fixed-charge` prints the fixed charge per cycle of the integrator
with chop held off and chopped, `make step-check` compares a
128-cycle conversion at the default step control and with a 0.5 ns cap,
`make crossings` runs the corner crossings, `make model` runs the
model at typical into build/model/tt, `make logic-sim` runs the
sequencer's two Icarus testbenches, `make flow` runs the stock OpenROAD
flow on the sequencer into build/flow, and `make plots` redraws the
datasheet's curves.
