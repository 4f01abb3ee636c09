# ------------------------------------------------------------------------------
# model.py   Build and run the real-number mixer model
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np

SOURCE = Path(__file__).resolve().parent.parent / "model" / "rusqa_model.sv"
BINARY = "rusqa_model"

GLOBAL_KEYS = ("f_lo_hz", "f_rf_hz", "f_if_hz", "emf_ref_v", "p_ref_dbm", "gain_ref_v", "samples", "harmonics")
CHANNEL_KEYS = ("gm", "port_gain", "fce_hz", "delay_s", "zl", "zld", "s_lower", "s_upper", "gm_curve", "load_curve")
COMPLEX_KEYS = ("gm", "zl", "zld")
CURVE_KEYS = ("gm_curve", "load_curve")
CHANNELS = ("i", "q")
FIGURES = ("cg_i_db", "cg_q_db", "p1db_i_dbm", "p1db_q_dbm", "p1db_dbm")

VALUES_PER_LINE = 8
PAIRS_PER_LINE = 4
KEY_WIDTH = 12
BUILD_SECONDS = 600
RUN_SECONDS = 60
TAIL_LINES = 15

# Only the model's own code is optimised. The Verilator runtime at -O2 would
# add about ten CPU-seconds to a build that is then run for a fraction of one.
MAKE_FLAGS = "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0"


class ModelError(RuntimeError):
    pass


class Figures(dict):
    """Printed figures by name; notes holds the model's note lines."""

    def __init__(self, values, notes):
        super().__init__(values)
        self.notes = notes


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def number(value):
    value = float(value)
    if not np.isfinite(value):
        raise ModelError(f"parameter value {value} is not finite")
    return f"{value:.12g}"


def block(key, words, per_line):
    """Key and words, per_line words a line, continuation lines indented under the first value."""
    lines = []
    for start in range(0, max(len(words), 1), per_line):
        head = key if start == 0 else ""
        lines.append(f"{head:<{KEY_WIDTH}}  {' '.join(words[start:start + per_line])}".rstrip())
    return lines


def entry(key, value):
    if key in COMPLEX_KEYS:
        value = complex(*value) if isinstance(value, (tuple, list)) else complex(value)
        return block(key, [number(value.real), number(value.imag)], 2)
    if key in ("s_lower", "s_upper"):
        return block(key, [number(v) for v in np.ravel(value)], VALUES_PER_LINE)
    if key in CURVE_KEYS:
        x, y = (np.ravel(part) for part in value)
        if x.size != y.size:
            raise ModelError(f"{key} has {x.size} inputs and {y.size} outputs")
        pairs = [f"{number(a)} {number(b)}" for a, b in zip(x, y)]
        return [f"{key:<{KEY_WIDTH}}  {x.size}"] + block("", pairs, PAIRS_PER_LINE)
    if key in ("samples", "harmonics"):
        return block(key, [str(int(value))], 1)
    return block(key, [number(value)], 1)


def write_params(path, values):
    """Write a model parameter file.

    values holds the global keys and one dict a channel under "i" and "q".
    Complex values are complex numbers or (re, im) pairs, switching functions
    are sequences and curves are (inputs, outputs) pairs of sequences. Keys
    are written in the order given, so a file with a key left out can be made.
    """
    lines = ["# Rusqa mixer model parameters"]
    for key, value in values.items():
        if key not in CHANNELS:
            lines += entry(key, value)
    for name in CHANNELS:
        if name in values:
            lines += ["", f"{'channel':<{KEY_WIDTH}}  {name}"]
            for key, value in values[name].items():
                lines += entry(key, value)
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def tail(text):
    return "\n".join(text.strip().splitlines()[-TAIL_LINES:])


def build(folder):
    """Verilate and compile the model in folder; the path of the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--build-jobs", "1", "-Wall", "--Mdir", str(folder), "-o", BINARY,
               "-MAKEFLAGS", MAKE_FLAGS, str(SOURCE)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_SECONDS)
    except FileNotFoundError:
        raise ModelError("verilator is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"verilator did not finish in {BUILD_SECONDS} s") from None
    if result.returncode != 0:
        raise ModelError(f"verilator failed with exit {result.returncode}:\n{tail(result.stdout + result.stderr)}")
    binary = folder / BINARY
    if not binary.is_file():
        raise ModelError(f"verilator left no {binary}")
    return binary


def parse(stdout):
    figures = {}
    notes = []
    for line in stdout.splitlines():
        if line.startswith("note:"):
            notes.append(line)
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not name.isidentifier() or name in figures:
            raise ModelError(f"unparsed model line: {line!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"unparsed model line: {line!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"model printed no {', '.join(missing)}")
    return Figures(figures, notes)


def run(binary, params, folder, shift_deg=None, phase_table=None, compression_table=None):
    """Figures of one model run in folder. Table paths are taken relative to folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(Path(binary).resolve()), f"+params={Path(params).resolve()}", "+verilator+quiet"]
    if shift_deg is not None:
        command.append(f"+upper_shift_deg={float(shift_deg):.12g}")
    tables = []
    for option, table in (("phase_table", phase_table), ("compression_table", compression_table)):
        if table is not None:
            table = folder / table
            table.unlink(missing_ok=True)
            command.append(f"+{option}={table}")
            tables.append(table)

    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_SECONDS)
    except OSError as error:
        raise ModelError(f"cannot run the model {binary}: {error}") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"model did not finish in {RUN_SECONDS} s") from None

    output = result.stdout + result.stderr
    if result.returncode != 0:
        errors = [line[line.index("error:"):] for line in output.splitlines() if "error:" in line]
        message = "\n".join(errors) if errors else tail(output)
        raise ModelError(f"model failed with exit {result.returncode}: {message}")
    if result.stderr.strip():
        raise ModelError(f"model wrote to stderr: {tail(result.stderr)}")
    figures = parse(result.stdout)
    for table in tables:
        if not table.is_file():
            raise ModelError(f"model wrote no {table}")
    return figures


def read_table(path, columns=3):
    """Rows of a model table, checked for shape."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read the table ({error})") from None
    if data.shape[0] < 1 or data.shape[1] != columns:
        raise ModelError(f"{path}: expected {columns} columns, found shape {data.shape}")
    return data
