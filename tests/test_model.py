# ------------------------------------------------------------------------------
# test_model.py   Known answers for the real-number mixer model
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rusqa import model
from rusqa.model import ModelError

SAMPLES = 512
HARMONICS = 101
EMF_REF = 1.488e-2
GAIN_REF = 4.47e-3
ONE_DB = 10 ** (-1 / 20)


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model_build"))


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------

def square(delay=0):
    """Square switching function, +1 while the LO cosine is positive, delayed by delay samples."""
    k = np.arange(SAMPLES)
    return np.where(np.cos(2 * math.pi * (k + 0.5 - delay) / SAMPLES) > 0, 1.0, -1.0)


def clip(limit, span=1e3):
    return [-span, -limit, limit, span], [-limit, -limit, limit, limit]


def channel(**changes):
    """Ideal blocks: square LO, no pole, unit gains, curves linear far beyond small signal."""
    values = {
        "gm":         1,
        "port_gain":  1,
        "fce_hz":     1e30,
        "delay_s":    0.0,
        "zl":         1,
        "zld":        1,
        "s_lower":    square(),
        "s_upper":    square(),
        "gm_curve":   clip(10),
        "load_curve": clip(1),
    }
    values.update(changes)
    return values


def params(i, q):
    return {
        "f_lo_hz":    78e9,
        "f_rf_hz":    156.2e9,
        "f_if_hz":    2e8,
        "emf_ref_v":  EMF_REF,
        "p_ref_dbm":  -40,
        "gain_ref_v": GAIN_REF,
        "samples":    SAMPLES,
        "harmonics":  HARMONICS,
        "i":          i,
        "q":          q,
    }


def run(binary, tmp_path, values, **options):
    path = tmp_path / "params.txt"
    model.write_params(path, values)
    return model.run(binary, path, tmp_path, **options)


def square_gain_db(degrees, gm, zl):
    return 20 * math.log10(2 / math.pi * abs(math.sin(math.radians(degrees))) * abs(gm) * abs(zl)
                           * EMF_REF / GAIN_REF)


def table_row(table, first):
    rows = table[np.isclose(table[:, 0], first)]
    assert len(rows) == 1
    return rows[0]


# ------------------------------------------------------------------------------
# Gain against the upper LO shift
# ------------------------------------------------------------------------------

GM_I = 2
ZL_Q = complex(0.3, -0.4)


@pytest.fixture(scope="module")
def phase_run(binary, tmp_path_factory):
    folder = tmp_path_factory.mktemp("phase")
    values = params(channel(gm=GM_I), channel(zl=ZL_Q))
    figures = run(binary, folder, values, shift_deg=90, phase_table="phase.txt")
    return figures, model.read_table(folder / "phase.txt")


def test_printed_gain_at_90_degrees(phase_run):
    figures, _ = phase_run
    assert figures["cg_i_db"] == pytest.approx(square_gain_db(90, GM_I, 1), abs=0.1)
    assert figures["cg_q_db"] == pytest.approx(square_gain_db(90, 1, ZL_Q), abs=0.1)


@pytest.mark.parametrize("degrees", [30, 60, 90, 120, 270])
def test_phase_table_matches_square_lo(phase_run, degrees):
    _, table = phase_run
    row = table_row(table, degrees)
    assert row[1] == pytest.approx(square_gain_db(degrees, GM_I, 1), abs=0.1)
    assert row[2] == pytest.approx(square_gain_db(degrees, 1, ZL_Q), abs=0.1)


def test_phase_table_nulls(phase_run):
    _, table = phase_run
    assert table.shape == (72, 3)
    for column in (1, 2):
        for null, peak in ((0, 90), (180, 270)):
            assert table_row(table, peak)[column] - table_row(table, null)[column] >= 30


@pytest.mark.parametrize("degrees", [30, 60])
def test_printed_gain_follows_shift(binary, tmp_path, degrees):
    figures = run(binary, tmp_path, params(channel(gm=GM_I), channel(zl=ZL_Q)), shift_deg=degrees)
    assert figures["cg_i_db"] == pytest.approx(square_gain_db(degrees, GM_I, 1), abs=0.1)
    assert figures["cg_q_db"] == pytest.approx(square_gain_db(degrees, 1, ZL_Q), abs=0.1)


def reference_sigma_db(degrees, fce):
    """|Sigma| in dB from the FFT of the square wave, summed as the model does."""
    coefficients = np.fft.fft(square()) / SAMPLES
    n = np.arange(-HARMONICS, HARMONICS + 1)
    m = -2 - n
    pole = 1 / (1 + 1j * (156.2e9 + n * 78e9) / fce)
    terms = coefficients[n % SAMPLES] * pole * coefficients[m % SAMPLES] * np.exp(-1j * m * math.radians(degrees))
    return 20 * math.log10(abs(terms.sum()))


def test_pole_delays_the_null(binary, tmp_path):
    fce = 100e9
    values = params(channel(fce_hz=fce), channel(fce_hz=fce))
    run(binary, tmp_path, values, shift_deg=90, phase_table="phase.txt")
    table = model.read_table(tmp_path / "phase.txt")
    offset = 20 * math.log10(EMF_REF / GAIN_REF)
    for row in table:
        assert row[1] - offset == pytest.approx(reference_sigma_db(row[0], fce), abs=0.05)
    null = table[np.argmin(table[:, 1]), 0]
    assert 10 <= null <= 50


def test_delay_moves_the_phase_curve(binary, tmp_path):
    shift = 15
    delay = shift / (360 * 78e9)
    base = tmp_path / "base"
    late = tmp_path / "late"
    base.mkdir()
    late.mkdir()
    run(binary, base, params(channel(fce_hz=100e9), channel()), phase_table="phase.txt")
    run(binary, late, params(channel(fce_hz=100e9, delay_s=delay), channel()), phase_table="phase.txt")
    before = model.read_table(base / "phase.txt")
    after = model.read_table(late / "phase.txt")
    for row in before:
        moved = after[np.isclose(after[:, 0], (row[0] + shift) % 360)][0]
        assert moved[1] == pytest.approx(row[1], abs=0.01)


def test_negative_delay_fails(binary, tmp_path):
    with pytest.raises(model.ModelError, match="delay_s"):
        run(binary, tmp_path, params(channel(delay_s=-1e-12), channel()))


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def hard_clip_ratio():
    """Amplitude over the clip level at which the hard-clip describing function is 1 dB down."""
    def describing(ratio):
        u = 1 / ratio
        return 2 / math.pi * (math.asin(u) + u * math.sqrt(1 - u * u))
    low, high = 1.0, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if describing(middle) > ONE_DB else (low, middle)
    return (low + high) / 2


def load_clip_p1db(limit, gm, zld):
    swing_ref = abs(zld) * abs(gm) * EMF_REF * 2 / math.pi
    return -40 + 20 * math.log10(hard_clip_ratio() * limit / swing_ref)


def tanh_p1db(port_gain):
    theta = (np.arange(4096) + 0.5) * 2 * math.pi / 4096

    def describing(amplitude):
        return 2 * np.mean(np.tanh(amplitude * np.sin(theta)) * np.sin(theta)) / amplitude
    low, high = 1e-3, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if describing(middle) > ONE_DB else (low, middle)
    return -40 + 20 * math.log10((low + high) / 2 / (port_gain * EMF_REF))


def quarter():
    return square(SAMPLES // 4)


@pytest.mark.parametrize("limits", [(0.05, 0.2), (0.2, 0.05)])
def test_load_clip_p1db_and_worst_channel(binary, tmp_path, limits):
    values = params(channel(gm=2, zl=3, zld=0.5j, s_upper=quarter(), load_curve=clip(limits[0])),
                    channel(gm=1, s_upper=quarter(), load_curve=clip(limits[1])))
    figures = run(binary, tmp_path, values)
    expected_i = load_clip_p1db(limits[0], 2, 0.5)
    expected_q = load_clip_p1db(limits[1], 1, 1)
    assert abs(expected_i - expected_q) > 3
    assert figures["p1db_i_dbm"] == pytest.approx(expected_i, abs=0.1)
    assert figures["p1db_q_dbm"] == pytest.approx(expected_q, abs=0.1)
    assert figures["p1db_dbm"] == pytest.approx(min(expected_i, expected_q), abs=0.1)
    assert figures.notes == []


def test_tanh_transconductor_p1db(binary, tmp_path):
    volts = np.linspace(-10, 10, 1001)
    curve = (volts, 3e-3 * np.tanh(volts))
    values = params(channel(port_gain=5, s_upper=quarter(), gm_curve=curve, load_curve=clip(1e2)),
                    channel(port_gain=2, s_upper=quarter(), gm_curve=curve, load_curve=clip(1e2)))
    figures = run(binary, tmp_path, values)
    assert figures["p1db_i_dbm"] == pytest.approx(tanh_p1db(5), abs=0.1)
    assert figures["p1db_q_dbm"] == pytest.approx(tanh_p1db(2), abs=0.1)
    assert figures["p1db_dbm"] == pytest.approx(tanh_p1db(5), abs=0.1)


def test_compression_table(binary, tmp_path):
    values = params(channel(s_upper=quarter(), load_curve=clip(0.05)),
                    channel(s_upper=quarter(), load_curve=clip(0.1)))
    figures = run(binary, tmp_path, values, compression_table="compression.txt")
    table = model.read_table(tmp_path / "compression.txt")
    assert table[0, 0] == -40
    assert np.allclose(np.diff(table[:, 0]), 0.5)
    assert table[-1, 0] == pytest.approx(math.floor((figures["p1db_q_dbm"] + 5) * 2) / 2)
    assert table[0, 1] == pytest.approx(figures["cg_i_db"], abs=0.01)
    assert table[0, 2] == pytest.approx(figures["cg_q_db"], abs=0.01)
    drop = figures["cg_i_db"] - np.interp(figures["p1db_i_dbm"], table[:, 0], table[:, 1])
    assert drop == pytest.approx(1, abs=0.05)


def test_compressed_at_sweep_start(binary, tmp_path):
    values = params(channel(s_upper=quarter(), load_curve=clip(0.005)),
                    channel(s_upper=quarter(), load_curve=clip(0.1)))
    figures = run(binary, tmp_path, values)
    assert figures["p1db_i_dbm"] == -40
    assert figures["p1db_dbm"] == -40
    assert figures["p1db_q_dbm"] > -40
    assert figures.notes == ["note: channel i compressed 1 dB or more at -40 dBm, the start of the sweep"]


def test_no_compression_fails(binary, tmp_path):
    linear = ([-1e4, 1e4], [-1e4, 1e4])
    values = params(channel(gm_curve=linear, load_curve=linear), channel())
    with pytest.raises(ModelError, match="channel i is not compressed by 1 dB at 20 dBm"):
        run(binary, tmp_path, values, shift_deg=90)


def test_amplitude_beyond_transconductor_curve_fails(binary, tmp_path):
    values = params(channel(), channel(gm_curve=([-0.05, 0.05], [-0.05, 0.05])))
    with pytest.raises(ModelError, match="gm_curve of channel q .* beyond the curve"):
        run(binary, tmp_path, values, shift_deg=90)


def test_output_beyond_its_curve_is_held(binary, tmp_path):
    limit = 1e-6
    values = params(channel(), channel(load_curve=([-limit, limit], [-limit, limit])))
    figures = run(binary, tmp_path, values, shift_deg=90)
    assert figures["p1db_q_dbm"] == pytest.approx(-40)
    assert figures["p1db_dbm"] == pytest.approx(-40)
    assert any("channel q output" in note and "held" in note for note in figures.notes)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_comments_and_line_breaks_are_ignored(binary, tmp_path):
    values = params(channel(gm=GM_I), channel(zl=ZL_Q))
    plain = run(binary, tmp_path, values, shift_deg=45)
    path = tmp_path / "params.txt"
    text = path.read_text()
    text = text.replace("gm            2 0", "gm   # A/V\n\n  2\n 0   # imaginary")
    text = "\n# header\n\n" + text.replace("harmonics     101", "harmonics 101 # H")
    path.write_text(text)
    assert model.run(binary, path, tmp_path, shift_deg=45) == plain


REMOVED = object()

FAULTS = {
    "garbled value":   ({"q": {"fce_hz": 2e30}}, ("2e+30", "fast"),
                        "line 1[0-9]+: 'fast' in fce_hz of channel q is not a number"),
    "missing key":     ({"q": {"zld": REMOVED}}, None, "missing key zld in channel q"),
    "missing global":  ({"gain_ref_v": REMOVED}, None, "missing key gain_ref_v"),
    "missing channel": ({"q": REMOVED}, None, "missing channel q"),
    "short samples":   ({"i": {"s_lower": square()[:-3]}}, None,
                        "s_lower of channel i ends after 509 of 512 values, at 's_upper'"),
    "long samples":    ({"i": {"s_upper": np.append(square(), 1.0)}}, None,
                        "s_upper of channel i holds more values than it should"),
    "unknown key":     ({"i": {"gain": 3}}, None, "unknown key 'gain'"),
    "curve order":     ({"q": {"gm_curve": ([1, -1], [1, -1])}}, None,
                        "gm_curve of channel q input is not increasing"),
    "wrong IF":        ({"f_if_hz": 3e8}, None, r"f_if_hz 3e\+08 is not \|f_rf_hz - 2 f_lo_hz\|"),
}


def apply(values, changes):
    for key, change in changes.items():
        if change is REMOVED:
            values.pop(key)
        elif isinstance(change, dict):
            apply(values[key], change)
        else:
            values[key] = change
    return values


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_parameter_file_fails(binary, tmp_path, fault):
    changes, edit, message = FAULTS[fault]
    path = tmp_path / "params.txt"
    model.write_params(path, apply(params(channel(), channel()), changes))
    if edit:
        text = path.read_text()
        assert text.count(edit[0]) == 1
        path.write_text(text.replace(*edit))
    with pytest.raises(ModelError, match=message) as raised:
        model.run(binary, path, tmp_path, shift_deg=90)
    assert str(path) in str(raised.value)


def test_missing_parameter_file_fails(binary, tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(ModelError, match="cannot open the parameter file") as raised:
        model.run(binary, path, tmp_path)
    assert str(path) in str(raised.value)


def test_garbled_shift_fails(binary, tmp_path):
    model.write_params(tmp_path / "params.txt", params(channel(), channel()))
    with pytest.raises(ModelError, match="upper_shift_deg=nan is not a number"):
        model.run(binary, tmp_path / "params.txt", tmp_path, shift_deg=float("nan"))


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def fake_model(tmp_path, script):
    path = tmp_path / "fake_model"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return path


FIGURE_LINES = "".join(f"echo '{name} = 1.5'\n" for name in model.FIGURES)


def test_runner_refuses_unparsed_line(tmp_path):
    binary = fake_model(tmp_path, FIGURE_LINES + "echo 'gain is fine'\n")
    with pytest.raises(ModelError, match="unparsed model line: 'gain is fine'"):
        model.run(binary, tmp_path / "params.txt", tmp_path)


def test_runner_refuses_missing_figure(tmp_path):
    binary = fake_model(tmp_path, "echo 'cg_i_db = 1'\n")
    with pytest.raises(ModelError, match="model printed no cg_q_db"):
        model.run(binary, tmp_path / "params.txt", tmp_path)


def test_runner_reads_figures_and_notes(tmp_path):
    binary = fake_model(tmp_path, "echo 'note: compressed'\n" + FIGURE_LINES)
    figures = model.run(binary, tmp_path / "params.txt", tmp_path)
    assert figures == {name: 1.5 for name in model.FIGURES}
    assert figures.notes == ["note: compressed"]


def test_runner_reports_exit_status(tmp_path):
    binary = fake_model(tmp_path, FIGURE_LINES + "echo 'error: broken'\nexit 3\n")
    with pytest.raises(ModelError, match="exit 3: error: broken"):
        model.run(binary, tmp_path / "params.txt", tmp_path)


def test_build_without_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="verilator is not on PATH"):
        model.build(tmp_path / "build")
