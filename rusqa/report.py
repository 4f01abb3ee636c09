# ------------------------------------------------------------------------------
# report.py   Figures from the lines that signoff sim prints
# ------------------------------------------------------------------------------

import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def parse(text, bench):
    """Runs of one bench as a list of (corner, conditions, figures)."""
    runs = []
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench)} (\S+)((?: \w+=\S+)*): (.*)$", line.strip())
        if not match:
            continue
        corner, at, body = match.groups()
        conditions = dict(pair.split("=", 1) for pair in at.split())
        figures = {}
        for name, value in re.findall(rf"(\w+)=({NUMBER})(?=,|$)", body):
            figures[name] = float(value)
        runs.append((corner, {key: float(value) for key, value in conditions.items()}, figures))
    if not runs:
        raise ReportError(f"signoff sim printed no run of bench {bench}")
    return runs


def figure(runs, name):
    values = [figures[name] for _, _, figures in runs if name in figures]
    if len(values) != len(runs):
        raise ReportError(f"{len(runs) - len(values)} of {len(runs)} runs printed no {name}")
    return values


def main(argv):
    text = sys.stdin.read()
    sys.stdout.write(text)
    try:
        runs = [run for run in parse(text, "mixer") if not run[1]]
        if len(runs) != 1:
            raise ReportError(f"expected one mixer run at the corner's own conditions, found {len(runs)}")
        gains = {name: figure(runs, name)[0] for name in ("cg_i_db", "cg_q_db")}
    except ReportError as error:
        print(f"make typ: {error}", file=sys.stderr)
        return 1
    corner = runs[0][0]
    print(f"\nConversion gain at {corner}, schematic: I {gains['cg_i_db']:.2f} dB, Q {gains['cg_q_db']:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
