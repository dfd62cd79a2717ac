import importlib.util
import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SimulationError(Exception):
    pass


def load_conversion():
    """benches/conversion.py, which reads the front end at the sampling instants."""
    path = os.path.join(ROOT, "benches", "conversion.py")
    if not os.path.isfile(path):
        raise SimulationError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location("conversion", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


conversion = load_conversion()


# HEADERS

def mismatch_header(text, seed):
    """The corner's header with device mismatch on and its own seed."""
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.IGNORECASE | re.MULTILINE)
    option = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.IGNORECASE | re.MULTILINE)
    for pattern, what in ((switch, ".param MC_MM_SWITCH=0"), (option, ".option seed=N")):
        if len(pattern.findall(text)) != 1:
            raise SimulationError(f"the header has no single '{what}' line")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    return option.sub(f".option seed={seed}", text)


def header_value(text, keyword):
    """The number after .temp or .param vdd= in a header."""
    patterns = {"temp": r"^\.temp\s+(\S+)\s*$", "vdd": r"^\.param\s+vdd\s*=\s*(\S+)\s*$"}
    found = re.findall(patterns[keyword], text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"the header has no single {keyword} line")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"the header's {keyword} is not a number: {found[0]}") from None


# ENVIRONMENT

def signoff_environment():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        values[name] = os.environ.get(name, "")
        if not values[name]:
            raise SimulationError(f"{name} is not set; run this through signoff")
    return values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["SIGNOFF_DIR"]


# RUNS

class Simulator:
    """Writes decks around one header and one cell netlist and runs them in one folder."""

    def __init__(self, header, netlist, folder):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"no file {path}")
        self.folder = os.path.abspath(folder)
        os.makedirs(self.folder, exist_ok=True)
        with open(header) as handle:
            self.header = handle.read()
        with open(netlist) as handle:
            self.netlist = handle.read()
        self.header_path = os.path.abspath(header)
        self.netlist_path = os.path.abspath(netlist)
        self.temperature = header_value(self.header, "temp")
        self.vdd = header_value(self.header, "vdd")

    def path(self, name):
        return os.path.join(self.folder, name)

    def run(self, name, title, body, header=None):
        """Runs one deck and returns its log; ngspice errors raise SimulationError."""
        header_path = self.header_path
        if header is not None:
            header_path = self.path(f"{name}.header.spice")
            with open(header_path, "w") as handle:
                handle.write(header)
        deck = "\n".join([title, f".include {header_path}", f".include {self.netlist_path}", *body, ".end"])
        deck_path = self.path(f"{name}.sp")
        log_path = self.path(f"{name}.log")
        with open(deck_path, "w") as handle:
            handle.write(deck + "\n")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                    cwd=self.folder)
        with open(log_path) as log:
            text = log.read()
        if result.returncode != 0:
            raise SimulationError(f"ngspice stopped with code {result.returncode} on {deck_path}, "
                                  f"see {log_path}")
        for line in text.splitlines():
            if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line:
                raise SimulationError(f"{deck_path}: {line.strip()}")
        return text


# OUTPUTS

def read_values(path, names):
    """Values that ngspice printed as 'name = number' lines, every one of names required."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: file is missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            fields = line.split("=")
            if len(fields) != 2 or not fields[0].strip():
                raise SimulationError(f"{path}:{number}: cannot read '{line.strip()}'")
            name = fields[0].strip().split(".")[-1].lower()
            try:
                value = float(fields[1])
            except ValueError:
                raise SimulationError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not math.isfinite(value):
                raise SimulationError(f"{path}:{number}: {name} is not finite")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_columns(path, names):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return conversion.read_table(path, names)
    except conversion.MeasurementError as error:
        raise SimulationError(str(error)) from None
