#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# refloop.py   Gain margin of the reference's self-bias loop
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from reference import (OUTPUTS, BenchError, cards, check_on, circuit, nets, ngspice,  # noqa: E402
                     ramp_run, settings, subcircuit, table)
from rusqa.bias import gain_margin_db  # noqa: E402

BREAK_DEVICE = "xmp1"
BREAK_NET = "core_gate"
BREAK_PIN = 1            # gate, the second node of a MOS instance
INJECT_NET = "loop_inject"
TOP_NETS = ("vbl", "vbu") + OUTPUTS
# Without nodesets on the stand-ins' emitters the .op starts them at 0 V under
# a forward-biased base, and at fast HBTs with slow resistors and 125 C the
# rppd's thermal node goes singular.
FIXTURE_NETS = ("egi", "egq", "ell", "elu")
DEAD = -100.0


def broken(lines):
    """The reference renamed rusqa_ref_brk, opened at the gate of BREAK_DEVICE.

    The gate goes to its own net, held at the operating point through a huge
    inductor from the loop and driven through a huge capacitor by the test
    source.
    """
    deck = cards(lines)
    head = deck[0].split()
    head[1] = "rusqa_ref_brk"
    body = []
    hits = 0
    for card in deck[1:-1]:
        words = card.split()
        if words[0].lower() == BREAK_DEVICE:
            if words[1 + BREAK_PIN] != BREAK_NET:
                raise BenchError(f"{BREAK_DEVICE} has {words[1 + BREAK_PIN]} at its gate, not {BREAK_NET}")
            words[1 + BREAK_PIN] = INJECT_NET
            hits += 1
        body.append(" ".join(words))
    if hits != 1:
        raise BenchError(f"rusqa_ref holds {hits} devices named {BREAK_DEVICE}")
    body += [f"lbreak {BREAK_NET} {INJECT_NET} 1e9",
             f"cbreak {INJECT_NET} source 1e9",
             "vbreak source 0 dc 0 ac 1"]
    return "\n".join([" ".join(head), *body, ".ends rusqa_ref_brk", ""])


def main():
    header, netlist, folder = settings()
    cell = subcircuit(netlist, "rusqa_ref")
    inner = nets(cell)
    if BREAK_NET not in inner:
        raise BenchError(f"rusqa_ref has no net {BREAK_NET}")
    (folder / "rusqa_ref_brk.sp").write_text(broken(cell))

    # on state from a forced start, with every net for the nodesets
    probes = [f"xref.{net}" for net in inner] + list(TOP_NETS) + list(FIXTURE_NETS)
    on, volts = ramp_run(header, netlist, folder, "onstate", kick=True, save=probes)
    try:
        check_on(on, "the forced run")
    except BenchError as error:
        print(f"refloop: {error}", file=sys.stderr)
        print(f"gain_margin_db = {DEAD:g}")
        return

    nodesets = [f".nodeset v({net})={volts[net]:.6g}" for net in probes]
    nodesets.append(f".nodeset v(xref.{INJECT_NET})={volts['xref.' + BREAK_NET]:.6g}")
    text = "\n".join([
        "* rusqa_ref loop gain",
        circuit(header, netlist, cell="rusqa_ref_brk", ramp=False),
        '.include "rusqa_ref_brk.sp"',
        *nodesets,
        ".control",
        "op",
        f"wrdata acop.txt {' '.join(f'i(v{name})' for name in OUTPUTS)}",
        "ac dec 40 1k 1T",
        f"wrdata loop.txt v(xref.{BREAK_NET}) v(xref.{INJECT_NET})",
        ".endc",
        ".end",
        ""])
    ngspice(folder, "loop.cir", text)

    point = table(folder / "acop.txt", len(OUTPUTS))[0, 1::2]
    drift = {name: abs(point[k] / on[name] - 1) for k, name in enumerate(OUTPUTS)}
    far = [f"{name} off by {share * 100:.1f} %" for name, share in drift.items() if not share <= 0.1]
    if far:
        print(f"refloop: the .ac operating point is not the on state: {', '.join(far)}", file=sys.stderr)
        print(f"gain_margin_db = {DEAD:g}")
        return

    try:
        data = np.loadtxt(folder / "loop.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read loop.txt: {error}") from None
    if data.shape[1] != 6 or data.shape[0] < 2:
        raise BenchError(f"loop.txt: expected 6 columns, found shape {data.shape}")
    freq = data[:, 0]
    returned = data[:, 1] + 1j * data[:, 2]
    injected = data[:, 4] + 1j * data[:, 5]
    if np.any(injected == 0):
        raise BenchError("the injected voltage is zero at some frequency")
    loop = returned / injected     # positive feedback gives phase 0

    dc = loop[0]
    print(f"loop_gain_dc_db = {20 * np.log10(abs(dc)):.4g}")
    print(f"loop_phase_dc_deg = {np.degrees(np.angle(dc)):.4g}")
    margin = gain_margin_db(freq, loop)
    if not np.isfinite(margin):
        raise BenchError("the loop gain never has zero phase, so the break is not in a positive-feedback loop")
    print(f"gain_margin_db = {margin:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"refloop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
