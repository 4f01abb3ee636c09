# ------------------------------------------------------------------------------
# drc.py   Kit KLayout DRC of the drawn core, one thread
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

DECKS = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc"))

# The main deck runs twice, front end in deep mode and back end flat, as the
# sign-off does; the maximal deck adds the rules that the main one leaves out.
RUNS = {
    "front":   (DECKS / "ihp-sg13g2.drc", {"run_mode": "deep", "no_beol": "true", "no_offgrid": "true",
                                            "no_angle": "true", "no_pin": "true", "no_forbidden": "true"}),
    "back":    (DECKS / "ihp-sg13g2.drc", {"run_mode": "flat", "no_feol": "true"}),
    "maximal": (DECKS / "rule_decks/sg13g2_maximal.drc", {"run_mode": "flat"}),
}


def run(gds, top, folder):
    folder.mkdir(parents=True, exist_ok=True)
    found = Counter()
    for name, (deck, switches) in RUNS.items():
        report = folder / f"{name}.lyrdb"
        report.unlink(missing_ok=True)
        values = {"input": gds.resolve(), "report": report.resolve(), "topcell": top, "top_cell": top,
                  "threads": 1, "thr": 1, "log": os.devnull, "no_recommended": "false"} | switches
        argv = ["klayout", "-b", "-r", str(deck)] + [w for k, v in values.items() for w in ("-rd", f"{k}={v}")]
        with open(folder / f"{name}.log", "w") as log:
            subprocess.run(argv, stdout=log, stderr=subprocess.STDOUT, check=True)
        root = ElementTree.parse(report).getroot()
        for item in root.iterfind("items/item"):
            found[item.findtext("category", "").strip("'\"")] += 1
    return found


if __name__ == "__main__":
    gds, top = Path(sys.argv[1]), sys.argv[2]
    found = run(gds, top, Path(sys.argv[3]) if len(sys.argv) > 3 else gds.parent / "drc")
    for rule, count in sorted(found.items()):
        print(f"{rule:24} {count}")
    print(f"drc: {sum(found.values())} errors in {top}")
    sys.exit(1 if found else 0)
