# ------------------------------------------------------------------------------
# blocks.py   Block runs that set the model's parameters
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from reference import BenchError, ngspice, table  # noqa: E402
from rusqa import blocks  # noqa: E402
from rusqa.measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

F_LO = 78e9
F_IF = 0.2e9
F_RF = 2 * F_LO + F_IF
RF_LOSS_DB = 4.43                                 # coupler split and loss at tt, as the mixer bench
LO_LOSS_DB = 4.43
EMF_REF_V = 8.94e-3 * 10 ** (RF_LOSS_DB / 20)      # -40 dBm available at each transconductor
LO_EMF_V = 0.894 * 10 ** (LO_LOSS_DB / 20)         # 0 dBm available at each LO buffer
GAIN_REF_V = 4.47e-3
P_REF_DBM = -40

HOLD_V = 0.2          # a side, one switch of every pair fully on
STEP_V = 0.02         # differential DC input of the switching sweeps
SETTLE_S = 10 / F_LO  # LO-only runs, before the sampled period
SAMPLES = 512
HARMONICS = 101
SWEEP_V = 0.7         # transconductor sweep each way, past the compression table's end (P1dB + 5 dB)
SWEEP_STEP_V = 0.02
SWITCH_MARGIN = 1.1   # quad base sweep a side, over the LO's peak at its bases
SWITCH_STEP_V = 0.01
FULL_V = 0.3          # a side, where a switching curve counts as fully switched

CHANNELS = ("i", "q")
OPEN_PORTS = ("lol_p lol_n lou_p lou_n bl_p bl_n bu_p bu_n vbl vbu gmi_p gmi_n gmq_p gmq_n "
              "ldi_p ldi_n ldq_p ldq_n cei_p cei_n ceq_p ceq_n").split()


# ------------------------------------------------------------------------------
# The receiver opened at its inner nets
# ------------------------------------------------------------------------------

def opened(text, name, new, ports, swaps=None):
    """A copy of one .subckt under a new name, with more ports and some nets swapped per instance."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    start = next((k for k, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{name}\s", line, re.I)), None)
    if start is None:
        raise BenchError(f"no subcircuit {name} to open")
    stop = next((k for k in range(start, len(lines)) if re.match(r"\s*\.ends", lines[k], re.I)), None)
    if stop is None:
        raise BenchError(f"subcircuit {name} has no .ends")
    body = [f"{lines[start].strip().replace(name, new, 1)} {' '.join(ports)}"]
    done = set()
    for line in lines[start + 1:stop]:
        words = line.split()
        if words and swaps and words[0].lower() in swaps:
            old, fresh = swaps[words[0].lower()]
            for before, after in zip(old, fresh):
                if before not in words:
                    raise BenchError(f"{words[0]} in {name} has no net {before}")
                words[words.index(before)] = after
            done.add(words[0].lower())
            line = " ".join(words)
        body.append(line)
    if swaps and done != set(swaps):
        raise BenchError(f"{name} lacks the instances {sorted(set(swaps) - done)}")
    body.append(f".ends {new}")
    return body


def receiver():
    """rusqa_rx and rusqa as subcircuits whose inner nets are ports.

    The LO buffers drive bl and bu, which a copy ties to the quad bases or
    leaves on their own while sources hold the quads.
    """
    mixer = (ROOT / "top/rusqa.sp").read_text()
    rx = (ROOT / "top/rusqa_rx.sp").read_text()
    swaps = {"xlol": (("lol_p", "lol_n"), ("bl_p", "bl_n")),
             "xlou": (("lou_p", "lou_n"), ("bu_p", "bu_n"))}
    lines = opened(mixer, "rusqa", "rusqa_open", OPEN_PORTS, swaps)
    outer = opened(rx, "rusqa_rx", "rusqa_rx_open", OPEN_PORTS)
    for k, line in enumerate(outer):
        if re.search(r"\srusqa\s*$", line):
            outer[k] = re.sub(r"\srusqa\s*$", f" {' '.join(OPEN_PORTS)} rusqa_open", line)
            break
    else:
        raise BenchError("rusqa_rx instantiates no rusqa")
    models = [f'.include "{ROOT}/models/{name}.sp"' for name in ("rfmatch", "loalign", "coupler90")]
    return models + lines + outer


# ------------------------------------------------------------------------------
# Copies of the receiver
# ------------------------------------------------------------------------------

def copy(tag, lower, upper, rf, pins=None, ac_pins=(), lower_hold=HOLD_V, upper_hold=HOLD_V, lo=True):
    """One receiver with its quads held or driven and its inner nets pinned.

    lower, upper: "lo" (driven by its buffer) or "held" (each side
    lower_hold or upper_hold from its bias, a number or an expression).
    rf: "source" (the bench's RF source, AC), "sweep" (DC across the
    transconductor bases from v(sweep)) or "step" (STEP_V across them).
    pins: net to DC volts, held through a source named vpin_<net>_<tag>,
    whose current is read. ac_pins: nets held at their operating point
    through 1 nF into such a source, so that the operating point is the
    unpinned one and the source takes every change of current.
    """
    net = {port: f"{port}_{tag}" for port in OPEN_PORTS}
    out = [f"* copy {tag}"]
    lo_amp = f"{LO_EMF_V / 2:.6g}" if lo else "0"
    out += [f"vlop_{tag} los_p_{tag} 0 dc 0 sin(0 {lo_amp} {F_LO:.6g} 0 0 0)",
            f"vlon_{tag} los_n_{tag} 0 dc 0 sin(0 {lo_amp} {F_LO:.6g} 0 0 180)",
            f"rlop_{tag} los_p_{tag} lo_p_{tag} 50",
            f"rlon_{tag} los_n_{tag} lo_n_{tag} 50"]
    if rf == "source":
        out += [f"vrfp_{tag} rfs_p_{tag} 0 dc 0 ac 0.5",
                f"vrfn_{tag} rfs_n_{tag} 0 dc 0 ac 0.5 180"]
    else:
        out += [f"vrfp_{tag} rfs_p_{tag} 0 0", f"vrfn_{tag} rfs_n_{tag} 0 0"]
    out += [f"rrfp_{tag} rfs_p_{tag} rf_p_{tag} 50", f"rrfn_{tag} rfs_n_{tag} rf_n_{tag} 50"]
    if rf in ("sweep", "step"):
        value = "v(sweep)" if rf == "sweep" else f"{STEP_V:g}"
        for channel in CHANNELS:
            out.append(f"bdc{channel}_{tag} gm{channel}_p_{tag} gm{channel}_n_{tag} v={value}")

    for level, state in (("l", lower), ("u", upper)):
        if state == "lo":
            net[f"b{level}_p"], net[f"b{level}_n"] = net[f"lo{level}_p"], net[f"lo{level}_n"]
    ports = " ".join(net[port] for port in OPEN_PORTS)
    out += [f"xrx_{tag} vdd vlo 0 rf_p_{tag} rf_n_{tag} lo_p_{tag} lo_n_{tag} "
            f"ifi_p_{tag} ifi_n_{tag} ifq_p_{tag} ifq_n_{tag} 0 vdd {ports} rusqa_rx_open"]
    for channel in CHANNELS:
        out += [f"rl{channel}d_{tag} if{channel}_p_{tag} if{channel}_n_{tag} 2k",
                f"cl{channel}d_{tag} if{channel}_p_{tag} if{channel}_n_{tag} 0.2p"]

    for level, state, bias, hold in (("l", lower, "vbl", lower_hold), ("u", upper, "vbu", upper_hold)):
        base = f"lo{level}"
        hold = f"{hold:.6g}" if isinstance(hold, (int, float)) else f"({hold})"
        if state == "held":
            out += [f"bhold{level}p_{tag} {base}_p_{tag} 0 v=v({bias}_{tag})+{hold}",
                    f"bhold{level}n_{tag} {base}_n_{tag} 0 v=v({bias}_{tag})-{hold}"]
    for name, volts in (pins or {}).items():
        out.append(f"vpin_{name}_{tag} {name}_{tag} 0 dc {volts:.9g}")
    for name in ac_pins:
        out += [f"cpin_{name}_{tag} {name}_{tag} pin_{name}_{tag} 1n",
                f"vpin_{name}_{tag} pin_{name}_{tag} 0 0"]
    return out


def deck(header, netlist, title, copies, control, options=""):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', *receiver(),
             "vdd vdd 0 {vdd}", "vlo vlo 0 {vlo}"]
    if options:
        lines.append(options)
    for part in copies:
        lines += part
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def pin_current(name, tag):
    return f"i(vpin_{name}_{tag})"


def differential(net, tag):
    return f"v({net}_p_{tag})-v({net}_n_{tag})"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def operating_points(header, netlist, folder):
    """Common-emitter node voltages of the held receiver, for the DC pins."""
    names = [f"{net}_{side}_h" for net in ("cei", "ceq") for side in "pn"]
    control = ["op", *[f"print v({name})" for name in names]]
    copies = [["vsweep sweep 0 0"], copy("h", "held", "held", "sweep")]
    ngspice(folder, "blocks_op.cir", deck(header, netlist, "block runs, operating point", copies, control))
    values = {}
    text = (folder / "blocks_op.log").read_text(errors="replace")
    for name in names:
        found = re.search(rf"(?im)^v\({re.escape(name)}\)\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            raise BenchError(f"the operating point printed no v({name})")
        values[name[:-2]] = float(found[1])
    return values


def lo_only(header, netlist, folder):
    """The LO at both quads' bases over one period, from a short LO-only transient."""
    traces = [differential("lol", "r"), differential("lou", "r")]
    stop = SETTLE_S + 1.0 / F_LO
    control = [f"tran 0.2p {stop:.6g} {SETTLE_S - 5e-12:.6g} 0.2p",
               f"wrdata blocks_lo.txt {' '.join(traces)}"]
    ngspice(folder, "blocks_lo.cir", deck(header, netlist, "block runs, LO only",
                                          [copy("r", "lo", "lo", "source")], control, ".options method=trap"))
    data = table(folder / "blocks_lo.txt", len(traces))
    try:
        return {name: blocks.last_period(data[:, 0], data[:, 2 * k + 1], F_LO, SAMPLES) / 2
                for k, name in enumerate(("lower", "upper"))}
    except MeasureError as error:
        raise BenchError(str(error)) from None


def segments(name, source, pieces, traces):
    """Control lines of a DC sweep in pieces, and a reader that joins them.

    Each piece starts at its own operating point, so every piece starts at
    or next to zero, because an operating point at the far end of a sweep
    need not converge.
    """
    control = []
    for k, (start, stop, step) in enumerate(pieces):
        control += [f"dc {source} {start:g} {stop:g} {step if stop > start else -step:g}",
                    f"wrdata {name}_{k}.txt {' '.join(traces)}"]

    def read(folder):
        parts = []
        for k, (start, stop, step) in enumerate(pieces):
            data = table(folder / f"{name}_{k}.txt", len(traces))
            points = round(abs(stop - start) / step) + 1
            if data.shape[0] != points:
                raise BenchError(f"the {source} sweep from {start:g} to {stop:g} stopped after {data.shape[0]} of {points} points")
            parts.append(data)
        data = np.vstack(parts)
        data = data[np.argsort(data[:, 0], kind="stable")]
        keep = np.concatenate([[True], np.diff(data[:, 0]) > 1e-9])
        return data[keep]
    return control, read


def outward(span, step):
    """Pieces from zero to -span and to +span."""
    return [(0.0, -span, step), (0.0, span, step)]


def switch_span(lo):
    """Quad base sweep a side: past the LO's peak and past full switching, in 50 mV steps."""
    peak = max(float(np.max(np.abs(wave))) for wave in lo.values())
    return max(FULL_V + 0.05, math.ceil(SWITCH_MARGIN * peak / 0.05) * 0.05)


def sweeps(header, netlist, folder, points, upper_swing, span):
    """DC sweeps for the switching curves and compression.

    g: lower quad held, common-emitter nodes pinned, so the pins take the
    transconductor's current through the held quad. l: both quads held
    with the upper bases at the LO's peak, read at the IF port, so that the
    output swing meets both the stack's headroom and the followers' own
    limit. sl: the lower quad's bases swept
    with a fixed input, the same pins as g. su: the lower quad held and the
    upper quad's bases swept, read at the free load nodes.
    """
    pins = {net: points[net] for net in ("cei_p", "cei_n", "ceq_p", "ceq_n")}
    compression, switching = [], []
    for channel in CHANNELS:
        compression += [f"{pin_current(f'ce{channel}_p', 'g')}-{pin_current(f'ce{channel}_n', 'g')}",
                        differential(f"if{channel}", "l")]
        switching += [f"{pin_current(f'ce{channel}_p', 'sl')}-{pin_current(f'ce{channel}_n', 'sl')}",
                      differential(f"ld{channel}", "su")]

    # one deck a sweep, so that no copy is solved at points that it does not use
    control, read_compression = segments("blocks_gm", "vsweep", outward(SWEEP_V, SWEEP_STEP_V), compression)
    copies = [["vsweep sweep 0 0"], copy("g", "held", "held", "sweep", pins),
              copy("l", "held", "held", "sweep", upper_hold=upper_swing)]
    ngspice(folder, "blocks_gm.cir", deck(header, netlist, "block runs, transconductor sweep", copies, control))
    control, read_switching = segments("blocks_switch", "vswitch", outward(span, SWITCH_STEP_V), switching)
    copies = [["vswitch switch 0 0"], copy("sl", "held", "held", "step", pins, lower_hold="v(switch)"),
              copy("su", "held", "held", "step", upper_hold="v(switch)")]
    ngspice(folder, "blocks_switch.cir", deck(header, netlist, "block runs, quad sweeps", copies, control))
    return read_compression(folder), read_switching(folder)


def small_signal(header, netlist, folder):
    """The .ac figures: transconductance at the RF, the upper quad's lag and the load.

    ga: the RF source through the couplers and matches into pinned
    common-emitter nodes. z: a test current into the common-emitter nodes
    with both quads held and the load nodes pinned, so that the pins take
    what passes the node and the upper quad, at f_rf - f_lo, where most of
    the converted current flows. y: a test current into the load nodes,
    for the IF transimpedance. Each copy has its own deck, because a source
    of one analysis drives the others too.
    """
    runs = {"rf": ([copy("ga", "held", "held", "source", ac_pins=("cei_p", "cei_n", "ceq_p", "ceq_n"))], F_RF),
            "lag": ([copy("z", "held", "held", "step", ac_pins=("ldi_p", "ldi_n", "ldq_p", "ldq_n"))], F_RF - F_LO),
            "if": ([copy("y", "held", "held", "step")], F_IF)}
    traces = {"rf": [], "lag": [], "if": []}
    for channel in CHANNELS:
        runs["lag"][0].append([f"iinj{channel}_z ce{channel}_n_z ce{channel}_p_z dc 0 ac 1"])
        runs["if"][0].append([f"iinj{channel}_y ld{channel}_n_y ld{channel}_p_y dc 0 ac 1"])
        traces["rf"] += [f"{pin_current(f'ce{channel}_p', 'ga')}-{pin_current(f'ce{channel}_n', 'ga')}",
                         differential(f"gm{channel}", "ga")]
        traces["lag"].append(f"{pin_current(f'ld{channel}_p', 'z')}-{pin_current(f'ld{channel}_n', 'z')}")
        traces["if"] += [differential(f"if{channel}", "y"), differential(f"ld{channel}", "y")]
    found = {}
    for name, (copies, freq) in runs.items():
        control = [f"ac lin 1 {freq:.6g} {freq:.6g}",
                   f"wrdata blocks_{name}.txt {' '.join(f'real({t}) imag({t})' for t in traces[name])}"]
        # A large shunt on every node lets the held receiver's operating point
        # converge at ff_hot, where an HBT's substrate node left the matrix
        # singular. At tt it moves the lag's transfer by under 0.05 %.
        ngspice(folder, f"blocks_{name}.cir", deck(header, netlist, f"block runs, AC {name}", copies, control,
                                                   ".options rshunt=1e9"))
        found[name] = table(folder / f"blocks_{name}.txt", 2 * len(traces[name]))[0]
    return found


def complex_at(row, k):
    """The k-th complex value of a wrdata row of real and imaginary pairs."""
    return complex(row[4 * k + 1], row[4 * k + 3])


def parameters(header, netlist, folder):
    """Model parameters of both channels, and the side figures of the runs."""
    points = operating_points(header, netlist, folder)
    lo = lo_only(header, netlist, folder)
    compression, switching = sweeps(header, netlist, folder, points, blocks.fundamental(lo["upper"]), switch_span(lo))
    return assemble(lo, compression, switching, small_signal(header, netlist, folder))


def assemble(lo, compression, switching, ac):
    """Parameter values and side figures from the runs' data.

    Each quad's switching function is its swept switching curve at the LO
    that the transient puts on its bases, sample by sample. A test current
    enters one node of a pair and leaves the other, a differential current
    of twice its value, hence the halved transimpedances. The pole and the
    delay together give the upper quad's transfer at f_rf - f_lo, the pole
    its magnitude and the delay the rest of its lag. The output curve
    is read at the IF port, so the model meets it through the IF
    transimpedance.
    """
    values = {"f_lo_hz": F_LO, "f_rf_hz": F_RF, "f_if_hz": F_IF, "emf_ref_v": EMF_REF_V,
              "p_ref_dbm": P_REF_DBM, "gain_ref_v": GAIN_REF_V, "samples": SAMPLES,
              "harmonics": HARMONICS}
    side = {"lo_swing_lower_v": blocks.fundamental(lo["lower"]), "lo_swing_upper_v": blocks.fundamental(lo["upper"])}

    def column(data, k):
        return data[:, 2 * k + 1] - np.interp(0.0, data[:, 0], data[:, 2 * k + 1])

    try:
        for k, channel in enumerate(CHANNELS):
            current, swing = column(compression, 2 * k), column(compression, 2 * k + 1)
            ideal, actual = blocks.load_curve(compression[:, 0], current, swing)
            lower = blocks.switching_curve(switching[:, 0], column(switching, 2 * k), FULL_V)
            upper = blocks.switching_curve(switching[:, 0], column(switching, 2 * k + 1), FULL_V)
            upper_quad = blocks.pole_and_delay(complex_at(ac["lag"], k) / 2, F_RF - F_LO)
            values[channel] = {
                "gm": complex_at(ac["rf"], 2 * k),
                "port_gain": abs(complex_at(ac["rf"], 2 * k + 1)),
                "fce_hz": upper_quad[0],
                "delay_s": upper_quad[1],
                "zl": complex_at(ac["if"], 2 * k) / 2,
                "zld": complex_at(ac["if"], 2 * k) / 2,
                "s_lower": blocks.along(lower, lo["lower"]),
                "s_upper": blocks.along(upper, lo["upper"]),
                "gm_curve": (compression[:, 0], current),
                "load_curve": (ideal, actual),
            }
            side[f"fce_{channel}_ghz"] = upper_quad[0] / 1e9
            side[f"delay_{channel}_ps"] = upper_quad[1] * 1e12
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return values, side
