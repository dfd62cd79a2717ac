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
with Icarus.

Results
-------

All figures are from the schematic (estimated wire loads and junction
areas), judged by `signoff run signoff/costherm.toml` in the CI run of
2026-12-25 on commit bff9b43. "Worst" is the worst corner of tt (1.8 V,
25 C), ss_cold (1.62 V, -20 C, passives high) and ff_hot (1.98 V, 105 C,
passives low), and of 10 mismatch samples where the row has them.

| Figure | Limit | Value | Source | Status |
|---|---|---|---|---|
| Op-amp DC gain, integrator load | at least 60 dB | 73.2 dB (ff_hot), 78.6 dB tt | schematic | met |
| Op-amp phase margin, unity feedback | at least 55 deg | 61.7 deg (ff_hot), 69.0 deg tt | schematic | met |
| Op-amp DC gain, 10 mismatch samples | at least 60 dB | 78.5 dB | schematic | met |
| Virtual-ground margin | at least 50 mV | 272 mV (ss_cold) | schematic | met |
| Gain against the sizing tool, tt | at most 2 dB | 0.47 dB | schematic | met |
| GBW against the sizing tool, tt | at most 15 % | 0.69 % | schematic | met |
| Reference settling after enable | at most 20 us | 0.84 us (ss_cold) | schematic | met |
| Front-end settling after enable | at most 20 us | 4.23 us (ss_cold) | schematic | met |
| Reference settling, 10 mismatch samples | at most 20 us | 0.79 us | schematic | met |
| 1024-cycle code against ideal, tt | at most 6 counts | 0 (490 against 490) | schematic | met |
| 128-cycle code against ideal | at most 2 counts | 1 (tt), 33 (ss_cold), 1 (ff_hot) | schematic | unmet at ss_cold, pending |
| Active power, tt | at most 130 uW | 36.7 uW | schematic | met |
| Power-down current, VDDA + VDDD, ff_hot | at most 300 nA | 3.9 nA | schematic | met |
| 128-cycle code against the model | at most 1 count | none | model not built | pending |
| Error after two-point trim | at most 2.5 C | none | model not built | pending |

The start-up fault planted by tests/faults/startup_never_fires.patch must
fail the reference-settling row at every corner. The open items, each with
its reason, are in signoff/pending, and CI prints them. The last line of
that CI run is SIGNOFF OPEN, not SIGNOFF PASS: the sensor is not signed off.

The fixed charge per cycle with equal front-end inputs, from
`make fixed-charge` at tt, is -1.14 fC with chop held off and -0.006 fC
chopped (one count at 1024 cycles is about 0.066 fC). The datasheet is
doc/datasheet.rst, the design review doc/design_review.rst and the design
failures met doc/design_notes.rst.

Set-up and use
--------------

The project needs ngspice (45 or later, with XSPICE and d_cosim), Icarus
Verilog, Python 3.11 with pip, GNU make, the SKY130 PDK under $PDK_ROOT, and
`signoff`, the sign-off command, which must be installed on the machine. Only
a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list in signoff/pending.

One 1024-cycle conversion at typical, printing the code:

    make convert

The tests (pytest, then `signoff run` on every configuration in signoff/):

    make test

Both install the Python packages of requirements.txt and build the sequencer
from source first. `.ci/run` also installs the system packages and runs
`make test` from a clean build.

Other targets: `make sizing` reruns the op-amp sizing and rewrites
circuits/opamp.sizing.toml, and `make fixed-charge` prints the fixed charge
per cycle of the integrator with chop held off and chopped.
