# ----------------------------------------------------------------------------
# gate_wiring.py    Extracted wiring capacitance on one net
# ----------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

# SPICE scale factors, as ngspice reads them
SCALE = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}

# A trailing F after a scale factor is the unit (1.2fF, 3pF). Alone it is femto, so
# 1e-15F reads as 1e-30 F, as ngspice reads it.
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(f)?", re.IGNORECASE)


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def cards(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"no such netlist: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def subcircuit(lines, path, name=None):
    bodies = {}
    current = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            current = words[1]
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            if keyword in (".include", ".lib"):
                raise NetlistError(f"{path}:{number}: {words[0]} inside .subckt {current} cannot be followed")
            bodies[current].append((number, words))

    if not bodies:
        raise NetlistError(f"{path}: no .subckt, so this is not a cell's netlist")
    if name is None:
        if len(bodies) != 1:
            raise NetlistError(f"{path}: {len(bodies)} subcircuits ({', '.join(bodies)}), name one with --cell")
        name = next(iter(bodies))
    if name not in bodies:
        raise NetlistError(f"{path}: no .subckt {name}")
    return name, bodies[name]


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        return None
    scale = SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


# ----------------------------------------------------------------------------
# Sum
# ----------------------------------------------------------------------------
def wiring(path, net="gate", cell=None):
    name, body = subcircuit(cards(path), path, cell)

    total = 0.0
    count = 0
    seen = False
    nets = set()
    for number, words in body:
        if words[0].startswith("."):
            continue
        terminals = [word for word in words[1:] if "=" not in word]
        nets.update(terminals)
        seen = seen or net in terminals
        if words[0][0] not in "cC":
            continue

        value = farads(words[3]) if len(words) == 4 else None
        if value is None:
            raise NetlistError(f"{path}:{number}: cannot read the capacitor {' '.join(words)}")
        plates = words[1:3]
        # Both plates on the net store no charge from it
        if plates.count(net) == 1:
            total += value
            count += 1

    if not seen:
        others = sorted(other for other in nets if other.lower() == net.lower())
        hint = f" (the netlist has {', '.join(others)})" if others else ""
        raise NetlistError(f"{path}: net {net} is on no element of {name}{hint}")
    if count == 0:
        raise NetlistError(f"{path}: no capacitor on net {net} in {name}, so the netlist holds no wiring")
    return total, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sum the extracted capacitors on one net of a SPICE netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--net", default="gate", help="net name, in the netlist's case (default: gate)")
    parser.add_argument("--cell", help="subcircuit to read (default: the only one)")
    args = parser.parse_args(argv)

    try:
        total, count = wiring(args.netlist, args.net, args.cell)
    except NetlistError as error:
        print(f"gate_wiring: {error}", file=sys.stderr)
        return 2

    label = re.sub(r"\W", "_", args.net)
    print(f"{label}_wiring_ff = {total * 1e15:.3f}")
    print(f"{label}_caps = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
