import concurrent.futures
import csv
import dataclasses
import os
import subprocess
import sys
import time
import tomllib

CONFIG = "benches/crossings.toml"
FOLDER = "build/crossings"
DOCUMENT = "doc/crossings.rst"
SIMULATIONS = 3         # at once, each on one thread

BENCHES = [                      # the shortest testbench of each block
    ("bias, front end and vcm", "startup"),
    ("op-amp", "opamp_ac"),
    ("comparator with the clock generator", "comparator"),
    ("sampler in the loop", "convert_128"),
    ("power-down", "powerdown"),
]
LONGEST_FIRST = ["powerdown", "convert_128", "comparator", "opamp_ac", "startup"]
ORDER = [bench for _, bench in BENCHES]

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ReportError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    limit: str
    unit: str
    value: str
    status: str
    met: bool
    corners: list = None            # the row's own corners, None for every corner


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    rows: list = dataclasses.field(default_factory=list)
    figures: dict = dataclasses.field(default_factory=dict)
    extracted: list = dataclasses.field(default_factory=list)
    problem: str = None             # why there is no verdict


# CONFIGURATION

def load(path, root="."):
    """Corners, benches and rows of a configuration and its includes, with the file's own corners apart."""
    seen = []
    merged = {"corner": [], "bench": [], "spec": []}

    def read(name):
        full = os.path.join(root, name)
        if full in seen:
            raise ReportError(f"{name}: included twice")
        seen.append(full)
        if not os.path.isfile(full):
            raise ReportError(f"{name}: file is missing")
        with open(full, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise ReportError(f"{name}: {error}") from None
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(included)
        for key in merged:
            merged[key].extend(data.get(key, []))
        return data

    own = read(path)
    return own.get("corner", []), merged


def bench_rows(merged, bench):
    """The rows that one run of the bench is judged by: its figures', less those on mismatch samples."""
    return [row for row in merged["spec"]
            if row["figure"].split(".")[0] == bench and not row.get("samples")]


def sampled_figures(merged, bench):
    """Figures that only rows on mismatch samples judge, with the first such row."""
    judged = {row["figure"] for row in bench_rows(merged, bench)}
    sampled = {}
    for row in merged["spec"]:
        if row["figure"].split(".")[0] == bench and row.get("samples") and row["figure"] not in judged:
            sampled.setdefault(row["figure"], row)
    return sampled


# SIGNOFF'S TABLES

def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """spec/table.md as one dictionary per row, by column."""
    if not os.path.isfile(path):
        raise ReportError(f"{path}: file is missing")
    with open(path) as handle:
        lines = [(number, line.strip()) for number, line in enumerate(handle, start=1) if line.strip()]
    if len(lines) < 2:
        raise ReportError(f"{path}: no table")
    try:
        header = split_cells(lines[0][1])
        rule = split_cells(lines[1][1])
    except ValueError:
        raise ReportError(f"{path}:1: not a table header") from None
    missing = [column for column in TABLE_COLUMNS if column not in header]
    if missing:
        raise ReportError(f"{path}:1: no column {', '.join(missing)}")
    if len(rule) != len(header) or any(set(cell) - set(":-") for cell in rule):
        raise ReportError(f"{path}:2: not a header rule")
    entries = []
    for number, line in lines[2:]:
        try:
            cells = split_cells(line)
        except ValueError:
            raise ReportError(f"{path}:{number}: not a table line") from None
        if len(cells) != len(header):
            raise ReportError(f"{path}:{number}: {len(cells)} cells, expected {len(header)}")
        entries.append(dict(zip(header, cells), line=number))
    return entries


def read_values(path):
    """spec/values.csv as a dictionary of (row, where) to (value, unit, netlist label)."""
    if not os.path.isfile(path):
        raise ReportError(f"{path}: file is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in VALUE_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path}:1: no column {', '.join(missing)}")
        values = {}
        for number, entry in enumerate(reader, start=2):
            if any(entry[column] in (None, "") for column in VALUE_COLUMNS):
                raise ReportError(f"{path}:{number}: empty field")
            values[(entry["row"], entry["where"])] = (entry["value"], entry["unit"], entry["netlist"])
    return values


def read_figures(log, bench, corner):
    """The figures that signoff sim prints for a run, from its line 'BENCH CORNER: name=value, ...'."""
    if not os.path.isfile(log):
        raise ReportError(f"{log}: file is missing")
    start = f"{bench} {corner}: "
    with open(log) as handle:
        lines = [line.strip() for line in handle if line.startswith(start)]
    if len(lines) != 1:
        raise ReportError(f"{log}: {len(lines)} lines of figures for {bench} at {corner}, expected 1")
    figures = {}
    for pair in lines[0][len(start):].split(", "):
        name, equals, value = pair.partition("=")
        try:
            [float(end) for end in value.split("..")]     # several values print as a range
        except ValueError:
            raise ReportError(f"{log}: cannot read '{pair}'") from None
        if not equals or not name:
            raise ReportError(f"{log}: cannot read '{pair}'")
        figures[name] = value
    return figures


def read_reasons(log):
    """signoff sim's own line on each row, 'row NAME, STATUS: ...', by row name."""
    if not os.path.isfile(log):
        return {}
    reasons = {}
    with open(log) as handle:
        for line in handle:
            if line.startswith("row ") and ", " in line:
                name, _, text = line[4:].strip().partition(", ")
                reasons[name] = text
    return reasons


def outcome(status):
    """signoff's status without the netlist it names ('met', 'met on the schematic')."""
    return status.split(maxsplit=1)[0] if status.strip() else ""


def read_extracted(folder):
    """Blocks that a run simulated from their layout: signoff names a schematic cell.schematic.spice."""
    if not os.path.isdir(folder):
        return []
    return sorted(name[:-len(".spice")] for name in os.listdir(folder)
                  if name.endswith(".spice") and not name.endswith(".schematic.spice"))


def read_run(folder, bench, corner, rows, returncode):
    """The verdicts that signoff sim left in folder for one bench at one corner."""
    table_path = os.path.join(folder, "spec", "table.md")
    values_path = os.path.join(folder, "spec", "values.csv")
    run = Run(bench, corner)

    if not rows:
        if returncode != 0:
            raise ReportError(f"signoff sim exited with {returncode}")
        run.figures = read_figures(folder + ".log", bench, corner)
        return run

    run.extracted = read_extracted(os.path.join(folder, "netlists"))
    table = read_table(table_path)
    values = read_values(values_path)
    reasons = read_reasons(folder + ".log")
    try:
        run.figures = read_figures(folder + ".log", bench, corner)
    except ReportError:
        run.figures = {}        # the verdicts stand without them
    by_about = {row.get("about", row["name"]): row for row in rows}
    for entry in table:
        place = f"{table_path}:{entry['line']}"
        spec = by_about.get(entry["Row"])
        if spec is None:
            raise ReportError(f"{place}: '{entry['Row']}' is not a row of {bench}")
        name = spec["name"]
        if any(row.name == name for row in run.rows):
            raise ReportError(f"{place}: {name} is judged twice")
        status = entry["Status"]
        met = outcome(status) == "met"
        value = None

        # signoff leaves the figure empty where the run gave none, and says why in its log
        if entry["Worst"] == "":
            if met:
                raise ReportError(f"{place}: {name} is met with no figure")
            status = reasons.get(name, status)
        else:
            try:
                float(entry["Worst"])
            except ValueError:
                raise ReportError(f"{place}: {name} has the figure '{entry['Worst']}'") from None
            if entry["Where"] != corner:
                raise ReportError(f"{place}: {name} is judged at '{entry['Where']}', not at {corner}")
            if (name, corner) not in values:
                raise ReportError(f"{values_path}: no value of {name} at {corner}")
            value = entry["Worst"]
        run.rows.append(Row(name, spec["figure"], entry["Limit"], entry["Unit"], value, status, met,
                            spec.get("corners")))

    judged = {row.name for row in run.rows}
    missing = [row["name"] for row in rows if row["name"] not in judged]
    if missing:
        raise ReportError(f"{table_path}: no verdict for {', '.join(missing)}")

    # A run that exits non-zero with every row met failed somewhere else, and is not a pass.
    every_met = all(row.met for row in run.rows)
    if returncode == 0 and not every_met:
        raise ReportError("signoff sim exited with 0 but a row is not met")
    if returncode != 0 and every_met:
        raise ReportError(f"signoff sim exited with {returncode} although every row is met")
    return run


# RUNS

def simulate(bench, corner, rows):
    folder = os.path.join(FOLDER, f"{bench}.{corner}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", folder]
    with open(folder + ".log", "w") as log:
        try:
            returncode = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            return Run(bench, corner, problem=f"not run: {error}")
    try:
        return read_run(folder, bench, corner, rows, returncode)
    except ReportError as error:
        return Run(bench, corner, problem=f"{error} (log: {folder}.log)")


def run_all(crossings, merged):
    names = [bench["name"] for bench in merged["bench"]]
    runs = []
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        for bench in LONGEST_FIRST:
            for corner in crossings:
                if bench not in names:
                    runs.append(Run(bench, corner["name"],
                                    problem="not run: bench missing from the configuration"))
                    continue
                jobs.append(pool.submit(simulate, bench, corner["name"], bench_rows(merged, bench)))
        for job in jobs:
            run = job.result()
            print(f"{run.bench} at {run.corner}: {run.problem or summary(run)}", flush=True)
            runs.append(run)
    return runs


def summary(run):
    if not run.rows:
        return "ran, no row"
    missed = [row.name for row in run.rows if not row.met]
    return f"missed {', '.join(missed)}" if missed else "every row met"


# DOCUMENT

def verdict(row):
    if row.met:
        return f"{row.value} met"
    if row.value is None:
        return "**no figure**"
    if outcome(row.status) == "missed":
        return f"{row.value} **missed**"
    return f"{row.value} **{row.status}**"


def statement(row, corner):
    if stated_elsewhere(row):
        return (f"- ``{row.name}`` reads {row.value} {row.unit} at ``{corner}``, against {row.limit} "
                f"stated at {', '.join(row.corners)}.")
    if row.value is None:
        return f"- ``{row.name}`` has no figure at ``{corner}``: {row.status}."
    if outcome(row.status) == "missed":
        return (f"- ``{row.name}`` misses its limit at ``{corner}``: {row.value} {row.unit} "
                f"against {row.limit}.")
    return f"- ``{row.name}`` at ``{corner}``: {row.value} {row.unit}, {row.status}."


def stated_elsewhere(row):
    """A row stated at other corners, with a figure: its verdict here is no miss."""
    return bool(row.corners) and row.value is not None


def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text.extend(f"     - {cell}" for cell in line[1:])
    return text + [""]


def passives(corner):
    res, cap = corner.get("res", "nominal"), corner.get("cap", "nominal")
    return res if res == cap else f"res {res}, cap {cap}"


def limit(spec, runs):
    """signoff's wording of the bar where a run has it, else the configuration's."""
    text = next((row.limit for run in runs for row in run.rows if row.name == spec["name"]), None)
    if text is None:
        bounds = [f"at least {spec['min']}" if "min" in spec else "",
                  f"at most {spec['max']}" if "max" in spec else ""]
        text = " and ".join(bound for bound in bounds if bound)
    text = f"{text} {spec.get('unit', '')}".strip()
    if spec.get("corners"):
        text += f" (at {', '.join(spec['corners'])})"
    return text


def printed(run, figure):
    if run.problem:
        return "not run"
    return run.figures.get(figure.split(".", 1)[1], "not printed")


def joined(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def netlists(runs):
    benches = {}
    for run in runs:
        for cell in run.extracted:
            benches.setdefault(cell, set()).add(run.bench)
    if not benches:
        return "Every block is simulated from its schematic."
    parts = [f"``{cell}`` in " + joined([f"``{bench}``" for bench in ORDER if bench in benches[cell]])
             for cell in sorted(benches)]
    return ("Every block is simulated from its schematic, except these, which are simulated from their "
            "extracted layouts: " + joined(parts) + ".")


def tree_state():
    """The commit that the runs see, and whether the tree has changes outside this page."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise ReportError("git cannot name the commit of the runs") from None
    changed = [line for line in status.splitlines() if not line.endswith(DOCUMENT)]
    where = f"uncommitted changes on top of commit {head}" if changed else f"commit {head}"
    return f"{where}, on {time.strftime('%Y-%m-%d')}"


def render(crossings, merged, runs, source=None):
    """doc/crossings.rst from the runs, refusing a crossing or bench that has no run."""
    names = [corner["name"] for corner in crossings]
    by_key = {(run.bench, run.corner): run for run in runs}
    for bench in ORDER:
        for corner in names:
            if (bench, corner) not in by_key:
                raise ReportError(f"no run of {bench} at {corner}")
            run = by_key[(bench, corner)]
            if run.problem is None and not run.rows and not run.figures:
                raise ReportError(f"{bench} at {corner}: neither a row nor a figure")

    text = ["Corner crossings", "================", "",
            "This page is generated by benches/crossings.py (``make crossings``) and is not edited by hand.",
            "",
            "We run each block's shortest testbench once at the crossings of process, supply, temperature",
            "and passives that the specification's ranges allow and that no sign-off corner holds. These",
            "runs are outside CI. The rows and limits are the specification's, and every verdict is",
            "signoff's own, from ``signoff sim`` at the crossing with no mismatch samples.",
            "", netlists(runs), ""]
    if source:
        text += [f"The runs were made on {source}.", ""]

    # CROSSINGS AND TESTBENCHES
    text += ["Crossings and testbenches", "-------------------------", "",
             "The supply and temperature crossings keep the passives of their process's sign-off corner",
             "(high at ss, low at ff). The passive crossings take the opposite ones.", ""]
    text += list_table(["Crossing", "Process", "Supply", "Temperature", "Passives"],
                       [[f"``{corner['name']}``", corner["process"], f"{corner['vdd']} V",
                         f"{corner['temp']} C", passives(corner)] for corner in crossings])
    text += list_table(["Block", "Testbench"], [[block, f"``{bench}``"] for block, bench in BENCHES])

    # RESULTS
    lines = []
    for bench in ORDER:
        for spec in bench_rows(merged, bench):
            cells = []
            for corner in names:
                row = next((row for row in by_key[(bench, corner)].rows if row.name == spec["name"]), None)
                cells.append("not run" if row is None else verdict(row))
            lines.append([f"``{spec['name']}``", f"``{spec['figure']}``", limit(spec, runs)] + cells)
        for figure, spec in sampled_figures(merged, bench).items():
            cells = [printed(by_key[(bench, corner)], figure) for corner in names]
            lines.append([f"``{spec['name']}``", f"``{figure}``",
                          f"{limit(spec, runs)} on {spec['samples']} samples, not judged here"] + cells)
        if not bench_rows(merged, bench):
            for figure in sorted({name for corner in names for name in by_key[(bench, corner)].figures}):
                cells = [printed(by_key[(bench, corner)], f"{bench}.{figure}") for corner in names]
                lines.append(["no row", f"``{bench}.{figure}``", "none"] + cells)
    text += ["Results", "-------", ""]
    if any(spec.get("corners") for bench in ORDER for spec in bench_rows(merged, bench)):
        text += ["A row whose limit names a corner is stated by the specification at that corner only.",
                 "Its verdict at a crossing is shown, but a miss there is not a miss of the row.", ""]
    if any(sampled_figures(merged, bench) for bench in ORDER):
        text += ["A figure that only a row on mismatch samples judges is printed as the nominal run gave it,",
                 "with no verdict.", ""]
    text += list_table(["Row", "Figure", "Limit"] + [f"``{name}``" for name in names], lines)

    # MISSES AND RUNS THAT FAILED
    misses, stated = [], []
    for bench in ORDER:
        for corner in names:
            for row in by_key[(bench, corner)].rows:
                if not row.met:
                    (stated if stated_elsewhere(row) else misses).append(statement(row, corner))
    text += ["Misses", "------", ""]
    text += misses or ["Every row that holds at every corner is met wherever its testbench ran."]
    text.append("")
    if stated:
        text += ["Rows stated at another corner", "-----------------------------", ""] + stated + [""]

    problems = []
    for bench in ORDER:
        failed = {}
        for corner in names:
            if by_key[(bench, corner)].problem:
                failed.setdefault(by_key[(bench, corner)].problem, []).append(f"``{corner}``")
        for problem, corners in failed.items():
            where = "every crossing" if len(corners) == len(names) else ", ".join(corners)
            problems.append(f"- ``{bench}`` at {where}: {problem}")
    text += ["Testbenches that did not run", "----------------------------", ""]
    text += problems or ["Every testbench ran at every crossing."]
    return "\n".join(text) + "\n"


def main():
    start = time.monotonic()
    crossings, merged = load(CONFIG)
    if not crossings:
        raise ReportError(f"{CONFIG}: no crossing")
    os.makedirs(FOLDER, exist_ok=True)
    source = tree_state()
    runs = run_all(crossings, merged)
    with open(DOCUMENT, "w") as handle:
        handle.write(render(crossings, merged, runs, source))

    failed = [run for run in runs
              if run.problem or any(not row.met and not stated_elsewhere(row) for row in run.rows)]
    print(f"{DOCUMENT} written, {len(runs)} runs in {time.monotonic() - start:.0f} s, "
          f"{len(failed)} not run or missing a row")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as error:
        sys.exit(f"crossings: {error}")
