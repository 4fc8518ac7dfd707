"""Rewrite a deck's device probes from schematic names to the names of a flat extracted netlist."""

import re

import codes
from bank_capacitors import subcircuits

# Instance of each drawn cell in carvox_analog, and its subcircuit
CELLS = {"xfirst": "int1_bank", "xsecond": "int2_bank", "xadder": "adder"}
PROBE = re.compile(r"@m\.xcore\.(\w+)\.(\w+)\.m(sky130_fd_pr__\w+)\[(gds)\]")


def width(words):
    for word in words[6:]:
        key, _, value = word.partition("=")
        if key.lower() == "w":
            try:
                return float(value)
            except ValueError:
                raise codes.MeasureError(f"{words[0]}: width '{value}' is not a number") from None
    raise codes.MeasureError(f"{words[0]} has no width")


def devices(text, cell):
    """Each MOS of a subcircuit: name, model, drain, gate, source, width."""
    cells = subcircuits(text)
    if cell not in cells:
        raise codes.MeasureError(f"no subcircuit {cell}")
    found = []
    for words in cells[cell]:
        if words[0].lower().startswith("x") and len(words) > 5 and "fet" in words[5].lower():
            found.append((words[0].lower(), words[5].lower(), words[1].lower(), words[2].lower(), words[3].lower(),
                          width(words)))
    return found


def mapping(schematic, netlist, cell):
    """Schematic device name to the netlist devices drawn for it, matched by model, gate and the channel's
    two ends. A device drawn as parallel pieces maps to all of them, whose widths must add up to its own."""
    drawn = devices(netlist, cell)
    names = {entry[0] for entry in drawn}
    result = {}
    for name, model, drain, gate, source, size in devices(schematic, cell):
        if name in names:
            result[name] = [name]
            continue
        matches = [entry for entry in drawn
                   if entry[1] == model and entry[3] == gate and {entry[2], entry[4]} == {drain, source}]
        total = sum(entry[5] for entry in matches)
        if not matches or abs(total - size) > 0.01 * size:
            raise codes.MeasureError(f"{cell}: {name} ({model}, gate {gate}, {drain} to {source}, W={size:g}) "
                                     f"matches {len(matches)} devices of the netlist, of W={total:g} in all")
        result[name] = [entry[0] for entry in matches]
    return result


def rewrite(deck, schematics, netlist):
    """The deck with every probe of a drawn cell's device renamed."""
    maps = {}

    def rename(match, saved=False):
        instance, name, model, quantity = match.group(1), match.group(2), match.group(3), match.group(4)
        if instance not in CELLS:
            return match.group(0)
        cell = CELLS[instance]
        if cell not in maps:
            maps[cell] = mapping(schematics[cell], netlist, cell)
        if name not in maps[cell]:
            raise codes.MeasureError(f"{cell} has no device {name} in its schematic")
        terms = [f"@m.xcore.{instance}.{piece}.m{model}[{quantity}]" for piece in maps[cell][name]]
        if saved:
            return " ".join(terms)
        return terms[0] if len(terms) == 1 else "(" + " + ".join(terms) + ")"

    # A .save line takes each piece on its own, an expression their sum.
    lines = []
    for line in deck.splitlines(keepends=True):
        saved = line.lower().startswith(".save")
        lines.append(PROBE.sub(lambda match: rename(match, saved), line))
    return "".join(lines)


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
