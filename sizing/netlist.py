# ----------------------------------------------------------------------------
# netlist.py  reader for the hand-written cell netlists
# ----------------------------------------------------------------------------
import dataclasses
import pathlib
import re

from sizing.characterise import CMIM_DENSITY, RPPD_CONTACT, RPPD_SHEET

MOSFETS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
NODES = {"rppd": 3, "cap_cmim": 2, "cparasitic": 2}
NODES.update({name: 4 for name in MOSFETS})
REQUIRED = {"rppd": ("w", "l"), "cap_cmim": ("w", "l"), "cparasitic": ("c",)}
REQUIRED.update({name: ("w", "l") for name in MOSFETS})
ALLOWED = {"rppd": {"w", "l", "b", "m"}, "cap_cmim": {"w", "l", "m"}, "cparasitic": {"c"}}
ALLOWED.update({name: {"w", "l", "ng", "m", "as", "ad", "ps", "pd"} for name in MOSFETS})

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclasses.dataclass
class Element:
    name: str
    model: str
    nodes: list
    params: dict
    line: int

    @property
    def kind(self):
        if self.model in MOSFETS:
            return "mosfet"
        if self.model in NODES:
            return self.model
        return "subcircuit"

    @property
    def fingers(self):
        return int(self.params.get("ng", 1))

    def value(self):
        """Resistance in ohm or capacitance in F of one unit."""
        if self.model == "rppd":
            w, l = self.params["w"], self.params["l"]
            return RPPD_SHEET * l / w + 2 * RPPD_CONTACT / w
        if self.model == "cap_cmim":
            return CMIM_DENSITY * self.params["w"] * 1e6 * self.params["l"] * 1e6
        if self.model == "cparasitic":
            return self.params["c"]
        raise NetlistError(f"{self.name} has no single value")


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: dict
    path: str


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with comments stripped and '+' continuations joined."""
    out = []
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise NetlistError(f"line {index}: continuation without a line to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:])
            continue
        out.append((index, stripped))
    return out


def parse_instance(text, line):
    tokens = text.split()
    split = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, assigned = tokens[:split], tokens[split:]
    if any("=" not in token for token in assigned):
        raise NetlistError(f"line {line}: node after a parameter in {text!r}")
    if len(positional) < 2:
        raise NetlistError(f"line {line}: no model in {text!r}")
    name, nodes, model = positional[0], positional[1:-1], positional[-1]
    if not NAME.match(model):
        raise NetlistError(f"line {line}: bad model name {model!r}")
    params = {}
    for token in assigned:
        key, _, raw = token.partition("=")
        key = key.lower()
        if not key or key in params:
            raise NetlistError(f"line {line}: bad or repeated parameter {token!r}")
        try:
            params[key] = number(raw)
        except ValueError as error:
            raise NetlistError(f"line {line}: {error}") from error
    element = Element(name.lower(), model, nodes, params, line)

    if model in NODES:
        if len(nodes) != NODES[model]:
            raise NetlistError(f"line {line}: {name} needs {NODES[model]} nodes, has {len(nodes)}")
        missing = [k for k in REQUIRED[model] if k not in params]
        unknown = set(params) - ALLOWED[model]
        if missing or unknown:
            raise NetlistError(f"line {line}: {name} missing {missing} or unknown {sorted(unknown)}")
        if any(params[key] <= 0 for key in ("w", "l", "c", "ng", "m") if key in params):
            raise NetlistError(f"line {line}: {name} has a size that is not positive")
        if "ng" in params and (params["ng"] != int(params["ng"]) or params["ng"] < 1):
            raise NetlistError(f"line {line}: {name} finger count is not a whole number")
    elif params:
        raise NetlistError(f"line {line}: {name} passes parameters to subcircuit {model}")
    return element


def parse_text(text, path="<text>"):
    cells, current = {}, None
    for line, statement in logical_lines(text):
        tokens = statement.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{line}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{line}: .subckt without a name")
            current = Subcircuit(tokens[1], tokens[2:], {}, str(path))
        elif keyword == ".ends":
            if current is None or (len(tokens) > 1 and tokens[1] != current.name):
                raise NetlistError(f"{path}:{line}: unmatched .ends")
            cells[current.name] = current
            current = None
        elif keyword.startswith("x"):
            if current is None:
                raise NetlistError(f"{path}:{line}: instance outside a subcircuit")
            try:
                element = parse_instance(statement, line)
            except NetlistError as error:
                raise NetlistError(f"{path}:{error}") from error
            if element.name in current.elements:
                raise NetlistError(f"{path}:{line}: {element.name} defined twice")
            current.elements[element.name] = element
        elif keyword in (".end", ".include", ".param"):
            continue
        else:
            raise NetlistError(f"{path}:{line}: cannot read {statement!r}")
    if current is not None:
        raise NetlistError(f"{path}: {current.name} has no .ends")
    return cells


def parse_file(path):
    return parse_text(pathlib.Path(path).read_text(), path)


def parse_files(paths):
    cells = {}
    for path in paths:
        for name, cell in parse_file(path).items():
            if name in cells:
                raise NetlistError(f"{name} defined in {cells[name].path} and {path}")
            cells[name] = cell
    return cells


# ----------------------------------------------------------------------------
# Hierarchy
# ----------------------------------------------------------------------------
def flatten(cells, top):
    """(path, cell name, element) for every leaf device under top."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    out = []

    def walk(cell, prefix, depth):
        if depth > 20:
            raise NetlistError(f"hierarchy under {top} is too deep")
        for element in cell.elements.values():
            path = prefix + element.name
            if element.kind == "subcircuit":
                if element.model not in cells:
                    raise NetlistError(f"{cell.name}.{element.name}: no subcircuit {element.model}")
                child = cells[element.model]
                if len(element.nodes) != len(child.ports):
                    raise NetlistError(f"{cell.name}.{element.name}: {len(element.nodes)} nodes"
                                       f" for {len(child.ports)} ports of {child.name}")
                walk(child, path + ".", depth + 1)
            else:
                out.append((path, cell.name, element))

    walk(cells[top], "", 0)
    return out


def resolve(cells, top):
    """(path, element, nets) for every leaf device, nets named from top.

    A net inside a subcircuit that is not a port is named by its path.
    """
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    out = []

    def walk(cell, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"hierarchy under {top} is too deep")
        name_of = lambda node: mapping.get(node, prefix + node)
        for element in cell.elements.values():
            nets = [name_of(node) for node in element.nodes]
            if element.kind == "subcircuit":
                child = cells.get(element.model)
                if child is None:
                    raise NetlistError(f"{cell.name}.{element.name}: no subcircuit {element.model}")
                if len(nets) != len(child.ports):
                    raise NetlistError(f"{cell.name}.{element.name}: {len(nets)} nodes"
                                       f" for {len(child.ports)} ports of {child.name}")
                walk(child, prefix + element.name + ".", dict(zip(child.ports, nets)), depth + 1)
            else:
                out.append((prefix + element.name, element, nets))

    top_cell = cells[top]
    walk(top_cell, "", {port: port for port in top_cell.ports}, 0)
    return out
