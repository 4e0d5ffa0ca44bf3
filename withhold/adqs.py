"""A-DQS model and spectrum comparison."""

from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from withhold import wrdata

FS = 10e6                                 # sampling rate
T = 1 / FS
F0 = 1e6                                  # test tone
AMPLITUDE = 0.4                           # differential peak of the test tone, V
SAMPLES = 20                              # joint period of the tone and the 4-sample sequence
OVERSAMPLE = 256                          # points per hold in the held waveform

# Lines further than this under the strongest are cancelled by the model
CANCELLED_BELOW_DB = 100.0

# Comparison limits of the specification rows spectrum_match and image_cancel
MAX_DEV_DB = 1.0
IMAGE_DBC = -40.0

# Comparison limits of the ideal S/H pair in ngspice, far inside the rows' because only numerical error
# parts it from the model
IDEAL_MAX_DEV_DB = 0.1
IDEAL_IMAGE_DBC = -80.0

# Mode word (MODE1, MODE0) and the sign of eq. 7: upper for forward, lower for backward
MODES = {"baseband": (0, 0), "forward": (0, 1), "backward": (1, 0), "reserved": (1, 1)}
SIGNS = {"forward": +1, "backward": -1}

STIMULI = ("real", "quadrature")


class AdqsError(ValueError):
    """A bad mode, stimulus or record, or a transient that can't be read."""


# Sampling sequence

def check_mode(mode: str) -> str:
    if mode not in MODES:
        raise AdqsError(f"mode: {mode!r} is not one of {', '.join(MODES)}")
    return mode


def selector(mode: str, n: int) -> tuple[tuple[int, int], tuple[int, int]]:
    """Coefficients of (xI, xQ) in y_I(n) and in y_Q(n).

    Eq. 7 gives y_I = xI cos(n pi/2) -+ xQ sin(n pi/2) and y_Q = xQ cos(n pi/2) +- xI sin(n pi/2).
    Baseband samples each input plainly, and the reserved code behaves as baseband."""
    check_mode(mode)
    sign = SIGNS.get(mode)
    if sign is None:
        return (1, 0), (0, 1)
    cos = (1, 0, -1, 0)[n % 4]
    sin = (0, 1, 0, -1)[n % 4]
    return (cos, -sign * sin), (sign * sin, cos)


def sequence_table(mode: str) -> list[tuple[str, str]]:
    """The four samples of a frame as the selector takes them, e.g. ('-xQ', '+xI')."""
    def term(coefficients: tuple[int, int]) -> str:
        for coefficient, name in zip(coefficients, ("xI", "xQ")):
            if coefficient:
                return f"{'+' if coefficient > 0 else '-'}{name}"
        raise AdqsError("a sample takes no input")

    return [tuple(term(side) for side in selector(mode, n)) for n in range(4)]


def model(x_i: np.ndarray, x_q: np.ndarray, mode: str) -> tuple[np.ndarray, np.ndarray]:
    """y_I(n) and y_Q(n) of eq. 7 from the inputs sampled at nT, n from 0."""
    x_i, x_q = np.asarray(x_i, dtype=float), np.asarray(x_q, dtype=float)
    if x_i.shape != x_q.shape or x_i.ndim != 1:
        raise AdqsError("x_i and x_q must be records of one length")
    y_i, y_q = np.empty_like(x_i), np.empty_like(x_q)
    for n in range(len(x_i)):
        (a_i, b_i), (a_q, b_q) = selector(mode, n)
        y_i[n] = a_i * x_i[n] + b_i * x_q[n]
        y_q[n] = a_q * x_i[n] + b_q * x_q[n]
    return y_i, y_q


def stimulus(kind: str, samples: int = SAMPLES, amplitude: float = AMPLITUDE,
             frequency: float = F0) -> tuple[np.ndarray, np.ndarray]:
    """x_I and x_Q at nT: the real tone on both inputs, or cos on I and sin on Q."""
    phase = 2 * math.pi * frequency * T * np.arange(samples)
    if kind == "real":
        return amplitude * np.cos(phase), amplitude * np.cos(phase)
    if kind == "quadrature":
        return amplitude * np.cos(phase), amplitude * np.sin(phase)
    raise AdqsError(f"stimulus: {kind!r} is not one of {', '.join(STIMULI)}")


# Held spectrum

def held_waveform(y_i: np.ndarray, y_q: np.ndarray, oversample: int = OVERSAMPLE) -> np.ndarray:
    """y_I + j y_Q, each sample held for T on a common time base."""
    y_i, y_q = np.asarray(y_i, dtype=float), np.asarray(y_q, dtype=float)
    if y_i.shape != y_q.shape or y_i.ndim != 1 or len(y_i) < 4:
        raise AdqsError("y_i and y_q must be records of one length, at least one frame")
    if not (np.all(np.isfinite(y_i)) and np.all(np.isfinite(y_q))):
        raise AdqsError("a held value is not a finite number")
    return np.repeat(y_i + 1j * y_q, oversample)


def spectrum(y_i: np.ndarray, y_q: np.ndarray, oversample: int = OVERSAMPLE) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies and complex amplitudes of the held record, one bin per 1/(N T)."""
    held = held_waveform(y_i, y_q, oversample)
    amplitudes = np.fft.fftshift(np.fft.fft(held)) / len(held)
    frequencies = np.fft.fftshift(np.fft.fftfreq(len(held), d=T / oversample))
    return frequencies, amplitudes


def lines(mode: str, frequency: float = F0) -> list[float]:
    """Every place, inside +-fs, where the mode can put the tone: the kept lines and their images."""
    shift = 0.0 if check_mode(mode) not in SIGNS else FS / 4
    found = set()
    for tone in (frequency, -frequency):
        for sign in (1, -1):
            for k in range(-2, 3):
                place = tone + sign * shift + k * FS
                if -FS < place < FS:
                    found.add(round(place))
    return sorted(found)


def level_db(amplitude: complex) -> float:
    """Level of a line in dBV, -400 for an exact zero."""
    return 20 * math.log10(abs(amplitude)) if abs(amplitude) > 1e-20 else -400.0


def line_levels(y_i: np.ndarray, y_q: np.ndarray, places: list[float]) -> dict[float, float]:
    """Level of the held record's line at each place; each place must fall on a bin."""
    frequencies, amplitudes = spectrum(y_i, y_q)
    step = frequencies[1] - frequencies[0]
    levels = {}
    for place in places:
        index = int(round((place - frequencies[0]) / step))
        if not 0 <= index < len(frequencies) or abs(frequencies[index] - place) > step * 1e-6:
            raise AdqsError(f"{place / 1e6:g} MHz falls on no bin of a {len(y_i)}-sample record")
        levels[place] = level_db(amplitudes[index])
    return levels


@dataclass
class LineTable:
    mode: str
    stimulus: str
    levels: dict[float, float]
    kept: list[float]
    cancelled: list[float]


def classify(levels: dict[float, float]) -> tuple[list[float], list[float]]:
    strongest = max(levels.values())
    kept = [place for place, level in levels.items() if level > strongest - CANCELLED_BELOW_DB]
    cancelled = [place for place in levels if place not in kept]
    return kept, cancelled


def line_table(mode: str, kind: str, samples: int = SAMPLES, amplitude: float = AMPLITUDE) -> LineTable:
    """The model's lines for one mode and stimulus."""
    y_i, y_q = model(*stimulus(kind, samples, amplitude), mode)
    levels = line_levels(y_i, y_q, lines(mode))
    kept, cancelled = classify(levels)
    return LineTable(mode, kind, levels, kept, cancelled)


# Comparison with the model

@dataclass
class Comparison:
    """Line magnitudes only: a constant rotation of y_I + j y_Q, such as both outputs inverted or
    a record that starts at another n mod 4, moves no level and so passes."""
    max_dev_db: float
    image_dbc: float | None               # None where the model cancels no line
    deviations: dict[float, float] = field(default_factory=dict)
    images: dict[float, float] = field(default_factory=dict)

    def misses(self, max_dev_db: float = MAX_DEV_DB, image_dbc: float = IMAGE_DBC) -> list[str]:
        found = []
        if not self.max_dev_db <= max_dev_db:
            found.append(f"max_dev_db {self.max_dev_db:.3f} dB is over {max_dev_db} dB")
        if self.image_dbc is not None and not self.image_dbc <= image_dbc:
            found.append(f"image_dbc {self.image_dbc:.2f} dBc is over {image_dbc} dBc")
        return found


def compare(y_i: np.ndarray, y_q: np.ndarray, mode: str, kind: str, amplitude: float = AMPLITUDE) -> Comparison:
    """Measured held sequences against the model on the same stimulus and record length."""
    y_i, y_q = np.asarray(y_i, dtype=float), np.asarray(y_q, dtype=float)
    table = line_table(mode, kind, len(y_i), amplitude)
    measured = line_levels(y_i, y_q, lines(mode))

    # Worst deviation over the kept lines, strongest cancelled line against strongest kept line
    deviations = {place: measured[place] - table.levels[place] for place in table.kept}
    worst = max(abs(value) for value in deviations.values())
    strongest_kept = max(measured[place] for place in table.kept)
    # Baseband with the real tone cancels no line, so it has no image figure to give
    images = {place: measured[place] - strongest_kept for place in table.cancelled}
    image = max(images.values()) if images else None
    return Comparison(worst, image, deviations, images)


# Held-value reader

@dataclass(frozen=True)
class Timing:
    """Phase timing of the S/H clock; every offset is from the start of period 0."""
    start: float = 0.0
    period: float = T
    phi1_end: float = T / 2 - 1e-9
    phi2_end: float = T - 1e-9
    guard: float = 1e-9                   # read this long before a phase ends

    def read_i(self, n: int) -> float:
        """End of phi2 of period n."""
        return self.start + n * self.period + self.phi2_end - self.guard

    def read_q(self, n: int) -> float:
        """End of phi1 of period n + 1."""
        return self.start + (n + 1) * self.period + self.phi1_end - self.guard


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        return wrdata.read(path, scale="time")
    except wrdata.WrdataError as error:
        raise AdqsError(str(error)) from None


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice ASCII raw file (filetype=ascii)."""
    if not path.is_file():
        raise AdqsError(f"no transient {path}")
    data = path.read_bytes()
    if b"Binary:" in data:
        raise AdqsError(f"{path} is a binary raw file; write it with 'set filetype=ascii'")
    text = data.decode(errors="replace")
    if not text.strip():
        raise AdqsError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise AdqsError(f"{path} ends inside a line, so its last value may be cut")
    header = {}
    for key in ("No. Variables", "No. Points"):
        match = re.search(rf"^{re.escape(key)}:\s*(\d+)\s*$", text, re.MULTILINE)
        if not match:
            raise AdqsError(f"{path}: no '{key}' line")
        header[key] = int(match[1])
    count, points = header["No. Variables"], header["No. Points"]
    if points == 0:
        raise AdqsError(f"{path}: no points (No. Points: 0)")
    try:
        variables = text.split("Variables:\n", 1)[1].split("Values:\n", 1)
    except IndexError:
        raise AdqsError(f"{path}: no Variables and Values sections") from None

    # Read the names of the Variables lines
    names = []
    for line in variables[0].strip().splitlines():
        if len(line.split()) < 3:
            raise AdqsError(f"{path}: Variables line {line.strip()!r} needs index, name and type")
        names.append(line.split()[1].lower())
    if len(names) != count or names[0] != "time":
        raise AdqsError(f"{path}: {len(names)} variables listed for {count}, or time not first")
    words = variables[1].split()
    if len(words) != points * (count + 1):
        raise AdqsError(f"{path}: {len(words)} values for {points} points of {count} variables")
    try:
        table = np.array([[float(word) for word in words[start + 1:start + count + 1]]
                          for start in range(0, len(words), count + 1)])
    except ValueError:
        raise AdqsError(f"{path}: a value is not a number") from None
    for index, start in enumerate(range(0, len(words), count + 1)):
        if words[start] != str(index):
            raise AdqsError(f"{path}: point {index} is numbered {words[start]!r}")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_transient(path: Path) -> dict[str, np.ndarray]:
    path = Path(path)
    vectors = read_raw(path) if path.suffix == ".raw" else read_wrdata(path)
    time = vectors["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise AdqsError(f"{path}: time does not rise from point to point")
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise AdqsError(f"{path}: {name} holds a value that is not finite")
    return vectors


def read_held(path: Path, timing: Timing, samples: int,
              outputs: tuple[str, str, str, str] = ("v(outip)", "v(outin)", "v(outqp)", "v(outqn)"),
              ) -> tuple[np.ndarray, np.ndarray]:
    """y_I(n) at the end of phi2 of period n, y_Q(n) at the end of phi1 of period n + 1."""
    vectors = read_transient(path)
    missing = [name for name in outputs if name.lower() not in vectors]
    if missing:
        raise AdqsError(f"{path}: no vector {', '.join(missing)}")
    if samples < 1:
        raise AdqsError("samples: at least one sample must be read")
    time = vectors["time"]
    last = timing.read_q(samples - 1)
    if time[0] > timing.read_i(0) or time[-1] < last:
        raise AdqsError(f"{path}: the record runs {time[0]:.4g} to {time[-1]:.4g} s and must cover "
                        f"{timing.read_i(0):.4g} to {last:.4g} s")
    p, n, qp, qn = (vectors[name.lower()] for name in outputs)
    at_i = [timing.read_i(k) for k in range(samples)]
    at_q = [timing.read_q(k) for k in range(samples)]

    # Interpolate only between points inside the phase being read, which ends one guard later
    for instant in at_i + at_q:
        after = int(np.searchsorted(time, instant))
        before = after if time[min(after, len(time) - 1)] == instant else after - 1
        if time[before] < instant - timing.guard or time[min(after, len(time) - 1)] > instant + timing.guard:
            raise AdqsError(f"{path}: no point within {timing.guard:.3g} s of the read at {instant:.6g} s, "
                            "so the value would blend across a phase edge; limit the time step")
    y_i = np.interp(at_i, time, p) - np.interp(at_i, time, n)
    y_q = np.interp(at_q, time, qp) - np.interp(at_q, time, qn)
    return y_i, y_q


# Ideal S/H in ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def render_ideal(mode: str, kind: str, samples: int = SAMPLES, amplitude: float = AMPLITUDE,
                 timing: Timing = Timing(), out: str = "held.txt") -> str:
    import jinja2

    check_mode(mode)
    if kind not in STIMULI:
        raise AdqsError(f"stimulus: {kind!r} is not one of {', '.join(STIMULI)}")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BENCHES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.get_template("adqs_ideal.sp.j2")
    return template.render(mode=mode, sign=SIGNS.get(mode, 0), stimulus=kind, samples=samples,
                           amplitude=amplitude, frequency=F0, period=timing.period,
                           phi1_end=timing.phi1_end, phi2_end=timing.phi2_end, out=out)


def simulate_ideal(mode: str, kind: str, folder: Path, samples: int = SAMPLES,
                   timing: Timing = Timing(), raw: bool = False) -> tuple[np.ndarray, np.ndarray]:
    """Held values of the ideal S/H pair, written by wrdata (or as an ASCII raw file) and read back."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise AdqsError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"adqs_ideal_{mode}_{kind}.sp"
    held = folder / f"held_{mode}_{kind}.{'raw' if raw else 'txt'}"
    held.unlink(missing_ok=True)
    deck.write_text(render_ideal(mode, kind, samples, timing=timing, out=held.name))
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=600, env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin"})
    (folder / f"{deck.stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise AdqsError(f"ngspice failed on {deck} (exit {done.returncode}); see {deck.stem}.log")
    return read_held(held, timing, samples)


# Command line

def format_table(table: LineTable) -> str:
    rows = ["| line (MHz) | level (dBV) | model |", "|---|---|---|"]
    for place, level in sorted(table.levels.items()):
        state = "kept" if place in table.kept else "cancelled"
        shown = f"{level:.3f}" if level > -300 else "below -300"
        rows.append(f"| {place / 1e6:+g} | {shown} | {state} |")
    return "\n".join(rows)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m withhold.adqs", description="The eq. 7 A-DQS model.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("tables", help="print the model's line tables")
    ideal = commands.add_parser("ideal", help="run the ideal S/H pair in ngspice and compare it with the model")
    ideal.add_argument("--out", type=Path, default=Path("build/adqs"), help="run folder (default build/adqs)")
    args = parser.parse_args(argv)

    try:
        if args.command == "tables":
            for mode in ("forward", "backward", "baseband"):
                for kind in STIMULI:
                    print(f"{mode}, {kind} tone\n\n{format_table(line_table(mode, kind))}\n")
        elif args.command == "ideal":
            failed = False
            for mode in ("forward", "backward", "baseband"):
                for kind in STIMULI:
                    print(f"adqs: ideal S/H, {mode}, {kind} tone", file=sys.stderr, flush=True)
                    result = compare(*simulate_ideal(mode, kind, args.out / mode), mode, kind)
                    image = "none cancelled" if result.image_dbc is None else f"{result.image_dbc:.4g}"
                    print(f"{mode} {kind}: max_dev_db = {result.max_dev_db:.4g}, image_dbc = {image}")
                    failed |= bool(result.misses(IDEAL_MAX_DEV_DB, IDEAL_IMAGE_DBC))
            return 1 if failed else 0
    except AdqsError as error:
        print(f"withhold.adqs: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
