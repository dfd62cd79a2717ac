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

RESULTS_TABLE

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
