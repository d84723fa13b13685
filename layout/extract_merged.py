# ==============================================================================
# extract_merged.py  Array netlist with parallel devices merged
# ==============================================================================
# Usage: extract_merged.py CELL
# Reads build/gds/CELL.gds and design/CELL.sp, writes build/merged/CELL.spice.
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

PIN_TEXT = 25
SUBSTRATE = "sub"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

# Capacitance only, every finger a device of its own
MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read flat.gds
load {cell}
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o fingers.spice
quit -noprompt
"""

DEVICE = re.compile(r"^X\S*\s", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class ExtractError(RuntimeError):
    """A layout or netlist that the merged extraction cannot use."""


def fail(message):
    raise ExtractError(message)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def flat_layout(gds, cell, output):
    """Flatten the array and keep only its pin labels."""
    layout = db.Layout()
    layout.read(str(gds))
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        fail(f"{gds}: top cells {tops}, expected {cell}")
    top = layout.top_cell()
    top.flatten(-1, True)

    # PCell annotations (device names, sub!, well) are no ports, and Magic would
    # name nets after them
    pins = set()
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        texts = [shape for shape in shapes.each() if shape.is_text()]
        for shape in texts:
            if layout.get_info(index).datatype == PIN_TEXT:
                pins.add(shape.text.string)
            else:
                shapes.erase(shape)
    layout.write(str(output))
    return pins


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def schematic_ports(path, cell):
    """Port order of the cell's subcircuit in its schematic."""
    lines = continued(Path(path).read_text())
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1) == cell:
            return match.group(2).split()
    fail(f"{path}: no subcircuit {cell}")


def continued(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def node_name(name, ports):
    if name in ports:
        return name

    # An array with no substrate tap of its own sits on the chip's substrate,
    # which is ground
    if name == SUBSTRATE:
        return "0"
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE value with an optional scale letter."""
    try:
        if text[-1].lower() in SCALE:
            return float(text[:-1]) * SCALE[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        fail(f"not a number: {text!r}")


def device(words, ports):
    nodes = [node_name(word, ports) for word in words[1:5]]
    values = {}
    for word in words[6:]:
        if "=" not in word:
            fail(f"device {words[0]}: unexpected word {word!r}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in values:
            fail(f"device {words[0]}: no {key}")
    if values.pop("m", "1") not in ("1", "1.0"):
        fail(f"device {words[0]}: Magic already merged it")
    return {"name": words[0], "model": words[5], "d": nodes[0], "g": nodes[1], "s": nodes[2],
            "b": nodes[3], "values": values}


def merged(devices):
    """Parallel fingers of equal size as one instance with m.

    Magic's own merge keeps the first finger's junction areas for all m, which
    overstates the shared diffusions of multi-finger switches, so the areas
    and perimeters on each node are summed here and shared out over m.
    """
    groups = {}
    for finger in devices:
        size = (finger["model"], finger["values"]["w"], finger["values"]["l"])
        key = (size, finger["g"], finger["b"], frozenset((finger["d"], finger["s"])))
        groups.setdefault(key, []).append(finger)

    lines = []
    for fingers in groups.values():
        first = fingers[0]
        drain, source = first["d"], first["s"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger in fingers:
            values = finger["values"]
            area[finger["d"]] += number(values["ad"])
            area[finger["s"]] += number(values["as"])
            perimeter[finger["d"]] += number(values["pd"])
            perimeter[finger["s"]] += number(values["ps"])

        # A shorted dummy has one node for both, which keeps the whole sum
        count = len(fingers)
        halves = 1 if drain != source else 2
        values = dict(first["values"],
                      ad=f"{area[drain] / count / halves:.6g}", pd=f"{perimeter[drain] / count / halves:.6g}",
                      **{"as": f"{area[source] / count / halves:.6g}", "ps": f"{perimeter[source] / count / halves:.6g}"})
        words = [first["name"], drain, first["g"], source, first["b"], first["model"]]
        words += [f"{key}={value}" for key, value in values.items()]
        if count > 1:
            words.append(f"m={count}")
        lines.append(" ".join(words + ["pre_layout=0"]))
    return lines


def rewrite(raw, cell, ports):
    """Magic's flat netlist as CELL with the schematic's ports, fingers merged."""
    lines = continued(raw)
    if not any(line.lower().startswith(".subckt") for line in lines):
        fail("Magic wrote no subcircuit")

    fingers = []
    capacitors = []
    for line in lines:
        # Magic marks some capacitors with a trailing comment
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*") or line.lower().startswith((".subckt", ".ends")):
            continue
        words = line.split()
        if DEVICE.match(line):
            fingers.append(device(words, ports))
        elif words[0][0] in "Cc" and len(words) == 4:
            nodes = [node_name(word, ports) for word in words[1:3]]
            capacitors.append(" ".join([words[0], *nodes, words[3]]))
        else:
            fail(f"unexpected netlist line: {line}")
    if not fingers:
        fail("no device extracted")

    # Two of Magic's names made alike would short their nets
    raw_nodes = {word for line in lines if line and line[0] in "XxCc"
                 for word in line.split("$", 1)[0].split()[1:5 if line[0] in "Xx" else 3]}
    renamed = {}
    for name in raw_nodes:
        renamed.setdefault(node_name(name, ports), set()).add(name)
    joined = [" and ".join(sorted(names)) for names in renamed.values() if len(names) > 1]
    if joined:
        fail(f"nets that would be joined by their new names: {'; '.join(joined)}")

    nodes_seen = {finger[key] for finger in fingers for key in "dgsb"}
    nodes_seen.update(word for line in capacitors for word in line.split()[1:3])
    missing = [port for port in ports if port not in nodes_seen]
    if missing:
        fail(f"ports on no device or capacitor: {' '.join(missing)}")

    # Magic writes the capacitors in no fixed order
    capacitors = [f"C{index} {' '.join(line.split()[1:])}"
                  for index, line in enumerate(sorted(capacitors, key=lambda line: line.split()[1:]))]

    devices = merged(fingers)
    head = [f"* {cell}, extracted by Magic",
            "* Generated by layout/extract_merged.py from the array's GDS: capacitance only,",
            f"* {len(fingers)} fingers merged into {len(devices)} instances with m.",
            f".subckt {cell} {' '.join(ports)}"]
    return "\n".join(head + devices + capacitors + [f".ends {cell}", ""]), len(fingers), len(devices)


def main(argv):
    if len(argv) != 2:
        fail("usage: extract_merged.py CELL")
    cell = argv[1]
    gds = Path(f"build/gds/{cell}.gds")
    work = Path(f"build/merged/{cell}")
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("flat.gds", "fingers.spice", f"{cell}.ext"):
        (work / stale).unlink(missing_ok=True)

    ports = schematic_ports(f"design/{cell}.sp", cell)
    pins = flat_layout(gds, cell, work / "flat.gds")
    unlabelled = [port for port in ports if port not in pins]
    if unlabelled:
        fail(f"{gds}: ports with no pin label: {' '.join(unlabelled)}")

    (work / "extract.tcl").write_text(MAGIC_SCRIPT.format(cell=cell))
    with open(work / "extract.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                                cwd=work, stdout=log, stderr=subprocess.STDOUT)
    netlist = work / "fingers.spice"
    if result.returncode != 0 or not netlist.exists():
        fail(f"Magic failed, see {work / 'extract.log'}")

    text, fingers, devices = rewrite(netlist.read_text(), cell, ports)
    output = Path(f"build/merged/{cell}.spice")
    output.write_text(text)
    print(f"{output}: {fingers} fingers as {devices} instances")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ExtractError, OSError) as error:
        print(f"extract_merged.py: {error}", file=sys.stderr)
        sys.exit(1)
