"""KLayout LVS runner."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from withhold.primitives.resistor import Rppd

ROOT = Path(__file__).resolve().parent.parent
DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


class ViewError(ValueError):
    """A schematic line that the netlist view can't translate."""


class LvsError(RuntimeError):
    """A run or a report that gives no comparison result."""


# Netlist view

@dataclass(frozen=True)
class Device:
    element: str
    nodes: int
    required: tuple[str, ...]
    allowed: tuple[str, ...]
    counts: tuple[str, ...]
    zero: tuple[str, ...] = ()


# Kit devices the project uses. The deck reads each one only from its own element letter.
DEVICES = {
    "sg13_hv_nmos": Device("M", 4, ("w", "l"), ("w", "l", "ng", "m"), ("ng", "m")),
    "sg13_hv_pmos": Device("M", 4, ("w", "l"), ("w", "l", "ng", "m"), ("ng", "m")),
    # top plate, then bottom plate
    "cap_cmim": Device("C", 2, ("w", "l"), ("w", "l", "m"), ("m",)),
    # both ends, then the body
    "rppd": Device("R", 3, ("w", "l"), ("w", "l", "b", "ps", "m"), ("b", "m"), ("b",)),
}

# rppd defaults of the kit's model (resistors_mod.lib)
RPPD_PS = "0.18u"

NUMBER = re.compile(r"^(?P<mantissa>[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)(?P<scale>meg|[fpnumkgt])?$",
                    re.IGNORECASE)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


def number(text: str) -> float | None:
    match = NUMBER.match(text)
    if not match:
        return None
    scale = SCALES[match["scale"].lower()] if match["scale"] else 1.0
    return float(match["mantissa"]) * scale


def logical_lines(text: str) -> list[tuple[int, str]]:
    """Lines with their '+' continuations joined, each with the number of its first line."""
    lines: list[tuple[int, str]] = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or not lines[-1][1] or lines[-1][1].startswith("*"):
                raise ViewError(f"{line_number}: continuation with no line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line))
    return lines


def translate_instance(words: list[str], subcircuits: set[str]) -> str:
    """One X line as the deck reads it."""
    name = words[0]
    first_parameter = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if first_parameter < 2:
        raise ViewError(f"{name}: no nodes and model")
    model, nodes = words[first_parameter - 1], words[1:first_parameter - 1]
    parameters = words[first_parameter:]

    # Keep calls of subcircuits of the same file
    if model.lower() in subcircuits and model.lower() not in DEVICES:
        if any("=" in word for word in parameters):
            raise ViewError(f"{name}: parameters on a subcircuit call are not read by the view")
        return " ".join(words)
    device = DEVICES.get(model.lower())
    if device is None:
        raise ViewError(f"{name}: {model!r} is neither a kit device the view knows "
                        f"({', '.join(DEVICES)}) nor a subcircuit of this file")
    if len(nodes) != device.nodes:
        raise ViewError(f"{name}: {model} takes {device.nodes} nodes, found {len(nodes)}")

    # Check each parameter
    seen: dict[str, str] = {}
    for word in parameters:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or key not in device.allowed:
            raise ViewError(f"{name}: {word!r} is not a parameter of {model} "
                            f"({', '.join(device.allowed)})")
        if key in seen:
            raise ViewError(f"{name}: {key} given twice")
        amount = number(value)
        if amount is None or amount < 0 or (amount == 0 and key not in device.zero):
            raise ViewError(f"{name}: {key}={value!r} is not a positive number")
        if key in device.counts and amount != int(amount):
            raise ViewError(f"{name}: {key}={value!r} is not a whole number")
        seen[key] = value
    missing = [key for key in device.required if key not in seen]
    if missing:
        raise ViewError(f"{name}: {model} without {', '.join(missing)}")

    # Leave out a device with every terminal on one net. The deck purges such devices from the
    # extracted layout only (purge_devices in rule_decks/rfmos_model_mapping.lvs), so a drawn
    # and written dummy would otherwise read as a schematic-only device.
    if len({node.lower() for node in nodes}) == 1:
        return f"* {name}: every terminal on {nodes[0]}, left out as the deck leaves it out of the layout"

    if device.element == "R":
        return rppd_line(name, nodes, seen)
    written = " ".join(f"{key}={value}" for key, value in seen.items())
    return f"{device.element}{name} {' '.join(nodes)} {model.lower()} {written}"


def rppd_line(name: str, nodes: list[str], seen: dict[str, str]) -> str:
    """An rppd call with the l and ps that the deck measures on the drawn resistor.

    The deck gives a straight rppd its body length and ps 0. On a folded one it gives the inner
    edge of an end segment plus w, which for the folds of rppd_resistors is Rppd.deck, while the
    schematic holds the kit model's l of one straight segment."""
    bends = int(number(seen.get("b", "0")))
    w, l = number(seen["w"]) * 1e6, number(seen["l"]) * 1e6
    parameters = {"w": seen["w"], "l": seen["l"], "ps": "0", "b": str(bends)}
    note = ""
    if bends:
        deck = Rppd(w=w, l=l, segments=bends + 1).deck
        parameters["l"] = f"{deck:.4f}".rstrip("0").rstrip(".") + "u"
        parameters["ps"] = seen.get("ps", RPPD_PS)
        note = f"* {name}: l={seen['l']} in the schematic, {parameters['l']} as the deck measures the fold\n"
    if "m" in seen:
        parameters["m"] = seen["m"]
    written = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{note}R{name} {' '.join(nodes)} rppd {written}"


def netlist_view(text: str, source: str) -> str:
    """The schematic with its kit devices written as the deck's reader wants them.

    The deck's reader builds no reference circuit from X calls of the kit's devices, so each
    becomes an M, C or R element. Subcircuits, their calls, ports, their order and comments are
    kept."""
    try:
        lines = logical_lines(text)
    except ViewError as error:
        raise ViewError(f"{source}:{error}") from None
    subcircuits = {line.split()[1].lower() for _, line in lines
                   if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    out = [f"* generated by withhold.lvs_klayout from {source} for the kit's KLayout LVS deck; "
           "do not edit"]
    inside: str | None = None
    written = 0
    for line_number, line in lines:
        words = line.split()
        try:
            # Comments and blank lines
            if not words or line.startswith("*"):
                out.append(line)
                continue

            # Subcircuit wrapper
            keyword = words[0].lower()
            if keyword == ".subckt":
                if inside is not None:
                    raise ViewError(f"{line!r} inside .subckt {inside}")
                if len(words) < 3:
                    raise ViewError(".subckt needs a name and at least one port")
                if any("=" in word for word in words):
                    raise ViewError(".subckt parameters are not read by the view")
                inside = words[1]
                written += 1
                out.append(" ".join(words))
                continue
            if keyword == ".ends":
                if inside is None:
                    raise ViewError(".ends outside a subcircuit")
                if len(words) > 2 or (len(words) == 2 and words[1].lower() != inside.lower()):
                    raise ViewError(f"{line!r} does not close .subckt {inside}")
                inside = None
                out.append(" ".join(words))
                continue
            if keyword == ".end" and len(words) == 1:
                out.append(line)
                continue
            if keyword.startswith("."):
                raise ViewError(f"control line {words[0]} is not read by the view")

            # Instances
            if inside is None:
                raise ViewError(f"{words[0]} outside a subcircuit")
            if keyword[0] != "x":
                raise ViewError(f"{words[0]}: only X calls are read, because a cell's schematic "
                                "holds kit devices and subcircuits, never ideal elements")
            out.append(translate_instance(words, subcircuits))
        except ViewError as error:
            raise ViewError(f"{source}:{line_number}: {error}") from None

    if inside is not None:
        raise ViewError(f"{source}: .subckt {inside} is never closed")
    if not written:
        raise ViewError(f"{source}: no .subckt")
    return "\n".join(out) + "\n"


# Report reader

LVSDB_HEADER = "#%lvsdb-klayout"
SEVERITIES = {"E": "error", "error": "error", "W": "warning", "warning": "warning",
              "I": "info", "info": "info"}
XREF_KEYS = ("Z", "xref")
CIRCUIT_KEYS = ("X", "circuit")
LOG_KEYS = ("L", "log")
ENTRY_KEYS = ("M", "entry")
MESSAGE_KEYS = ("B", "description")
TOKEN = re.compile(r"""\s*(?:(?P<open>\()|(?P<close>\))|'(?P<single>(?:[^'\\]|\\.)*)'"""
                   r"""|"(?P<double>(?:[^"\\]|\\.)*)"|(?P<word>[^\s()'"]+))""")


@dataclass
class Node:
    key: str
    items: list = field(default_factory=list)

    def children(self, keys: tuple[str, ...]) -> list["Node"]:
        return [item for item in self.items if isinstance(item, Node) and item.key in keys]

    def words(self) -> list[str]:
        return [item for item in self.items if isinstance(item, str)]


def parse_tree(text: str) -> list[Node]:
    """The lvsdb's nested KEY(...) records and key-less (...) groups; '#' lines are comments."""
    body = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("#"))
    root = Node("")
    stack = [root]
    position = 0
    last_word: str | None = None
    while position < len(body):
        match = TOKEN.match(body, position)
        if not match or match.end() == position:
            if body[position:].strip():
                raise LvsError(f"unreadable text at character {position}")
            break
        position = match.end()
        if match["open"]:
            # A group without a key holds coordinates
            if last_word is not None:
                stack[-1].items.pop()
            node = Node(last_word or "")
            stack[-1].items.append(node)
            stack.append(node)
            last_word = None
        elif match["close"]:
            if len(stack) == 1:
                raise LvsError(f"')' without '(' at character {position}")
            stack.pop()
            last_word = None
        elif match["word"] is None:
            quoted = match["single"] if match["single"] is not None else match["double"]
            stack[-1].items.append(re.sub(r"\\(.)", r"\1", quoted))
            last_word = None
        else:
            stack[-1].items.append(match["word"])
            last_word = match["word"]
    if len(stack) != 1:
        raise LvsError(f"text ends inside {stack[-1].key}(")
    if root.words():
        raise LvsError(f"text outside any record: {root.words()[0]!r}")
    return [item for item in root.items if isinstance(item, Node)]


def compare_log(tree: list[Node]) -> list[tuple[str, str, str]]:
    """(severity, circuit, message) of each log entry of the cross-reference."""
    xrefs = [node for node in tree if node.key in XREF_KEYS]
    if len(xrefs) != 1:
        raise LvsError(f"{len(xrefs)} cross-reference sections, not 1: no comparison was written")
    entries = []
    for circuit in xrefs[0].children(CIRCUIT_KEYS):
        names = circuit.words()
        label = "/".join(names[:2]) if names else "?"
        for log in circuit.children(LOG_KEYS):
            for entry in log.children(ENTRY_KEYS):
                words = entry.words()
                if not words or words[0] not in SEVERITIES:
                    raise LvsError(f"log entry of {label} without a known severity: {words[:1]}")
                messages = [" ".join(node.words()) for node in entry.children(MESSAGE_KEYS)]
                entries.append((SEVERITIES[words[0]], label, " ".join(messages) or "(no text)"))
    return entries


@dataclass
class Result:
    cell: str
    report: Path
    devices: tuple[int, int] = (0, 0)
    nets: tuple[int, int] = (0, 0)
    pins: tuple[int, int] = (0, 0)
    differences: list[str] = field(default_factory=list)
    warnings: list[str] = field(default_factory=list)

    @property
    def matched(self) -> bool:
        return not self.differences

    def line(self, shown: int = 4) -> str:
        counts = (f"devices {self.devices[0]}/{self.devices[1]}, nets {self.nets[0]}/{self.nets[1]}, "
                  f"pins {self.pins[0]}/{self.pins[1]} (layout/schematic)")
        text = f"{self.cell}: {'match' if self.matched else 'mismatch'}, {counts}"
        if self.differences:
            text += "; " + "; ".join(self.differences[:shown])
            if len(self.differences) > shown:
                text += f"; {len(self.differences) - shown} more"
        if self.warnings:
            text += f"; {len(self.warnings)} warning(s): " + "; ".join(self.warnings[:shown])
        return f"{text}; report {self.report}"


def klayout_db():
    try:
        import klayout.db as db
    except ImportError as error:
        raise LvsError(f"the klayout Python module is missing ({error}); run with $PYTHON_EXE, "
                       "which has it") from None
    return db


def read_report(path: Path, cell: str) -> Result:
    """The comparison as the deck wrote it into its .lvsdb."""
    # Refuse a missing or foreign file
    if not path.is_file():
        raise LvsError(f"no report {path}")
    text = path.read_text(errors="replace")
    head = []
    for line in text.splitlines():
        if not line.startswith("#"):
            break
        head.append(line.strip())
    if LVSDB_HEADER not in head:
        raise LvsError(f"{path} is not a KLayout LVS database (no {LVSDB_HEADER} line)")

    # Read the log entries from the text, because the Python API gives no access to them
    try:
        log = compare_log(parse_tree(text))
    except LvsError as error:
        raise LvsError(f"{path}: {error}") from None

    # Read the cross-reference through KLayout
    db = klayout_db()
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise LvsError(f"{path} is garbled: {str(error).splitlines()[0]}") from None
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    if not pairs:
        raise LvsError(f"{path} holds no compared circuit")

    result = Result(cell, path)
    good = {db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning}
    warned = db.NetlistCrossReference.MatchWithWarning

    # Find the cell's own pair and count each side
    top = [pair for pair in pairs
           if any(side is not None and side.name.lower() == cell.lower()
                  for side in (pair.first(), pair.second()))]
    if not top:
        result.differences.append(f"no circuit {cell} was compared")
    else:
        layout, schematic = top[0].first(), top[0].second()
        # Count nets from the cross-reference: Circuit.each_net on a circuit read from an lvsdb
        # corrupts the heap in klayout 0.30.12, and Python aborts on exit.
        nets = list(xref.each_net_pair(top[0]))
        result.nets = (sum(n.first() is not None for n in nets), sum(n.second() is not None for n in nets))
        # Devices over every compared circuit, because a deep run keeps a block's devices in its
        # subcells' circuits
        result.devices = tuple(sum(len(list(circuit.each_device())) for circuit in side if circuit is not None)
                               for side in zip(*((pair.first(), pair.second()) for pair in pairs)))
        result.pins = tuple(c.pin_count() if c else 0 for c in (layout, schematic))
        for side, circuit, count in zip(("layout", "schematic"), (layout, schematic), result.devices):
            if circuit is None:
                result.differences.append(f"circuit {cell}: no {side} circuit")
            elif count == 0:
                result.differences.append(f"circuit {cell}: no device in the {side}, nor below it")

    # Collect every pair that did not match
    def name(item) -> str:
        return item.name if hasattr(item, "each_device") else item.expanded_name()

    for pair in pairs:
        status = pair.status()
        if status not in good:
            result.differences.append(f"circuit {describe(pair, name)}: {status}")
        elif status == warned:
            result.warnings.append(f"circuit {describe(pair, name)}: {status}")
        for kind, each in (("device", xref.each_device_pair), ("net", xref.each_net_pair),
                           ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for item in each(pair):
                if item.status() not in good:
                    result.differences.append(f"{kind} {describe(item, name)}: {item.status()}")
                elif item.status() == warned:
                    result.warnings.append(f"{kind} {describe(item, name)}: {item.status()}")

    # Add the comparer's own messages (port names are checked only there)
    for severity, circuit, message in log:
        if severity == "error":
            result.differences.append(f"{circuit}: {message}")
        elif severity == "warning":
            result.warnings.append(f"{circuit}: {message}")
    for entry in lvs.each_log_entry():
        if entry.severity == db.LogEntryData.Error:
            result.differences.append(f"deck: {entry.message}")
        elif entry.severity == db.LogEntryData.Warning:
            result.warnings.append(f"deck: {entry.message}")
    return result


def describe(pair, name) -> str:
    layout, schematic = pair.first(), pair.second()
    if layout is None:
        return f"{name(schematic)} (schematic only)"
    if schematic is None:
        return f"{name(layout)} (layout only)"
    if name(layout).lower() == name(schematic).lower():
        return name(layout)
    return f"{name(layout)} (layout) / {name(schematic)} (schematic)"


# Runner

def deck_path(deck: Path | None) -> Path:
    if deck is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise LvsError("PDK_ROOT is not set; it must name the folder holding ihp-sg13g2")
        deck = Path(root) / DECK
    if not deck.is_file():
        raise LvsError(f"the kit's LVS deck is missing: {deck}")
    return deck


def check_tools() -> None:
    klayout_db()
    if shutil.which("klayout") is None:
        raise LvsError("klayout is not on PATH; the deck runs it")


def deck_verdict(log: Path) -> bool:
    """The deck's own closing line: True for a match, False for a mismatch."""
    if not log.is_file():
        raise LvsError(f"the deck wrote no log {log}")
    text = log.read_text(errors="replace")
    said = ["Netlists match." in text, "Netlists don't match" in text]
    if said.count(True) != 1:
        raise LvsError(f"the deck's log {log} gives no single verdict")
    return said[0]


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
CALL = re.compile(r"^\s*x\S*\s[^=\n]*?\s(\S+)\s*(?:\s\S+=\S+)*\s*$", re.IGNORECASE | re.MULTILINE)


def gather(cell: str, schematics: Path) -> str:
    """The cell's schematic followed by the schematics of the cells it calls but does not define,
    each the file of that cell's own name, as signoff takes them from other cells."""
    text = (schematics / f"{cell}.spice").read_text()
    defined = {name.lower() for name in SUBCKT.findall(text)}
    queue = [name for name in CALL.findall(text) if name.lower() not in defined and name.lower() not in DEVICES]
    while queue:
        name = queue.pop(0)
        if name.lower() in defined:
            continue
        path = schematics / f"{name.lower()}.spice"
        if not path.is_file():
            raise ViewError(f"{cell} calls {name!r}, which is neither a kit device nor a subcircuit of "
                            f"{cell}.spice or of {path}")
        added = path.read_text()
        found = {each.lower() for each in SUBCKT.findall(added)}
        if name.lower() not in found:
            raise ViewError(f"{path} does not define {name!r}")
        defined |= found
        text += "\n" + added
        queue += [each for each in CALL.findall(added) if each.lower() not in defined and each.lower() not in DEVICES]
    return text


def run_mode(gds: Path) -> str:
    """deep for a cell that places subcells, flat otherwise.

    Flat, the deck names a net by every label on it down the hierarchy, so a subcell's port
    label on a top-level net turns that port into 'VDD,YA', which strict top-level ports refuse.
    Deep keeps each subcell's labels inside it."""
    db = klayout_db()
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LvsError(f"can't read {gds}: {error}") from None
    return "deep" if layout.cells() > 1 else "flat"


def run_cell(cell: str, build: Path, schematics: Path, deck: Path, minutes: float) -> Result:
    gds = build / "gds" / f"{cell}.gds"
    schematic = schematics / f"{cell}.spice"
    for path, made_by in ((gds, "make layout"), (schematic, "hand, beside the layout")):
        if not path.is_file():
            raise LvsError(f"missing {path} (made by {made_by})")

    # Start from an empty run folder, so that no old report is read
    folder = build / "lvs_klayout" / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Write the netlist view
    try:
        source = schematic.resolve().relative_to(ROOT)
    except ValueError:
        source = schematic
    progress(cell, f"writing the netlist view of {source}")
    view = folder / f"{cell}_reference.cir"
    try:
        view.write_text(netlist_view(gather(cell, schematics), str(source)))
    except ViewError as error:
        raise LvsError(f"netlist view: {error}") from None

    # Run the deck with its own defaults but the mode, in a process group of its own for the time-out
    mode = run_mode(gds)
    command = [sys.executable, str(deck), f"--layout={gds.resolve()}", f"--netlist={view.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}", f"--run_mode={mode}"]
    log = folder / "run_lvs.log"
    progress(cell, f"running {deck.name} in {folder} (log run_lvs.log)")
    with open(log, "w") as output:
        output.write(" ".join(command) + "\n")
        output.flush()
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise LvsError(f"the deck ran past {minutes:g} minutes; log in {log}") from None
    if code != 0:
        errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if "ERROR" in line]
        first = f": {errors[0]}" if errors else ""
        raise LvsError(f"the deck exited with {code}{first}; log in {log}")

    # Read the report, then hold it against the deck's own verdict
    result = read_report(folder / f"{cell}.lvsdb", cell)
    said = deck_verdict(folder / f"{cell}.log")
    if said != result.matched:
        raise LvsError(f"the deck's log says {'match' if said else 'mismatch'} but its report says "
                       f"{result.line()}")
    return result


def progress(cell: str, text: str) -> None:
    print(f"{cell}: {text}", flush=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m withhold.lvs_klayout",
                                     description="Run the kit's KLayout LVS deck on each cell.")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cell with build/gds/CELL.gds and schematics/CELL.spice")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder (default build)")
    parser.add_argument("--schematics", type=Path, default=ROOT / "schematics",
                        help="folder of the schematics (default: the project's schematics/)")
    parser.add_argument("--deck", type=Path, default=None,
                        help="run_lvs.py to run (default: the kit's, under $PDK_ROOT)")
    parser.add_argument("--minutes", type=float, default=10.0, help="time-out of one run (default 10)")
    args = parser.parse_args(argv)

    # Check the tools once
    try:
        deck = deck_path(args.deck)
        check_tools()
    except LvsError as error:
        print(f"withhold.lvs_klayout: {error}", file=sys.stderr)
        return 1

    # Run every cell, even after a failure
    lines, failed = [], []
    for cell in args.cells:
        try:
            result = run_cell(cell, args.build, args.schematics, deck, args.minutes)
            lines.append(result.line())
            if not result.matched:
                failed.append(cell)
        except LvsError as error:
            lines.append(f"{cell}: error: {error}")
            failed.append(cell)

    # Summarize, one line a cell
    print()
    for line in lines:
        print(line)
    if failed:
        print(f"withhold.lvs_klayout: no match for: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
