# ------------------------------------------------------------------------------
# test_datasheet.py   Run tables, margins and the datasheet generator
# ------------------------------------------------------------------------------

import itertools
import json
import shutil
from pathlib import Path

import pytest

from rusqa import datasheet
from rusqa.datasheet import DatasheetError, Row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
EXTRACTED = "* The cells of bench mixer\n* rusqa_core, extracted by Magic\n.subckt rusqa_core vdd gnd\n.ends\n"
SCHEMATIC = "* The cells of bench refloop\n* rusqa_ref\n.subckt rusqa_ref vdd gnd\n.ends\n"

# figures that meet every row, in the row's unit
MET = {
    "cg_i_typ": 3.28, "cg_q_typ": 3.58, "cg_i": 2.43, "cg_q": 2.87, "inphase_rejection": 34.6,
    "iq_gain_imbalance": 0.30, "iq_phase_error": 1.67, "if_offset": 8.0, "p1db": -21.0, "power": 92.8,
    "startup": 0.0001, "ref_stability": 10.2, "vce_max": 1.33, "load_drop": 0.454, "vcb_upper": -0.217,
    "model_agreement": 0.4, "core_load_drop": 0.4315, "nf_dsb": 4.38,
}

MIN_ROW = Row("gain", unit="dB", minimum=3.0)
MAX_ROW = Row("vce", unit="V", maximum=1.5)


# ------------------------------------------------------------------------------
# Stand-in runs
# ------------------------------------------------------------------------------

def where(corner, conditions, sample=None):
    return " ".join([corner, *(f"{name}={value:g}" for name, value in conditions), *([f"sample {sample}"] if sample else [])])


def write_run(folder, name, overrides=None, pending=None, not_measured=("nf_dsb",)):
    """A folder laid out as a whole signoff run of signoff/NAME.toml, every row at every corner."""
    overrides, pending = overrides or {}, pending or {}
    config = datasheet.load_config(ROOT / "signoff" / f"{name}.toml", ROOT)
    lines, table, items = [["row", "where", "value", "unit", "netlist"]], [], []
    for row in config.rows:
        found = []
        if row.name not in not_measured:
            for corner in row.corners or config.corner_names:
                for combination in itertools.product(*[choices for _, choices in row.at]):
                    conditions = datasheet.conditions_of(row, combination)
                    for sample in range(1, row.samples + 1) if row.samples else [None]:
                        value = overrides.get((row.name, corner), MET[row.name])
                        if sample:
                            value *= sample / row.samples
                        found.append(value)
                        lines.append([row.name, where(corner, conditions, sample), repr(value), row.unit, "schematic"])
                    bench = Path(folder, "spec", row.bench, corner)
                    bench.mkdir(parents=True, exist_ok=True)
                    (bench / "cells.spice").write_text(SCHEMATIC if row.bench == "refloop" else EXTRACTED)
        if found:
            low = datasheet.worst(row, found)
            within = all(datasheet.margin(row, value) >= 0 for value in found)
            cells = [f"{low:.5g}", row.unit, "tt", f"{min(found):.5g}", f"{max(found):.5g}", "met" if within else "missed"]
        else:
            within = False
            cells = ["", row.unit, "", "", "", "not measured"]
        table.append("| " + " | ".join([row.label.replace("|", r"\|"), row.limit, *cells[:-1], cells[-1] + " (stretch)" * row.stretch]) + " |")
        if not row.stretch:
            item = {"name": row.name, "status": "pass" if within else "fail", "text": "stand-in"}
            if row.name in pending:
                item["pending"] = pending[row.name]
            items.append(item)
    spec = Path(folder, "spec")
    spec.mkdir(parents=True, exist_ok=True)
    (spec / "values.csv").write_text("".join(",".join(line) + "\n" for line in lines))
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n" + "|---" * 8 + "|\n"
    (spec / "table.md").write_text(header + "\n".join(table) + "\n")
    notes = [f"stretch row {row}, not measured: the bench noise is not built" for row in not_measured]
    checks = {"spec": {"status": "open", "items": items, "notes": notes},
              "lvs": {"status": "pass", "items": [{"name": "rusqa_core", "status": "pass", "text": "match"}], "notes": []}}
    Path(folder, "report.json").write_text(json.dumps({"name": name, "verdict": "OPEN", "checks": checks}))
    return Path(folder)


def write_model(folder):
    model = Path(folder, "spec", "model", "tt")
    model.mkdir(parents=True, exist_ok=True)
    for name in ("model_phase.txt", "model_compression.txt"):
        shutil.copy(CASES / name, model / name)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        agree = Path(folder, "spec", "agree", corner)
        agree.mkdir(parents=True, exist_ok=True)
        (agree / "command.log").write_text("cg_error_db = 0.4\nmodel_cg_i_db = 3.6\nmodel_cg_q_db = 3.9\n"
                                           "mixer_cg_i_db = 3.28\nmixer_cg_q_db = 3.58\n")


def write_sweep(folder, parameter, points):
    lines = ["row,where,value,unit,netlist"]
    for x, gain_i, gain_q in points:
        lines += [f"cg_i,tt {parameter}={x!r},{gain_i},dB,schematic", f"cg_q,tt {parameter}={x!r},{gain_q},dB,schematic",
                  f"vce_max,tt {parameter}={x!r} vdd=3.465 vlo=1.365,1.3,V,schematic"]
        run = Path(folder, "spec", "mixer", f"tt_{parameter}_{x}")
        run.mkdir(parents=True, exist_ok=True)
        (run / "cells.spice").write_text(EXTRACTED)
    Path(folder, "spec", "values.csv").write_text("\n".join(lines) + "\n")
    return Path(folder)


def write_phase(path, run_line=True):
    lines = ["# Generated by make phase (python3 -m rusqa.sweep), schematic, tt"]
    if run_line:
        lines.append("# run: signoff sim signoff/rusqa.toml phase --corner tt --at lo_phase=P, one run a phase")
    lines.append("sweep,lo_phase_deg,cg_i_db,cg_q_db")
    lines += [f"coarse,{phase},{gain},{gain - 0.1:.3f}" for phase, gain in ((0, -12.4), (90, 6.7), (180, -12.4), (270, 6.7), (360, -12.4))]
    lines.append("fine,0,-12.4,-12.6")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


@pytest.fixture
def inputs(tmp_path):
    run = write_run(tmp_path / "runs" / "rusqa", "rusqa",
                    overrides={("cg_i", "ss_hot"): -3.13, ("if_offset", "tt"): 37.7},
                    pending={"cg_i": "gain at ss_hot", "if_offset": "LO feedthrough"})
    write_model(run)
    core = write_run(tmp_path / "runs" / "rusqa_core", "rusqa_core")
    rfsweep = write_sweep(tmp_path / "rfsweep", "flo", [(74.9e9, 3.1, 3.5), (78e9, 3.3, 3.6), (80.9e9, 2.8, 3.2)])
    compression = write_sweep(tmp_path / "compression", "pin_dbm", [(-30.0, 3.0, 3.3), (-25.0, 2.4, 2.7)])
    phase = write_phase(tmp_path / "phase.csv")
    layout = tmp_path / "layout.png"
    shutil.copy(ROOT / "doc" / "layout_core.png", layout)
    return {"run": run, "core": core, "rfsweep": rfsweep, "compression": compression, "phase": phase,
            "layout": layout, "out": tmp_path / "doc" / "datasheet.rst", "plots": tmp_path / "doc"}


def arguments(inputs, *extra):
    return ["datasheet", "--run", str(inputs["run"]), "--core-run", str(inputs["core"]), "--phase", str(inputs["phase"]),
            "--rfsweep", str(inputs["rfsweep"]), "--compression", str(inputs["compression"]),
            "--layout", str(inputs["layout"]), "--out", str(inputs["out"]), "--plots", str(inputs["plots"]), *extra]


# ------------------------------------------------------------------------------
# Margin and worst
# ------------------------------------------------------------------------------

def test_margin_min_and_max_rows():
    assert datasheet.margin(MIN_ROW, 3.28) == pytest.approx(0.28)
    assert datasheet.margin(MIN_ROW, 2.5) == pytest.approx(-0.5)
    assert datasheet.margin(MAX_ROW, 1.331) == pytest.approx(0.169)
    assert datasheet.margin(MAX_ROW, 1.529) == pytest.approx(-0.029)


def test_margin_with_both_limits_takes_the_nearer():
    row = Row("band", minimum=0.0, maximum=10.0)
    assert datasheet.margin(row, 2.0) == pytest.approx(2.0)
    assert datasheet.margin(row, 9.0) == pytest.approx(1.0)
    assert datasheet.margin(row, 12.0) == pytest.approx(-2.0)


def test_margin_without_limit_fails():
    with pytest.raises(DatasheetError):
        datasheet.margin(Row("bare"), 1.0)


@pytest.mark.parametrize("values", [[2.0, 5.0], [5.0, 2.0]])
def test_worst_both_orders(values):
    assert datasheet.worst(MIN_ROW, values) == 2.0
    assert datasheet.worst(MAX_ROW, values) == 5.0


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        datasheet.worst(MIN_ROW, [])


def test_limit_words_match_signoff():
    assert MIN_ROW.limit == "at least 3"
    assert MAX_ROW.limit == "at most 1.5"
    assert Row("band", minimum=-0.3, maximum=1).limit == "at least -0.3, at most 1"


# ------------------------------------------------------------------------------
# values.csv and table.md
# ------------------------------------------------------------------------------

def test_where_with_conditions_and_samples():
    assert datasheet.parse_where("tt vdd=3.465 vlo=1.365") == ("tt", (("vdd", 3.465), ("vlo", 1.365)), None)
    assert datasheet.parse_where("tt temp=-40 vdd=3.135") == ("tt", (("temp", -40.0), ("vdd", 3.135)), None)
    assert datasheet.parse_where("tt sample 17") == ("tt", (), 17)
    assert datasheet.parse_where("tt flo=74900000000.0") == ("tt", (("flo", 74.9e9),), None)


@pytest.mark.parametrize("text", ["", "vdd=3.3", "tt vdd", "tt vdd=abc", "tt sample", "tt sample x", "tt vdd=1 vdd=2"])
def test_where_garbled_fails(text):
    with pytest.raises(DatasheetError):
        datasheet.parse_where(text)


def test_values_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ncg_i,tt,3.27671,dB,schematic\nvce_max,tt vdd=3.465 vlo=1.365,1.33069,V,schematic\n")
    values = datasheet.read_values(path)
    assert [(value.row, value.corner, value.value) for value in values] == [("cg_i", "tt", 3.27671), ("vce_max", "tt", 1.33069)]
    assert values[1].conditions == (("vdd", 3.465), ("vlo", 1.365))


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("body", [
    "row,where,value,unit\ncg_i,tt,3.2,dB\n",
    "row,where,value,unit,netlist\ncg_i,tt,3.2,dB\n",
    "row,where,value,unit,netlist\ncg_i,tt,failed,dB,schematic\n",
    "row,where,value,unit,netlist\ncg_i,tt,nan,dB,schematic\n",
    "row,where,value,unit,netlist\n,tt,3.2,dB,schematic\n",
    "",
])
def test_values_garbled_fails(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(body)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_table_known_answer(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| I gain \\| typical | at least 3 | 3.2767 | dB | tt | 3.2767 | 3.2767 | met on the schematic |\n"
                            "| DSB noise | at most 22 |  | dB |  |  |  | not measured (stretch) |\n")
    table = datasheet.read_table(path)
    assert table["I gain | typical"].worst == 3.2767
    assert table["DSB noise"].worst is None
    assert table["DSB noise"].status == "not measured (stretch)"


@pytest.mark.parametrize("body", [
    "| Row | Limit |\n|---|---|\n",
    TABLE + "| I gain | at least 3 | 3.2767 | dB | tt | 3.2767 | 3.2767 | fine |\n",
    TABLE + "| I gain | at least 3 | 3.2767 | dB | tt | 3.2767 | met |\n",
    TABLE + "| I gain | at least 3 | x3 | dB | tt | 3.2767 | 3.2767 | met |\n",
    TABLE + "I gain at least 3\n",
])
def test_table_garbled_fails(tmp_path, body):
    path = tmp_path / "table.md"
    path.write_text(body)
    with pytest.raises(DatasheetError):
        datasheet.read_table(path)


# ------------------------------------------------------------------------------
# Judgement of a row
# ------------------------------------------------------------------------------

CONFIG = datasheet.Config("rusqa", [{"name": "tt"}, {"name": "ss_hot"}], [])


def values_at(row, pairs):
    return [datasheet.Value(row, corner, (), None, value, "dB", "schematic") for corner, value in pairs]


def test_judge_met_and_missed_corners():
    entries = datasheet.judge(MIN_ROW, CONFIG, values_at("gain", [("tt", 3.28), ("ss_hot", -3.13)]))
    assert [(entry.corner, entry.state) for entry in entries] == [("tt", "met"), ("ss_hot", "unmet")]
    assert entries[0].margin == pytest.approx(0.28)
    assert entries[1].margin == pytest.approx(-6.13)


def test_judge_not_measured():
    entries = datasheet.judge(MIN_ROW, CONFIG, [])
    assert [(entry.corner, entry.value, entry.state) for entry in entries] == [("tt", None, "not measured"), ("ss_hot", None, "not measured")]


def test_judge_missing_corner_fails():
    with pytest.raises(DatasheetError, match="ss_hot"):
        datasheet.judge(MIN_ROW, CONFIG, values_at("gain", [("tt", 3.28)]))


def test_judge_corner_not_asked_fails():
    with pytest.raises(DatasheetError, match="ff_hot"):
        datasheet.judge(MIN_ROW, CONFIG, values_at("gain", [("tt", 3.28), ("ss_hot", 3.1), ("ff_hot", 3.0)]))


def test_judge_missing_condition_fails():
    row = Row("vce", maximum=1.5, at=(("vdd", (3.465,)),))
    with pytest.raises(DatasheetError):
        datasheet.judge(row, CONFIG, values_at("vce", [("tt", 1.3), ("ss_hot", 1.2)]))


@pytest.mark.parametrize("order", [[4.0, -37.7, 2.0], [2.0, -37.7, 4.0]])
def test_judge_worst_sample_both_orders(order):
    row = Row("offset", maximum=10, corners=("tt",), samples=3)
    samples = [datasheet.Value("offset", "tt", (), index + 1, value, "mV", "schematic") for index, value in enumerate(order)]
    entry, = datasheet.judge(row, CONFIG, samples)
    assert entry.value == -37.7 or entry.value == 4.0
    assert entry.value == datasheet.worst(row, order)
    assert entry.count == 3


def test_judge_sample_count_fails():
    row = Row("offset", maximum=10, corners=("tt",), samples=30)
    with pytest.raises(DatasheetError, match="samples"):
        datasheet.judge(row, CONFIG, [datasheet.Value("offset", "tt", (), 1, 4.0, "mV", "schematic")])


# ------------------------------------------------------------------------------
# Whole runs
# ------------------------------------------------------------------------------

def test_run_states_and_sources(inputs):
    run = datasheet.read_run(inputs["run"], ROOT)
    gain = run.results["cg_i"]
    assert [gain.status(entry) for entry in gain.entries] == ["met", "met", "unmet, pending", "met", "met"]
    assert gain.pending == "gain at ss_hot"
    assert gain.source == "extracted core"
    assert run.results["ref_stability"].source == "schematic"
    assert run.results["p1db"].source == "model"
    assert run.results["model_agreement"].source == "model against extracted core"
    offset = run.results["if_offset"]
    assert offset.entries[0].value == pytest.approx(37.7) and offset.entries[0].count == 30
    noise = run.results["nf_dsb"]
    assert not noise.measured and noise.status(noise.entries[0]) == "stretch, not measured"
    assert noise.reason == "the bench noise is not built"
    vce = run.results["vce_max"]
    assert [entry.conditions for entry in vce.entries] == [(("vdd", 3.465), ("vlo", 1.365))] * 5


def test_run_missing_values_fails(inputs):
    (inputs["run"] / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.read_run(inputs["run"], ROOT)


def test_run_missing_report_fails(inputs):
    (inputs["run"] / "report.json").unlink()
    with pytest.raises(DatasheetError, match="whole signoff run"):
        datasheet.read_run(inputs["run"], ROOT)


def test_run_garbled_values_line_fails(inputs):
    path = inputs["run"] / "spec" / "values.csv"
    path.write_text(path.read_text() + "cg_i,tt,3.2\n")
    with pytest.raises(DatasheetError, match="unparsed"):
        datasheet.read_run(inputs["run"], ROOT)


def test_run_table_disagreeing_with_values_fails(inputs):
    path = inputs["run"] / "spec" / "table.md"
    path.write_text(path.read_text().replace("| 92.8 |", "| 93.8 |", 1))
    with pytest.raises(DatasheetError, match="power"):
        datasheet.read_run(inputs["run"], ROOT)


def test_run_row_missing_from_table_fails(inputs):
    path = inputs["run"] / "spec" / "table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "power from both rails" not in line) + "\n")
    with pytest.raises(DatasheetError, match="whole signoff run"):
        datasheet.read_run(inputs["run"], ROOT)


def test_run_report_disagreeing_with_values_fails(inputs):
    path = inputs["run"] / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "cg_i":
            item["status"] = "pass"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="cg_i"):
        datasheet.read_run(inputs["run"], ROOT)


def test_sim_folder_is_not_a_whole_run(tmp_path):
    folder = tmp_path / "rusqa.sim.mixer"
    write_run(folder, "rusqa")
    (folder / "report.json").unlink()
    with pytest.raises(DatasheetError, match="whole signoff run"):
        datasheet.read_run(folder, ROOT)


# ------------------------------------------------------------------------------
# Curves' inputs
# ------------------------------------------------------------------------------

def test_model_phase_shift_zero_is_ninety_degrees():
    points = datasheet.model_phase(CASES / "model_phase.txt")
    peak = max(points, key=lambda point: point[1])
    assert peak[0] in (90.0, 270.0)
    assert dict((phase, gain) for phase, gain, _ in points)[90.0] == pytest.approx(3.3)


@pytest.mark.parametrize("body", [
    "0 3.3 3.6\n30 2.0 2.3\n",
    "# p_dbm cg_i_db cg_q_db\n0 3.3 3.6\n30 2.0 2.3\n",
    "# shift_deg cg_i_db cg_q_db\n0 3.3\n30 2.0 2.3\n",
    "# shift_deg cg_i_db cg_q_db\n0 3.3 x\n30 2.0 2.3\n",
    "# shift_deg cg_i_db cg_q_db\n0 3.3 3.6\n",
    "# shift_deg cg_i_db cg_q_db\n30 2.0 2.3\n60 -2.7 -2.4\n",
])
def test_model_phase_garbled_fails(tmp_path, body):
    path = tmp_path / "model_phase.txt"
    path.write_text(body)
    with pytest.raises(DatasheetError):
        datasheet.model_phase(path)


def test_sweep_known_answer(inputs):
    sweep = datasheet.read_sweep(inputs["rfsweep"], "flo")
    assert [point[0] for point in sweep.points] == [74.9e9, 78e9, 80.9e9]
    assert sweep.points[1][1:] == (3.3, 3.6)
    assert sweep.source == "extracted core"


def test_sweep_missing_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="make target"):
        datasheet.read_sweep(tmp_path / "rfsweep", "flo")


def test_sweep_without_q_fails(tmp_path):
    folder = write_sweep(tmp_path / "compression", "pin_dbm", [(-30.0, 3.0, 3.3)])
    path = folder / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("cg_q")) + "\n")
    with pytest.raises(DatasheetError, match="same"):
        datasheet.read_sweep(folder, "pin_dbm")


def test_sweep_of_another_parameter_fails(tmp_path):
    folder = write_sweep(tmp_path / "compression", "pin_dbm", [(-30.0, 3.0, 3.3)])
    with pytest.raises(DatasheetError, match="flo"):
        datasheet.read_sweep(folder, "flo")


def test_phase_csv_needs_its_run_line(tmp_path):
    source, run, points = datasheet.read_phase_csv(write_phase(tmp_path / "good.csv"))
    assert source == "schematic" and run.startswith("signoff sim") and points[1] == (90.0, 6.7, 6.6)
    with pytest.raises(DatasheetError, match="run"):
        datasheet.read_phase_csv(write_phase(tmp_path / "bad.csv", run_line=False))


def test_agree_figures_missing_fails(tmp_path):
    (tmp_path / "command.log").write_text("cg_error_db = 0.4\nmodel_cg_i_db = 3.6\n")
    with pytest.raises(DatasheetError, match="mixer_cg_i_db"):
        datasheet.figures_in(tmp_path, datasheet.AGREE_FIGURES)


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def test_datasheet_written(inputs):
    assert datasheet.main(arguments(inputs)) == 0
    text = inputs["out"].read_text()
    first = text.splitlines()[:3]
    assert first[0].startswith(".. Generated by") and "--run" in first[1] and str(inputs["run"]) in first[2]
    for number in range(1, 8):
        assert f"\n{number}. " in text
    assert "unmet, pending" in text and "gain at ss_hot" in text and "stretch, not measured" in text
    assert "core_load_drop" in text and "0.4315" in text
    for name in datasheet.FIGURES.values():
        path = inputs["plots"] / name
        assert path.is_file() and path.stat().st_size < 100_000
        assert f".. figure:: {name}" in text


def test_datasheet_without_model_tables_fails(inputs, capsys):
    shutil.rmtree(inputs["run"] / "spec" / "model")
    assert datasheet.main(arguments(inputs)) == 1
    assert "model_phase.txt" in capsys.readouterr().err
    assert not inputs["out"].exists()


def test_datasheet_without_rfsweep_fails(inputs, capsys):
    shutil.rmtree(inputs["rfsweep"])
    assert datasheet.main(arguments(inputs)) == 1
    assert "rfsweep" in capsys.readouterr().err


def test_datasheet_leaving_out_says_so(inputs):
    shutil.rmtree(inputs["run"] / "spec" / "model")
    shutil.rmtree(inputs["compression"])
    assert datasheet.main(arguments(inputs, "--leave-out", "model,compression")) == 0
    text = inputs["out"].read_text()
    assert "--leave-out model" in text and "--leave-out compression" in text
    assert "Left out: model, compression" in text.splitlines()[3]


def test_datasheet_unknown_leave_out_fails(inputs):
    assert datasheet.main(arguments(inputs, "--leave-out", "corners")) == 1


def test_escape_keeps_run_text_literal():
    assert datasheet.escape("smallest -20 log|T| of the loop") == r"smallest -20 log\|T\| of the loop"
    assert datasheet.escape("cg_i_typ and vdd_ *hot*") == r"cg_i_typ and vdd\_ \*hot\*"


# ------------------------------------------------------------------------------
# Noise row
# ------------------------------------------------------------------------------

def test_noise_through_mixer_known_answer():
    assert datasheet.through_mixer_db(4.38, 18.27, 3.28) == pytest.approx(17.48, abs=0.01)
    assert datasheet.through_mixer_db(4.38, 18.27, 18.27) == pytest.approx(4.38, abs=1e-9)
    assert datasheet.through_mixer_db(4.38, 15.27, 18.27) < 4.38
    with pytest.raises(DatasheetError):
        datasheet.through_mixer_db(-1.0, 18.0, 3.0)


def write_noise(run, figures):
    for corner, (nf_i, nf_q, held_i, held_q) in figures.items():
        folder = run / "spec" / "noise" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "post.log").write_text(f"nf_dsb_i_db = {nf_i}\nnf_dsb_q_db = {nf_q}\n"
                                         f"cg_held_i_db = {held_i}\ncg_held_q_db = {held_q}\n")


@pytest.fixture
def noise_inputs(inputs, tmp_path):
    run = write_run(tmp_path / "runs" / "noise" / "rusqa", "rusqa", not_measured=())
    write_model(run)
    inputs["run"] = run
    # I worse at tt, Q worse at ss_hot; the mixer gains are 2.43 / 2.87 dB at every corner
    figures = {corner: (4.38, 4.38, 18.27, 18.27) for corner in ("ss_cold", "ff_cold", "ff_hot")}
    figures["tt"] = (4.38, 4.0, 18.27, 17.27)
    figures["ss_hot"] = (5.0, 5.99, 16.0, 16.69)
    write_noise(run, figures)
    return inputs


def test_noise_row_carries_caveat_and_both_readings(noise_inputs):
    assert datasheet.main(arguments(noise_inputs)) == 0
    text = noise_inputs["out"].read_text()
    assert "stretch, met, estimate, both readings in section 4" in text
    assert "so neither is a bound" in " ".join(text.split())
    block = text[text.index("Both readings of the noise figure"):]
    rows = {}
    for line in block.split(".. list-table::")[1].split("   * - ")[2:]:
        cells = [cell.strip().lstrip("- ").strip() for cell in line.strip().split("\n")]
        rows[cells[0]] = cells[1:]
    assert rows["tt"][0] == "4.38"
    assert rows["tt"][1] == "18.27 / 17.27"
    assert rows["tt"][2] == "2.43 / 2.87"
    # tt: I 18.31, Q 16.30 dB; ss_hot: I 17.01, Q 18.61 dB
    assert rows["tt"][3] == "18.31 / 16.3" and rows["tt"][4] == "18.31"
    assert rows["ss_hot"][3] == "17.01 / 18.61" and rows["ss_hot"][4] == "18.61"


def test_noise_readings_missing_figure_fails(noise_inputs, capsys):
    (noise_inputs["run"] / "spec" / "noise" / "ss_hot" / "post.log").write_text("nf_dsb_i_db = 5.0\n")
    assert datasheet.main(arguments(noise_inputs)) == 1
    assert "cg_held_q_db" in capsys.readouterr().err


def test_noise_readings_garbled_figure_fails(noise_inputs):
    (noise_inputs["run"] / "spec" / "noise" / "tt" / "post.log").write_text(
        "nf_dsb_i_db = 4.38\nnf_dsb_q_db = 4.x\ncg_held_i_db = 18.27\ncg_held_q_db = 17.27\n")
    assert datasheet.main(arguments(noise_inputs)) == 1
