# N-well junction capacitors for extracted netlists

import argparse
import ast
import math
import operator
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from invariants import LAYERS, Extraction, Unreadable  # noqa: E402

KIT_DEVICE = "ddnwpsub"
KIT_FILE = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
UNTIED = "untied_substrate"
TOLERANCE = 0.01

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_NUMBER = re.compile(rf"({NUMBER})(meg|mil|[tgkmunpfa])?[a-z]*", re.I)

# Capacitance parameters of a level-1 diode model, with ngspice's aliases
CAP_PARAMS = {"cj": ("cj", "cjo", "cj0"), "mj": ("mj", "m"), "vj": ("vj", "pb"),
              "cjsw": ("cjsw", "cjp"), "mjsw": ("mjsw",), "php": ("php",)}


class Failure(Exception):
    pass


# SPICE numbers and expressions
def spice_number(text):
    """Value of a SPICE number with an optional scale suffix, or None."""
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos, ast.Lt: operator.lt, ast.LtE: operator.le,
             ast.Gt: operator.gt, ast.GtE: operator.ge, ast.Eq: operator.eq,
             ast.NotEq: operator.ne}
FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "log": math.log, "exp": math.exp, "abs": abs}


def evaluate(text, names):
    """Value of a SPICE parameter expression over known names."""
    body = text.strip().strip("'").strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    body = body.replace("^", "**")
    body = re.sub(rf"(?<![\w.])({NUMBER})(meg|mil|[tgkmunpfa])?[a-z]*",
                  lambda m: repr(spice_number(m.group(0))), body, flags=re.I)
    try:
        tree = ast.parse(body, mode="eval")
    except SyntaxError:
        raise Failure(f"expression '{text}' is not readable")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise Failure(f"expression '{text}' uses '{node.id}', which is not defined")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return float(OPERATORS[type(node.ops[0])](walk(node.left), walk(node.comparators[0])))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and len(node.args) == 1 and not node.keywords):
            return FUNCTIONS[node.func.id.lower()](walk(node.args[0]))
        raise Failure(f"expression '{text}' holds '{ast.dump(node)[:40]}', which is not read")

    try:
        value = walk(tree)
    except (ValueError, ZeroDivisionError, OverflowError) as err:
        raise Failure(f"expression '{text}' cannot be evaluated: {err}")
    if isinstance(value, complex) or not math.isfinite(value):
        raise Failure(f"expression '{text}' has no real value")
    return value


def assignments(text):
    """name=value pairs of a card, values kept as text."""
    return [(name.lower(), value) for name, value in
            re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)", text)]


def cards(path, what):
    """Lines of a SPICE file with continuations joined and comments dropped, with line numbers."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise Failure(f"{path}: {what} cannot be read: {getattr(err, 'strerror', None) or err}")
    joined = []
    for number, line in enumerate(raw, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise Failure(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1][1] += " " + stripped[1:]
        else:
            joined.append([number, stripped])
    return joined


# kit junction model
class KitJunction:
    """Junction capacitance of the kit's n-well diode at 27 C, read from diodes.lib."""

    def __init__(self, path):
        self.path = path
        lines = cards(path, "the kit's diode models")
        start = next((k for k, (_, text) in enumerate(lines)
                      if re.match(rf"\.subckt\s+{KIT_DEVICE}\s", text, re.I)), None)
        if start is None:
            raise Failure(f"{path}: no '.subckt {KIT_DEVICE}'")
        end = next((k for k in range(start + 1, len(lines))
                    if lines[k][1].lower().split()[0] == ".ends"), None)
        if end is None:
            raise Failure(f"{path}: '.subckt {KIT_DEVICE}' has no '.ends'")
        body = lines[start + 1:end]
        ports = lines[start][1].split()[2:]
        if len(ports) != 2:
            raise Failure(f"{path}: {KIT_DEVICE} has ports {' '.join(ports)}, expected the well and the substrate")
        self.well_port, self.substrate_port = (port.lower() for port in ports)

        self.params, self.models, self.diodes = [], {}, []
        conditions = []
        for number, text in body:
            word = text.split()[0].lower()
            if word in (".param", ".params"):
                self.params += assignments(text[len(word):])
            elif word == ".model":
                match = re.match(r"\.model\s+(\S+)\s+d\b\s*(.*)$", text, re.I)
                if not match:
                    raise Failure(f"{path}:{number}: model card is not a diode model")
                rest = match.group(2).strip()
                if rest.startswith("(") and rest.endswith(")"):
                    rest = rest[1:-1]
                self.models[match.group(1).lower()] = dict(assignments(rest))
            elif word in (".if", ".elseif"):
                condition = text[len(word):].strip()
                if word == ".if":
                    conditions.append([condition])
                elif conditions:
                    conditions[-1].append(condition)
                else:
                    raise Failure(f"{path}:{number}: '.elseif' without '.if'")
            elif word in (".else", ".endif") and not conditions:
                raise Failure(f"{path}:{number}: '{word}' without '.if'")
            elif word == ".else":
                conditions[-1].append(None)
            elif word == ".endif":
                conditions.pop()
            elif word.startswith("d"):
                self.diodes.append((number, text, [list(branch) for branch in conditions]))
            else:
                raise Failure(f"{path}:{number}: '{text[:40]}' in {KIT_DEVICE} is not read")
        if not self.diodes:
            raise Failure(f"{path}: {KIT_DEVICE} holds no diodes")

        # diodes with junction capacitance
        self.terms = []
        names = self.names(1e-12, 1e-6)
        for number, text, branches in self.diodes:
            words = text.split()
            positional = [w for w in words[1:] if "=" not in w]
            if len(positional) != 3:
                raise Failure(f"{path}:{number}: diode line '{text}' is not read")
            anode, cathode, model = (w.lower() for w in positional)
            if model not in self.models:
                raise Failure(f"{path}:{number}: diode model '{model}' is not in {KIT_DEVICE}")
            card = self.models[model]
            if "tnom" in card and self.value(card["tnom"], names) != 27:
                raise Failure(f"{path}: model {model} has tnom {card['tnom']}, the capacitors are for 27 C")
            values = {}
            for key, aliases in CAP_PARAMS.items():
                found = [card[a] for a in aliases if a in card]
                values[key] = found[0] if found else None
            if values["cj"] is None and values["cjsw"] is None:
                continue
            if (anode, cathode) != (self.substrate_port, self.well_port):
                raise Failure(f"{path}:{number}: diode {words[0]} does not run from the substrate to the well")
            for cap, grading in (("cj", ("mj", "vj")), ("cjsw", ("mjsw", "php"))):
                if values[cap] is not None:
                    missing = [g for g in grading if values[g] is None]
                    if missing:
                        raise Failure(f"{path}: model {model} gives {cap} but no {' or '.join(missing)}")
            instance = dict(assignments(" ".join(w for w in words[1:] if "=" in w)))
            self.terms.append({"name": words[0], "model": model, "values": values,
                               "instance": instance, "branches": branches, "line": number})
        for cap, kind in (("cj", "area"), ("cjsw", "sidewall")):
            if not any(term["values"][cap] is not None for term in self.terms):
                raise Failure(f"{path}: {KIT_DEVICE} has no diode with {kind} capacitance ({cap})")

        # Evaluate every term once here, so a kit file that cannot be read fails before any well is measured.
        self.capacitance(1e-12, 1e-6, 0.0)

    def value(self, text, names):
        try:
            return evaluate(text, names)
        except Failure as err:
            raise Failure(f"{self.path}: {err}")

    def names(self, area, perimeter):
        """Subcircuit parameters with the drawn area (m2) and perimeter (m) in place of w and l."""
        names = {}
        for name, text in self.params:
            if name == "ab":
                names[name] = area
            elif name == "pb":
                names[name] = perimeter
            else:
                names[name] = self.value(text, names)
        for needed in ("ab", "pb"):
            if needed not in names:
                raise Failure(f"{self.path}: {KIT_DEVICE} has no parameter '{needed}' for its area and perimeter")
        return names

    def capacitance(self, area, perimeter, reverse):
        """Junction capacitance in F of a well of area (m2) and perimeter (m) at a reverse voltage."""
        names = self.names(area, perimeter)
        total = 0.0
        for term in self.terms:
            if not self.selected(term["branches"], names):
                continue
            values = {k: self.value(v, names) if v is not None else 0.0 for k, v in term["values"].items()}
            for cap, potential in (("cj", "vj"), ("cjsw", "php")):
                if values[cap] and not values[potential] > 0:
                    raise Failure(f"{self.path}: model {term['model']} has {potential} {values[potential]}, "
                                  "expected a positive junction potential")
            factor = self.value(term["instance"].get("area", "1"), names)
            side = self.value(term["instance"].get("pj", "0"), names)
            bottom = factor * values["cj"] * (1 + reverse / values["vj"]) ** -values["mj"] if values["cj"] else 0.0
            wall = side * values["cjsw"] * (1 + reverse / values["php"]) ** -values["mjsw"] if values["cjsw"] else 0.0
            total += bottom + wall
        if not total > 0:
            raise Failure(f"{self.path}: {KIT_DEVICE} gives no capacitance for area {area} m2, perimeter {perimeter} m")
        return total

    def selected(self, branches, names):
        """Whether the .if branches around a diode are the ones taken."""
        for branch in branches:
            index = len(branch) - 1
            taken = next((k for k, c in enumerate(branch) if c is None or self.value(c, names)), None)
            if taken != index:
                return False
        return True


# Magic netlist
class Netlist:
    """Nets and well capacitors of one subcircuit of an extracted netlist."""

    def __init__(self, path, cell):
        self.path, self.cell = path, cell
        if not os.path.isfile(path):
            raise Failure(f"{path}: netlist not found")
        lines = cards(path, "netlist")
        start = next((k for k, (_, text) in enumerate(lines)
                      if len(text.split()) > 1 and text.split()[0].lower() == ".subckt"
                      and text.split()[1] == cell), None)
        if start is None:
            raise Failure(f"{path}: no '.subckt {cell}'")
        end = None
        for k in range(start + 1, len(lines)):
            word = lines[k][1].split()[0].lower()
            if word == ".ends":
                end = k
                break
            if word == ".subckt":
                raise Failure(f"{path}:{lines[k][0]}: '.subckt' inside '.subckt {cell}' before its '.ends'")
        if end is None:
            raise Failure(f"{path}: '.subckt {cell}' has no '.ends'")
        self.ends_line = lines[end][0]
        self.ports = [w for w in lines[start][1].split()[2:] if "=" not in w]
        self.nets = set(self.ports)
        self.capacitors = {}
        for number, text in lines[start + 1:end]:
            self.element(number, text)

    def garbled(self, number, text, why):
        return Failure(f"{self.path}:{number}: '{text[:60]}' is garbled, {why}")

    def element(self, number, text):
        words = text.split()
        name, kind = words[0], words[0][0].lower()
        if kind == ".":
            raise self.garbled(number, text, f"'{name}' is not read inside '.subckt {self.cell}'")
        positional, settings = [], []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise self.garbled(number, text, f"'{word}' is no name=value setting")
                settings.append(word)
            elif settings:
                raise self.garbled(number, text, f"node or value '{word}' after the settings")
            else:
                positional.append(word)

        if kind == "x":
            if len(positional) < 2:
                raise self.garbled(number, text, "a subcircuit call needs nodes and a subcircuit name")
            nodes = positional[:-1]
        elif kind in ("c", "r", "l"):
            if len(positional) != 3 or spice_number(positional[2]) is None:
                raise self.garbled(number, text, "expected two nodes and a value")
            nodes = positional[:2]
        elif kind == "d":
            if len(positional) != 3:
                raise self.garbled(number, text, "expected two nodes and a model")
            nodes = positional[:2]
        elif kind == "m":
            if len(positional) != 5:
                raise self.garbled(number, text, "expected four nodes and a model")
            nodes = positional[:4]
        elif kind == "q":
            if len(positional) not in (4, 5):
                raise self.garbled(number, text, "expected three or four nodes and a model")
            nodes = positional[:-1]
        elif kind in ("v", "i"):
            if len(positional) < 2:
                raise self.garbled(number, text, "expected two nodes")
            nodes = positional[:2]
        else:
            raise self.garbled(number, text, f"'{name}' is no element this check reads")
        self.nets.update(nodes)

        if name.lower().startswith("cwell"):
            match = re.fullmatch(r"cwell(\d+)", name, re.I)
            if not match or kind != "c":
                raise self.garbled(number, text, "a well capacitor is named Cwell and its well number")
            index = int(match.group(1))
            if index in self.capacitors:
                raise Failure(f"{self.path}:{number}: Cwell{index} is given twice")
            self.capacitors[index] = (positional[0], positional[1], spice_number(positional[2]), number)


# drawn wells
def um(value, dbu):
    return float(value) * dbu


def read_layout(gds, cell):
    if not os.path.isfile(gds):
        raise Failure(f"{gds}: GDS not found")
    try:
        return Extraction(gds, cell)
    except Unreadable as err:
        raise Failure(str(err))
    except RuntimeError as err:
        raise Failure(f"{gds}: KLayout: {str(err).splitlines()[0]}")


def drawn_wells(ex, gds, netlist):
    """Merged n-well regions in order, each with its net, area (um2) and perimeter (um)."""
    dbu = ex.dbu
    index = ex.layout.layer(*LAYERS["nwell"])
    flat = db.Region(ex.top.begin_shapes_rec(index)).merged()
    polygons = sorted(flat.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))

    # nets that hold well shapes
    circuit = ex.l2n.netlist().top_circuit()
    if circuit is None:
        raise Failure(f"{gds}: KLayout extracted no circuit")
    nwell_layer, ntap = ex.layer["nwell"], ex.derived["ntap"]
    holders = []
    for net in circuit.each_net():
        shapes = ex.l2n.shapes_of_net(net, nwell_layer, True)
        if not shapes.is_empty():
            tapped = not ex.l2n.shapes_of_net(net, ntap, True).is_empty()
            holders.append((net, shapes, tapped))

    wells = []
    for number, polygon in enumerate(polygons):
        box = polygon.bbox()
        where = f"well {number} at ({um(box.left, dbu):.3f}, {um(box.bottom, dbu):.3f}) um"
        region = db.Region(polygon)
        owners = [(net, tapped) for net, shapes, tapped in holders if not (shapes & region).is_empty()]
        if not any(tapped for _, tapped in owners):
            raise Failure(f"{gds}: {where} has no ntap, the well floats")
        if len(owners) != 1:
            raise Failure(f"{gds}: {where} lies on {len(owners)} nets")
        net = owners[0][0]
        if not net.name:
            raise Failure(f"{gds}: {where} is tapped to an unlabelled net ({net.expanded_name()})")
        if net.name not in netlist.nets:
            raise Failure(f"{gds}: {where} is on net {net.name}, which {netlist.path} does not have")
        wells.append({"number": number, "where": where, "net": net.name,
                      "area": polygon.area() * dbu * dbu, "perimeter": polygon.perimeter() * dbu})
    return wells


def substrate_net(ex, gds, netlist):
    """Net of the ptap diffusion, or the untied substrate of Magic's netlist."""
    ptap = ex.derived["ptap"]
    if ptap.is_empty():
        if UNTIED in netlist.nets:
            return UNTIED
        raise Failure(f"{gds}: no ptap is drawn and {netlist.path} has no net {UNTIED}")
    circuit = ex.l2n.netlist().top_circuit()
    nets = [net for net in circuit.each_net() if not ex.l2n.shapes_of_net(net, ptap, True).is_empty()]
    names = sorted({net.name or net.expanded_name() for net in nets})
    if len(names) != 1:
        raise Failure(f"{gds}: ptap lies on {len(names)} nets ({' '.join(names)}), expected one substrate net")
    if not nets[0].name:
        raise Failure(f"{gds}: the ptap is on an unlabelled net ({names[0]})")
    if names[0] not in netlist.nets:
        raise Failure(f"{gds}: the ptap is on net {names[0]}, which {netlist.path} does not have")
    return names[0]


def read_biases(texts, wells, gds):
    biases = {}
    for text in texts or []:
        match = re.fullmatch(r"([^=\s]+)=([-+]?)(\S+)", text)
        value = spice_number(match.group(3)) if match else None
        if value is None:
            raise Failure(f"--bias {text}: expected NET=VOLTS")
        net = match.group(1)
        if match.group(2) == "-":
            value = -value
        if value < 0:
            raise Failure(f"--bias {text}: the reverse bias must be 0 V or more, forward bias is not modelled")
        if net not in {well["net"] for well in wells}:
            raise Failure(f"--bias {text}: {gds} has no well on net {net}")
        biases[net] = value
    return biases


# add and check
def junctions(args):
    """Drawn wells of the cell with their capacitors, and the netlist read."""
    pdk = os.environ.get("PDK_ROOT")
    models = args.diodes or (os.path.join(pdk, KIT_FILE) if pdk else None)
    if models is None:
        raise Failure("PDK_ROOT is not set, so the kit's diodes.lib cannot be found")
    kit = KitJunction(models)
    netlist = Netlist(args.netlist, args.cell)
    ex = read_layout(args.gds, args.cell)
    wells = drawn_wells(ex, args.gds, netlist)

    # A cell that lost its n-well would otherwise pass with no junction at all.
    if not wells:
        raise Failure(f"{args.gds}: no n-well is drawn in {args.cell}")
    substrate = substrate_net(ex, args.gds, netlist)
    biases = read_biases(args.bias, wells, args.gds)
    for well in wells:
        if well["net"] == substrate:
            raise Failure(f"{args.gds}: {well['where']} is on the substrate net {substrate}")
        well["substrate"] = substrate
        well["bias"] = biases.get(well["net"], 0.0)
        well["farads"] = kit.capacitance(well["area"] * 1e-12, well["perimeter"] * 1e-6, well["bias"])
        print(f"{args.cell:<14} well {well['number']:<3} net {well['net']:<10} substrate {substrate:<16} "
              f"area {well['area']:9.3f} um2  perimeter {well['perimeter']:8.3f} um  "
              f"bias {well['bias']:.3f} V  C {well['farads'] * 1e15:8.3f} fF", flush=True)
    return kit, netlist, wells


def count(wells):
    return "1 well" if len(wells) == 1 else f"{len(wells)} wells"


def add(args):
    kit, netlist, wells = junctions(args)
    if netlist.capacitors:
        raise Failure(f"{args.netlist}: already holds Cwell lines, add reads Magic's own netlist")
    with open(args.netlist) as handle:
        lines = handle.read().splitlines()
    added = []
    for well in wells:
        added.append(f"* {well['where']}: area {well['area']:.4f} um2, perimeter {well['perimeter']:.4f} um, "
                     f"reverse bias {well['bias']:.3f} V, kit {KIT_DEVICE} ({os.path.basename(kit.path)}) at 27 C")
        added.append(f"Cwell{well['number']} {well['net']} {well['substrate']} {well['farads']:.6g}")
    lines[netlist.ends_line - 1:netlist.ends_line - 1] = added

    # Write beside the target and rename so a failed run leaves no partial netlist.
    folder = os.path.dirname(args.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    partial = args.out + ".partial"
    with open(partial, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, args.out)
    total = sum(well["farads"] for well in wells)
    print(f"{args.cell:<14} wrote {args.out}: {count(wells)}, {total * 1e15:.3f} fF in all", flush=True)
    return 0


def check(args):
    _, netlist, wells = junctions(args)
    problems = []
    for well in wells:
        label = f"{args.netlist}: well {well['number']} on net {well['net']}"
        want = well["farads"] * 1e15
        found = netlist.capacitors.get(well["number"])
        if found is None:
            problems.append(f"{label}: no Cwell{well['number']}, expected {want:.3f} fF")
            continue
        first, second, value, number = found
        if {first, second} != {well["net"], well["substrate"]}:
            problems.append(f"{label}: Cwell{well['number']} (line {number}) joins {first} and {second}, "
                            f"expected {well['net']} and {well['substrate']}")
        got = value * 1e15
        if abs(got - want) > TOLERANCE * want:
            problems.append(f"{label}: Cwell{well['number']} (line {number}) is {got:.3f} fF, "
                            f"expected {want:.3f} fF ({(got - want) / want * 100:+.2f} %)")
    drawn = {well["number"] for well in wells}
    for index, (first, second, value, number) in sorted(netlist.capacitors.items()):
        if index not in drawn:
            problems.append(f"{args.netlist}: Cwell{index} (line {number}, {first} to {second}) "
                            f"names well {index}, which is not drawn in {args.gds}")
    for problem in problems:
        print(f"FAIL {problem}", flush=True)
    if problems:
        return 1
    print(f"{args.cell:<14} capacitors of {count(wells)} in {args.netlist} match the drawn wells", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(description="N-well junction capacitors for extracted netlists")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("add", "write the netlist with a capacitor per drawn well"),
                       ("check", "check a netlist holds the capacitor of every drawn well")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--gds", required=True)
        command.add_argument("--netlist", required=True)
        command.add_argument("--cell", required=True)
        command.add_argument("--bias", action="append", metavar="NET=VOLTS",
                             help="reverse bias of the wells on NET, default 0 V")
        command.add_argument("--diodes", help="diode models, default the kit's diodes.lib")
        if name == "add":
            command.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        return add(args) if args.command == "add" else check(args)
    except Failure as err:
        print(f"well_junction: {err}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
