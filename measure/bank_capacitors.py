"""ngspice lines that read the capacitors of the banks and the adder from a netlist, schematic or extracted."""

import re
from collections import defaultdict

import codes

MARKER = "* Bank capacitors"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Plates of each capacitor a side, top first, and the bank's instance in carvox_analog
BANKS = {
    "int1_bank": ("xfirst", {
        "cs1": (("topp", "csp"), ("topn", "csn")),
        "ch1": (("holdp_l", "holdp_r"), ("holdn_l", "holdn_r")),
        "cd1": (("topp", "dac1p"), ("topn", "dac1n")),
        "cd2": (("topp", "dac2p"), ("topn", "dac2n")),
    }),
    "int2_bank": ("xsecond", {
        "cs2": (("topp", "botp"), ("topn", "botn")),
        "ch2": (("holdp_l", "holdp_r"), ("holdn_l", "holdn_r")),
    }),
    "adder": ("xadder", {
        "ca": (("sump", "inputp"), ("sumn", "inputn")),
        "ca1": (("sump", "firstp"), ("sumn", "firstn")),
        "ca2": (("sump", "secondp"), ("sumn", "secondn")),
    }),
}
UNITS = {"cs1": 3, "ch1": 8, "cd1": 1, "cd2": 1, "cs2": 1, "ch2": 3, "ca": 3, "ca1": 8, "ca2": 24}
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def subcircuits(text):
    """Each subcircuit's element lines, continuation lines joined, by name."""
    joined = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name].append(words)
    return found


def value(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpan]?)f?", word.lower())
    if not match:
        raise codes.MeasureError(f"capacitance '{word}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def multiplier(words):
    """Units of one MIM device: its m, which ngspice already folds into the capacitance it reports."""
    for word in words[4:]:
        key, _, number = word.partition("=")
        if key.lower() == "m":
            try:
                count = float(number)
            except ValueError:
                raise codes.MeasureError(f"{words[0]}: multiplier '{number}' is not a number") from None
            if count < 1 or count != int(count):
                raise codes.MeasureError(f"{words[0]}: multiplier {number} is not a whole number of units")
            return int(count)
    return 1


def capacitors(text, banks=tuple(BANKS)):
    """Per bank and capacitor: the MIM devices on each side and any wiring capacitance across their plates."""
    cells = subcircuits(text)
    result = {}
    for bank in banks:
        instance, roles = BANKS[bank]
        if bank not in cells:
            raise codes.MeasureError(f"the netlist has no subcircuit {bank}")
        devices, units, wiring = defaultdict(list), defaultdict(int), defaultdict(float)
        plates = {pair: (role, side) for role, sides in roles.items() for side, pair in enumerate(sides)}
        for words in cells[bank]:
            element = words[0].lower()
            if element.startswith("x") and len(words) > 3 and words[3].lower() == MIM:
                pair = (words[1].lower(), words[2].lower())
                if pair[0] == pair[1]:
                    continue
                if pair not in plates:
                    raise codes.MeasureError(f"{bank}: MIM {words[0]} joins {pair[0]} and {pair[1]}, "
                                             f"which are no capacitor's plates")
                devices[plates[pair]].append(f"@c.{instance}.{element}.c1[capacitance]")
                units[plates[pair]] += multiplier(words)
            elif element.startswith("c") and len(words) >= 4:
                pair = tuple(sorted((words[1].lower(), words[2].lower())))
                for (top, bottom), key in plates.items():
                    if pair == tuple(sorted((top, bottom))):
                        wiring[key] += value(words[3])
        # A capacitor is read with the units that are drawn, so a wrong count reaches the model as
        # it would reach the loop; LVS holds the count itself. Only a missing capacitor is refused.
        for role in roles:
            for side in (0, 1):
                if not units[(role, side)]:
                    raise codes.MeasureError(f"{bank}: {role} has no units on side {'pn'[side]}, "
                                             f"expected {UNITS[role]}")
        result[bank] = (roles, devices, wiring)
    return result


def lines(text, banks=tuple(BANKS)):
    """let lines for every capacitor, a side's mean, with their wiring across the plates."""
    output = []
    for bank, (roles, devices, wiring) in capacitors(text, banks).items():
        for role in roles:
            sides = []
            for side in (0, 1):
                terms = devices[(role, side)] + [f"{wiring[(role, side)]:.6g}"]
                sides.append(" + ".join(terms))
            output.append(f"let {role} = (({sides[0]}) + ({sides[1]})) / 2")
    return output


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="the cells' netlist, as $SIGNOFF_NETLIST gives it")
    parser.add_argument("--deck", required=True, help="deck whose marker line is replaced")
    parser.add_argument("--bank", choices=sorted(BANKS), action="append", help="one cell only (default: all)")
    options = parser.parse_args(arguments)
    deck = codes.resolve(options.deck)
    text = codes.read_text(deck)
    if text.count(MARKER + "\n") != 1:
        raise codes.MeasureError(f"{deck} must hold the line '{MARKER}' once")
    found = lines(codes.read_text(options.netlist), tuple(options.bank or BANKS))
    deck.write_text(text.replace(MARKER + "\n", "\n".join(found) + "\n"))
    return {}


if __name__ == "__main__":
    codes.run(main)
