"""ngspice decks, runs and waveform measurements shared by the command benches."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CRYSTAL = ROOT / "bench" / "crystal.spice"
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class BenchError(Exception):
    pass


# corner of the run

def print_figures(figures, digits=6):
    """A bench's figures as signoff reads them, one 'name = value' line each."""
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")


def corner():
    """Header, netlist, supply and temperature of the current signoff run."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names {os.environ[name]}, which does not exist")
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": vdd,
        "temp": temp,
    }


# measurement

def record(time, value, caller):
    """time and value as float arrays, checked to be one finite waveform on an increasing time axis."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise BenchError(f"{caller}: time and value must be equal 1-D arrays")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise BenchError(f"{caller}: samples are not finite or time does not increase")
    return time, value


def fundamental(time, value, freq, cycles):
    """Complex amplitude of value at freq over the last whole cycles, x(t) = Re(X exp(j w t))."""
    time, value = record(time, value, "fundamental")
    start = time[-1] - cycles / freq
    if start < time[0] - 1e-3 / freq:
        raise BenchError(f"fundamental: the record is shorter than {cycles} cycles")
    inside = time > start
    window = np.concatenate(([start], time[inside])) if start > time[0] else time[inside]
    samples = np.concatenate(([np.interp(start, time, value)], value[inside])) if start > time[0] else value[inside]
    product = samples * np.exp(-2j * math.pi * freq * window)
    # trapezoid rule on the simulator's own points, exact for uniform points over whole cycles
    integral = np.sum((product[1:] + product[:-1]) * np.diff(window)) / 2
    return 2 * integral / (window[-1] - window[0])


def arm_impedance(time, voltage, current, freq, cycles):
    """Impedance seen by the motional arm: voltage xin-xout over arm current (xin to xout).

    Its real part is the amplifier's negative resistance Rn, positive when it gives energy."""
    current_phasor = fundamental(time, current, freq, cycles)
    if abs(current_phasor) == 0:
        raise BenchError("arm_impedance: no drive current")
    return fundamental(time, voltage, freq, cycles) / current_phasor


def crossings(time, value, level, rising=True):
    """Times where value passes level (upwards, or downwards with rising=False), linearly interpolated."""
    time, value = record(time, value, "crossings")
    centred = value - level if rising else level - value
    index = np.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    share = -centred[index] / (centred[index + 1] - centred[index])
    return time[index] + share * (time[index + 1] - time[index])


# ngspice files

def read_raw_ascii(text):
    """Vectors of an ngspice ASCII raw file as {name: array}; complex data is refused."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1]
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"raw file: header is incomplete ({error})") from None
    if "complex" in flags:
        raise BenchError("raw file: complex data")
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1) or points == 0:
        raise BenchError(f"raw file: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise BenchError("raw file: a value is not a number") from None
    return {name: table[:, column] for column, name in enumerate(names)}


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, each vector written with its own time column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 3:
        raise BenchError(f"{path}: expected {2 * columns} columns and 3 or more rows, found {data.shape[1]} by {data.shape[0]}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def read_numbers(text, names):
    """Values that a deck printed as 'name = number', each required (the last one counts)."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not values:
            raise BenchError(f"no value printed for {name}")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise BenchError(f"{name} printed as {values[-1]!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} printed as {values[-1]}")
    return found


def crystal_values(path=CRYSTAL, names=("lm", "cm", "rm")):
    """Element values of the bench crystal, Lm, Cm and Rm unless other names are given."""
    text = Path(path).read_text()
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
    found = []
    for name in names:
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+([\d.]+)(f|p|n|u|m|k)?\b", text)
        if not match:
            raise BenchError(f"{path}: no {name}")
        found.append(float(match[1]) * units[(match[2] or "").lower()])
    return tuple(found)


def kit_cells(names, folder, library=None):
    """Copy the .subckt blocks of the named standard cells out of the kit's SPICE into folder.

    The signoff netlist holds only the project's cells, so a deck that uses kit cells includes
    this file. It is written at run time, never kept in the project."""
    if library is None:
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
        library = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise BenchError(f"standard cells: {error}") from None
    blocks = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise BenchError(f"{library}: no subcircuit {name}")
        blocks.append(match[0])
    path = Path(folder) / "kit_cells.spice"
    path.write_text("* standard cells copied from the kit\n" + "\n\n".join(blocks) + "\n")
    return path


# decks

def deck_head(title, vdd, temp, options="klu trtol=1 reltol=1e-4", crystal=True):
    """Title, corner, supply, temperature and the cells of the run.

    KLU breaks .noise, so a noise deck passes its options without it."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f".param vdd={vdd}",
        f".temp {temp}",
        f".option temp={temp}",
    ]
    if options:
        lines.append(f".option {options}")
    lines.append(f'.include "{netlist}"')
    if crystal:
        lines.append(f'.include "{CRYSTAL}"')
    return "\n".join(lines + [""])


DESIGN_INCLUDE = re.compile(r"(?im)^\.include\s.*\bdesign/.*$\n?")
DECK_END = re.compile(r"(?im)^\.end\s*$")


def bench_deck(path):
    """Title and body of a bench deck, without its includes of design/ and its .end line.

    A command bench runs such a deck on the run's own header and cells. Any other include
    fails, because the run would not supply it."""
    try:
        title, body = Path(path).read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    body = DECK_END.sub("", DESIGN_INCLUDE.sub("", body))
    if re.search(r"(?im)^\.include\b", body):
        raise BenchError(f"{path}: includes a file other than the design's cells")
    return title.lstrip("* "), body


def running_integral(time, value):
    """Trapezoid integral of value from the first sample to each sample."""
    return np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))))


def node_conditions(state):
    """.ic lines for every circuit node at the last point of a state run."""
    lines = []
    for name, values in state.items():
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if "#" in node or "(" in node or "," in node or node.lower() in ("time", "0"):
            continue
        lines.append(f".ic v({node})={values[-1]:.12g}")
    if not lines:
        raise BenchError("state run: no node voltages")
    return "\n".join(lines)


# running

ERROR = re.compile(r"^\s*((error|fatal)\b|error:)|timestep too small|simulation\(s\) aborted|undefined parameter|"
                   r"unable to open|no such (vector|command)|cannot compute|singular matrix|is not available or has zero length",
                   re.I | re.M)

# One thread for every run, the model check off as in signoff's own decks (the kit's long pfet
# fails BSIM4's parameter check at ss and -40 C), and time written with enough digits to keep
# 100 ps steps apart after 20 us.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=12\n"


def ngspice(deck_text, name, folder, temp, outputs=()):
    """Run a deck in batch mode in folder and check it; returns the log text.

    A non-zero exit, an error line, a run at another temperature, an operating point found only
    by the transient fallback or a missing output file raises BenchError."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text + "\n.end\n")
    # runs can share a folder, so the init file is replaced whole, never rewritten in place
    init = folder / f".spiceinit.{name}"
    init.write_text(SPICEINIT)
    os.replace(init, folder / ".spiceinit")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}"
                         f"{', ' + found.group(0).strip() if found else ''}); see {log}")
    used = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-\d.e+]+)", text)}
    if not used or any(abs(value - temp) > 0.01 for value in used):
        raise BenchError(f"{deck.name} ran at {sorted(used)} C, not {temp} C; see {log}")
    if "Transient op finished" in text:
        raise BenchError(f"{deck.name}: the operating point converged only by the transient fallback; see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck.name} wrote no {output}; see {log}")
    return text
