import os
import re
import shutil
import subprocess
import sys

SOURCE = "rtl/sequencer.sv"

# Testbench, its figure, and the count that shows it checked anything
TESTBENCHES = [
    ("tests/logic/sequencer_tb.sv", "failures", "checks"),
    ("tests/logic/sequencer_reset_tb.sv", "unknown_outputs", "samples"),
]


class BenchError(Exception):
    pass


def read_summary(text, figure, count):
    """Figure and count from the one line that starts with 'figure = '."""
    lines = [line for line in text.splitlines() if re.match(rf"{figure}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{figure} =' line, so the simulation did not finish")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{figure} =' lines where one was expected")
    pairs = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s+(\w+)\s*=\s*(\S+)\s*", lines[0])
    if not pairs or pairs.group(1) != figure or pairs.group(3) != count:
        raise BenchError(f"cannot read '{lines[0].strip()}'")
    values = []
    for text_value in (pairs.group(2), pairs.group(4)):
        if not text_value.isdigit():
            raise BenchError(f"'{text_value}' in '{lines[0].strip()}' is not a count")
        values.append(int(text_value))
    if values[1] == 0:
        raise BenchError(f"{count} = 0, so the testbench checked nothing")
    return values[0], values[1]


def simulate(testbench, folder):
    """Compiles the testbench with the RTL into folder and returns the simulation's output."""
    name = os.path.splitext(os.path.basename(testbench))[0]
    for path in (SOURCE, testbench):
        if not os.path.isfile(path):
            raise BenchError(f"missing source {path}")
    image = os.path.abspath(os.path.join(folder, f"{name}.vvp"))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image, SOURCE, testbench],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name} does not compile: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name} stopped with status {ran.returncode}, see {name}.log")
    return ran.stdout


def main(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    os.makedirs(folder, exist_ok=True)
    for testbench, figure, count in TESTBENCHES:
        value, checked = read_summary(simulate(testbench, folder), figure, count)
        print(f"{figure} = {value}")
        print(f"{count} = {checked}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "build/logic_sim"))
    except BenchError as error:
        sys.exit(f"logic_sim: {error}")
