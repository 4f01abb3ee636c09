# ------------------------------------------------------------------------------
# wiring.py   Extracted wiring capacitance of the core by net group
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from rusqa.measure import MeasureError
from rusqa.post import wiring

GROUPS = {
    "ce": ("cei_p", "cei_n", "ceq_p", "ceq_n"),
    "cg": ("xchi_cg_p", "xchi_cg_n", "xchq_cg_p", "xchq_cg_n", "cgi_p", "cgi_n", "cgq_p", "cgq_n"),
    "lo": ("lol_p", "lol_n", "lou_p", "lou_n"),
    "ld": ("ifi_p", "ifi_n", "ifq_p", "ifq_n"),
    "rf": ("rfi_p", "rfi_n", "rfq_p", "rfq_n"),
    "eg": ("xchi_eg_p", "xchi_eg_n", "xchq_eg_p", "xchq_eg_n"),
}
CHANNELS = ("xchi_", "xchq_")
# core ports whose nets have other names in the core-alone bench
PORT_NETS = {"gnd": "0", "ifi_p": "ldi_p", "ifi_n": "ldi_n", "ifq_p": "ldq_p", "ifq_n": "ldq_n"}


def schematic_node(net, instance="xcore"):
    """The node of the schematic core-alone bench that an extracted net stands for.

    Extracted inner nets (xchi_cg_p) become hierarchical names
    (xcore.xchi.cg_p). Floating metal (net_...) is taken as ground.
    """
    if net.startswith("net_"):
        return "0"
    for channel in CHANNELS:
        if net.startswith(channel):
            return f"{instance}.{channel[:-1]}.{net[len(channel):]}"
    return PORT_NETS.get(net, net)


REST = "rest"
EVERY = "all"


def group_cards(pairs, group):
    """Capacitor cards for every extracted capacitance that touches a net of group, scaled by wire_<group>.

    A capacitance between two groups belongs to both. The group rest holds
    every capacitance that touches none of the named groups (mirror, rail
    and floating nets), and the group all every capacitance
    once.
    """
    if group not in GROUPS and group not in (REST, EVERY):
        raise MeasureError(f"unknown net group '{group}'")
    grouped = {net for nets in GROUPS.values() for net in nets}
    cards = []
    total = 0.0
    for (first, second), femto in sorted(pairs.items()):
        if group == REST:
            if first in grouped or second in grouped:
                continue
        elif group != EVERY and first not in GROUPS[group] and second not in GROUPS[group]:
            continue
        one, two = schematic_node(first), schematic_node(second)
        if one == two or not femto > 0:
            continue
        cards.append(f"cw_{group}_{len(cards)} {one} {two} {{wire_{group}*{femto:.6g}f}}")
        total += femto
    if not cards:
        raise MeasureError(f"the netlist holds no capacitance on the {group} nets")
    return cards, total


def include(netlist):
    """The text of corealone_wiring.inc from an extracted core netlist."""
    pairs = wiring(netlist)
    lines = ["* corealone_wiring.inc   Extracted core wiring capacitance by net group",
             f"* Made by python3 -m rusqa.wiring from {Path(netlist).name}; do not edit.", ""]
    for group in (*GROUPS, REST, EVERY):
        cards, total = group_cards(pairs, group)
        lines += [f"* {group} nets, {total:.1f} fF", *cards, ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m rusqa.wiring EXTRACTED_NETLIST > benches/corealone_wiring.inc", file=sys.stderr)
        return 2
    try:
        text = include(argv[1])
    except MeasureError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
