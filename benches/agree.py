#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agree.py   Model gain against the transistor mixer
# ------------------------------------------------------------------------------

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import model_figures  # noqa: E402
from reference import BenchError, ngspice, settings  # noqa: E402
from rusqa import measure, model, post  # noqa: E402
from rusqa.measure import MeasureError  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
INCLUDE = re.compile(r'\s*\.include\s+"?([^"\s]+)"?', re.I)

# The mixer bench fits the IF over 130 LO periods. Here 65 are enough: at tt
# the gains read 3.302 and 3.589 dB against 3.297 and 3.570 dB over 130.
MIXER_TRAN = ".tran 0.2p 2.87n 1.2n 0.2p"
SHORT_TRAN = ".tran 0.2p 2.034n 1.2n 0.2p"
PERIODS = measure.AGREE_PERIODS


def inline(path):
    """Lines of a deck with its includes read in, stress probes left out."""
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        if found and found[1].startswith("probes"):
            continue
        if found:
            lines += inline((path.parent / found[1]).resolve())
        else:
            lines.append(line)
    return lines


def transistor_gains(header, netlist, folder):
    """Transistor gains from the mixer bench's deck, shortened and without the stress probes."""
    lines = inline(BENCHES / "mixer.sp")
    if lines.count(MIXER_TRAN) != 1:
        raise BenchError(f"the mixer deck holds no line {MIXER_TRAN}")
    lines[lines.index(MIXER_TRAN)] = SHORT_TRAN
    deck = [lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:], ""]
    run = folder / "mixer"
    run.mkdir(exist_ok=True)
    ngspice(run, "run.cir", "\n".join(deck))
    try:
        values = post.read_log(run / "run.log")
        lo_hz = post.need(values, "lo_hz")
        rf_peak = measure.RF_PEAK_V * 10 ** ((post.need(values, "pin_dbm") + 40) / 20)
        time, traces = measure.read_columns(run / "mixer.txt", 12)
        stop = float(time[-1])
        start = stop - PERIODS / lo_hz
        return [measure.gain_db(measure.fitted_phasor(time, trace, measure.IF_HZ, start, stop), rf_peak)
                for trace in traces[:2]]
    except MeasureError as error:
        raise BenchError(f"mixer run: {error}") from None


def main():
    header, netlist, folder = settings()
    figures, _ = model_figures(header, netlist, folder)
    cg_i, cg_q = transistor_gains(header, netlist, folder)
    error = max(abs(figures["cg_i_db"] - cg_i), abs(figures["cg_q_db"] - cg_q))
    print(f"cg_error_db = {error:.6g}")
    print(f"model_cg_i_db = {figures['cg_i_db']:.6g}")
    print(f"model_cg_q_db = {figures['cg_q_db']:.6g}")
    print(f"mixer_cg_i_db = {cg_i:.6g}")
    print(f"mixer_cg_q_db = {cg_q:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
