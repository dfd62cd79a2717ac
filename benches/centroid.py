import dataclasses
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
from collections import Counter, defaultdict

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
KIT_PREFIX = "sky130_fd_pr__"
FLAT = "centroid_flat"

# Magic extracts a flattened copy of the cell in the work folder. Extracting
# the hierarchy would write .ext files beside any library cell that Magic
# finds on its path. The marker lines tell a finished extraction from one
# that Magic abandoned, since Magic exits 0 after a Tcl error.
EXTRACT = """\
gds read {gds}
if {{[lsearch [cellname list allcells] {cell}] < 0}} {{
    puts "CENTROID missing"
}} else {{
    load {cell}
    flatten {flat}
    load {flat}
    extract all
    puts "CENTROID scale [cif scale out]"
}}
quit -noprompt
"""


class CentroidError(Exception):
    pass


@dataclasses.dataclass
class Unit:
    kind: str
    model: str
    params: tuple
    x: float
    y: float
    body: str
    slots: tuple

    @property
    def key(self):
        return self.slots + ((self.body,),)

    # A dummy has every terminal on one net, or a MOS its gate on its body's
    # net, which holds it off. A gate on one of its own diffusion nets reads
    # as a diode, which is active.
    @property
    def dummy(self):
        nets = {net for slot in self.slots for net in slot}
        if len(nets) == 1:
            return True
        return self.kind == "msubckt" and self.body != "None" and self.slots[0] == (self.body,)


# EXTRACTION
def extract(gds, cell, workdir):
    if not os.path.isfile(gds):
        raise CentroidError(f"no layout {gds}")
    script = os.path.join(workdir, "centroid.tcl")
    ext = os.path.join(workdir, FLAT + ".ext")
    if os.path.exists(ext):
        os.remove(ext)
    with open(script, "w") as handle:
        handle.write(EXTRACT.format(gds=os.path.abspath(gds), cell=cell, flat=FLAT))
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                             cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CentroidError(f"Magic did not run: {error}")
    with open(os.path.join(workdir, "centroid.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if "CENTROID missing" in run.stdout:
        raise CentroidError(f"no cell {cell} in {gds}")
    found = re.search(r"^CENTROID scale (\S+)", run.stdout, re.M)
    if run.returncode != 0 or not found or not os.path.isfile(ext):
        raise CentroidError(f"Magic did not extract {cell} from {gds}; see {workdir}/centroid.log")
    with open(ext) as handle:
        return handle.read(), round(float(found[1]), 6)


# Every device line is "device KIND MODEL x1 y1 x2 y2 params substrate" and
# then one (net, length, attributes) triple for each terminal, the first of
# which is the device region itself: a MOS gate, a MIM top plate, a
# resistor's body. (x1, y1) is the lower-left corner of the device region,
# the same point of every unit of one size drawn the same way round, so an
# array must not mix rotations.
def parse(text, scale):
    units = []
    for line in text.splitlines():
        if not line.startswith("device "):
            continue
        tokens = shlex.split(line)
        kind, model = tokens[1], tokens[2]
        if kind not in ("msubckt", "csubckt", "rsubckt", "subckt"):
            raise CentroidError(f"device kind {kind} ({model}) is not read: {line[:80]}")
        try:
            x, y = int(tokens[3]) * scale, int(tokens[4]) * scale
        except (IndexError, ValueError):
            raise CentroidError(f"unreadable device line: {line[:80]}")
        index = 7
        params = {}
        while index < len(tokens) and "=" in tokens[index]:
            name, value = tokens[index].split("=", 1)
            params[name] = value
            index += 1
        if index >= len(tokens) or (len(tokens) - index - 1) % 3 or len(tokens) - index < 4:
            raise CentroidError(f"unreadable device line: {line[:80]}")
        body = tokens[index]
        nets = tokens[index + 1::3]
        if kind == "msubckt":
            slots = ((nets[0],), tuple(sorted(nets[1:])))
        elif kind == "rsubckt":
            slots = (tuple(sorted(nets[1:])),)
        else:
            slots = tuple((net,) for net in nets)
        units.append(Unit(kind, model, tuple(sorted(params.items())), x, y, body, slots))
    if not units:
        raise CentroidError("the layout holds no devices")
    return units


# ARRAYS AND GROUPS
# An array is every unit of one model and size. Within a model, the array of
# most units takes the model's name and the others add _2, _3 and so on.
def arrays(units):
    found = defaultdict(list)
    for unit in units:
        found[unit.model, unit.params].append(unit)
    named = {}
    models = defaultdict(list)
    for (model, params), members in found.items():
        models[model].append((params, members))
    for model, entries in models.items():
        entries.sort(key=lambda entry: (-len(entry[1]), -size(entry[0]), entry[0]))
        base = word(model[len(KIT_PREFIX):] if model.startswith(KIT_PREFIX) else model)
        for rank, (params, members) in enumerate(entries, start=1):
            named[base if rank == 1 else f"{base}_{rank}"] = members
    return named


def size(params):
    product = 1.0
    for _, value in params:
        try:
            product *= float(value)
        except ValueError:
            pass
    return product


def word(text):
    return re.sub(r"\W", "_", text).lower()


# A group is named by the nets that set it apart from the array's other
# groups, or by all its nets when it is alone.
def group_names(keys):
    names = {}
    for key in keys:
        parts = []
        for index, slot in enumerate(key):
            shared = set.intersection(*(set(other[index]) for other in keys))
            if len(slot) == 1:
                if any(other[index] != slot for other in keys):
                    parts.append(slot[0])
            else:
                parts.extend(net for net in slot if net not in shared)
        if not parts:
            parts = [net for slot in key[:-1] for net in slot]
        names[key] = word("_".join(parts))
    if len(set(names.values())) != len(names):
        raise CentroidError(f"groups of one array share a name: {sorted(names.values())}")
    return names


def centroid(units):
    return (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))


# Each group's offset is the distance from its centroid to that of the
# array's other active units: for two groups, the distance between them.
def offsets(active):
    groups = defaultdict(list)
    for unit in active:
        groups[unit.key].append(unit)
    if len(groups) < 2:
        return {}
    names = group_names(list(groups))
    found = {}
    for key, members in groups.items():
        rest = [unit for unit in active if unit.key != key]
        (x1, y1), (x2, y2) = centroid(members), centroid(rest)
        found[names[key]] = math.hypot(x1 - x2, y1 - y2)
    return found


# A unit lies on the outer edge when it ends its row in an array of three or
# more columns, or ends its column in an array of three or more rows. With
# one or two rows every unit ends its column alike, so that edge cannot
# unbalance the groups.
def edge_units(members):
    rows = defaultdict(list)
    columns = defaultdict(list)
    for unit in members:
        rows[round(unit.y, 4)].append(unit)
        columns[round(unit.x, 4)].append(unit)
    edge = set()
    if len(columns) >= 3:
        for row in rows.values():
            row.sort(key=lambda unit: unit.x)
            edge.update((id(row[0]), id(row[-1])))
    if len(rows) >= 3:
        for column in columns.values():
            column.sort(key=lambda unit: unit.y)
            edge.update((id(column[0]), id(column[-1])))
    return sum(1 for unit in members if id(unit) in edge and not unit.dummy)


def figures(units):
    found = {}
    for name, members in arrays(units).items():
        if len(members) < 2:
            continue
        active = [unit for unit in members if not unit.dummy]
        found[f"{name}_edge_units"] = edge_units(members)
        spread = offsets(active)
        for group, value in spread.items():
            found[f"{name}_{group}_offset_um"] = value
        if spread:
            found[f"{name}_offset_um"] = max(spread.values())
    return found


# Under signoff the devices read from the GDS must be those of the netlist
# that signoff extracted from its layout, model by model, so that the
# figures belong to the circuit that it judges.
def check_netlist(units, path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CentroidError(f"netlist {path} unreadable: {error}")
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text)
    if not body:
        raise CentroidError(f"no subcircuit {cell} in {path}")
    listed = Counter(next(token for token in reversed(line.split()) if "=" not in token).lower()
                     for line in body[0].splitlines() if line[:1] in ("X", "x"))
    drawn = Counter(unit.model.lower() for unit in units)
    if listed != drawn:
        raise CentroidError(f"the layout holds {dict(drawn)}, the netlist of {cell} {dict(listed)}")


def measure(gds, cell, workdir, netlist=None):
    text, scale = extract(gds, cell, workdir)
    units = parse(text, scale)
    if netlist:
        check_netlist(units, netlist, cell)
    return figures(units)


def main(argv):
    if len(argv) != 3:
        print("usage: centroid.py LAYOUT.gds CELL", file=sys.stderr)
        return 2
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if os.environ.get("SIGNOFF_DIR"):
            found = measure(argv[1], argv[2], os.environ["SIGNOFF_DIR"], netlist)
        else:
            with tempfile.TemporaryDirectory() as workdir:
                found = measure(argv[1], argv[2], workdir, netlist)
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    for name in sorted(found):
        value = found[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
