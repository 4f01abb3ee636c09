#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py   Block runs, then the real-number model
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from blocks import parameters  # noqa: E402
from reference import BenchError, settings  # noqa: E402
from rusqa import model  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "model" / model.BINARY


def binary(folder):
    """The model built by make model-build, or a fresh build in the run folder.

    A build older than the model's source is never used.
    """
    if BUILT.is_file() and BUILT.stat().st_mtime >= model.SOURCE.stat().st_mtime:
        return BUILT
    return model.build(folder / "verilator")


def model_figures(header, netlist, folder, tables=False):
    """Parameters from this corner's block runs, then the model's figures."""
    values, side = parameters(header, netlist, folder)
    params = folder / "model.params"
    model.write_params(params, values)
    extra = {}
    if tables:
        extra = {"phase_table": folder / "model_phase.txt", "compression_table": folder / "model_compression.txt"}
    figures = model.run(binary(folder), params, folder, **extra)
    return figures, side


def main():
    header, netlist, folder = settings()
    figures, side = model_figures(header, netlist, folder, tables=True)
    for name in ("p1db_dbm", "p1db_i_dbm", "p1db_q_dbm", "cg_i_db", "cg_q_db"):
        print(f"{name} = {figures[name]:.6g}")
    for name, value in side.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
