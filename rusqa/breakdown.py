# ------------------------------------------------------------------------------
# breakdown.py   IF offset by device group, from per-instance mismatch
# ------------------------------------------------------------------------------

import argparse
import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from rusqa.measure import MeasureError
from rusqa.netlist import ROOT
from rusqa.post import need, read_log

KIT_DEVICES = ("npn13G2", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos")
GROUPS = ("lower", "upper", "gm", "loads", "followers", "lobuf", "ref", "other")
FOLDERS = ("cells", "top", "models", "benches")
DECK = "benches/offset_short.sp"
CONFIG = "signoff/rusqa.toml"
ROW_SAMPLES = 30

INSTANCE = re.compile(rf"(?i)^(x\S*\s(?:.*?\s)?)({'|'.join(KIT_DEVICES)})(?=\s|$)")
MENTION = re.compile(rf"(?i)(?<![\w.])({'|'.join(KIT_DEVICES)})(?![\w.])")


# ------------------------------------------------------------------------------
# Netlist copies
# ------------------------------------------------------------------------------

def group_of(cell, instance):
    """Device group of a kit instance, from its subcircuit and instance name."""
    cell, instance = cell.lower(), instance.lower()
    if cell == "rusqa_chan":
        for prefix, group in (("xqg", "gm"), ("xql", "lower"), ("xqu", "upper"), ("xrl", "loads")):
            if instance.startswith(prefix):
                return group
        return "other"
    return {"rusqa_ifbuf": "followers", "rusqa_lobuf": "lobuf", "rusqa_ref": "ref"}.get(cell, "other")


def switch_off(text, keep):
    """Netlist text with mm_ok=0 on every kit instance outside group keep, and the instances of each group.

    keep "all" leaves every draw on and "none" turns every one off.
    """
    if keep not in (*GROUPS, "all", "none"):
        raise MeasureError(f"unknown device group '{keep}'")
    counts = dict.fromkeys(GROUPS, 0)
    cell, lines = "", []
    for line in text.split("\n"):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            cell = words[1]
        elif head == ".ends":
            cell = ""
        found = INSTANCE.match(line) if head.startswith("x") else None
        if found:
            group = group_of(cell, words[0])
            counts[group] += 1
            if keep != "all" and group != keep:
                line = f"{found[1]}{found[2]} mm_ok=0{line[found.end():]}"
        elif head.startswith("+") and MENTION.search(line.split("$")[0].split(";")[0]):
            # A kit device named on a continuation line would escape the switch.
            raise MeasureError(f"kit device on a continuation line in {cell or 'the top level'}: {line.strip()}")
        lines.append(line)
    return "\n".join(lines), counts


def copy_netlists(root, folder, keep):
    """Copies of the project's netlists and benches under folder, switched for group keep."""
    counts = dict.fromkeys(GROUPS, 0)
    for name in FOLDERS:
        target = folder / name
        if target.exists():
            shutil.rmtree(target)
        target.mkdir(parents=True)
        for path in sorted((root / name).iterdir()):
            if path.suffix not in (".sp", ".inc"):
                continue
            text = path.read_text()
            if name != "benches":
                text, found = switch_off(text, keep)
                counts = {group: counts[group] + found[group] for group in GROUPS}
            (target / path.name).write_text(text)
    return counts


def copy_config(root, folder, deck):
    """The configuration with its schematics and offset deck taken from folder."""
    text = (root / CONFIG).read_text()
    text, cells = re.subn(r'(?m)^(schematic\s*=\s*")([^"]*)"', lambda m: f'{m[1]}{folder.relative_to(root)}/{m[2]}"', text)
    block = re.search(r'(?ms)^\[\[bench\]\]\s*\nname\s*=\s*"offset"\s*\n(.*?)(?=^\[|\Z)', text)
    if cells != 1 or not block:
        raise MeasureError(f"{CONFIG}: expected one schematic line and an offset bench")
    body, decks = re.subn(r'(?m)^(deck\s*=\s*")[^"]*"', lambda m: f'{m[1]}{folder.relative_to(root)}/{deck}"', block[1])
    if decks != 1:
        raise MeasureError(f"{CONFIG}: the offset bench has no deck line")
    path = folder / "rusqa.toml"
    path.write_text(text[:block.start(1)] + body + text[block.end(1):])
    return path


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_samples(run, samples):
    """I and Q offsets in volts of samples 1 to samples from a signoff sim run folder."""
    found = []
    for seed in range(1, samples + 1):
        values = read_log(run / "spec" / "offset" / f"tt_sample_{seed}" / "run.log")
        found.append((seed, need(values, "vos_i"), need(values, "vos_q")))
    return found


def summary(samples):
    """rms of each channel and the worst channel magnitude with its seed, all in volts."""
    if not samples:
        raise MeasureError("no samples")
    for seed, *values in samples:
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"sample {seed} holds a non-finite offset")
    count = len(samples)
    rms_i = math.sqrt(sum(i * i for _, i, _ in samples) / count)
    rms_q = math.sqrt(sum(q * q for _, _, q in samples) / count)
    worst_seed, worst = max(((seed, max(abs(i), abs(q))) for seed, i, q in samples), key=lambda pair: pair[1])
    return {"rms_i": rms_i, "rms_q": rms_q, "worst": worst, "worst_seed": worst_seed}


def table(rows, samples):
    """Aligned text table of the groups, with the root sum of squares of the single groups."""
    lines = [f"IF offset by device group, {samples} samples (seeds 1 to {samples}), tt, schematic, {DECK}"]
    if samples < ROW_SAMPLES:
        lines.append(f"shorter than the offset row's {ROW_SAMPLES} samples")
    lines += [
             f"{'group':<10} {'lines':>7} {'rms I mV':>9} {'rms Q mV':>9} {'worst mV':>9} {'seed':>5} {'CPU min':>8}"]
    for group, devices, figures, minutes in rows:
        lines.append(f"{group:<10} {devices:>7} {1e3 * figures['rms_i']:>9.2f} {1e3 * figures['rms_q']:>9.2f} "
                     f"{1e3 * figures['worst']:>9.2f} {figures['worst_seed']:>5} {minutes:>8.1f}")
    single = [figures for group, _, figures, _ in rows if group in GROUPS]
    if single:
        total_i = math.sqrt(sum(f["rms_i"] ** 2 for f in single))
        total_q = math.sqrt(sum(f["rms_q"] ** 2 for f in single))
        lines.append(f"{'rss':<10} {'':>7} {1e3 * total_i:>9.2f} {1e3 * total_q:>9.2f}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(root, folder, samples, jobs):
    config = copy_config(root, folder, DECK)
    run = folder / "run"
    # The schematic copies carry the per-instance switches; the drawn core's
    # extraction would draw every instance's mismatch.
    command = ["signoff", "sim", str(config.relative_to(root)), "offset", "--corner", "tt", "--schematic",
               "--samples", str(samples), "-j", str(jobs), "--out", str(run.relative_to(root))]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "sim.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    (folder / "cpu_minutes").write_text(f"{minutes:.2f}\n")
    return run


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rusqa.breakdown")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/breakdown")
    parser.add_argument("--table-only", action="store_true", help="read the run folders of an earlier call")
    args = parser.parse_args(argv[1:])
    groups = [group for group in args.groups.split(",") if group]
    if args.samples < 2:
        parser.error("--samples takes 2 or more")
    out = (ROOT / args.out).resolve()
    rows = []
    try:
        for group in groups:
            folder = out / group
            devices = copy_netlists(ROOT, folder, group)
            kept = sum(devices.values()) if group == "all" else 0 if group == "none" else devices[group]
            if not args.table_only:
                simulate(ROOT, folder, args.samples, args.jobs)
            cpu = folder / "cpu_minutes"
            minutes = float(cpu.read_text()) if cpu.exists() else math.nan
            rows.append((group, kept, summary(read_samples(folder / "run", args.samples)), minutes))
    except MeasureError as error:
        print(f"breakdown: {error}", file=sys.stderr)
        return 1
    text = table(rows, args.samples)
    (out / "table.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
