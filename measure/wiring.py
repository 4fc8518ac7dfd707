"""First-hold wiring on the OTA's nets and p/n coupling of the phase and DAC lines, from the extracted banks and adder."""

import os
import sys
from collections import defaultdict

import codes
from bank_capacitors import BANKS, subcircuits, value

CELLS = ("int1_bank", "int2_bank", "adder")

# Nets of each cell that the first hold (p12) joins to the OTA's virtual ground and output, side p.
# Side n is the mirror. The adder's Ca1 samples the opposite output.
VIRTUAL_GROUND = {"int1_bank": ("vgp", "topp", "holdp_l"), "int2_bank": ("vgp",), "adder": ()}
OUTPUT = {"int1_bank": ("vop", "holdp_r"), "int2_bank": ("vop", "botp"), "adder": ("vop", "firstn")}

PHASE_LINES = ("p12", "p12_b", "p34e", "p34e_b", "p34", "p34_b", "rst1", "rst1_b", "p12e", "p12e_b",
               "p12t", "p12t_b", "p3", "p3_b", "p4", "p4_b", "rst2", "rst2_b")
DAC_LINES = (("d1p", "d1n"), ("d1p_b", "d1n_b"), ("d2p", "d2n"), ("d2p_b", "d2n_b"),
             ("dac1p", "dac1n"), ("dac2p", "dac2n"))
PLATE_PAIRS = {
    "int1_bank": (("topp", "topn"), ("csp", "csn"), ("holdp_l", "holdn_l"), ("holdp_r", "holdn_r"),
                  ("dac1p", "dac1n"), ("dac2p", "dac2n"), ("vgp", "vgn"), ("vop", "von")),
    "int2_bank": (("topp", "topn"), ("botp", "botn"), ("holdp_l", "holdn_l"), ("holdp_r", "holdn_r"),
                  ("vgp", "vgn"), ("vop", "von")),
    "adder": (("sump", "sumn"), ("inputp", "inputn"), ("firstp", "firstn"), ("secondp", "secondn"),
              ("vop", "von"), ("vinp", "vinn")),
}


def mirror(net):
    """The other side's name of a net of the banks and adder."""
    for p_net, n_net in [pair for pairs in PLATE_PAIRS.values() for pair in pairs]:
        if net == p_net:
            return n_net
        if net == n_net:
            return p_net
    raise codes.MeasureError(f"no mirror known for net {net}")


def couplings(text):
    """Per cell, the summed extracted capacitance between each pair of nets."""
    cells = subcircuits(text)
    found = {}
    for cell in CELLS:
        if cell not in cells:
            raise codes.MeasureError(f"the netlist has no subcircuit {cell}")
        pairs = defaultdict(float)
        for words in cells[cell]:
            if words[0].lower().startswith("c") and len(words) >= 4:
                first, second = words[1].lower(), words[2].lower()
                if first != second:
                    pairs[frozenset((first, second))] += value(words[3])
        # A schematic carries no wiring, and its zero would read as a met budget.
        if not pairs:
            raise codes.MeasureError(f"{cell} holds no wiring capacitance; is it the extraction?")
        nets = set()
        for words in cells[cell]:
            terminals = [word for word in words[1:] if "=" not in word]
            if words[0].lower().startswith("x"):
                terminals = terminals[:-1]
            elif words[0].lower().startswith("c"):
                terminals = terminals[:2]
            nets.update(word.lower() for word in terminals[:4])
        found[cell] = (pairs, nets)
    return found


def across(cell):
    """Plate pairs of the cell's capacitors, whose wiring the capacitor reader counts in the capacitor."""
    roles = BANKS[cell][1]
    return {frozenset(pair) for sides in roles.values() for pair in sides}


def wiring(found, nets_of, label):
    """Per side, the capacitance from the first hold's nets to every other net, summed over the cells."""
    totals = {}
    for side in "pn":
        total = 0.0
        for cell in CELLS:
            before = total
            pairs, present = found[cell]
            nets = set(nets_of[cell]) if side == "p" else {mirror(net) for net in nets_of[cell]}
            missing = nets - present
            if missing:
                raise codes.MeasureError(f"{cell} has no net {', '.join(sorted(missing))}")
            skip = across(cell)
            for pair, capacitance in pairs.items():
                if len(pair & nets) == 1 and pair not in skip:
                    total += capacitance
            print(f"{label} {side}, {cell}: {(total - before) * 1e15:.1f} fF", file=sys.stderr)
        totals[side] = total
    return totals


def imbalance(found):
    """The largest p/n difference of coupling from a phase or DAC line to a pair of plate nets."""
    worst, where = 0.0, ""
    for cell in CELLS:
        pairs, present = found[cell]
        coupling = lambda first, second: pairs.get(frozenset((first, second)), 0.0)
        for p_net, n_net in PLATE_PAIRS[cell]:
            if p_net not in present or n_net not in present:
                raise codes.MeasureError(f"{cell} has no net {p_net if p_net not in present else n_net}")
            checks = [(line, p_net, line, n_net) for line in PHASE_LINES]
            for first, second in DAC_LINES:
                if {first, second} != {p_net, n_net}:
                    checks += [(first, p_net, second, n_net), (first, n_net, second, p_net)]
            for line_a, net_a, line_b, net_b in checks:
                difference = abs(coupling(line_a, net_a) - coupling(line_b, net_b))
                if difference > worst:
                    worst, where = difference, f"{cell}: {line_a}-{net_a} against {line_b}-{net_b}"
    return worst, where


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding the extracted cells (default: $SIGNOFF_NETLIST)")
    options = parser.parse_args(arguments)
    if not options.netlist:
        raise codes.MeasureError("no netlist: give --netlist or run through signoff")
    found = couplings(codes.read_text(options.netlist))
    virtual_ground = wiring(found, VIRTUAL_GROUND, "virtual ground")
    output = wiring(found, OUTPUT, "output")
    worst, where = imbalance(found)
    print(f"largest p/n coupling difference at {where}", file=sys.stderr)
    return {
        "virtual_ground_p_ff": virtual_ground["p"] * 1e15,
        "virtual_ground_n_ff": virtual_ground["n"] * 1e15,
        "virtual_ground_ff": max(virtual_ground.values()) * 1e15,
        "output_p_ff": output["p"] * 1e15,
        "output_n_ff": output["n"] * 1e15,
        "output_ff": max(output.values()) * 1e15,
        "coupling_imbalance_ff": worst * 1e15,
    }


if __name__ == "__main__":
    codes.run(main)
