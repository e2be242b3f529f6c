# Layout invariants of tomecells cells

import argparse
import re
import sys
import time
from fractions import Fraction

import klayout.db as db

# SG13G2 GDS layers
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "thickgateox": (44, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "polyres": (128, 0), "res": (24, 0), "extblock": (111, 0),
}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25),
         "metal5": (67, 25)}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Checks each primitive's cells must pass
RULES = {
    "guard_ring": ("labels", "ring"),
    "diff_pair": ("labels", "ring", "centroid", "dummies"),
    "moscap_array": ("labels", "ring", "dummies"),
    "mirror_array": ("labels", "ring", "units", "centroid", "dummies"),
    "resistor_ladder": ("labels", "ring", "ladder"),
    "device_row": ("labels", "ring", "row", "dummies"),
}
PAIR_GATES = {"diff_pair": ("GA", "GB")}
# A MOSCAP's n-well is a plate, so its ring is a ptap ring outside the well whatever the device.
RING_KIND = {"moscap_array": "ptap", "resistor_ladder": "ptap"}
# Keys each rule reads from the cell file; the library's defaults are not assumed
NEEDS = {
    "units": ("w", "l", "fingers", "ratio", "cascode"),
    "ladder": ("w", "l", "units", "taps", "dummies"),
    "row": ("device", "w", "l", "devices", "nets"),
}


class Unreadable(Exception):
    pass


def tcl_words(text):
    """Split a Tcl list into words, honouring nested braces."""
    # Quotes and backslashes are refused rather than read differently from Tcl.
    if '"' in text or "\\" in text:
        raise Unreadable("quotes and backslashes are not read, write the dict with braces")
    words, i, n = [], 0, len(text)
    while i < n:
        if text[i].isspace():
            i += 1
            continue
        if text[i] == "{":
            depth, j = 1, i + 1
            while j < n and depth:
                depth += {"{": 1, "}": -1}.get(text[j], 0)
                j += 1
            if depth:
                raise Unreadable("unbalanced braces")
            if j < n and not text[j].isspace():
                raise Unreadable("text straight after a closing brace")
            words.append(text[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < n and not text[j].isspace():
                if text[j] in "{}":
                    raise Unreadable("brace inside a word")
                j += 1
            words.append(text[i:j])
            i = j
    return words


def read_cell_file(path):
    """Primitive name and parameter dict of a cell file."""
    try:
        with open(path) as handle:
            body = "".join(line for line in handle if not line.lstrip().startswith("#"))
    except OSError as err:
        raise Unreadable(f"cell file {path}: {err.strerror}")
    words = tcl_words(body)
    if len(words) != 2:
        raise Unreadable(f"cell file {path}: expected 'primitive {{dict}}', found {len(words)} words")
    primitive, params = words
    items = tcl_words(params)
    if len(items) % 2:
        raise Unreadable(f"cell file {path}: the dict has an odd number of words")
    return primitive, dict(zip(items[0::2], items[1::2]))


def read_netlist(path, cell):
    """Ports of the subcircuit and the gate nets its dummy transistors use."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as err:
        raise Unreadable(f"netlist {path}: {err.strerror}")
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, dummy_nets, inside = None, set(), False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif key == ".ends":
            inside = False
        elif inside and key[0] in "xm":
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) == 5 and nodes[4] in MOS_MODELS:
                drain, gate, source, bulk = nodes[:4]
                if gate in (source, bulk):
                    dummy_nets.add(gate)
    if ports is None:
        raise Unreadable(f"netlist {path}: no '.subckt {cell}' line")
    return ports, dummy_nets


class Extraction:
    """Devices, nets and tap regions from KLayout's extraction of one GDS."""

    def __init__(self, gds, cell):
        layout = db.Layout()
        try:
            layout.read(gds)
        except RuntimeError as err:
            raise Unreadable(f"GDS {gds}: {str(err).splitlines()[0]}")
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Unreadable(f"GDS {gds}: {len(tops)} top cells, expected exactly one")
        top = tops[0]
        if top.name != cell:
            raise Unreadable(f"GDS {gds}: top cell is '{top.name}', expected '{cell}'")
        count = top.child_instances()
        if count:
            what = "1 instance of a subcell" if count == 1 else f"{count} instances of subcells"
            raise Unreadable(f"GDS {gds}: top cell '{cell}' holds {what}; the check reads flat "
                             "primitive cells only, and blocks are not checked yet")
        if top.bbox().empty():
            raise Unreadable(f"GDS {gds}: top cell '{cell}' holds no shapes")
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self._derive()
        self._extract()

    def _layer(self, name):
        return self.l2n.make_layer(self.layout.layer(*LAYERS[name]), name)

    def _derive(self):
        l2n = self.l2n
        layer = {name: self._layer(name) for name in LAYERS}
        self.texts = {name: l2n.make_text_layer(self.layout.layer(*spec), name + "_text")
                      for name, spec in TEXTS.items()}

        # wells, diffusion and gates, as the kit's LVS deck derives them
        chip = l2n.make_layer("chip")
        chip.insert(self.top.bbox().enlarged(1000))
        nwell = layer["nwell"]
        pwell = chip - nwell
        res_mark = layer["polyres"] + layer["res"]
        nactiv = layer["activ"] - layer["psd"]
        pactiv = layer["activ"] & layer["psd"]
        tgate = (layer["gatpoly"] & layer["activ"]) - res_mark
        ngate = nactiv & tgate
        pgate = pactiv & tgate
        poly = layer["gatpoly"] - res_mark
        nsd = ((nactiv - nwell).interacting(ngate)) - ngate
        psd = ((pactiv & nwell).interacting(pgate)) - pgate
        ntap = (nactiv & nwell) - layer["gatpoly"]
        ptap = (pactiv & pwell) - layer["gatpoly"]
        derived = {"pwell": pwell, "poly": poly, "ngate": ngate, "pgate": pgate,
                   "ngate_lv": ngate - layer["thickgateox"], "pgate_lv": pgate - layer["thickgateox"],
                   "ngate_hv": ngate & layer["thickgateox"], "pgate_hv": pgate & layer["thickgateox"],
                   "nsd_fet": nsd, "psd_fet": psd, "ntap": ntap, "ptap": ptap}
        for name, region in derived.items():
            l2n.register(region, name)
        self.layer = layer
        self.derived = derived

    def _extract(self):
        l2n, d, layer = self.l2n, self.derived, self.layer
        for model, gate, sd, well in (
                ("sg13_lv_nmos", "ngate_lv", "nsd_fet", "pwell"),
                ("sg13_hv_nmos", "ngate_hv", "nsd_fet", "pwell"),
                ("sg13_lv_pmos", "pgate_lv", "psd_fet", None),
                ("sg13_hv_pmos", "pgate_hv", "psd_fet", None)):
            bulk = d[well] if well else layer["nwell"]
            l2n.extract_devices(db.DeviceExtractorMOS4Transistor(model),
                                {"SD": d[sd], "G": d[gate], "tS": d[sd], "tD": d[sd],
                                 "tG": d["poly"], "W": bulk})

        # connectivity
        pairs = [(d["pwell"], d["ptap"]), (layer["nwell"], d["ntap"]),
                 (d["ntap"], layer["cont"]), (d["ptap"], layer["cont"]),
                 (d["poly"], layer["cont"]), (d["nsd_fet"], layer["cont"]),
                 (d["psd_fet"], layer["cont"]), (layer["cont"], layer["metal1"]),
                 (layer["metal1"], layer["via1"]), (layer["via1"], layer["metal2"]),
                 (layer["metal2"], layer["via2"]), (layer["via2"], layer["metal3"]),
                 (layer["metal3"], layer["via3"]), (layer["via3"], layer["metal4"]),
                 (layer["metal4"], layer["via4"]), (layer["via4"], layer["metal5"])]
        for a, b in pairs:
            l2n.connect(a)
            l2n.connect(b)
            l2n.connect(a, b)
        for name, texts in self.texts.items():
            l2n.connect(layer[name], texts)
        l2n.extract_netlist()

        circuit = l2n.netlist().top_circuit()
        self.net_names = {net.name for net in circuit.each_net() if net.name}
        self.devices = []
        diffusion = flat(self, "activ") - flat(self, "gatpoly")
        for device in circuit.each_device():
            cls = device.device_class()
            nets = {}
            for term in ("S", "G", "D", "B"):
                net = device.net_for_terminal(cls.terminal_id(term))
                nets[term] = (net.name or net.expanded_name()) if net else None
            gate = self._gate_region(device, cls)
            self.devices.append({"model": cls.name, "nets": nets, "gate": gate,
                                 "w": device.parameter("W"), "l": device.parameter("L"),
                                 "axis": channel_axis(gate, diffusion)})

    def _gate_region(self, device, cls):
        """Gate area of one device, from its gate terminal's shapes over the channel."""
        gid = cls.terminal_id("G")
        net = device.net_for_terminal(gid)
        if net is None:
            raise Unreadable(f"device {device.expanded_name()} has no gate net")
        refs = [t for t in net.each_terminal()
                if t.device().id() == device.id() and t.terminal_id() == gid]
        shapes = db.Region()
        for region in self.l2n.shapes_of_terminal(refs[0], db.ICplxTrans()).values():
            shapes += region
        channel = self.derived["ngate"] + self.derived["pgate"]
        gate = (shapes & channel).merged()
        if gate.is_empty():
            raise Unreadable(f"device {device.expanded_name()}: no gate area found")
        return gate


def channel_axis(gate, diffusion):
    """Axis along which source and drain flank a gate: 0 for x, 1 for y, None if unclear."""
    box = gate.bbox()
    sides = ((db.Box(box.left - 1, box.bottom + 1, box.left, box.top - 1),
              db.Box(box.right, box.bottom + 1, box.right + 1, box.top - 1)),
             (db.Box(box.left + 1, box.bottom - 1, box.right - 1, box.bottom),
              db.Box(box.left + 1, box.top, box.right - 1, box.top + 1)))
    flanks = [any(not (diffusion & db.Region(side)).is_empty() for side in pair) for pair in sides]
    if flanks.count(True) != 1:
        return None
    return flanks.index(True)


def um(value, dbu):
    return float(value) * dbu


def centroid(regions):
    """Area-weighted centroid of regions, exact, in database units."""
    area, sx, sy = Fraction(0), Fraction(0), Fraction(0)
    for region in regions:
        for polygon in region.each():
            points = list(polygon.each_point_hull())
            a2, cx6, cy6 = 0, 0, 0
            for k, p in enumerate(points):
                q = points[(k + 1) % len(points)]
                cross = p.x * q.y - q.x * p.y
                a2 += cross
                cx6 += (p.x + q.x) * cross
                cy6 += (p.y + q.y) * cross
            if a2 == 0:
                continue
            area += Fraction(a2, 2)
            sx += Fraction(cx6, 6)
            sy += Fraction(cy6, 6)
    if area == 0:
        return None
    return sx / area, sy / area


def hole_polygons(polygon):
    return [db.Polygon(list(polygon.each_point_hole(i))) for i in range(polygon.holes())]


def inside(region, container):
    return (region - db.Region(container)).is_empty()


# ring rule
def check_ring(ex, spec):
    rings = {kind: list(ex.derived[kind].merged().each()) for kind in ("ptap", "ntap")}
    # The extraction's own n-well layer keeps device pieces apart, so wells are read flat.
    well_region = flat(ex, "nwell")
    wells = list(well_region.each())
    faults = []

    # rings as drawn: tap diffusion with a hole, whatever well lies over it
    activ = flat(ex, "activ") - flat(ex, "gatpoly")
    drawn = {"ptap": list((activ & flat(ex, "psd")).merged().each()),
             "ntap": list((activ - flat(ex, "psd")).merged().each())}
    for kind, stray_part, where in (("ptap", lambda r: r & well_region, "inside an n-well"),
                                    ("ntap", lambda r: r - well_region, "outside its n-well")):
        for poly in drawn[kind]:
            if not poly.holes():
                continue
            part = stray_part(db.Region(poly)).merged()
            if not part.is_empty():
                centre = next(part.each()).decompose_convex()[0].bbox().center()
                faults.append(f"{kind} ring's tap diffusion lies {where} over "
                              f"{part.area() * ex.dbu * ex.dbu:.2f} um2, first at "
                              f"({um(centre.x, ex.dbu):.3f}, {um(centre.y, ex.dbu):.3f})")

    # outermost ring
    every = [(kind, poly) for kind in ("ptap", "ntap") for poly in rings[kind]]
    outer = []
    for kind, poly in every:
        enclosed = any(other is not poly and any(inside(db.Region(poly), h) for h in hole_polygons(other))
                       for _, other in every)
        if not enclosed:
            outer.append((kind, poly))
    if len(outer) != 1:
        faults.append(f"{len(outer)} outermost tap regions, expected one ring")
    elif outer[0][1].holes() != 1:
        faults.append(f"outer {outer[0][0]} ring is one region with {outer[0][1].holes()} holes, "
                      "expected exactly 1")
    else:
        net = ring_net(ex, *outer[0])
        if net not in spec["ports"]:
            faults.append(f"outer {outer[0][0]} ring is on net {net}, which is no port of the cell")
    fixed = RING_KIND.get(spec["primitive"])
    if fixed and len(outer) == 1:
        kind, ring = outer[0]
        # the hole of the ring as drawn, so that a well over the ring does not widen it
        host = [poly for poly in drawn[kind] if db.Region(poly).interacting(db.Region(ring)).count()]
        holes = [h for poly in host for h in hole_polygons(poly)]
        if kind != fixed:
            faults.append(f"outer ring is {kind}, expected {fixed} outside the plate wells")
        loose = [w for w in wells if not any(inside(db.Region(w), h) for h in holes)]
        if loose:
            centre = loose[0].bbox().center()
            faults.append(f"{len(loose)} of {len(wells)} n-wells reach outside the outer ring's hole, first at "
                          f"({um(centre.x, ex.dbu):.3f}, {um(centre.y, ex.dbu):.3f})")

    # every gate in a ring of its kind
    stray = []
    for device in ex.devices:
        nmos = device["model"].endswith("nmos")
        kind = fixed or ("ptap" if nmos else "ntap")
        gate = device["gate"]
        well = None if nmos or fixed else next((w for w in wells if inside(gate, w)), None)
        found = False
        for ring in rings[kind]:
            if well is not None and not inside(db.Region(ring), well):
                continue
            if any(inside(gate, hole) for hole in hole_polygons(ring)):
                found = True
                break
        if not found:
            centre = gate.bbox().center()
            stray.append(f"{device['model']} at ({um(centre.x, ex.dbu):.3f}, {um(centre.y, ex.dbu):.3f})"
                         + (" needs a ptap ring" if kind == "ptap" else " needs an ntap ring in its own well"))
    if stray:
        faults.append(f"{len(stray)} of {len(ex.devices)} gates lie in no closed ring of their kind, "
                      f"first {stray[0]}")

    # every resistor body in a ptap ring
    bodies = list(flat(ex, "polyres").each())
    loose = [body for body in bodies
             if not any(inside(db.Region(body), hole) for ring in rings["ptap"] for hole in hole_polygons(ring))]
    if loose:
        centre = loose[0].bbox().center()
        faults.append(f"{len(loose)} of {len(bodies)} resistor bodies lie in no closed ptap ring, first at "
                      f"({um(centre.x, ex.dbu):.3f}, {um(centre.y, ex.dbu):.3f})")
    if faults:
        return False, "; ".join(faults)
    kind, ring = outer[0]
    held = f"{len(ex.devices)} gates"
    if bodies:
        held = f"{len(bodies)} resistor bodies" if not ex.devices else f"{held} and {len(bodies)} resistor bodies"
    return True, (f"{held} in the hole of a closed ring of their kind, "
                  f"outer {kind} ring on {ring_net(ex, kind, ring)} with 1 hole")


def flat(ex, name):
    """One layer of the top cell, merged, read flat."""
    return db.Region(ex.top.begin_shapes_rec(ex.layout.layer(*LAYERS[name]))).merged()


def ring_net(ex, kind, ring):
    """Name of the net a tap ring is on."""
    piece = ring.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(p.x for p in points) // len(points)
    y = sum(p.y for p in points) // len(points)
    net = ex.l2n.probe_net(ex.derived[kind], db.Point(x, y))
    if net is None:
        return "(none)"
    return net.name or net.expanded_name()


def pair_sides(ex, primitive):
    gate_a, gate_b = PAIR_GATES[primitive]
    side_a = [dev for dev in ex.devices if dev["nets"]["G"] == gate_a]
    side_b = [dev for dev in ex.devices if dev["nets"]["G"] == gate_b]
    return side_a, side_b


# common-centroid rule
def check_centroid(ex, spec):
    nm = Fraction(ex.dbu).limit_denominator(10**9) * 1000
    grid = Fraction(5) / nm
    side_a, side_b = pair_sides(ex, spec["primitive"])
    if not side_a or not side_b:
        return False, f"{len(side_a)} gates on A and {len(side_b)} on B, the pair needs both"
    ca = centroid(dev["gate"] for dev in side_a)
    cb = centroid(dev["gate"] for dev in side_b)
    dx, dy = ca[0] - cb[0], ca[1] - cb[1]
    text = (f"A ({um(ca[0], ex.dbu):.4f}, {um(ca[1], ex.dbu):.4f}) "
            f"B ({um(cb[0], ex.dbu):.4f}, {um(cb[1], ex.dbu):.4f}) "
            f"um, dx {float(dx * nm):+.2f} dy {float(dy * nm):+.2f} nm")
    if abs(dx) > grid or abs(dy) > grid:
        return False, "centroids apart by more than one 5 nm grid step: " + text
    return True, text


# end-dummy rule
def check_dummies(ex, spec):
    want = int(spec["params"]["dummies"])
    activ = list(ex.layer["activ"].merged().each())
    rows = {}
    for device in ex.devices:
        host = next((k for k, a in enumerate(activ) if inside(device["gate"], a)), None)
        rows.setdefault(host, []).append(device)
    faults, counts = [], []
    for host, devices in rows.items():
        xs = {dev["gate"].bbox().center().x for dev in devices}
        ys = {dev["gate"].bbox().center().y for dev in devices}
        axis = 0 if len(xs) >= len(ys) else 1
        devices.sort(key=lambda dev: (dev["gate"].bbox().center().x, dev["gate"].bbox().center().y)[axis])
        flags = [is_dummy(dev, spec["dummy_nets"]) for dev in devices]
        lead = next((k for k, f in enumerate(flags) if not f), len(flags))
        tail = next((k for k, f in enumerate(reversed(flags)) if not f), len(flags))
        counts.append(f"{lead}+{tail}")
        box = activ[host].bbox() if host is not None else devices[0]["gate"].bbox()
        where = f"row at y {um(box.center().y, ex.dbu):.3f}"
        if lead == len(flags):
            faults.append(f"{where} holds only dummy gates")
        # An extra end dummy with all its terminals on one net is dropped by the KLayout LVS
        # deck, so only the invariant check sees it, and each end must equal the dict's count.
        elif lead != want or tail != want:
            faults.append(f"{where} ends in {lead} dummy gates at its start and {tail} at its end, "
                          f"expected {want} at each")
    if not rows:
        return False, "no device rows"
    if faults:
        return False, "; ".join(faults)
    rows_text = "1 row" if len(rows) == 1 else f"{len(rows)} rows"
    return True, f"{rows_text}, dummy gates at the ends {' '.join(counts)}"


def is_dummy(device, dummy_nets):
    nets = device["nets"]
    return nets["G"] in dummy_nets or nets["G"] == nets["S"] == nets["D"]

# mirror cell file
def mirror_spec(params):
    """Unit and cascode sizes and the ratio of a mirror cell file, in um and counts."""
    def number(text, what):
        if not re.fullmatch(r"[0-9]+(\.[0-9]*)?", text):
            raise Unreadable(f"cell file: {what} '{text}' is not a plain number")
        return float(text)
    words = tcl_words(params["ratio"])
    if len(words) % 2 or not words:
        raise Unreadable(f"cell file: ratio '{params['ratio']}' is not a list of letter and count")
    ratio = {}
    for letter, count in zip(words[0::2], words[1::2]):
        if not re.fullmatch(r"[A-Z]", letter) or not re.fullmatch(r"[1-9][0-9]*", count) or letter in ratio:
            raise Unreadable(f"cell file: ratio '{params['ratio']}' is not a list of letter and count")
        ratio[letter] = int(count)
    if "R" not in ratio:
        raise Unreadable(f"cell file: ratio '{params['ratio']}' has no reference R")
    fingers = params["fingers"]
    if not re.fullmatch(r"[1-9][0-9]*", fingers):
        raise Unreadable(f"cell file: fingers '{fingers}' is not a count")
    unit = (number(params["w"], "w"), number(params["l"], "l"))
    if params["cascode"] == "none":
        cascode = None
    else:
        items = tcl_words(params["cascode"])
        given = dict(zip(items[0::2], items[1::2]))
        if len(items) % 2 or set(given) - {"w", "l"}:
            raise Unreadable(f"cell file: cascode '{params['cascode']}' is neither none nor a dict of w and l")
        cascode = (number(given.get("w", params["w"]), "cascode w"),
                   number(given.get("l", params["l"]), "cascode l"))
    return {"ratio": ratio, "fingers": int(fingers), "unit": unit, "cascode": cascode}


def mirror_units(ex, spec):
    """Bottom and cascode fingers of each output, traced through the nets from the shared gate R."""
    mirror = mirror_spec(spec["params"])
    ports = set(spec["ports"])
    live = [dev for dev in ex.devices if not is_dummy(dev, spec["dummy_nets"])]
    bottom = [dev for dev in live if dev["nets"]["G"] == "R"]
    cascodes = [dev for dev in live if dev["nets"]["G"] == "VC"]
    strays = [dev for dev in live if dev["nets"]["G"] not in ("R", "VC")]
    faults = []
    if strays:
        faults.append(f"{len(strays)} gates on neither R nor VC, first {where(strays[0], ex)}")
    units, upper = {}, {}
    for dev in bottom:
        sd = [dev["nets"]["S"], dev["nets"]["D"]]
        if sd.count("SRC") != 1:
            faults.append(f"unit gate {where(dev, ex)} lies between {sd[0]} and {sd[1]}, not SRC and a drain")
            continue
        node = sd[1 - sd.index("SRC")]
        if mirror["cascode"] is None:
            letter = node if node in ports else None
        else:
            far = {other for cas in cascodes for other in far_side(cas, node)}
            letter = far.pop() if len(far) == 1 and not far & {"SRC"} else None
        if letter is None:
            faults.append(f"unit gate {where(dev, ex)} drains onto net {node}, which reaches no single output")
            continue
        units.setdefault(letter, []).append(dev)
    for cas in cascodes:
        sd = [cas["nets"]["S"], cas["nets"]["D"]]
        letter = next((net for net in sd if net in mirror["ratio"]), None)
        if letter is None:
            faults.append(f"cascode gate {where(cas, ex)} lies between {sd[0]} and {sd[1]}, on no output")
            continue
        upper.setdefault(letter, []).append(cas)
    return mirror, units, upper, faults


def far_side(device, node):
    nets = device["nets"]
    if nets["S"] == node:
        return [nets["D"]]
    if nets["D"] == node:
        return [nets["S"]]
    return []


def where(device, ex):
    centre = device["gate"].bbox().center()
    return f"at ({um(centre.x, ex.dbu):.3f}, {um(centre.y, ex.dbu):.3f})"


# unit-count rule
def check_units(ex, spec):
    mirror, units, upper, faults = mirror_units(ex, spec)
    f = mirror["fingers"]
    counts = []
    for letter in sorted(set(units) | set(upper) | set(mirror["ratio"]), key=lambda c: (c != "R", c)):
        want = mirror["ratio"].get(letter)
        got = len(units.get(letter, []))
        if want is None:
            faults.append(f"{letter} holds {got} unit fingers, and the dict's ratio has no {letter}")
            continue
        if got != want * f:
            held = f"{got // f} units" if got % f == 0 else f"{got / f:g} units"
            faults.append(f"{letter} holds {held} ({got} fingers), the dict gives {want}")
        counts.append(f"{letter} {got / f:g}")
        if mirror["cascode"] is not None:
            top = len(upper.get(letter, []))
            if top != want * f:
                faults.append(f"{letter} has {top} cascode fingers, the dict gives {want} units of {f}")
    for group, size, what in ((units, mirror["unit"], "unit"), (upper, mirror["cascode"], "cascode")):
        for devices in group.values():
            for dev in devices:
                if size is None:
                    continue
                if abs(dev["w"] - size[0]) > 1e-4 or abs(dev["l"] - size[1]) > 1e-4:
                    faults.append(f"{what} finger {where(dev, ex)} is W/L {dev['w']:.3f}/{dev['l']:.3f} um, "
                                  f"not {size[0]:.3f}/{size[1]:.3f}")
                    break
    if faults:
        return False, "; ".join(faults)
    sizes = f"fingers of {mirror['unit'][0]:.3f}/{mirror['unit'][1]:.3f} um"
    if mirror["cascode"]:
        sizes += f", cascodes alike of {mirror['cascode'][0]:.3f}/{mirror['cascode'][1]:.3f} um"
    return True, f"units {', '.join(counts)} of {f} {sizes}"


# centroid rule of a mirror
def check_mirror_centroid(ex, spec):
    nm = Fraction(ex.dbu).limit_denominator(10**9) * 1000
    grid = Fraction(5) / nm
    mirror, units, _, faults = mirror_units(ex, spec)
    if faults:
        return False, "units not traced: " + faults[0]
    every = [dev for devices in units.values() for dev in devices]
    if not every:
        return False, "no unit gates on R"
    f = mirror["fingers"]

    # Rows run along the channel length, whatever the cell's orientation.
    axes = {dev["axis"] for dev in every}
    if len(axes) != 1 or None in axes:
        return False, "the unit gates do not all have source and drain on one axis, so the rows are unknown"
    along = axes.pop()
    size, pitch = {}, {}
    for axis in (0, 1):
        spots = sorted({gate_centre(dev, axis) for dev in every})
        if axis == along:
            steps = [b - a for a, b in zip(spots, spots[1:])]
            size[axis] = len(spots) // f
            pitch[axis] = min(steps) * f if steps else 0
        else:
            size[axis] = len(spots)
            pitch[axis] = Fraction(spots[-1] - spots[0], len(spots) - 1) if len(spots) > 1 else 0

    # The centre comes from letters of the dict's count that can sit on it, so that a letter
    # with a finger too many or too few does not move it.
    counts = {letter: len(devices) // f for letter, devices in units.items()}
    right = [letter for letter, devices in units.items() if len(devices) == mirror["ratio"].get(letter, 0) * f]
    centre = []
    for axis in (0, 1):
        centred = [letter for letter in right if counts[letter] % 2 == 0 or size[axis] % 2]
        base = centred or right or list(units)
        centre.append(centroid(dev["gate"] for letter in base for dev in units[letter])[axis])

    parts = []
    for letter in sorted(units, key=lambda c: (c != "R", c)):
        count = counts[letter]
        point = centroid(dev["gate"] for dev in units[letter])
        text = []
        for axis in (0, 1):
            offset = point[axis] - centre[axis]
            least = (Fraction(0) if count == 0 or count % 2 == 0 or size[axis] % 2
                     else Fraction(1, 2 * count) * pitch[axis])
            name = "dx" if axis == 0 else "dy"
            text.append(f"{name} {float(offset * nm):+.2f}")
            if abs(abs(offset) - least) > grid:
                why = ("its count can sit on the centre" if least == 0 else
                       f"the least for {count} in {size[axis]} is {float(least * nm):.2f} nm")
                faults.append(f"{letter} {name} {float(offset * nm):+.2f} nm from the centre, {why}")
        parts.append(f"{letter} {' '.join(text)}")
    summary = "; ".join(parts) + " nm"
    if faults:
        return False, "; ".join(faults) + " (" + summary + ")"
    return True, summary


def gate_centre(device, axis):
    centre = device["gate"].bbox().center()
    return centre.x if axis == 0 else centre.y


# ladder rule: units in series, taps at their nodes, dummies on the ring
def check_ladder(ex, spec):
    params = spec["params"]
    for key in ("units", "dummies"):
        if not re.fullmatch(r"[1-9][0-9]*", params[key]):
            raise Unreadable(f"cell file: {key} '{params[key]}' is not a count")
    units, dummies = int(params["units"]), int(params["dummies"])
    taps = [int(t) for t in tcl_words(params["taps"]) if re.fullmatch(r"[0-9]+", t)]
    if len(taps) != len(tcl_words(params["taps"])):
        raise Unreadable(f"cell file: taps '{params['taps']}' is not a list of node indices")
    size = sorted((float(params["w"]), float(params["l"])))
    bodies = list(flat(ex, "polyres").each())
    if not bodies:
        return False, "no resistor body (PolyRes marker)"
    heads_all = ex.derived["poly"]
    across = max(b.bbox().center().x for b in bodies) - min(b.bbox().center().x for b in bodies)
    down = max(b.bbox().center().y for b in bodies) - min(b.bbox().center().y for b in bodies)
    axis = 0 if across >= down else 1
    bodies.sort(key=lambda b: (b.bbox().center().x, b.bbox().center().y)[axis])
    ring = ring_of(ex)
    faults, ends = [], []
    extblock = flat(ex, "extblock")
    bare = [k + 1 for k, body in enumerate(bodies) if not (db.Region(body) - extblock).is_empty()]
    if bare:
        faults.append(f"{len(bare)} of {len(bodies)} bodies lie outside EXTBlock (111/0), first body {bare[0]}")
    for k, body in enumerate(bodies):
        box = body.bbox()
        dims = sorted((um(box.width(), ex.dbu), um(box.height(), ex.dbu)))
        if not body.is_box():
            # a notch or a bulge leaves the outline box alone, so the body is judged by its squares
            area = body.area() * ex.dbu * ex.dbu
            squares = body_squares(body)
            want = size[1] / size[0]
            faults.append(f"body {k + 1} is not a plain {size[0]:.3f} x {size[1]:.3f} um rectangle: "
                          f"{area:.3f} um2, {squares:.3f} squares where the dict gives {want:.3f} "
                          f"({100 * (squares / want - 1):+.2f} %)")
        elif abs(dims[0] - size[0]) > 1e-4 or abs(dims[1] - size[1]) > 1e-4:
            faults.append(f"body {k + 1} is {dims[0]:.3f} x {dims[1]:.3f} um, not {size[0]:.3f} x {size[1]:.3f}")
        heads = heads_all.interacting(db.Region(body).sized(1))
        nets = []
        for head in heads.each():
            point = head.decompose_convex()[0].bbox().center()
            net = ex.l2n.probe_net(ex.derived["poly"], point)
            nets.append((net.name or net.expanded_name()) if net else "(none)")
        if len(nets) != 2:
            faults.append(f"body {k + 1} has {len(nets)} heads, expected 2")
            nets = (nets + ["(none)", "(none)"])[:2]
        ends.append(nets)
    if len(bodies) != units + 2 * dummies:
        faults.append(f"{len(bodies)} bodies, the dict gives {units} units and {dummies} dummies at each end")
    if faults:
        return False, "; ".join(faults)

    # dummies on the ring, units chained from BOT to TOP
    for k in list(range(dummies)) + list(range(len(bodies) - dummies, len(bodies))):
        if set(ends[k]) != {ring}:
            faults.append(f"dummy body {k + 1} has its heads on {ends[k][0]} and {ends[k][1]}, not both on {ring}")
    chain = ends[dummies:len(bodies) - dummies]

    # walk from the BOT end, whichever way the cell is turned
    if len(chain) > 1 and "BOT" in chain[-1] and "BOT" not in chain[0]:
        chain.reverse()
    nodes = []
    for k, pair in enumerate(chain):
        if k == 0:
            later = set(chain[1]) if len(chain) > 1 else {"TOP"}
            first = [net for net in pair if net not in later]
            nodes.append(first[0] if len(first) == 1 else pair[0])
        previous = nodes[-1]
        if previous not in pair:
            faults.append(f"unit {k + 1} has its heads on {pair[0]} and {pair[1]}, not joined to unit {k}")
            break
        nodes.append(pair[1] if pair[0] == previous else pair[0])
    if not faults:
        for k in range(1, len(nodes)):
            if nodes[k] == nodes[k - 1]:
                faults.append(f"unit {k} is shorted, both its heads on net {nodes[k]}")
                continue
            earlier = nodes.index(nodes[k])
            if earlier < k - 1:
                faults.append(f"node {k} is on net {nodes[k]} like node {earlier}, "
                              f"so units {earlier + 1} to {k} are shorted")
        if nodes[0] != "BOT" or nodes[-1] != "TOP":
            faults.append(f"the chain runs from {nodes[0]} to {nodes[-1]}, not BOT to TOP")
        for tap in taps:
            found = [k for k, net in enumerate(nodes) if net == f"T{tap}"]
            if found != [tap]:
                at = "nowhere" if not found else "node " + " ".join(map(str, found))
                faults.append(f"T{tap} is at {at}, not node {tap}")
        if ring in nodes:
            faults.append(f"the chain touches the ring net {ring}")
    if faults:
        return False, "; ".join(faults)
    tap_text = " ".join(f"T{t}" for t in taps) or "no taps"
    return True, (f"{units} units of {size[0]:.3f} x {size[1]:.3f} um in series from BOT to TOP, "
                  f"{tap_text} at their nodes, {dummies} dummy at each end on {ring}")


def body_squares(body):
    """Squares of a resistor body along its longer side, slice by slice."""
    box = body.bbox()
    along_y = box.height() >= box.width()
    mode = db.Polygon.TD_htrapezoids if along_y else db.Polygon.TD_vtrapezoids
    squares = 0.0
    for piece in body.decompose_trapezoids(mode):
        span = piece.bbox().height() if along_y else piece.bbox().width()
        if span:
            squares += span * span / piece.area()
    return squares


def ring_of(ex):
    """Net of the outermost tap ring."""
    rings = [(kind, poly) for kind in ("ptap", "ntap") for poly in ex.derived[kind].merged().each()
             if poly.holes()]
    if not rings:
        return "(none)"
    kind, ring = max(rings, key=lambda item: item[1].bbox().area())
    return ring_net(ex, kind, ring)


# device row cell file
def row_spec(params):
    """Device, finger size and the named devices of a device row's cell file."""
    def number(text, what):
        if not re.fullmatch(r"[0-9]+(\.[0-9]*)?", text):
            raise Unreadable(f"cell file: {what} '{text}' is not a plain number")
        return float(text)
    if params["device"] not in MOS_MODELS:
        raise Unreadable(f"cell file: device '{params['device']}' is not a MOS device")
    words = tcl_words(params["devices"])
    if not words or len(words) % 2:
        raise Unreadable(f"cell file: devices '{params['devices']}' is not a list of name and finger count")
    devices = []
    for name, fingers in zip(words[0::2], words[1::2]):
        if not re.fullmatch(r"[1-9][0-9]*", fingers) or name in [d[0] for d in devices]:
            raise Unreadable(f"cell file: devices '{params['devices']}' is not a list of name and finger count")
        devices.append((name, int(fingers)))
    items = tcl_words(params["nets"])
    if len(items) % 2:
        raise Unreadable(f"cell file: nets '{params['nets']}' is not a dict of device and its three nets")
    nets = {}
    for name, triple in zip(items[0::2], items[1::2]):
        three = tcl_words(triple)
        if len(three) != 3 or name in nets:
            raise Unreadable(f"cell file: nets of '{name}' are not three nets, drain gate source")
        nets[name] = tuple(three)
    missing = [name for name, _ in devices if name not in nets]
    if missing:
        raise Unreadable(f"cell file: device '{missing[0]}' has no nets")
    return {"model": params["device"], "size": (number(params["w"], "w"), number(params["l"], "l")),
            "devices": devices, "nets": nets}


# device row rule: each named device holds its fingers, on its own nets, in the dict's order
def check_row(ex, spec):
    row = row_spec(spec["params"])
    key = {}
    for name, _ in row["devices"]:
        drain, gate, source = row["nets"][name]
        key[(gate, frozenset((drain, source)))] = name
    faults = []
    labels = []
    fingers = {name: 0 for name, _ in row["devices"]}
    width, length = row["size"]
    for dev in ex.devices:
        nets = dev["nets"]
        if is_dummy(dev, spec["dummy_nets"]):
            labels.append((dev, None))
            continue
        name = key.get((nets["G"], frozenset((nets["S"], nets["D"]))))
        labels.append((dev, name or "?"))
        if name is None:
            faults.append(f"finger {where(dev, ex)} has its gate on {nets['G']} between {nets['S']} and "
                          f"{nets['D']}, which is no device of the dict")
            continue
        fingers[name] += 1
        if dev["model"] != row["model"]:
            faults.append(f"finger of {name} {where(dev, ex)} is {dev['model']}, not {row['model']}")
        if abs(dev["w"] - width) > 1e-4 or abs(dev["l"] - length) > 1e-4:
            faults.append(f"finger of {name} {where(dev, ex)} is W/L {dev['w']:.3f}/{dev['l']:.3f} um, "
                          f"not {width:.3f}/{length:.3f}")
    for name, want in row["devices"]:
        if fingers[name] != want:
            held = "1 finger" if fingers[name] == 1 else f"{fingers[name]} fingers"
            faults.append(f"{name} holds {held}, the dict gives {want}")
    if not labels:
        return False, "no gates"

    # one diffusion row, read along the channel whatever the cell's orientation
    activ = list(ex.layer["activ"].merged().each())
    hosts = {next((k for k, a in enumerate(activ) if inside(dev["gate"], a)), None) for dev, _ in labels}
    if len(hosts) != 1:
        faults.append(f"the gates lie in {len(hosts)} diffusion rows, expected one")
    axes = {dev["axis"] for dev, _ in labels}
    if len(axes) != 1 or None in axes:
        faults.append("the gates do not all have source and drain on one axis, so the row is unknown")
    if faults:
        return False, "; ".join(faults)
    along = axes.pop()
    labels.sort(key=lambda item: gate_centre(item[0], along))
    runs = []
    for _, name in labels:
        if name is not None and (not runs or runs[-1] != name):
            runs.append(name)
    order = [name for name, _ in row["devices"]]
    split = sorted({name for name in runs if runs.count(name) > 1})
    if split:
        faults.append(f"the fingers of {', '.join(split)} are not side by side")
    elif runs != order and runs != order[::-1]:
        faults.append(f"the devices lie in the order {' '.join(runs)}, the dict gives {' '.join(order)}")
    if faults:
        return False, "; ".join(faults)
    held = ", ".join(f"{name} {count}" for name, count in row["devices"])
    return True, (f"fingers {held} of {width:.3f}/{length:.3f} um on their own nets, "
                  "side by side in the dict's order")


# labels rule
def check_labels(ex, spec):
    missing = [port for port in spec["ports"] if port not in ex.net_names]
    if missing:
        return False, "no labelled net for port " + " ".join(missing)
    return True, "ports " + " ".join(spec["ports"]) + " labelled"


def check_any_centroid(ex, spec):
    if spec["primitive"] == "mirror_array":
        return check_mirror_centroid(ex, spec)
    return check_centroid(ex, spec)


CHECKS = {"labels": check_labels, "ring": check_ring, "centroid": check_any_centroid,
          "dummies": check_dummies, "units": check_units, "ladder": check_ladder, "row": check_row}


def run_cell(cell, gds, cell_file, netlist, subckt):
    """Print one line per rule; return the number of failures."""
    start = time.monotonic()
    failures = 0

    def report(rule, ok, text):
        print(f"{cell:<14} {rule:<9} {'PASS' if ok else 'FAIL'}  {text}", flush=True)

    try:
        primitive, params = read_cell_file(cell_file)
        if primitive not in RULES:
            raise Unreadable(f"cell file {cell_file}: no layout rules for primitive '{primitive}'")
        # Rules are judged against the cell file, so what they read must be given there.
        if "dummies" in RULES[primitive] and not re.fullmatch(r"[1-9][0-9]*", params.get("dummies", "")):
            raise Unreadable(f"cell file {cell_file}: the dummies rule needs a count 'dummies N'")
        for rule in RULES[primitive]:
            for key in NEEDS.get(rule, ()):
                if key not in params:
                    raise Unreadable(f"cell file {cell_file}: the {rule} rule needs the key '{key}'")
        ports, dummy_nets = read_netlist(netlist, subckt)
        ex = Extraction(gds, cell)
    except Unreadable as err:
        report("read", False, str(err))
        return 1
    except RuntimeError as err:
        report("read", False, f"KLayout: {str(err).splitlines()[0]}")
        return 1
    spec = {"primitive": primitive, "params": params, "ports": ports, "dummy_nets": dummy_nets}
    for rule in RULES[primitive]:
        try:
            ok, text = CHECKS[rule](ex, spec)
        except Unreadable as err:
            ok, text = False, str(err)
        except Exception as err:
            ok, text = False, f"the check stopped: {type(err).__name__}: {err}"
        report(rule, ok, text)
        failures += not ok
    print(f"{cell:<14} time      {time.monotonic() - start:.2f} s", flush=True)
    return failures


def main():
    parser = argparse.ArgumentParser(description="Layout invariants of tomecells cells")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", help="layout, default build/gds/CELL.gds (one cell only)")
    parser.add_argument("--dict", help="cell file, default cells/CELL.dict (one cell only)")
    parser.add_argument("--netlist", help="netlist, default cells/CELL.spice (one cell only)")
    parser.add_argument("--subckt", help="subcircuit of the netlist, default CELL")
    args = parser.parse_args()
    if len(args.cells) > 1 and (args.gds or args.dict or args.netlist or args.subckt):
        parser.error("--gds, --dict, --netlist and --subckt name the files of one cell")
    failures = 0
    for cell in args.cells:
        failures += run_cell(cell, args.gds or f"build/gds/{cell}.gds",
                             args.dict or f"cells/{cell}.dict",
                             args.netlist or f"cells/{cell}.spice", args.subckt or cell)
    print(f"invariants: {len(args.cells)} cells, {failures} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
