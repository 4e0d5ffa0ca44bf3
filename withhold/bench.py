"""ngspice bench runner."""

from __future__ import annotations

import argparse
import importlib
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import jinja2

from withhold.post import PostError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Deck and output patterns
FIGURES_DECL = re.compile(r"^\*\s*figures:(.*)$", re.MULTILINE)
POST_DECL = re.compile(r"^\*\s*post:(.*)$", re.MULTILINE)
POST_NAME = re.compile(r"^withhold(\.[A-Za-z_]\w*)+$")
FIGURE_LINE = re.compile(r"^\s*figure:\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>.*?)\s*$")
NAME = re.compile(r"^[A-Za-z_]\w*$")

# Treat these lines as a failed run, because ngspice often exits 0 after a failed analysis or
# measure. Each is a message it prints on a real failure (an "Error:" line, a failed .meas, a
# vector that print or let could not find, an aborted analysis, a missing model).
ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"\baborted\b", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"\bunknown (subckt|device|model)\b", re.IGNORECASE),
    # An operating point that every stepping method missed, which ngspice then takes from a
    # pseudo-transient and can land in a latched state
    re.compile(r"source stepping failed", re.IGNORECASE),
]

# Run variables; every other SIGNOFF_* is a corner parameter
_RUN_VARS = {"DIR", "HEADER", "NETLIST", "CORNER", "PROCESS", "VDD", "TEMP", "SEED"}


# Help text
EPILOG = """\
The corner comes from SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD
and SIGNOFF_TEMP (all required), SIGNOFF_PROCESS, SIGNOFF_SEED and SIGNOFF_<PARAM>.
The template declares its figures in one line '* figures: NAME ...' and prints each as
'figure: NAME = VALUE'. A line '* post: withhold.MODULE.FUNCTION' names a post function that
gives some of them from the files the run wrote. stdout gets 'NAME = VALUE' lines, or nothing
when the run fails."""


class BenchError(Exception):
    """A bench that can't be rendered or run, or whose run gave no valid figures."""


@dataclass
class Corner:
    directory: Path
    header: Path
    netlist: Path
    name: str
    process: str
    vdd: float
    temp: float
    seed: str
    params: dict[str, str] = field(default_factory=dict)

    @classmethod
    def from_env(cls, env: dict[str, str]) -> "Corner":
        # Required variables
        missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(k)]
        if missing:
            raise BenchError("not set: " + ", ".join(missing)
                             + " (run under signoff, or set them as signoff does)")
        try:
            vdd = float(env["SIGNOFF_VDD"])
            temp = float(env["SIGNOFF_TEMP"])
        except ValueError as exc:
            raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {exc}") from None

        # Corner parameters
        params = {k[len("SIGNOFF_"):].lower(): v for k, v in env.items()
                  if k.startswith("SIGNOFF_") and k[len("SIGNOFF_"):] not in _RUN_VARS}
        return cls(directory=Path(env["SIGNOFF_DIR"]), header=Path(env["SIGNOFF_HEADER"]),
                   netlist=Path(env["SIGNOFF_NETLIST"]), name=env["SIGNOFF_CORNER"],
                   process=env.get("SIGNOFF_PROCESS", ""), vdd=vdd, temp=temp,
                   seed=env.get("SIGNOFF_SEED", ""), params=params)


def defines(netlist: Path, cell: str) -> bool:
    """Whether the netlist holds a subcircuit CELL: a schematic keeps its hierarchy, while an
    extracted netlist is flat and names an inner net by its path, x1/n as x1_n."""
    try:
        text = netlist.read_text()
    except OSError as exc:
        raise BenchError(f"can't read the netlist {netlist}: {exc}") from None
    return re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def pieces(netlist: Path, net: str) -> list[str]:
    """The nodes of a net in the netlist: the net itself and, in an extracted netlist with wire
    resistance, each piece that the resistors split off it (NET__a_1_2 and the like), in the
    netlist's own spelling and order of first use."""
    try:
        text = netlist.read_text()
    except OSError as exc:
        raise BenchError(f"can't read the netlist {netlist}: {exc}") from None
    wanted = net.lower()
    found: dict[str, None] = {}
    for token in re.split(r"\s+", text):
        low = token.lower()
        if low == wanted or (low.startswith(wanted + "__") and "=" not in token):
            found.setdefault(token, None)
    return list(found)


# Nodes of each element letter other than X, whose last plain word names its subcircuit
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "f": 2, "h": 2, "b": 2,
                 "q": 3, "j": 3, "m": 4, "e": 4, "g": 4}


def subcircuits(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Each subcircuit of a netlist by lower-case name: its ports and its element lines as words."""
    # Join continuation lines and drop comments
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Gather the subcircuits
    found: dict[str, tuple[list[str], list[list[str]]]] = {}
    current: list[list[str]] | None = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = []
            found[words[1]] = (ports, current)
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current.append(words)
    return found


def nets(netlist: Path, cell: str) -> list[tuple[str, ...]]:
    """Every inner net of CELL with the netlist's own subcircuits flattened, each as its path of
    instance names and the net's name, ("xc0", "s1") for xc0's net s1, in order of first use.

    The cell's ports and ground are left out, and so are the nodes inside devices whose
    subcircuit or model the netlist does not hold."""
    try:
        text = netlist.read_text()
    except OSError as exc:
        raise BenchError(f"can't read the netlist {netlist}: {exc}") from None
    library = subcircuits(text)
    if cell.lower() not in library:
        raise BenchError(f"the netlist {netlist} holds no subcircuit {cell}")
    found: dict[tuple[str, ...], None] = {}

    def walk(name: str, prefix: tuple[str, ...], outer: dict[str, tuple[str, ...] | None],
             depth: int) -> None:
        if depth > 50:
            raise BenchError(f"{netlist}: the subcircuit {name} nests too deep")
        ports, elements = library[name]
        for words in elements:
            # Split each element into its nodes and the subcircuit it places
            letter = words[0][0]
            plain = [word for word in words[1:] if "=" not in word]
            if letter == "x":
                nodes, child = plain[:-1], plain[-1] if plain else ""
            elif letter in ELEMENT_NODES:
                nodes, child = plain[:ELEMENT_NODES[letter]], ""
            else:
                raise BenchError(f"{netlist}: can't read the element {words[0]} in {name}")

            # Name each node from the top cell
            mapped = []
            for node in nodes:
                if node in outer:
                    mapped.append(outer[node])
                elif node in ("0", "gnd"):
                    mapped.append(None)
                else:
                    path = prefix + (node,)
                    found.setdefault(path, None)
                    mapped.append(path)

            # Descend into a subcircuit of the netlist
            if child in library:
                child_ports = library[child][0]
                if len(child_ports) != len(mapped):
                    raise BenchError(f"{netlist}: {words[0]} in {name} gives {len(mapped)} nodes "
                                     f"to {child}, which has {len(child_ports)} ports")
                walk(child, prefix + (words[0],), dict(zip(child_ports, mapped)), depth + 1)

    walk(cell.lower(), (), {port: None for port in library[cell.lower()][0]}, 0)
    return list(found)


def render(bench: str, corner: Corner, benches: Path = BENCHES) -> str:
    """Render benches/BENCH.sp.j2 at a corner; the same bench and corner give the same text."""
    # Search the project's benches/ too, so that a test deck can extend dp.sp.j2.
    search = [str(benches)] + ([str(BENCHES)] if benches.resolve() != BENCHES else [])
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(search),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             autoescape=False)
    try:
        template = env.get_template(f"{bench}.sp.j2")
    except jinja2.TemplateNotFound:
        raise BenchError(f"no template {bench}.sp.j2 in {benches}") from None
    try:
        deck = template.render(bench=bench, header=str(corner.header),
                               netlist=str(corner.netlist), corner=corner.name,
                               process=corner.process, vdd=corner.vdd, temp=corner.temp,
                               seed=corner.seed, params=corner.params,
                               defines=lambda cell: defines(corner.netlist, cell),
                               pieces=lambda net: pieces(corner.netlist, net),
                               nets=lambda cell: nets(corner.netlist, cell))
    except jinja2.TemplateError as exc:
        raise BenchError(f"{bench}.sp.j2: {exc}") from None

    # Refuse a deck without the header or the netlist
    for what, path in (("SIGNOFF_HEADER", corner.header), ("SIGNOFF_NETLIST", corner.netlist)):
        if not re.search(rf"^\.include\s+([\"']?){re.escape(str(path))}\1\s*$", deck,
                         re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{bench}.sp.j2 does not include {what} ({path})")
    return deck


def declared_figures(deck: str) -> list[str]:
    """Names in the deck's one '* figures:' line, in order."""
    lines = FIGURES_DECL.findall(deck)
    if len(lines) != 1:
        raise BenchError(f"the deck needs exactly one '* figures:' line, found {len(lines)}")
    names = lines[0].split()
    if not names:
        raise BenchError("the '* figures:' line names no figure")
    bad = [n for n in names if not NAME.match(n)]
    if bad:
        raise BenchError("not a figure name: " + " ".join(bad))
    if len(set(names)) != len(names):
        raise BenchError("a figure is declared twice: " + " ".join(names))
    return names


def declared_post(deck: str) -> str | None:
    """The post function named in the deck's '* post:' line, or None without one."""
    lines = POST_DECL.findall(deck)
    if not lines:
        return None
    if len(lines) > 1:
        raise BenchError(f"the deck may have one '* post:' line, found {len(lines)}")
    name = lines[0].strip()
    if not POST_NAME.match(name):
        raise BenchError(f"'* post: {name}' is not a function of the withhold package "
                         "(withhold.MODULE.FUNCTION)")
    return name


def load_post(name: str) -> Callable:
    """Import the post function withhold.MODULE.FUNCTION, which must carry the files it reads."""
    module_name, _, function_name = name.rpartition(".")
    try:
        module = importlib.import_module(module_name)
    except ImportError as exc:
        raise BenchError(f"'* post: {name}': {exc}") from None
    function = getattr(module, function_name, None)
    if not callable(function) or not getattr(function, "reads", None):
        raise BenchError(f"'* post: {name}' names no post function (one marked with "
                         "withhold.post.post_function)")
    return function


def error_lines(output: str) -> list[str]:
    """ngspice's error lines, each as a problem."""
    problems = []
    for line in output.splitlines():
        # Skip figures and the deck's title, which a bench words freely
        if FIGURE_LINE.match(line) or line.startswith("Circuit: "):
            continue
        if any(p.search(line) for p in ERROR_PATTERNS):
            problems.append(f"ngspice: {line.strip()}")
    return problems


def parse_output(output: str, declared: list[str], given: dict[str, float] | None = None,
                 post: str | None = None) -> dict[str, float]:
    """The declared figures of ngspice's output and a post function's, checked together.

    BenchError lists every problem found, not only the first. given holds the post function's
    figures, and each declared figure must be printed or given, never both. With a post function named but nothing given (it did not run or
    failed), no figure is reported missing, because its own error says why."""
    # Collect error lines and figure lines
    problems = error_lines(output)
    found: dict[str, list[str]] = {}
    for line in output.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            found.setdefault(m["name"], []).append(m["value"])
    post_failed = post is not None and given is None
    given = given or {}

    # Check each declared figure
    figures: dict[str, float] = {}
    for name in declared:
        values = found.get(name)
        if name in given:
            if values:
                problems.append(f"figure {name} printed by ngspice and given by post {post}")
            elif not math.isfinite(given[name]):
                problems.append(f"figure {name} from post {post} is not finite: {given[name]!r}")
            else:
                figures[name] = float(given[name])
            continue
        if not values:
            if not post_failed:
                problems.append(f"figure {name} missing")
            continue
        if len(values) > 1:
            problems.append(f"figure {name} printed {len(values)} times")
            continue
        try:
            value = float(values[0])
        except ValueError:
            problems.append(f"figure {name} is not a number: {values[0]!r}")
            continue
        if not math.isfinite(value):
            problems.append(f"figure {name} is not finite: {values[0]!r}")
            continue
        figures[name] = value

    # Refuse undeclared figures
    for name in found:
        if name not in declared:
            problems.append(f"figure {name} printed but not declared")
    for name in given:
        if name not in declared:
            problems.append(f"figure {name} given by post {post} but not declared")
    if problems:
        raise BenchError("; ".join(problems))
    return figures


def spiceinit_text(pdk_root: Path) -> str:
    """A .spiceinit with the kit's compiled models, for runs outside signoff.

    The kit's own .spiceinit finds the models through $PDK, which on this machine's login shell
    names another kit. signoff gives its own through SPICE_USERINIT_DIR."""
    osdi = sorted((pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no compiled models (*.osdi) under {pdk_root}/ihp-sg13g2")
    lines = ["* generated by withhold.bench: the kit's compiled models, one thread",
             "set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {p}" for p in osdi]
    return "\n".join(lines) + "\n"


def run(bench: str, env: dict[str, str], benches: Path = BENCHES, ngspice: str = "ngspice",
        minutes: float = 30.0) -> dict[str, float]:
    # Render and check the deck
    corner = Corner.from_env(env)
    progress(bench, f"rendering at {corner.name}")
    deck = render(bench, corner, benches)
    declared = declared_figures(deck)
    post = declared_post(deck)
    post_run = load_post(post) if post else None

    # Write the deck into the run's folder
    corner.directory.mkdir(parents=True, exist_ok=True)
    # Remove the post function's files of an earlier run, so that they are never read as this one's
    for name in post_run.reads if post_run else ():
        (corner.directory / name).unlink(missing_ok=True)
    deck_path = corner.directory / f"{bench}.sp"
    deck_path.write_text(deck)

    # Run one thread, with the kit's models unless signoff gives a .spiceinit
    run_env = dict(env)
    run_env["OMP_NUM_THREADS"] = "1"
    if not run_env.get("SPICE_USERINIT_DIR"):
        pdk_root = env.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("neither SPICE_USERINIT_DIR nor PDK_ROOT is set: "
                             "ngspice would not load the kit's compiled models")
        (corner.directory / ".spiceinit").write_text(spiceinit_text(Path(pdk_root)))
        run_env["SPICE_USERINIT_DIR"] = str(corner.directory)

    # Run ngspice and keep its log
    log_path = corner.directory / f"{bench}.log"
    progress(bench, f"ngspice -b {deck_path.name} in {corner.directory}")
    try:
        proc = subprocess.run([ngspice, "-b", deck_path.name], cwd=corner.directory,
                              env=run_env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace",
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise BenchError(f"ngspice not found: {ngspice}") from None
    except subprocess.TimeoutExpired as exc:
        out = exc.stdout if isinstance(exc.stdout, str) else (exc.stdout or b"").decode(errors="replace")
        log_path.write_text(out)
        raise BenchError(f"ngspice ran past {minutes:g} minutes; log in {log_path}") from None
    log_path.write_text(proc.stdout)

    # Read the figures
    problems = []
    if proc.returncode != 0:
        problems.append(f"ngspice exited with {proc.returncode}")
    given = None
    if post and not problems and not error_lines(proc.stdout):
        progress(bench, f"post {post} on {corner.directory}")
        try:
            given = post_run(corner.directory)
        except PostError as exc:
            problems.append(f"post {post}: {exc}")
    elif post:
        problems.append(f"post {post} not run, because ngspice failed")
    try:
        figures = parse_output(proc.stdout, declared, given, post)
    except BenchError as exc:
        problems.append(str(exc))
    if problems:
        raise BenchError("; ".join(problems) + f"; log in {log_path}")
    progress(bench, f"{len(figures)} figures")
    return figures


def progress(bench: str, text: str) -> None:
    """Progress goes to stderr, because signoff reads stdout as figures."""
    print(f"bench {bench}: {text}", file=sys.stderr, flush=True)


def format_figures(figures: dict[str, float]) -> str:
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m withhold.bench", description=__doc__,
                                     epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", help="the template benches/BENCH.sp.j2")
    parser.add_argument("--benches", type=Path, default=BENCHES,
                        help="folder of the templates (default: the project's benches/)")
    parser.add_argument("--ngspice", default="ngspice", help="the ngspice to run")
    parser.add_argument("--minutes", type=float, default=30.0,
                        help="time-out of one ngspice run (default 30)")
    args = parser.parse_args(argv)
    try:
        figures = run(args.bench, dict(os.environ), args.benches, args.ngspice, args.minutes)
    except BenchError as exc:
        print(f"withhold.bench {args.bench}: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
