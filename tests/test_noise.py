# ------------------------------------------------------------------------------
# test_noise.py   Known answers for the held-LO noise figure
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rusqa import measure, post
from rusqa.measure import MeasureError

KT4R = 4 * measure.BOLTZMANN * 290 * 100


def grid(count):
    return 2 * math.pi * np.arange(count) / count


def square(theta, amplitude):
    """Gain of ideal stacked quads, the sign of sin 2 theta."""
    return amplitude * np.sign(np.sin(2 * theta))


# ------------------------------------------------------------------------------
# Sideband gain
# ------------------------------------------------------------------------------

def test_sideband_gain_picks_the_second_harmonic():
    theta = grid(36)
    gain = (2 - 1j) * np.exp(2j * theta) + 0.7 * np.exp(4j * theta) + 0.3
    assert measure.sideband_gain(theta, gain) == pytest.approx(2 - 1j, abs=1e-12)


def test_sideband_gain_of_square_wave():
    theta = grid(3600)
    second = measure.sideband_gain(theta, square(theta, 5.0))
    assert abs(second) == pytest.approx(2 * 5.0 / math.pi, rel=1e-4)


def test_sideband_gain_on_grid_off_the_crossings():
    theta = grid(24) + math.pi / 24
    gain = (1.5 + 0.5j) * np.exp(2j * theta) + 0.2 * np.exp(6j * theta)
    assert measure.sideband_gain(theta, gain) == pytest.approx(1.5 + 0.5j, abs=1e-12)


def test_constant_gain_has_no_sideband_gain():
    theta = grid(36)
    with pytest.raises(MeasureError, match="second LO harmonic"):
        measure.sideband_gain(theta, np.full(36, 6.0 + 1.0j))


def test_zero_gain_fails():
    with pytest.raises(MeasureError):
        measure.sideband_gain(grid(36), np.zeros(36))


def test_phases_must_span_one_period():
    theta = grid(36) / 2
    with pytest.raises(MeasureError, match="uniform grid"):
        measure.sideband_gain(theta, square(grid(36), 1.0))


def test_too_few_phases_fail():
    theta = grid(4)
    with pytest.raises(MeasureError):
        measure.sideband_gain(theta, square(theta, 1.0))


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def test_square_wave_known_noise_figure():
    theta = grid(3600)
    second = 2 * 4.0 / math.pi
    density = np.full(theta.size, 9 * 2 * KT4R * second**2)
    assert measure.nf_dsb_db(theta, square(theta, 4.0), density) == pytest.approx(10.0, abs=0.01)


def test_noise_figure_follows_mean_density():
    theta = grid(3600)
    second = 2 / math.pi
    density = np.where(np.arange(theta.size) % 2 == 0, 0.0, 4 * 2 * KT4R * second**2)
    assert measure.nf_dsb_db(theta, square(theta, 1.0), density) == pytest.approx(10 * math.log10(3), abs=0.01)


def test_negative_density_fails():
    theta = grid(36)
    density = np.full(36, 1e-16)
    density[3] = -1e-16
    with pytest.raises(MeasureError):
        measure.nf_dsb_db(theta, square(theta, 1.0), density)


def test_zero_density_fails():
    theta = grid(36)
    with pytest.raises(MeasureError, match="zero"):
        measure.nf_dsb_db(theta, square(theta, 1.0), np.zeros(36))


def test_density_count_must_match():
    theta = grid(36)
    with pytest.raises(MeasureError):
        measure.nf_dsb_db(theta, square(theta, 1.0), np.full(35, 1e-16))


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def write_table(path, theta, columns):
    data = np.column_stack([column for values in columns for column in (theta, values)])
    np.savetxt(path, data)


def test_noise_run_worse_channel(tmp_path):
    theta = grid(36)
    gain_i = square(theta, 6.0)
    gain_q = square(theta, 3.0)
    density = np.full(36, 1e-16)
    write_table(tmp_path / "noise.txt", theta, [gain_i, gain_q, density, density])
    figures = post.noise(tmp_path)
    second_i = abs(measure.sideband_gain(theta, gain_i))
    expected_i = 10 * math.log10(1 + 1e-16 / (2 * KT4R * second_i**2))
    expected_q = 10 * math.log10(1 + 1e-16 / (2 * KT4R * (second_i / 2) ** 2))
    assert figures["nf_dsb_i_db"] == pytest.approx(expected_i, abs=1e-6)
    assert figures["nf_dsb_q_db"] == pytest.approx(expected_q, abs=1e-6)
    assert figures["nf_dsb_db"] == pytest.approx(expected_q, abs=1e-6)
    assert figures["cg_held_i_db"] == pytest.approx(20 * math.log10(2 * second_i), abs=1e-9)


def test_noise_run_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


@pytest.mark.parametrize("garble", [
    lambda line: line.rsplit(" ", 1)[0] + " 9.9e-1x",
    lambda line: line.rsplit(" ", 2)[0],
    lambda line: line.rsplit(" ", 1)[0] + " nan",
])
def test_noise_run_garbled_file_fails(tmp_path, garble):
    theta = grid(36)
    gain = square(theta, 6.0)
    density = np.full(36, 1e-16)
    write_table(tmp_path / "noise.txt", theta, [gain, gain, density, density])
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    lines[7] = garble(lines[7])
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


def test_noise_run_missing_column_fails(tmp_path):
    theta = grid(36)
    gain = square(theta, 6.0)
    write_table(tmp_path / "noise.txt", theta, [gain, gain, np.full(36, 1e-16)])
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


def test_noise_run_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "noise"]) == 1
