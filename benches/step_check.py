import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from conversion import MeasurementError, read_code  # noqa: E402

CONFIG = "benches/step_check.toml"
CORNER = "tt"
RUNS = [("default step control", "convert_128"), ("0.5 ns step cap", "convert_128_capped")]
TOLERANCE = 1           # counts between the two codes


def code_difference(first, second):
    return abs(first - second)


def run_in_parallel(folder):
    """Both conversions at once; returns the CPU seconds of each, by bench."""
    running = {}
    for _, bench in RUNS:
        log = open(os.path.join(folder, f"{bench}.log"), "w")
        command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0",
                   "--out", os.path.join(folder, bench)]
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        running[process.pid] = (bench, log)
    seconds = {}
    while running:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        bench, log = running.pop(pid)
        log.close()
        if os.waitstatus_to_exitcode(status) != 0:
            raise MeasurementError(f"{bench}: signoff sim failed, see {log.name}")
        seconds[bench] = usage.ru_utime + usage.ru_stime
    return seconds


def read_codes(folder):
    """Code and cycle count of each run, in the order of RUNS."""
    return [read_code(os.path.join(folder, bench, "spec", bench, CORNER, "code.txt"))
            for _, bench in RUNS]


def main(folder):
    os.makedirs(folder, exist_ok=True)
    seconds = run_in_parallel(folder)
    codes = read_codes(folder)
    for (label, bench), (code, cycles) in zip(RUNS, codes):
        print(f"{label}: code {code} of {cycles} cycles, {seconds[bench]:.0f} s CPU")
    difference = code_difference(codes[0][0], codes[1][0])
    print(f"code difference = {difference}")
    if difference > TOLERANCE:
        raise MeasurementError(f"the codes differ by {difference} counts, more than {TOLERANCE}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/step_check/run")
    except MeasurementError as error:
        sys.exit(f"step-check: {error}")
