# ------------------------------------------------------------------------------
# post.py   Figures of the mixer benches from their run folders
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

from rusqa import measure
from rusqa.bias import settle_error_pct
from rusqa.measure import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_log(path):
    """name = value pairs that ngspice printed, by name."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    values = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)", text):
        values[name.lower()] = float(value)
    return values


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise MeasureError(f"the run printed no {name}")
    return values[name]


def window(time, span=measure.WINDOW_S):
    """The last span seconds of a run, which must hold them."""
    stop = float(time[-1])
    if stop - float(time[0]) < span - 1e-15:
        raise MeasureError(f"the run saved {stop - time[0]:.4g} s, the window needs {span:.4g} s")
    return stop - span, stop


def if_phasor(time, trace):
    start, stop = window(time)
    return measure.fitted_phasor(time, trace, measure.IF_HZ, start, stop)


def mixer(folder):
    values = read_log(Path(folder, "run.log"))
    lo_hz = need(values, "lo_hz")
    rf_peak = measure.RF_PEAK_V * 10 ** ((need(values, "pin_dbm") + 40) / 20)
    time, traces = measure.read_columns(Path(folder, "mixer.txt"), 12)
    if_i, if_q, lo_lower, lo_upper, idd, ilo, vdd, vlo, *drops = traces
    start, stop = window(time)
    offset_i, phasor_i = measure.fitted_terms(time, if_i, measure.IF_HZ, start, stop)
    offset_q, phasor_q = measure.fitted_terms(time, if_q, measure.IF_HZ, start, stop)
    imbalance, phase_error = measure.iq_errors(phasor_i, phasor_q)

    def mean(trace):
        return measure.average(time, trace, start, stop)

    periods = math.floor(lo_hz * measure.WINDOW_S)
    return {
        "cg_i_db": measure.gain_db(phasor_i, rf_peak),
        "cg_q_db": measure.gain_db(phasor_q, rf_peak),
        "gain_imbalance_db": imbalance,
        "phase_error_deg": phase_error,
        "power_mw": -(mean(idd) * mean(vdd) + mean(ilo) * mean(vlo)) * 1e3,
        "load_drop_min_v": min(mean(drop) for drop in drops),
        "lo_swing_lower_v": abs(measure.phasor(time, lo_lower, lo_hz, stop, periods=periods)) / 2,
        "lo_swing_upper_v": abs(measure.phasor(time, lo_upper, lo_hz, stop, periods=periods)) / 2,
        "offset_nominal_mv": 1e3 * measure.worst_magnitude([offset_i, offset_q]),
    }


def corealone(folder):
    """Gains at the load nodes and the LO swing a side of the core-alone bench."""
    lo_hz = need(read_log(Path(folder, "run.log")), "lo_hz")
    time, (load_i, load_q, lo_lower, lo_upper) = measure.read_columns(Path(folder, "corealone.txt"), 4)
    return {"cg_i_db": measure.gain_db(if_phasor(time, load_i)), "cg_q_db": measure.gain_db(if_phasor(time, load_q)),
            **lo_swings(time, lo_lower, lo_upper, lo_hz)}


def inphase(folder):
    phasors = {}
    for run in ("quadrature", "inphase"):
        time, traces = measure.read_columns(Path(folder, f"{run}.txt"), 2)
        phasors[run] = [if_phasor(time, trace) for trace in traces]
    return {
        "rejection_db": measure.rejection_db(phasors["quadrature"], phasors["inphase"]),
        "cg_i_db": measure.gain_db(phasors["quadrature"][0]),
        "cg_q_db": measure.gain_db(phasors["quadrature"][1]),
    }


def phase(folder):
    time, traces = measure.read_columns(Path(folder, "phase.txt"), 2)
    gains = [measure.gain_db(if_phasor(time, trace)) for trace in traces]
    return {"cg_i_db": gains[0], "cg_q_db": gains[1]}


def offset(folder):
    values = read_log(Path(folder, "run.log"))
    return {"vos_mv": 1e3 * measure.worst_magnitude([need(values, "vos_i"), need(values, "vos_q")])}


STARTUP_BLOCKS = ("gm_i", "gm_q", "lo_l", "lo_u", "ef_i", "ef_q")


def startup(folder):
    """Settle error of every block's bias 2 us after the ramp, against the on state.

    An operating point that is not an on state (under 50 mV across some
    block's resistor) means that the reference sits in its zero state, and
    the figure is then 100 %.
    """
    values = read_log(Path(folder, "run.log"))
    on = [need(values, f"on_{block}") for block in STARTUP_BLOCKS]
    late = [need(values, f"late_{block}") for block in STARTUP_BLOCKS]
    if any(not level > 0.05 for level in on):
        print("post startup: the operating point is not an on state", file=sys.stderr)
        return {"settle_error_pct": 100.0}
    return {"settle_error_pct": settle_error_pct(late, on)}


def switching(folder):
    sweep, (drive, output) = measure.read_columns(Path(folder, "switching.txt"), 2)
    return {f"rejection_{round(a * 1000)}mv_db": measure.static_rejection_db(drive, output, a) for a in (0.31, 0.36, 0.40, 0.45)}


def settle(folder):
    """Gain with the benches' settling against the same run settled 15 ns longer."""
    time, traces = measure.read_columns(Path(folder, "settle.txt"), 2)
    figures = {}
    for stop, tag in ((measure.SETTLE_S + measure.WINDOW_S, "short"), (time[-1], "long")):
        for trace, channel in zip(traces, "iq"):
            phasor = measure.fitted_phasor(time, trace, measure.IF_HZ, stop - measure.WINDOW_S, stop)
            figures[f"cg_{channel}_{tag}_db"] = measure.gain_db(phasor)
    figures["settle_shift_db"] = max(abs(figures[f"cg_{c}_long_db"] - figures[f"cg_{c}_short_db"]) for c in "iq")
    return figures


def iq_figures(time, traces, start, stop, drift=False):
    """Gains, imbalance and phase error of the I and Q traces fitted over start to stop."""
    phasors = [measure.fitted_terms(time, trace, measure.IF_HZ, start, stop, drift)[1] for trace in traces]
    imbalance, phase_error = measure.iq_errors(*phasors)
    return {"cg_i_db": measure.gain_db(phasors[0]), "cg_q_db": measure.gain_db(phasors[1]),
            "gain_imbalance_db": imbalance, "phase_error_deg": phase_error}


# ends of the mixer bench's run and of the agree bench's shortened copy
MIXER_STOP_S = 2.87e-9
AGREE_STOP_S = 2.034e-9
WINDOW_LIMITS = {"cg_i_db": 0.1, "cg_q_db": 0.1, "gain_imbalance_db": 0.05, "phase_error_deg": 0.3}


def window_check(folder):
    """The mixer bench's IF window, with and without a drift term, against the last whole IF period.

    Each figure is printed as read in the mixer bench's window (short), with
    a drift term in the same window (drift), in the agree bench's window
    (agree) and over the whole IF period that ends the run (whole). The
    shifts are each short reading less the whole one, and window_worst_ratio
    is the largest shift of the mixer bench's reading over its tolerance.
    """
    time, traces = measure.read_columns(Path(folder, "window.txt"), 2)
    stop = float(time[-1])
    if stop - 1 / measure.IF_HZ < MIXER_STOP_S:
        raise MeasureError(f"the run ends at {stop:.4g} s, too early for a whole IF period after the bench's window")
    agree_span = measure.AGREE_PERIODS / need(read_log(Path(folder, "run.log")), "lo_hz")
    readings = {
        "short": iq_figures(time, traces, MIXER_STOP_S - measure.WINDOW_S, MIXER_STOP_S),
        "agree": iq_figures(time, traces, AGREE_STOP_S - agree_span, AGREE_STOP_S),
        "drift": iq_figures(time, traces, MIXER_STOP_S - measure.WINDOW_S, MIXER_STOP_S, drift=True),
        "whole": iq_figures(time, traces, stop - 1 / measure.IF_HZ, stop),
    }
    figures = {}
    for tag, reading in readings.items():
        for name, value in reading.items():
            figures[f"{tag}_{name}"] = value
    ratios = []
    for tag in ("short", "agree", "drift"):
        for name, tolerance in WINDOW_LIMITS.items():
            shift = readings[tag][name] - readings["whole"][name]
            figures[f"{tag}_shift_{name}"] = shift
            if tag == "short":
                ratios.append(abs(shift) / tolerance)
    figures["window_worst_ratio"] = max(ratios)
    return figures


def noise(folder):
    """DSB noise figure estimate of each channel from the held-LO phases, and the worse channel.

    noise.txt holds the phase and, for I and Q, the gain per volt of source
    EMF and the added IF noise (V^2/Hz). cg_held is the estimate's own
    conversion gain against half the source EMF, as the mixer bench reads
    it, to show how far the held LO at the IF stands from the gain at
    156 GHz.
    """
    theta, (gain_i, gain_q, noise_i, noise_q) = measure.read_columns(Path(folder, "noise.txt"), 4)
    figures = {}
    for channel, gain, density in (("i", gain_i, noise_i), ("q", gain_q, noise_q)):
        figures[f"nf_dsb_{channel}_db"] = measure.nf_dsb_db(theta, gain, density)
        figures[f"cg_held_{channel}_db"] = 20 * math.log10(2 * abs(measure.sideband_gain(theta, gain)))
    figures["nf_dsb_db"] = max(figures["nf_dsb_i_db"], figures["nf_dsb_q_db"])
    print(f"post noise: nf_dsb is an estimate with the LO held at {theta.size} phases, not a periodic noise analysis", file=sys.stderr)
    return figures


# LO nets, and the common-emitter and cg ports
LO_NETS = ("lol_p", "lol_n", "lou_p", "lou_n")
NODE_NETS = {name: name for name in ("cei_p", "cei_n", "ceq_p", "ceq_n", "cgi_p", "cgi_n", "cgq_p", "cgq_n")}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def capacitance(text):
    """SPICE capacitance value in farads, such as 1.2e-15, 1.2f or 1.2fF."""
    found = re.fullmatch(rf"({NUMBER})([afpnum]?)f?", text.strip().lower())
    if not found:
        raise MeasureError(f"capacitor value '{text}' is not a number")
    return float(found[1]) * SCALE[found[2]]


def wiring(netlist, cell="rusqa_core"):
    """Capacitance between each pair of nets of one subcircuit, in fF, keyed by the sorted pair."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not body:
        raise MeasureError(f"{netlist} holds no subcircuit {cell}")
    pairs = {}
    for line in body[0].splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and len(words) >= 4:
            key = tuple(sorted(name.lower() for name in words[1:3]))
            pairs[key] = pairs.get(key, 0.0) + 1e15 * capacitance(words[3])
    return pairs


def lo_swings(time, lower, upper, lo_hz=measure.LO_HZ):
    """LO swing a side at the quad bases, the fundamental over whole LO periods of the window."""
    stop = window(time)[1]
    periods = math.floor(lo_hz * measure.WINDOW_S)
    return {"lo_swing_lower_v": abs(measure.phasor(time, lower, lo_hz, stop, periods=periods)) / 2,
            "lo_swing_upper_v": abs(measure.phasor(time, upper, lo_hz, stop, periods=periods)) / 2}


def core(folder):
    """The LO nets' wiring capacitance to every ce and cg net, its worst imbalances, and the LO swing."""
    pairs = wiring(Path(folder, "cells.spice"))
    time, (lower, upper) = measure.read_columns(Path(folder, "core_lo.txt"), 2)
    figures = lo_swings(time, lower, upper)
    for lo in LO_NETS:
        for label, net in NODE_NETS.items():
            figures[f"c_{lo}_{label}_ff"] = pairs.get(tuple(sorted((lo, net))), 0.0)
    imbalance = [abs(figures[f"c_{level}_p_{label}_ff"] - figures[f"c_{level}_n_{label}_ff"])
                 for level in ("lol", "lou") for label in NODE_NETS]
    totals = {lo: sum(value for key, value in pairs.items() if lo in key) for lo in LO_NETS}
    figures["lo_pn_imbalance_max_ff"] = max(imbalance)
    figures["lo_level_difference_max_ff"] = max(abs(totals["lol_p"] - totals["lou_p"]), abs(totals["lol_n"] - totals["lou_n"]))
    for lo, total in totals.items():
        figures[f"c_{lo}_total_ff"] = total
    return figures


KINDS = {"corealone": corealone, "window": window_check, "core": core, "noise": noise, "startup": startup, "settle": settle, "switching": switching, "mixer": mixer, "inphase": inphase, "phase": phase, "offset": offset}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    kind = argv[1] if len(argv) > 1 else ""
    try:
        if kind not in KINDS:
            raise MeasureError(f"unknown bench kind '{kind}'")
        figures = KINDS[kind](folder)
    except MeasureError as error:
        print(f"post {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
