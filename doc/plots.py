"""Datasheet curves at the typical corner, from schematic runs of ngspice."""
import os
import subprocess
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
WORK = os.path.join(ROOT, "build", "plots")
TEMPERATURES = [-20, 0, 25, 50, 85, 105]

HEADER = f"""* datasheet run
.lib {MODELS} tt
.param vdd=1.8
.include {ROOT}/circuits/bias.spice
.include {ROOT}/circuits/frontend.spice
.include {ROOT}/circuits/opamp.spice
"""

OPAMP = """
vdd vdda 0 1.8
ven en 0 1.8
vinp inp 0 0.45
ibias ibias 0 1u
xdut vdda 0 en inp inn out ibias costherm_opamp
rfb out inn 1g
cac inn stim 1
vstim stim 0 dc 0 ac 1
xcint out sum sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcs sum 0 sky130_fd_pr__cap_mim_m3_1 w=18 l=18
rsum sum inp 1g
.control
set num_threads=1
ac dec 20 1 100meg
let h = -v(out)/v(inn)
set wr_singlescale
set wr_vecnames
wrdata opamp.txt db(h) ph(h)
.endc
.end
"""

FRONTEND = """
vdda vdda 0 1.8
ven en 0 1.8
xbias vdda 0 en vbp ibias bias
xfrontend vdda 0 vbp ve1 ve8 frontend
vload ibias sense 0
xdiode sense sense vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.control
set num_threads=1
set wr_singlescale
foreach temperature {temperatures}
  option temp=$temperature
  op
  echo "$temperature $&v(ve1) $&v(ve8)" >> frontend.txt
end
.endc
.end
"""


# RUNS

def simulate(name, body):
    path = os.path.join(WORK, name + ".sp")
    with open(path, "w") as handle:
        handle.write(HEADER + body)
    result = subprocess.run(["ngspice", "-b", path], cwd=WORK, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{path}: ngspice failed\n{result.stderr[-2000:]}")


def opamp_curve():
    simulate("opamp", OPAMP)
    table = np.loadtxt(os.path.join(WORK, "opamp.txt"), skiprows=1)
    frequency, gain, phase = table[:, 0], table[:, 1], np.degrees(np.unwrap(table[:, 2]))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4))
    top.semilogx(frequency, gain)
    top.set_ylabel("gain (dB)")
    top.grid(True, which="both", alpha=0.3)
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.suptitle("Op-amp open loop, integrator load, tt 1.8 V 25 C (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "opamp_open_loop.png"), dpi=100)


def frontend_curve():
    output = os.path.join(WORK, "frontend.txt")
    if os.path.exists(output):
        os.remove(output)
    simulate("frontend", FRONTEND.format(temperatures=" ".join(str(t) for t in TEMPERATURES)))
    table = np.loadtxt(output)
    if table.shape != (len(TEMPERATURES), 3):
        sys.exit(f"{output}: expected {len(TEMPERATURES)} rows of three values")
    temperature, ve1, ve8 = table.T
    figure, left = plt.subplots(figsize=(5, 3.2))
    left.plot(temperature, 1e3 * ve1, "o-", color="tab:blue")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("VBE (mV)", color="tab:blue")
    right = left.twinx()
    right.plot(temperature, 1e3 * (ve1 - ve8), "s-", color="tab:red")
    right.set_ylabel("delta VBE (mV)", color="tab:red")
    left.grid(True, alpha=0.3)
    figure.suptitle("Front end, tt 1.8 V (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "frontend_temperature.png"), dpi=100)
    for row in table:
        print(f"{row[0]:6.0f} C  VBE {1e3 * row[1]:7.2f} mV  delta VBE {1e3 * (row[1] - row[2]):6.2f} mV")


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    opamp_curve()
    frontend_curve()
