"""Rewrite a deck's device probes from schematic names to the names of a flat extracted netlist."""

import re

import codes
from bank_capacitors import subcircuits

# Instance of each drawn cell in carvox_analog, and its subcircuit
CELLS = {"xfirst": "int1_bank", "xsecond": "int2_bank"}
PROBE = re.compile(r"@m\.xcore\.(\w+)\.(\w+)\.m(sky130_fd_pr__\w+)\[")


def devices(text, cell):
    """Each MOS of a subcircuit: name, model, drain, gate, source."""
    cells = subcircuits(text)
    if cell not in cells:
        raise codes.MeasureError(f"no subcircuit {cell}")
    found = []
    for words in cells[cell]:
        if words[0].lower().startswith("x") and len(words) > 5 and "fet" in words[5].lower():
            found.append((words[0].lower(), words[5].lower(), words[1].lower(), words[2].lower(), words[3].lower()))
    return found


def mapping(schematic, netlist, cell):
    """Schematic device name to netlist device name, matched by model, gate and the channel's two ends."""
    drawn = devices(netlist, cell)
    names = {name for name, *_ in drawn}
    result = {}
    for name, model, drain, gate, source in devices(schematic, cell):
        if name in names:
            result[name] = name
            continue
        matches = [other for other, other_model, other_drain, other_gate, other_source in drawn
                   if other_model == model and other_gate == gate and {other_drain, other_source} == {drain, source}]
        if len(matches) != 1:
            raise codes.MeasureError(f"{cell}: {name} ({model}, gate {gate}, {drain} to {source}) "
                                     f"matches {len(matches)} devices of the netlist")
        result[name] = matches[0]
    return result


def rewrite(deck, schematics, netlist):
    """The deck with every probe of a drawn cell's device renamed."""
    maps = {}

    def rename(match):
        instance, name, model = match.group(1), match.group(2), match.group(3)
        if instance not in CELLS:
            return match.group(0)
        cell = CELLS[instance]
        if cell not in maps:
            maps[cell] = mapping(schematics[cell], netlist, cell)
        if name not in maps[cell]:
            raise codes.MeasureError(f"{cell} has no device {name} in its schematic")
        return f"@m.xcore.{instance}.{maps[cell][name]}.m{model}["

    return PROBE.sub(rename, deck)


def main(arguments):
    parser = codes.Parser(description=__doc__)
    parser.add_argument("--deck", required=True, help="deck to rewrite in place")
    parser.add_argument("--netlist", required=True, help="the cells' netlist, as $SIGNOFF_NETLIST gives it")
    parser.add_argument("--schematic", nargs="+", required=True, help="schematic netlists of the drawn cells")
    options = parser.parse_args(arguments)
    schematics = {}
    for path in options.schematic:
        text = codes.read_text(path)
        for cell in CELLS.values():
            if re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
                schematics[cell] = text
    missing = sorted(set(CELLS.values()) - set(schematics))
    if missing:
        raise codes.MeasureError(f"no schematic given for {' '.join(missing)}")
    deck = codes.resolve(options.deck)
    text = codes.read_text(deck)
    deck.write_text(rewrite(text, schematics, codes.read_text(options.netlist)))
    return {}


if __name__ == "__main__":
    codes.run(main)
