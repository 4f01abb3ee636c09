# ------------------------------------------------------------------------------
# datasheet.py   Rusqa datasheet from sign-off run tables
# ------------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import datetime
import itertools
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from rusqa.measure import IF_HZ

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
EXTRACTED_CORE = re.compile(r"(?m)^\* rusqa_core, extracted by ")
NOISE_FIGURES = ("nf_dsb_i_db", "nf_dsb_q_db", "cg_held_i_db", "cg_held_q_db")
ESTIMATES = {"nf_dsb": "estimate, both readings in section 4"}
AGREE_FIGURES = ("cg_error_db", "model_cg_i_db", "model_cg_q_db", "mixer_cg_i_db", "mixer_cg_q_db")
STRESS_ROWS = ("vce_max", "load_drop", "vcb_upper", "core_load_drop")
LEAVE_OUT = ("model", "compression", "rfsweep", "phase")
TYPICAL = "tt"
PLOT_INCHES = (4, 3)
PLOT_DPI = 100
WIDTH = 100
FIGURES = {
    "phase": "datasheet_phase.png",
    "rf": "datasheet_rf.png",
    "compression": "datasheet_compression.png",
    "corners": "datasheet_corners.png",
    "offset": "datasheet_offset.png",
}


class DatasheetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    about: str = ""
    unit: str = ""
    minimum: float = None
    maximum: float = None
    corners: tuple = ()
    at: tuple = ()
    samples: int = 0
    stretch: bool = False
    bench: str = ""

    @property
    def limit(self):
        """The limit in signoff's own words, as table.md prints it."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.minimum), ("most", self.maximum)) if bar is not None]
        return ", ".join(words) or "no limit"

    @property
    def label(self):
        return self.about or self.name


@dataclasses.dataclass
class Config:
    name: str
    corners: list
    rows: list

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"the specification of {self.name} has no row {name}")


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root="."):
    """Corners and rows of a configuration and the files that it includes."""
    settings = read_toml(path)
    corners, entries = [], []
    pending = [settings]
    while pending:
        part = pending.pop(0)
        corners += part.get("corner", [])
        entries += part.get("spec", [])
        included = part.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            pending.append(read_toml(Path(root, name)))
    rows = []
    for entry in entries:
        try:
            at = tuple(sorted((key.lower(), tuple(float(v) for v in (value if isinstance(value, list) else [value])))
                              for key, value in entry.get("at", {}).items()))
            rows.append(Row(name=entry["name"], about=entry.get("about", ""), unit=entry.get("unit", ""),
                            minimum=entry.get("min"), maximum=entry.get("max"), corners=tuple(entry.get("corners", ())),
                            at=at, samples=int(entry.get("samples", 0)), stretch=bool(entry.get("stretch", False)),
                            bench=entry.get("figure", "").rpartition(".")[0]))
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: a [[spec]] entry cannot be read ({error!r})") from None
    if not corners or not rows:
        raise DatasheetError(f"{path} and its includes hold no [[corner]] or no [[spec]] entry")
    return Config(settings.get("name", Path(path).stem), corners, rows)


def margin(row, value):
    """Distance inside the limit in the row's unit, negative when the limit is missed."""
    sides = [sign * (value - bar) for sign, bar in ((1, row.minimum), (-1, row.maximum)) if bar is not None]
    if not sides:
        raise DatasheetError(f"row {row.name} has no limit")
    return min(sides)


def worst(row, values):
    """The value with the least margin; the first of equals."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    return min(values, key=lambda value: margin(row, value))


# ------------------------------------------------------------------------------
# Run tables
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    corner: str
    conditions: tuple
    sample: int
    value: float
    unit: str
    netlist: str


@dataclasses.dataclass(frozen=True)
class TableLine:
    label: str
    limit: str
    worst: float
    unit: str
    status: str


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def parse_where(text, place="where"):
    """Corner, sorted (name, value) conditions and sample number of a point such as 'tt vdd=3.465 vlo=1.365'."""
    words = text.split()
    if not words or "=" in words[0]:
        raise DatasheetError(f"{place}: no corner in {text!r}")
    conditions, sample, index = {}, None, 1
    while index < len(words):
        word = words[index]
        if word == "sample":
            if sample is not None or index + 1 >= len(words) or not words[index + 1].isdigit():
                raise DatasheetError(f"{place}: garbled sample in {text!r}")
            sample = int(words[index + 1])
            index += 2
            continue
        name, equals, value = word.partition("=")
        if not equals or not name or name.lower() in conditions:
            raise DatasheetError(f"{place}: garbled condition {word!r} in {text!r}")
        conditions[name.lower()] = number(value, place)
        index += 1
    return words[0], tuple(sorted(conditions.items())), sample


def read_values(path):
    """Every line of a values.csv that signoff wrote."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for count, fields in enumerate(lines[1:], start=2):
        place = f"{path}:{count}"
        if len(fields) != len(VALUES_HEADER) or not fields[0]:
            raise DatasheetError(f"{place}: unparsed line {','.join(fields)!r}")
        corner, conditions, sample = parse_where(fields[1], place)
        values.append(Value(fields[0], corner, conditions, sample, number(fields[2], place), fields[3], fields[4]))
    return values


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0].strip() or cells[-1].strip():
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """Lines of a table.md that signoff wrote, by row label."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or split_cells(lines[1]) != ["---"] * len(TABLE_HEADER):
        raise DatasheetError(f"{path}: the first two lines are not signoff's table header")
    table = {}
    for count, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        place = f"{path}:{count}"
        if cells is None or len(cells) != len(TABLE_HEADER) or not STATUS.fullmatch(cells[7]):
            raise DatasheetError(f"{place}: unparsed line {line!r}")
        label, limit, found, unit, *_, status = cells
        if label in table:
            raise DatasheetError(f"{place}: row {label!r} appears twice")
        table[label] = TableLine(label, limit, number(found, place) if found else None, unit, status)
    return table


def read_report(path):
    """report.json of a whole signoff run: its name, verdict and checks."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}; name the folder of a whole signoff run") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not isinstance(report.get("verdict"), str) or not isinstance(report.get("name"), str):
        raise DatasheetError(f"{path}: no name, verdict or checks")
    for name, check in checks.items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str) or not isinstance(check.get("items"), list) \
                or not all(isinstance(item, dict) and {"name", "status"} <= set(item) for item in check["items"]):
            raise DatasheetError(f"{path}: the check {name} cannot be read")
    return report


def spec_items(report, path):
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: the run has no spec check")
    return {item["name"]: item for item in report["checks"]["spec"]["items"]}


def run_date(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")


def figures_in(folder, names):
    """name = number lines that a run printed into its logs."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = Path(folder, log)
        if path.is_file():
            for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", path.read_text(errors="replace")):
                if name in names:
                    found[name] = number(value, f"{path}, {name}")
    if missing := [name for name in names if name not in found]:
        raise DatasheetError(f"{folder}: the run printed no {', '.join(missing)}")
    return found


def read_columns(path, columns):
    """A model table: one header comment naming the columns, then rows of numbers."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("#") or lines[0][1:].split()[-len(columns):] != list(columns):
        raise DatasheetError(f"{path}: the first line is not a comment naming {' '.join(columns)}")
    rows = []
    for count, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(columns):
            raise DatasheetError(f"{path}:{count}: unparsed line {line!r}")
        rows.append(tuple(number(word, f"{path}:{count}") for word in words))
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two rows of numbers")
    return rows


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def bench_source(folder, bench):
    """Model, schematic or extracted core, from the netlists that the bench's runs simulated."""
    if bench == "model":
        return "model"
    lists = sorted(Path(folder, "spec", bench).glob("*/cells.spice"))
    if bench == "agree":
        return "model against " + (bench_source(folder, "mixer") if not lists else netlist_kind(lists, folder, bench))
    if not lists:
        raise DatasheetError(f"{folder}/spec/{bench} holds no run with a cells.spice, so the source of its figures is unknown")
    return netlist_kind(lists, folder, bench)


def netlist_kind(lists, folder, bench):
    kinds = {"extracted core" if EXTRACTED_CORE.search(path.read_text(errors="replace")) else "schematic" for path in lists}
    if len(kinds) > 1:
        raise DatasheetError(f"{folder}/spec/{bench} mixes runs of the extracted core and of the schematic")
    return kinds.pop()


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Entry:
    corner: str
    conditions: tuple
    value: float = None
    margin: float = None
    count: int = 0
    state: str = "not measured"


@dataclasses.dataclass
class Result:
    row: Row
    run: "Run"
    entries: list
    source: str = ""
    pending: str = ""
    reason: str = ""

    @property
    def measured(self):
        return any(entry.value is not None for entry in self.entries)

    def status(self, entry):
        words = entry.state
        if entry.state != "met" and self.pending:
            words += ", pending"
        if entry.value is not None and self.row.name in ESTIMATES:
            words += ", " + ESTIMATES[self.row.name]
        return "stretch, " + words if self.row.stretch else words


def conditions_of(row, combination):
    return tuple(sorted(zip([name for name, _ in row.at], combination)))


def judge(row, config, values):
    """One entry for each corner and condition where the row is judged, with the worst value of its samples."""
    corners = list(row.corners) or config.corner_names
    wanted = [(corner, conditions_of(row, combination))
              for corner in corners for combination in itertools.product(*[choices for _, choices in row.at])]
    if not values:
        return [Entry(corner, conditions) for corner, conditions in wanted]
    groups = {}
    for value in values:
        groups.setdefault((value.corner, value.conditions), []).append(value)
    if set(groups) != set(wanted):
        missing = [where_text(*key) for key in wanted if key not in groups]
        extra = [where_text(*key) for key in groups if key not in wanted]
        raise DatasheetError(f"row {row.name}: the run has no value at {', '.join(missing) or 'none'} and values "
                             f"the specification does not ask for at {', '.join(extra) or 'none'}")
    entries = []
    for corner, conditions in wanted:
        group = groups[(corner, conditions)]
        if row.samples and len({value.sample for value in group}) != row.samples:
            raise DatasheetError(f"row {row.name}: {len(group)} samples at {corner}, the specification asks for {row.samples}")
        if not row.samples and len(group) != 1:
            raise DatasheetError(f"row {row.name}: {len(group)} values at {where_text(corner, conditions)}")
        value = worst(row, [one.value for one in group])
        entry_margin = margin(row, value)
        entries.append(Entry(corner, conditions, value, entry_margin, len(group), "met" if entry_margin >= 0 else "unmet"))
    return entries


def where_text(corner, conditions):
    return " ".join([corner, *(f"{name}={value:g}" for name, value in conditions)])


@dataclasses.dataclass
class Run:
    label: str
    folder: Path
    config: Config
    report: dict
    date: str
    results: dict = dataclasses.field(default_factory=dict)

    @property
    def command(self):
        return f"signoff run signoff/{self.config.name}.toml"

    def value(self, row_name, corner):
        for entry in self.results[row_name].entries:
            if entry.corner == corner and entry.value is not None:
                return entry.value
        raise DatasheetError(f"run {self.label} has no value of row {row_name} at {corner}")


def read_run(folder, root="."):
    """A whole signoff run, its rows judged against its own configuration."""
    folder = Path(folder)
    label = folder.name
    path = Path(root, "signoff", f"{label}.toml")
    if not path.is_file():
        raise DatasheetError(f"{folder} is not the folder of a whole signoff run: there is no {path.relative_to(root)}")
    config = load_config(path, root)
    report = read_report(folder / "report.json")
    if report["name"] != config.name:
        raise DatasheetError(f"{folder}/report.json is a run of {report['name']}, not {config.name}")
    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")
    items = spec_items(report, folder / "report.json")
    notes = report["checks"]["spec"].get("notes", [])
    known = {row.name for row in config.rows}
    if unknown := sorted({value.row for value in values} - known):
        raise DatasheetError(f"{folder}/spec/values.csv holds rows that {config.name} does not specify: {', '.join(unknown)}")
    run = Run(label, folder, config, report, run_date(folder / "spec" / "values.csv"))
    for row in config.rows:
        mine = [value for value in values if value.row == row.name]
        entries = judge(row, config, mine)
        result = Result(row, run, entries)
        check_table(row, table, mine, folder)
        if result.measured:
            result.source = bench_source(folder, row.bench)
        item = items.get(row.name)
        if row.stretch:
            result.reason = next((note.split(": ", 1)[1] for note in notes if note.startswith(f"stretch row {row.name}, ") and ": " in note), "")
        elif item is None:
            raise DatasheetError(f"{folder}/report.json has no spec item for row {row.name}")
        else:
            result.pending = item.get("pending", "")
            if not result.measured:
                result.reason = item.get("text", "")
            elif (item["status"] == "pass") != all(entry.state == "met" for entry in entries):
                raise DatasheetError(f"row {row.name}: report.json says {item['status']}, the values say otherwise")
        run.results[row.name] = result
    return run


def check_table(row, table, values, folder):
    """table.md must agree with values.csv and with the specification's limit."""
    line = table.get(row.label)
    place = f"{folder}/spec/table.md"
    if line is None:
        raise DatasheetError(f"{place} has no row {row.label!r} ({row.name}); name the folder of a whole signoff run")
    if line.limit != row.limit:
        raise DatasheetError(f"{place}: row {row.name} was judged at {line.limit!r}, the specification says {row.limit!r}")
    if not values:
        if line.worst is not None or not line.status.startswith("not measured"):
            raise DatasheetError(f"{place}: row {row.name} has a value there but none in values.csv")
        return
    found = worst(row, [value.value for value in values])
    if line.worst is None or not math.isclose(line.worst, float(f"{found:.5g}"), rel_tol=1e-9, abs_tol=1e-12):
        raise DatasheetError(f"{place}: row {row.name} gives {line.worst}, values.csv gives {found:.5g}")


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Sweep:
    folder: Path
    parameter: str
    points: list
    source: str
    date: str


def read_sweep(folder, parameter):
    """(parameter value, I gain, Q gain) of the cg_i and cg_q rows of a signoff sim with --at."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder} does not exist; its make target has not been run")
    path = folder / "spec" / "values.csv"
    gains = {"cg_i": {}, "cg_q": {}}
    for value in read_values(path):
        if value.row not in gains:
            continue
        conditions = dict(value.conditions)
        if set(conditions) != {parameter} or value.corner != TYPICAL or value.sample is not None:
            raise DatasheetError(f"{path}: row {value.row} at {where_text(value.corner, value.conditions)}, not at tt with {parameter} alone")
        if conditions[parameter] in gains[value.row]:
            raise DatasheetError(f"{path}: row {value.row} twice at {parameter}={conditions[parameter]:g}")
        gains[value.row][conditions[parameter]] = value.value
    if not gains["cg_i"] or set(gains["cg_i"]) != set(gains["cg_q"]):
        raise DatasheetError(f"{path}: the I and Q gain rows do not hold the same {parameter} points")
    points = [(x, gains["cg_i"][x], gains["cg_q"][x]) for x in sorted(gains["cg_i"])]
    return Sweep(folder, parameter, points, bench_source(folder, "mixer"), run_date(path))


def read_phase_csv(path):
    """Transistor gain against LO phase from make phase: the source, the run line and the coarse points."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#") and line.strip()]
    sources = [word for word in ("extracted core", "schematic") if comments and word in comments[0]]
    runs = [comment[4:].strip() for comment in comments if comment.startswith("run:")]
    if len(sources) != 1 or len(runs) != 1:
        raise DatasheetError(f"{path}: the comment lines do not name one source and one run")
    if not body or body[0] != "sweep,lo_phase_deg,cg_i_db,cg_q_db":
        raise DatasheetError(f"{path}: no header line sweep,lo_phase_deg,cg_i_db,cg_q_db")
    points = []
    for count, line in enumerate(body[1:], start=2):
        fields = line.split(",")
        if len(fields) != 4 or fields[0] not in ("coarse", "fine"):
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        if fields[0] == "coarse":
            points.append(tuple(number(field, f"{path}: {line!r}") for field in fields[1:]))
    if len(points) < 3:
        raise DatasheetError(f"{path}: fewer than three coarse points")
    return sources[0], runs[0], sorted(points)


def model_phase(path):
    """Model gain against the external LO phase; shift 0 is the operating point, an LO phase of 90 degrees."""
    rows = read_columns(path, ("shift_deg", "cg_i_db", "cg_q_db"))
    if not any(shift == 0 for shift, _, _ in rows):
        raise DatasheetError(f"{path}: no row at shift 0, the operating point")
    return sorted(((90 + shift) % 360, gain_i, gain_q) for shift, gain_i, gain_q in rows)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_plot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=PLOT_INCHES, dpi=PLOT_DPI)


def save_plot(figure, axis, path, title, command):
    axis.set_title(title, fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "python3 -m rusqa.datasheet", "Description": f"Generated by {command}"})
    import matplotlib.pyplot as plt

    plt.close(figure)


def plot_phase(path, command, transistors, source, model):
    figure, axis = new_plot()
    phases = [point[0] for point in transistors]
    axis.plot(phases, [point[1] for point in transistors], "o-", color="C0", markersize=3, label=f"I, {source}")
    axis.plot(phases, [point[2] for point in transistors], "s--", color="C1", markersize=3, label=f"Q, {source}")
    if model:
        model = [*model, *[(360.0, gain_i, gain_q) for phase, gain_i, gain_q in model if phase == 0]]
        axis.plot([point[0] for point in model], [point[1] for point in model], "-", color="C2", linewidth=1, label="I, model")
        axis.plot([point[0] for point in model], [point[2] for point in model], ":", color="C3", linewidth=1, label="Q, model")
    axis.set_xticks(range(0, 361, 90))
    axis.set_xlabel("lower-to-upper LO phase (degrees)", fontsize=8)
    axis.set_ylabel("conversion gain (dB)", fontsize=8)
    save_plot(figure, axis, path, "Gain against LO phase, tt", command)


def plot_rf(path, command, sweep):
    figure, axis = new_plot()
    frequencies = [(2 * flo + IF_HZ) / 1e9 for flo, _, _ in sweep.points]
    axis.plot(frequencies, [point[1] for point in sweep.points], "o-", color="C0", markersize=3, label=f"I, {sweep.source}")
    axis.plot(frequencies, [point[2] for point in sweep.points], "s--", color="C1", markersize=3, label=f"Q, {sweep.source}")
    axis.axhline(0, color="k", linewidth=0.8)
    axis.set_xlabel("RF frequency (GHz)", fontsize=8)
    axis.set_ylabel("conversion gain (dB)", fontsize=8)
    save_plot(figure, axis, path, f"Gain against RF, tt, {sweep.source}", command)


def plot_compression(path, command, model, points, source):
    figure, axis = new_plot()
    if model:
        axis.plot([row[0] for row in model], [row[1] for row in model], "-", color="C2", linewidth=1, label="I, model")
        axis.plot([row[0] for row in model], [row[2] for row in model], ":", color="C3", linewidth=1, label="Q, model")
    axis.plot([point[0] for point in points], [point[1] for point in points], "o", color="C0", markersize=4, label=f"I, {source}")
    axis.plot([point[0] for point in points], [point[2] for point in points], "s", color="C1", markersize=4, fillstyle="none",
              label=f"Q, {source}")
    axis.set_xlabel("RF input power (dBm)", fontsize=8)
    axis.set_ylabel("conversion gain (dB)", fontsize=8)
    save_plot(figure, axis, path, "Compression, tt", command)


def plot_corners(path, command, corners, gain_i, gain_q, typical_limit, corner_limit, source):
    figure, axis = new_plot()
    places = range(len(corners))
    axis.plot(places, gain_i, "o", color="C0", markersize=4, label=f"I, {source}")
    axis.plot(places, gain_q, "s", color="C1", markersize=4, fillstyle="none", label=f"Q, {source}")
    axis.axhline(corner_limit, color="k", linewidth=0.8)
    axis.plot([-0.3, 0.3], [typical_limit] * 2, "k--", linewidth=0.8)
    axis.set_xticks(list(places), corners)
    axis.set_ylabel("conversion gain (dB)", fontsize=8)
    save_plot(figure, axis, path, "Gain over corners", command)


def plot_offset(path, command, samples, limit, source):
    figure, axis = new_plot()
    axis.plot(range(1, len(samples) + 1), samples, "o", color="C0", markersize=3, label=f"worse channel, {source}")
    axis.axhline(limit, color="k", linewidth=0.8)
    axis.set_xlabel("mismatch sample, sorted", fontsize=8)
    axis.set_ylabel("IF offset (mV)", fontsize=8)
    axis.set_ylim(bottom=0)
    save_plot(figure, axis, path, "IF offset, tt", command)


# ------------------------------------------------------------------------------
# Document text
# ------------------------------------------------------------------------------

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append((("   * - " if index == 0 else "     - ") + escape(str(cell))).rstrip())
    return "\n".join(lines)


def escape(text):
    """Text from a run, quoted so that reStructuredText reads no markup in it."""
    text = re.sub(r"([\\|*`])", r"\\\1", " ".join(text.split()))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def figure(path, out, caption):
    caption = textwrap.indent(paragraph(escape(caption)), "   ")
    return f".. figure:: {os.path.relpath(path, Path(out).parent)}\n\n{caption}"


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), WIDTH, break_on_hyphens=False, break_long_words=False)


def join_blocks(blocks):
    """Blocks of a section, with plain sentences wrapped."""
    return "\n\n".join(paragraph(block) if "\n" not in block and not block.startswith(("..", "::")) else block
                       for block in blocks)


def words_list(words):
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def show(value):
    return f"{value:.4g}"


def show_margin(value):
    return f"{value:+.3g}"


def conditions_words(conditions):
    words = []
    for name, value in conditions:
        if name in ("vdd", "vlo"):
            words.append(f"{name} {value:g} V")
        elif name == "temp":
            words.append(f"{value:g} C")
        else:
            words.append(f"{name}={value:g}")
    return ", ".join(words)


def corner_cell(entry, row):
    text = entry.corner
    if entry.conditions:
        text += f" ({conditions_words(entry.conditions)})"
    if row.samples:
        text += f", worst of {entry.count} samples"
    return text


DESCRIPTION = """
Rusqa is a subharmonic I/Q down-conversion mixer for a 150 to 162 GHz radar
and imaging receiver in IHP SG13G2. It is pumped by an LO at half the RF
frequency and delivers I and Q at a 200 MHz IF. Each channel is a
stacked-quad Gilbert mixer on npn13G2 HBTs, in which a degenerated
transconductor feeds a lower switching quad on the 0-degree LO and an upper
quad on the 90-degree LO. The IF is the product of the RF with the second
harmonic of the LO. The quadrature split is made on the RF side, so both
channels share one pair of LO phases.

The LO drive is phase-aligned. The upper quad's own delay at 78 GHz is
cancelled inside the IP by a lumped alignment section in the upper LO path,
so that the conversion gain nulls at an external LO phase of 0 and 180
degrees and peaks at 90 and 270 (section 6.1).
"""

DIAGRAM = """\
 rf  -> [RF 90 deg coupler] -+-> rfi -> [match] -> gm_I -> quad_lo_I -> quad_up_I -> load_I -> ifbuf_I -> ifi
                             +-> rfq -> [match] -> gm_Q -> quad_lo_Q -> quad_up_Q -> load_Q -> ifbuf_Q -> ifq
 lo  -> [LO 90 deg coupler] -+-> lo0  ---------------> lobuf (lower) -> both lower quads
                             +-> lo90 -> [LO align] -> lobuf (upper) -> both upper quads
 rusqa_ref -> transconductor mirrors, LO-buffer bias (lotrim), follower sinks, vbl, vbu"""

CELLS = [
    ("rusqa_ref", "delta-Vbe reference with start-up, PMOS mirrors, vbl and vbu Vbe multipliers, lotrim switches", "vdd", "schematic"),
    ("rusqa_core", "two degenerated transconductors, four quads of four-instance switches, 214 ohm loads, IF filter capacitors",
     "vdd", "drawn, extracted (C only)"),
    ("rusqa_lobuf", "LC-loaded pair with resistor tail, input attenuator, step-up, centre-tapped quad bias feed, 2f trap", "vlo", "schematic"),
    ("rusqa_ifbuf", "two twelve-instance emitter followers with HV NMOS sinks", "vdd", "schematic"),
]

PORTS = [
    ("vdd, gnd", "supply", "3.3 V core rail"),
    ("vlo", "supply", "1.3 V LO-buffer rail"),
    ("rfi_p, rfi_n", "input", "I-channel RF, 100 ohm differential, through a DC block"),
    ("rfq_p, rfq_n", "input", "Q-channel RF, 100 ohm differential, through a DC block"),
    ("lo0_p, lo0_n", "input", "0-degree LO, 100 ohm differential, through a DC block"),
    ("lo90_p, lo90_n", "input", "90-degree LO, 100 ohm differential, through a DC block"),
    ("ifi_p, ifi_n, ifq_p, ifq_n", "output", "IF, into 2 kohm and 0.2 pF differential"),
    ("lotrim0, lotrim1", "static input", "LO-buffer bias code, tied to gnd or vdd"),
]

TRIM_CODES = [
    ("gnd", "gnd", "0.8 of nominal", ""),
    ("gnd", "vdd", "0.9 of nominal", ""),
    ("vdd", "gnd", "nominal, 0.5 mA into each buffer's replica at tt", "default"),
    ("vdd", "vdd", "1.1 of nominal", "highest current"),
]

PORT_NOTES = """
The LO ports, like the RF ports, must be driven through a DC block, because
the LO buffer's input attenuator returns to its bias node. The core also
brings out the upper quads' common-emitter nodes (cei_p, cei_n, ceq_p and
ceq_n), left unconnected in top/rusqa.sp, and the lower quads' cg nodes
(cgi_p, cgi_n, cgq_p and cgq_n), each pair tuned at the RF by lumped
inductors and a series capacitor outside the drawn core.
"""

TRIM_NOTES = """
The LO trim pins select the LO-buffer bias as given below. The sixteen main
units of each buffer's bias copy the reference's PTAT core, so the nominal
current rises with temperature, where the buffer's gain at 78 GHz falls.
Every row of section 4 is run at the default code.
"""

SIGNAL_CONDITIONS = """
Every row is judged with RF at 156.2 GHz and -40 dBm available from 100 ohm
differential at each transconductor input, and with the LO at 78 GHz and
0 dBm per phase from 100 ohm differential. The IF is loaded with 2 kohm and
0.2 pF differential. Conversion gain is the peak differential IF voltage
over 4.47 mV, the RF voltage ahead of the match.
"""

SOURCES = """
The source column tells where each figure comes from. Extracted core means
the drawn core extracted by signoff (capacitance only), with the reference,
LO buffers and IF followers as schematics. Schematic means that no
extracted netlist was simulated, and model means the real-number model.
The margin is the distance inside the limit in the row's unit, negative
where the limit is missed.
"""


# ------------------------------------------------------------------------------
# Document sections
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Inputs:
    run: Run
    core: Run
    phase: tuple
    model_phase: list
    model_compression: list
    model_folder: Path
    rfsweep: Sweep
    compression: Sweep
    left_out: tuple
    command: str
    out: Path
    plots: Path
    layout: Path
    phase_path: str = ""


def section_description():
    cells = list_table(["Cell", "Contents", "Rail", "Netlist in the runs"], CELLS, [14, 56, 8, 22])
    return join_blocks([
        heading("1. Description", "="), paragraph(DESCRIPTION.split("\n\n")[0]), paragraph(DESCRIPTION.split("\n\n")[1]),
        "The block diagram is shown below. Blocks in brackets are lumped models outside the IP's transistors.",
        "::\n\n" + "\n".join("  " + line for line in DIAGRAM.splitlines()),
        "The IP contains four leaf cells, listed in the table below.", cells])


def section_ports():
    ports = list_table(["Port", "Direction", "Description"], PORTS, [30, 15, 55])
    trims = list_table(["lotrim1", "lotrim0", "LO-buffer bias", "Note"], TRIM_CODES, [12, 12, 56, 20])
    return join_blocks([
        heading("2. Ports and pins", "="),
        "The ports of top/rusqa.sp are listed below. top/rusqa_rx.sp adds the two couplers in front and has the "
        "ports rf and lo in place of rfi, rfq, lo0 and lo90.",
        ports, paragraph(PORT_NOTES), paragraph(TRIM_NOTES), trims])


def rail_range(config, name):
    if name == "vdd":
        values = [corner["vdd"] for corner in config.corners]
    else:
        values = [corner.get("params", {})[name] for corner in config.corners]
    return min(values), max(values)


def section_conditions(inputs):
    config = inputs.run.config
    vdd, vlo = rail_range(config, "vdd"), rail_range(config, "vlo")
    temps = [corner["temp"] for corner in config.corners]
    typical = next(corner for corner in config.corners if corner["name"] == TYPICAL)
    low_lo, high_lo = (150e9 - IF_HZ) / 2e9, (162e9 - IF_HZ) / 2e9
    limits = [
        ("core rail vdd", show(vdd[0]), show(typical["vdd"]), show(vdd[1]), "V"),
        ("LO-buffer rail vlo", show(vlo[0]), show(typical["params"]["vlo"]), show(vlo[1]), "V"),
        ("temperature", show(min(temps)), show(typical["temp"]), show(max(temps)), "C"),
        ("RF frequency", "150", "156.2", "162", "GHz"),
        ("LO frequency, RF = 2 LO + IF", f"{low_lo:g}", "78", f"{high_lo:g}", "GHz"),
        ("IF", "", f"{IF_HZ / 1e6:g}", "", "MHz"),
    ]
    corners = []
    for corner in config.corners:
        corners.append((corner["name"], corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
                        corner.get("hbt", "typ"), show(corner["vdd"]), show(corner.get("params", {}).get("vlo", float("nan"))),
                        show(corner["temp"])))
    core_names = ", ".join(inputs.core.config.corner_names) if inputs.core else ""
    text = [
        heading("3. Operating conditions", "="),
        "Both rails are held within 5 % of nominal over -40 to 125 C. The operating range is given below.",
        list_table(["Parameter", "Min", "Typ", "Max", "Unit"], limits, [40, 15, 15, 15, 15]),
        paragraph(SIGNAL_CONDITIONS),
        "The corners of the sign-off runs are listed below. Each sets the MOS process, the resistor, capacitor and "
        "HBT model corners, both rails and the temperature. The slow process runs at the bottom of both rails and "
        "the fast one at the top, so slow and cold is the headroom corner.",
        list_table(["Corner", "MOS", "Resistors", "Capacitors", "HBT", "vdd (V)", "vlo (V)", "Temperature (C)"], corners),
    ]
    if core_names:
        text.append(f"The drawn core's own row is judged at {core_names}, with the same process, vdd and temperature settings.")
    return join_blocks(text)


def runs_table(inputs):
    rows = []
    for run in (inputs.run, inputs.core):
        if run:
            rows.append((run.label, run.folder, run.command, run.report["verdict"], run.date))
    return list_table(["Run", "Folder", "Command", "Verdict", "Date"], rows, [12, 24, 36, 12, 16])


def rows_table(results):
    rows = []
    for result in results:
        row = result.row
        where = [", ".join(row.corners or result.run.config.corner_names)]
        if row.at:
            where.append(conditions_words([(name, choices[0]) for name, choices in row.at if len(choices) == 1]))
        if row.samples:
            where.append(f"{row.samples} samples")
        rows.append((row.name, row.about, row.unit, row.limit, "; ".join(where)))
    return list_table(["Row", "Parameter", "Unit", "Limit", "Judged at"], rows, [16, 44, 8, 14, 18])


def values_rows(results):
    rows = []
    for result in results:
        for index, entry in enumerate(result.entries):
            measured = entry.value is not None
            rows.append((result.row.name if index == 0 else "", corner_cell(entry, result.row), result.row.limit,
                         show(entry.value) if measured else "", show_margin(entry.margin) if measured else "",
                         result.status(entry), result.source if measured else "", result.run.label))
    return rows


def open_rows(results):
    rows = []
    for result in results:
        unmet = any(entry.state == "unmet" for entry in result.entries)
        state = "unmet" if unmet else "not measured"
        if result.pending:
            rows.append((result.row.name, f"{state}, pending", result.pending))
        elif result.row.stretch and (unmet or not result.measured):
            rows.append((result.row.name, f"stretch, {state}", result.reason or "a stretch row gates nothing"))
        elif unmet or not result.measured:
            rows.append((result.row.name, state, (result.reason + ". " if result.reason else "")
                         + "The row is not on the pending list, so the sign-off fails."))
    return rows


def agreement(inputs):
    result = inputs.run.results.get("model_agreement")
    if result is None or not result.measured:
        return ["The model's agreement with the transistors was not measured in this run, so its figures are not given."]
    rows = []
    for entry in result.entries:
        figures = figures_in(inputs.run.folder / "spec" / "agree" / entry.corner, AGREE_FIGURES)
        rows.append((entry.corner, *(show(figures[name]) for name in AGREE_FIGURES[1:]), show(figures["cg_error_db"])))
    return ["The model's conversion gain is compared with the transistors' at each corner in the table below "
            f"({result.source}, run {result.run.label}).",
            list_table(["Corner", "Model I (dB)", "Model Q (dB)", "Transistors I (dB)", "Transistors Q (dB)", "Error (dB)"], rows)]


NOISE_CAVEAT = """
The DSB noise figure (nf_dsb) is an estimate, because ngspice has no
periodic noise analysis. The quad bases are held at fixed LO phases, and a
noise run at 200 MHz at each phase gives the added IF noise and the gain
from the RF source. That held-LO gain takes the match, transconductor and
quads at 200 MHz, where neither the ce pole nor the switching time at
78 GHz costs gain, so it stands well above the mixer bench's gain and the
estimate is optimistic. The same added noise read through the mixer
bench's gain is pessimistic. Neither reading counts the LO buffers' noise,
so neither is a bound, and the row is judged on the estimate.
"""


def through_mixer_db(nf_db, held_db, mixer_db):
    """Noise figure of the estimate's added noise referred through the mixer bench's gain instead of the held-LO gain."""
    added = 10 ** (nf_db / 10) - 1
    if not added >= 0:
        raise DatasheetError(f"a noise figure of {nf_db} dB is below 0 dB")
    return 10 * math.log10(1 + added * 10 ** ((held_db - mixer_db) / 10))


def noise_readings(inputs):
    result = inputs.run.results.get("nf_dsb")
    if result is None or not result.measured:
        return []
    rows = []
    for entry in result.entries:
        if entry.value is None:
            continue
        figures = figures_in(inputs.run.folder / "spec" / result.row.bench / entry.corner, NOISE_FIGURES)
        mixer = [inputs.run.value(name, entry.corner) for name in ("cg_i", "cg_q")]
        through = [through_mixer_db(figures[f"nf_dsb_{channel}_db"], figures[f"cg_held_{channel}_db"], gain)
                   for channel, gain in zip("iq", mixer)]
        rows.append((entry.corner, show(entry.value),
                     f"{show(figures['cg_held_i_db'])} / {show(figures['cg_held_q_db'])}",
                     f"{show(mixer[0])} / {show(mixer[1])}", f"{show(through[0])} / {show(through[1])}",
                     show(max(through))))
    return [paragraph(NOISE_CAVEAT),
            f"Both readings of the noise figure are given below at every corner ({result.source}, run "
            f"{result.run.label}). Gains are I / Q.",
            list_table(["Corner", "nf_dsb, estimate (dB)", "Held-LO gain (dB)", "Mixer gain (dB)",
                        "Through the mixer's gain (dB)", "Through the mixer's gain, worse channel (dB)"], rows)]


def section_electrical(inputs):
    results = [*inputs.run.results.values(), *(inputs.core.results.values() if inputs.core else [])]
    text = [
        heading("4. Electrical characteristics", "="),
        "The figures of sections 4 and 5 come from the sign-off runs listed below. The verdict is that of signoff's "
        "last line. OPEN means that everything that failed stands on the pending list, and only PASS is signed off.",
        runs_table(inputs),
    ]
    if not inputs.core:
        text.append("No core run was named on the command line, so the drawn core's own row (core_load_drop) is not "
                    "given in this edition.")
    text += [
        "The rows of the specification are listed below with the corners where each is judged.",
        rows_table(results),
        paragraph(SOURCES),
        "The table below gives every row at every corner where it is judged. A value with samples is the worst "
        "of them. Pending marks a row that is unmet or not measured and stands on the pending list. A stretch row "
        "gates nothing.",
        list_table(["Row", "Corner", "Limit", "Value", "Margin", "Status", "Source", "Run"], values_rows(results),
                   [14, 20, 11, 8, 8, 14, 15, 10]),
    ]
    if missed := open_rows(results):
        text += ["The rows that are not met everywhere, or not measured, are given below with the reason "
                 "recorded for each.", list_table(["Row", "State", "Reason"], missed, [16, 18, 66])]
    return join_blocks(text + noise_readings(inputs) + agreement(inputs))


def section_stress(inputs):
    run = inputs.run
    vce, drop, vcb = (run.results[name] for name in STRESS_ROWS[:3])
    rows = [(entry.corner, conditions_words(entry.conditions), show(entry.value), show_margin(entry.margin), vce.status(entry))
            for entry in vce.entries if entry.value is not None]
    text = [heading("5. Stress and headroom", "="),
            f"The highest collector-emitter voltage of any HBT, DC plus LO swing, is given below at the top of both "
            f"rails at every corner, against {vce.row.limit} V ({vce.row.name}, {vce.source or 'not measured'}, "
            f"run {run.label})."]
    text.append(list_table(["Corner", "Rails", "Highest Vce (V)", "Margin (V)", "Status"], rows) if rows
                else escape(f"The row {vce.row.name} was not measured: {vce.reason or vce.pending}."))
    headroom = []
    core = inputs.core.results["core_load_drop"] if inputs.core else None
    for entry in drop.entries:
        line = [entry.corner, conditions_words(entry.conditions)]
        for result in (drop, vcb, core):
            match = [one for one in result.entries if one.corner == entry.corner and one.value is not None] if result else []
            line.append(f"{show(match[0].value)} ({result.status(match[0])})" if match else "not measured")
        headroom.append(line)
    text += [
        f"At 3.135 V and -40 C the upper quads must hold a load drop of {drop.row.limit} V and a collector-base "
        f"voltage of {vcb.row.limit} V. The table gives the whole mixer's rows "
        f"({drop.row.name} and {vcb.row.name}, {drop.source or 'not measured'}, run {run.label}) beside the drawn "
        "core's own load drop with the core alone (core_load_drop"
        + (f", {core.source or 'not measured'}, run {inputs.core.label})." if core else ", not given in this edition)."),
        list_table(["Corner", "Conditions", "Load drop (V)", "Upper-quad Vcb (V)", "Core load drop (V)"], headroom),
    ]
    unmet = [name for name, result in zip(STRESS_ROWS, (vce, drop, vcb, core)) if result and result.pending]
    if len(unmet) == 1:
        text.append(f"The row {unmet[0]} is pending, with the reason given in section 4.")
    elif unmet:
        text.append(f"The rows {words_list(unmet)} are pending, with the reasons given in section 4.")
    return join_blocks(text)


def left_out_text(name, needs):
    return (f"Not drawn in this edition. The command line left out the input {name} (--leave-out {name}), "
            f"which this curve needs: {needs}.")


def curve_phase(inputs):
    path = inputs.plots / FIGURES["phase"]
    title = heading("6.1 Gain against LO phase", "-")
    if "phase" in inputs.left_out:
        return [title, left_out_text("phase", "the transistor sweep of make phase")]
    source, command, points = inputs.phase
    plot_phase(path, inputs.command, points, source, inputs.model_phase)
    caption = (f"Conversion gain against the lower-to-upper LO phase at tt. Transistors: {source}, from make phase "
               f"({command}).")
    if inputs.model_phase:
        caption += (f" Model: the model bench's phase table of run {inputs.model_folder.name}, with its shift of 0 "
                    "placed at 90 degrees, the operating point.")
    text = [title, "The gain against the phase by which the upper LO lags the lower one is shown below.",
            figure(path, inputs.out, caption)]
    if "model" in inputs.left_out:
        text.append(left_out_text("model", "the model bench's model_phase.txt") + " The transistor curve is drawn alone.")
    return text


def curve_rf(inputs):
    title = heading("6.2 Gain against RF frequency", "-")
    if "rfsweep" in inputs.left_out:
        return [title, left_out_text("rfsweep", "the runs of make rfsweep")]
    path = inputs.plots / FIGURES["rf"]
    sweep = inputs.rfsweep
    plot_rf(path, inputs.command, sweep)
    low, high = ((2 * flo + IF_HZ) / 1e9 for flo in (sweep.points[0][0], sweep.points[-1][0]))
    caption = (f"Conversion gain against RF frequency at tt, {sweep.source}, from make rfsweep ({sweep.folder}, "
               f"{sweep.date}). The LO is tuned at each point so that RF = 2 LO + {IF_HZ / 1e6:g} MHz.")
    return [title, f"The gain over the RF band from {low:g} to {high:g} GHz is shown below.", figure(path, inputs.out, caption)]


def curve_compression(inputs):
    title = heading("6.3 Compression", "-")
    if "compression" in inputs.left_out and "model" in inputs.left_out:
        return [title, left_out_text("model", "the model bench's model_compression.txt") + " "
                + left_out_text("compression", "the runs of make compression")]
    path = inputs.plots / FIGURES["compression"]
    points = [(-40.0, inputs.run.value("cg_i", TYPICAL), inputs.run.value("cg_q", TYPICAL))]
    if inputs.compression:
        points += inputs.compression.points
    source = inputs.compression.source if inputs.compression else inputs.run.results["cg_i"].source
    plot_compression(path, inputs.command, inputs.model_compression, sorted(points), source)
    caption = f"Conversion gain against RF input power at tt. The transistor point at -40 dBm comes from run {inputs.run.label}"
    if inputs.compression:
        levels = words_list([f"{point[0]:g}" for point in inputs.compression.points])
        caption += (f", and those at {levels} dBm from make compression ({inputs.compression.folder}, "
                    f"{inputs.compression.date}), both {inputs.compression.source}.")
    else:
        caption += ". " + left_out_text("compression", "the runs of make compression")
    if inputs.model_compression:
        caption += f" The curve is the model's compression table of run {inputs.model_folder.name}."
    else:
        caption += " " + left_out_text("model", "the model bench's model_compression.txt")
    return [title, "The gain against RF input power is shown below. The input 1 dB compression point (row p1db) is "
                   "given in section 4.", figure(path, inputs.out, caption)]


def curve_corners(inputs):
    run = inputs.run
    gains = run.results["cg_i"], run.results["cg_q"]
    corners = [entry.corner for entry in gains[0].entries]
    path = inputs.plots / FIGURES["corners"]
    plot_corners(path, inputs.command, corners, [run.value("cg_i", corner) for corner in corners],
                 [run.value("cg_q", corner) for corner in corners], run.results["cg_i_typ"].row.minimum,
                 gains[0].row.minimum, gains[0].source)
    offset = run.results["if_offset"]
    text = [heading("6.4 Gain and offset over corners", "-"),
            "The conversion gain at every corner is shown below with the limits of 0 dB at every corner (solid) and "
            "3 dB at tt (dashed).",
            figure(path, inputs.out, f"I and Q conversion gain at each corner's own rails, {gains[0].source}, run {run.label}.")]
    if not offset.measured:
        return text + [f"The IF offset was not measured in run {run.label}."]
    samples = sorted(value.value for value in read_values(run.folder / "spec" / "values.csv") if value.row == "if_offset")
    path = inputs.plots / FIGURES["offset"]
    plot_offset(path, inputs.command, samples, offset.row.maximum, offset.source)
    return text + [f"The IF offset of each of the {len(samples)} fixed-seed mismatch samples is shown below, sorted, "
                   f"with the limit of {show(offset.row.maximum)} mV.",
                   figure(path, inputs.out, f"Differential IF DC offset at tt, LO on and RF off, worse channel, "
                                            f"{offset.source}, run {run.label}.")]


def section_curves(inputs):
    return join_blocks([heading("6. Typical curves", "="), *curve_phase(inputs), *curve_rf(inputs),
                        *curve_compression(inputs), *curve_corners(inputs)])


def section_layout(inputs):
    path = inputs.layout
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; make picture draws it")
    text = [heading("7. Layout", "="),
            "The drawn core contains the two transconductors, the four switching quads, the loads and the IF filter "
            "capacitors. It is drawn by layout/core.py with common-centroid quads, and the Q channel is the mirror "
            "image of the I channel about the LO spine. The picture below is made by make picture.",
            figure(path, inputs.out, "The drawn core, from build/layout/rusqa_core.gds (layout).")]
    if inputs.core:
        checks = [(name, check["status"], sum(item["status"] == "pass" for item in check["items"]), len(check["items"]))
                  for name, check in inputs.core.report["checks"].items()]
        text += [f"The checks of the drawn core in run {inputs.core.label} are listed below.",
                 list_table(["Check", "Status", "Items passed"], [(name, status, f"{passed} of {count}")
                                                                  for name, status, passed, count in checks])]
    return join_blocks(text)


def document(inputs):
    title = "Rusqa datasheet"
    folders = [str(run.folder) for run in (inputs.run, inputs.core) if run]
    folders += [str(path) for path in (inputs.phase_path, inputs.rfsweep and inputs.rfsweep.folder,
                                       inputs.compression and inputs.compression.folder) if path]
    if inputs.model_phase or inputs.model_compression:
        folders.append(str(inputs.model_folder / "spec" / "model" / TYPICAL))
    header = [f".. Generated by python3 -m rusqa.datasheet (make datasheet). Do not edit.",
              f".. Command: {inputs.command}",
              f".. Inputs: {', '.join(dict.fromkeys(folders))}"]
    if inputs.left_out:
        header.append(f".. Left out: {', '.join(inputs.left_out)}")
    parts = ["\n".join(header), "=" * len(title) + f"\n{title}\n" + "=" * len(title),
             section_description(), section_ports(), section_conditions(inputs), section_electrical(inputs),
             section_stress(inputs), section_curves(inputs), section_layout(inputs)]
    return join_blocks(parts) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def gather(options, command):
    left_out = tuple(name for name in options.leave_out.split(",") if name) if options.leave_out else ()
    if unknown := [name for name in left_out if name not in LEAVE_OUT]:
        raise DatasheetError(f"--leave-out takes {', '.join(LEAVE_OUT)}, not {', '.join(unknown)}")
    for name, given in (("phase", options.phase), ("rfsweep", options.rfsweep), ("compression", options.compression)):
        if name not in left_out and not given:
            raise DatasheetError(f"--{name} is needed, or --leave-out {name}")
    run = read_run(options.run)
    core = read_run(options.core_run) if options.core_run else None
    model_folder = Path(options.model_run or options.run)
    model_tables = [], []
    if "model" not in left_out:
        folder = model_folder / "spec" / "model" / TYPICAL
        model_tables = (model_phase(folder / "model_phase.txt"),
                        read_columns(folder / "model_compression.txt", ("p_dbm", "cg_i_db", "cg_q_db")))
    inputs = Inputs(
        run=run, core=core,
        phase=read_phase_csv(options.phase) if "phase" not in left_out else None,
        model_phase=model_tables[0], model_compression=model_tables[1], model_folder=model_folder,
        rfsweep=read_sweep(options.rfsweep, "flo") if "rfsweep" not in left_out else None,
        compression=read_sweep(options.compression, "pin_dbm") if "compression" not in left_out else None,
        left_out=left_out, command=command, out=Path(options.out), plots=Path(options.plots), layout=Path(options.layout),
        phase_path=options.phase if "phase" not in left_out else "")
    return inputs


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rusqa.datasheet", description="Rusqa datasheet from sign-off runs")
    parser.add_argument("--run", required=True, help="folder of a whole signoff run of signoff/rusqa.toml")
    parser.add_argument("--core-run", help="folder of a whole signoff run of signoff/rusqa_core.toml")
    parser.add_argument("--phase", help="CSV of make phase")
    parser.add_argument("--rfsweep", help="folder of make rfsweep")
    parser.add_argument("--compression", help="folder of make compression")
    parser.add_argument("--model-run", help="run folder whose spec/model/tt holds the model tables (default: --run)")
    parser.add_argument("--leave-out", help=f"inputs not drawn, said so in the document: {', '.join(LEAVE_OUT)}")
    parser.add_argument("--layout", default="doc/layout_core.png", help="picture of the drawn core, from make picture")
    parser.add_argument("--out", required=True)
    parser.add_argument("--plots", required=True)
    options = parser.parse_args(argv[1:])
    command = " ".join(["python3 -m rusqa.datasheet", *argv[1:]])
    try:
        inputs = gather(options, command)
        Path(options.plots).mkdir(parents=True, exist_ok=True)
        text = document(inputs)
    except DatasheetError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
