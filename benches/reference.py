# ------------------------------------------------------------------------------
# reference.py   The reference alone, for its loop bench
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

import numpy as np


OUTPUTS = ("igm_i", "igm_q", "ilo_l", "ilo_u", "ief_i", "ief_q")
NOMINAL = {"igm_i": 625e-6, "igm_q": 625e-6, "ilo_l": 500e-6, "ilo_u": 500e-6,
           "ief_i": 300e-6, "ief_q": 300e-6}
KICK_NODE = "core_base"
READ_AT = 3e-6


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run folder and ngspice
# ------------------------------------------------------------------------------

def settings():
    """Header, netlist and run folder from the sign-off environment."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def subcircuit(netlist, name):
    """Lines of one .subckt from a netlist, following its .include lines."""
    seen = set()

    def lines_of(path):
        path = path.resolve()
        if path in seen:
            return []
        seen.add(path)
        found = []
        for line in path.read_text().splitlines():
            match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
            if match:
                found += lines_of(path.parent / match[1])
            else:
                found.append(line)
        return found

    text = lines_of(netlist)
    start = next((k for k, line in enumerate(text)
                  if re.match(rf"\s*\.subckt\s+{name}(\s|$)", line, re.I)), None)
    if start is None:
        raise BenchError(f"{netlist} holds no subcircuit {name}")
    stop = next((k for k in range(start, len(text)) if re.match(r"\s*\.ends\b", text[k], re.I)), None)
    if stop is None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return text[start:stop + 1]


def cards(lines):
    """Lines joined across + continuations, with comments removed."""
    joined = []
    for line in lines:
        text = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] += " " + text[1:]
        else:
            joined.append(text)
    return joined


def nets(lines):
    """Internal nets of a subcircuit made of x instances."""
    deck = cards(lines)
    ports = set(deck[0].split()[2:])
    found = set()
    for card in deck[1:]:
        words = card.split()
        if words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            found.update(node for node in nodes if node not in ports)
    return sorted(found)


def ngspice(folder, deck, text):
    """Write a deck, run it in batch mode and fail on any ngspice error."""
    (folder / deck).write_text(text)
    log = folder / (pathlib.Path(deck).stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    trouble = re.search(r"(?im)^.*\b(error|simulation\(s\) aborted|timestep too small|singular matrix)\b.*$", report)
    if done.returncode or trouble:
        reason = trouble[0].strip() if trouble else f"exit status {done.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {reason} (see {log})")


def table(path, columns):
    """Rows of a wrdata file, values only, with the column count checked."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 1 or data.shape[1] != 2 * columns:
        raise BenchError(f"{path}: expected {2 * columns} columns, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds NaN or infinite values")
    return data


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def circuit(header, netlist, cell="rusqa_ref", ramp=True):
    """The reference with its trim straps, fixture loads and an ammeter per output."""
    rail = "pwl(0 0 1u {vdd})" if ramp else "{vdd}"
    low = "pwl(0 0 1u {vlo})" if ramp else "{vlo}"
    return f"""\
.include "{header}"
.include "{netlist}"

* rails, LO buffers off
vdd   vdd     0  {rail}
vlo   vlo     0  {low}
rlo   vlo     0  10k
vtr1  lotrim1 0  {rail}
vtr0  lotrim0 0  0

xref  vdd 0 pgi pgq plol plou pfi pfq vbl vbu lotrim0 lotrim1 {cell}

* Gm mirror inputs
vigm_i  pgi   igm_i  0
xgi     igm_i igm_i  egi  0  npn13G2 Nx=1
xrgi    egi   0      0    rppd w=5e-6 l=0.5e-6
vigm_q  pgq   igm_q  0
xgq     igm_q igm_q  egq  0  npn13G2 Nx=1
xrgq    egq   0      0    rppd w=5e-6 l=0.5e-6

* LO-buffer bias inputs
vilo_l  plol  ilo_l  0
xll     ilo_l ilo_l  ell  0  npn13G2 Nx=1
xrll    ell   0      0    rppd w=1e-6 l=1e-6
vilo_u  plou  ilo_u  0
xlu     ilo_u ilo_u  elu  0  npn13G2 Nx=1
xrlu    elu   0      0    rppd w=1e-6 l=1e-6

* follower sink inputs
vief_i  pfi   ief_i  0
xfi     ief_i ief_i  0    0  sg13_hv_nmos w=20e-6 l=1e-6 ng=1 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6
vief_q  pfq   ief_q  0
xfq     ief_q ief_q  0    0  sg13_hv_nmos w=20e-6 l=1e-6 ng=1 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6

* quad base currents, about 50 uA each
xlbl    vbl   0      0    rppd w=1e-6 l=116e-6
xlbu    vbu   0      0    rppd w=1e-6 l=194e-6
"""


def ammeters():
    return " ".join(f"i(v{name})" for name in OUTPUTS)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ramp_run(header, netlist, folder, tag, kick=False, save=()):
    """Rail ramp over 1 us, read at 3 us; kick forces the reference on near the ramp's end.

    Returns the output currents and the voltages of the nets in save.
    """
    lines = [f"* rusqa_ref {tag}", circuit(header, netlist)]
    if kick:
        # Bench only: 50 uA into the core bases for the last 100 ns of the ramp,
        # when the rail can hold the on state by itself.
        lines.append(f"ikick 0 xref.{KICK_NODE} pwl(0 0 0.9u 0 0.901u 50u 1u 50u 1.001u 0)")
    probes = " ".join([ammeters()] + [f"v({net})" for net in save])
    lines.append(f"""\
.control
tran 1n {READ_AT:g} 0 1n
wrdata {tag}.txt {probes}
.endc
.end
""")
    ngspice(folder, f"{tag}.cir", "\n".join(lines))
    data = table(folder / f"{tag}.txt", len(OUTPUTS) + len(save))
    if abs(data[-1, 0] - READ_AT) > 1e-12:
        raise BenchError(f"{tag} ended at {data[-1, 0]:.4g} s, not at {READ_AT:g} s")
    values = data[-1, 1::2]
    currents = {name: values[k] for k, name in enumerate(OUTPUTS)}
    voltages = {net: values[len(OUTPUTS) + k] for k, net in enumerate(save)}
    return currents, voltages


def check_on(currents, what):
    """Raise unless every current lies within a factor 2 of its nominal value."""
    wrong = [f"{name} = {currents[name] * 1e6:.1f} uA" for name in OUTPUTS
             if not 0.5 * NOMINAL[name] <= currents[name] <= 2 * NOMINAL[name]]
    if wrong:
        raise BenchError(f"{what} is not an on state: {', '.join(wrong)}")
