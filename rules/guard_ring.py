# Guard ring rule deck

import argparse
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "cap2m": (97, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvt": (125, 44),
}

LABEL_LAYERS = {
    "li": 67,
    "met1": 68,
    "met2": 69,
    "met3": 70,
    "met4": 71,
    "met5": 72,
}

LABEL_DATATYPES = (5, 16, 20)

GAP_STEPS_UM = (0.1, 0.25, 0.5, 1.0)

RING_NAMES = {"NMOS": "p+", "PMOS": "n+"}

# Schematic models and their kinds
MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": "NMOS",
    "sky130_fd_pr__pfet_01v8_lvt": "PMOS",
}

# Gates drawn without the lvt marker are extracted as these, so that they
# find no partner in the schematic and fail.
STANDARD_MODELS = {
    "sky130_fd_pr__nfet_01v8": "NMOS",
    "sky130_fd_pr__pfet_01v8": "PMOS",
}

# MiM capacitors have no guard ring, so the rule skips them in the schematic
# and never extracts them from the drawing.
IGNORED_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)

# Relative tolerance on W and L when pairing drawn and schematic devices
SIZE_TOLERANCE = 1e-3

PAIRED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


# Stop the deck with a message
class DeckError(Exception):
    pass


# Hold one transistor's gates
class Device:
    def __init__(self, kind, gates):
        self.kind = kind
        self.gates = gates
        self.box = gates.bbox()
        self.bulks = {}
        self.unmatched = 0
        self.dummies = 0


# Hold one finger or schematic transistor
class Transistor:
    def __init__(self, name, model, width, length, drain, gate, source, bulk=None):
        self.name = name
        self.model = model
        self.width = width
        self.length = length
        self.drain = drain
        self.gate = gate
        self.source = source
        self.bulk = bulk
        self.device = None
        self.shape = None


# Read the command line
def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="guard_ring.py",
        description="Check that every transistor sits in a closed guard ring tied to its "
                    "bulk net in the schematic.",
    )
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--netlist", required=True,
                        help="schematic SPICE netlist holding a subcircuit named like the top cell")
    return parser.parse_args(argv)


# Load the GDS and find its top cell
def load_layout(path, top_name):
    if not os.path.isfile(path):
        raise DeckError(f"GDS file {path} not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DeckError(f"GDS file {path} does not read: {error}")
    if layout.cells() == 0:
        raise DeckError(f"GDS file {path} holds no cell")

    # Pick the top cell
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            names = ", ".join(sorted(cell.name for cell in layout.each_cell()))
            raise DeckError(f"top cell {top_name} not found in {path} (cells: {names})")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise DeckError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
    return layout, tops[0]


# Flatten the drawn layers
def read_layers(layout, top):
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            layers[name] = db.Region()
        else:
            layers[name] = db.Region(top.begin_shapes_rec(index)).merged()
    return layers


# Read the top cell labels
def read_labels(layout, top):
    labels = {}
    for name, layer in LABEL_LAYERS.items():
        texts = db.Texts()
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                texts.insert(shape.text)
        labels[name] = texts
    return labels


# Format a box in um
def um_box(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
            f"-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


# Format a model and size
def describe(members):
    width = sum(member.width for member in members)
    return f"{members[0].model} W={width:.3f} L={members[0].length:.3f} um"


# Find the NMOS and PMOS gates
def find_devices(layers):
    diff = layers["diff"]
    poly = layers["poly"]
    nwell = layers["nwell"]
    gates = poly & diff
    nmos_gates = (gates & layers["nsdm"]) - nwell
    pmos_gates = gates & layers["psdm"] & nwell
    stray_gates = gates - nmos_gates - pmos_gates

    # Group gates by diffusion island
    devices = []
    for island in diff.each():
        island_region = db.Region(island)
        for kind, kind_gates in (("NMOS", nmos_gates), ("PMOS", pmos_gates)):
            device_gates = kind_gates & island_region
            if not device_gates.is_empty():
                devices.append(Device(kind, device_gates))
    return devices, stray_gates


# Turn calls of the lvt models into transistors
class SchematicReader(db.NetlistSpiceReaderDelegate):
    def __init__(self):
        super().__init__()
        self.problems = []
        self.skipping = set()

    def wants_subcircuit(self, name):
        return name.lower() in MODELS or name.lower() in IGNORED_MODELS

    def element(self, circuit, element, name, model, value, nets, parameters):
        model = model.lower()
        if element == "X" and model in IGNORED_MODELS:
            self.skipping.add(circuit.name)
            return True
        if element != "X" or model not in MODELS:
            self.problems.append(f"{element}{name} ({model or 'no model'}) is no device "
                                 f"the rule knows")
            return True
        if len(nets) != 4:
            self.problems.append(f"X{name} ({model}) has {len(nets)} nets instead of d g s b")
            return True
        if "W" not in parameters or "L" not in parameters:
            self.problems.append(f"X{name} ({model}) lacks W or L")
            return True

        # Keep the device with its bulk
        device_class = circuit.netlist().device_class_by_name(model)
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = model
            circuit.netlist().add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)

        # Take W as the width of all fingers, which is how drawn fingers are summed
        # A device of N fingers is W of one finger with m=N mult=N. Only m
        # multiplies the device; mult divides its mismatch, so it must equal m.
        multiplier = parameters.get("M", 1.0)
        if parameters.get("MULT", multiplier) != multiplier:
            self.problems.append(f"X{name} ({model}) has m={multiplier:g} and "
                                 f"mult={parameters['MULT']:g}, which must be equal")
            return True
        device.set_parameter("W", parameters["W"] * multiplier)
        device.set_parameter("L", parameters["L"])
        return True


# Load the schematic transistors of one subcircuit
def read_schematic(path, name):
    if not os.path.isfile(path):
        raise DeckError(f"netlist {path} not found")
    reader = SchematicReader()
    netlist = db.Netlist()
    try:
        netlist.read(path, db.NetlistSpiceReader(reader))
    except RuntimeError as error:
        raise DeckError(f"netlist {path} does not read: {error}")
    if reader.problems:
        raise DeckError(f"netlist {path}: " + "; ".join(reader.problems))
    circuit = netlist.circuit_by_name(name)
    if circuit is None:
        names = ", ".join(sorted(item.name for item in netlist.each_circuit()))
        raise DeckError(f"subcircuit {name} not found in {path} (subcircuits: {names or 'none'})")

    # Refuse calls to unknown models, which the reader leaves as empty subcircuits
    pending = [circuit]
    while pending:
        for subcircuit in pending.pop().each_subcircuit():
            called = subcircuit.circuit_ref()
            empty = not any(True for _ in called.each_device()) and \
                not any(True for _ in called.each_subcircuit())
            if empty and called.name not in reader.skipping:
                raise DeckError(f"netlist {path}: X{subcircuit.expanded_name()} calls "
                                f"{called.name}, which holds no device and is no model "
                                f"the rule knows")
            pending.append(called)

    # Flatten the subcircuit
    while True:
        subcircuits = list(circuit.each_subcircuit())
        if not subcircuits:
            break
        for subcircuit in subcircuits:
            circuit.flatten_subcircuit(subcircuit)

    transistors = []
    for device in circuit.each_device():
        terminals = [device.net_for_terminal(terminal).expanded_name()
                     for terminal in ("D", "G", "S", "B")]
        transistors.append(Transistor(device.expanded_name(), device.device_class().name,
                                      device.parameter("W"), device.parameter("L"),
                                      *terminals))
    return transistors


# Extract the drawn transistors and nets
class Extraction:
    def __init__(self, cell, dbu, layers, labels):
        gates = layers["poly"] & layers["diff"]
        nmos_gates = (gates & layers["nsdm"]) - layers["nwell"]
        pmos_gates = gates & layers["psdm"] & layers["nwell"]
        self.dbu = dbu
        self.conductors = {
            "diffusion": (layers["diff"] + layers["tap"]).merged() - gates,
            "poly": layers["poly"],
            "li": layers["li"],
            "met1": layers["met1"],
            "met2": layers["met2"],
            "met3": layers["met3"],
            "capm": layers["capm"],
            "met4": layers["met4"],
            "cap2m": layers["cap2m"],
            "met5": layers["met5"],
        }

        # A via3 or via4 on a MiM top plate does not touch the plate below it
        cuts = {
            "licon": (layers["licon"], ("diffusion", "poly", "li")),
            "mcon": (layers["mcon"], ("li", "met1")),
            "via": (layers["via"], ("met1", "met2")),
            "via2": (layers["via2"], ("met2", "met3")),
            "via3": (layers["via3"] - layers["capm"], ("met3", "met4")),
            "via3_capm": (layers["via3"] & layers["capm"], ("capm", "met4")),
            "via4": (layers["via4"] - layers["cap2m"], ("met4", "met5")),
            "via4_cap2m": (layers["via4"] & layers["cap2m"], ("cap2m", "met5")),
        }

        # Register the layers
        self.l2n = db.LayoutToNetlist(cell, dbu)
        for name, region in self.conductors.items():
            self.l2n.register(region, name)
        for name, (cut, _) in cuts.items():
            self.l2n.register(cut, name)

        # Extract lvt and standard transistors
        self.extractors = []
        for model, kind in list(MODELS.items()) + list(STANDARD_MODELS.items()):
            kind_gates = nmos_gates if kind == "NMOS" else pmos_gates
            region = kind_gates & layers["lvt"] if model in MODELS else kind_gates - layers["lvt"]
            self.l2n.register(region, model)
            extractor = db.DeviceExtractorMOS3Transistor(model)
            self.l2n.extract_devices(extractor, {"SD": self.conductors["diffusion"],
                                                 "G": region, "P": self.conductors["poly"]})
            self.extractors.append(extractor)

        # Connect and extract the nets
        for region in self.conductors.values():
            self.l2n.connect(region)
        for cut, touched in cuts.values():
            for name in touched:
                self.l2n.connect(cut, self.conductors[name])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell)

        # Collect the labels of each net
        self.labels = {}
        for layer, texts in labels.items():
            for text in texts.each():
                net = self.l2n.probe_net(self.conductors[layer], db.Point(text.x, text.y))
                if net is None:
                    continue
                names = self.labels.setdefault(net.cluster_id, [])
                if text.string not in names:
                    names.append(text.string)

    def errors(self):
        messages = []
        for extractor in self.extractors:
            for error in extractor.each_error():
                place = um_box(error.geometry.bbox().to_itype(self.dbu), self.dbu)
                messages.append(f"{extractor.name}: {error.message} at {place}")
        return messages

    def fingers(self):
        gate_terminal = db.DeviceClassMOS3Transistor.TERMINAL_G
        result = []
        for device in self.circuit.each_device():
            nets = [device.net_for_terminal(terminal).cluster_id for terminal in ("D", "G", "S")]
            finger = Transistor(f"${device.id()}", device.device_class().name,
                                device.parameter("W"), device.parameter("L"), *nets)

            # Take the gate shape of this finger
            finger.shape = db.Region()
            for reference in device.net_for_terminal("G").each_terminal():
                if reference.device().id() == device.id() and \
                        reference.terminal_id() == gate_terminal:
                    for region in self.l2n.shapes_of_terminal(reference).values():
                        finger.shape += region
            result.append(finger)
        return result

    def ring_net(self, ring):
        inside = db.Region(ring).decompose_trapezoids_to_region()
        for trapezoid in inside.each():
            net = self.l2n.probe_net(self.conductors["diffusion"], trapezoid.bbox().center())
            if net is not None:
                return net.cluster_id
        return None

    def net_name(self, cluster):
        names = self.labels.get(cluster)
        return names[0] if names else None


# Merge parallel transistors into the netlist that the comparer sees
class PairingNetlist:
    def __init__(self, name, transistors, net_names):
        self.netlist = db.Netlist()
        self.circuit = db.Circuit()
        self.circuit.name = name
        self.netlist.add(self.circuit)
        self.net_names = net_names
        self.nets = {}
        self.keys = []
        self.members = {}

        # Merge transistors on the same nets
        # Schematic transistors keep their bulk in the key, so parallel devices
        # on different bulks stay apart and fail to pair rather than share a ring.
        merged = {}
        for transistor in transistors:
            key = (transistor.model, round(transistor.length, 4), transistor.gate,
                   frozenset((transistor.drain, transistor.source)), transistor.bulk)
            merged.setdefault(key, []).append(transistor)

        # Build one device for each merged group
        for members in merged.values():
            first = members[0]
            device = self.circuit.create_device(self.device_class(first.model), first.name)
            for terminal, key in (("D", first.drain), ("G", first.gate), ("S", first.source)):
                device.connect_terminal(terminal, self.net(key))
            device.set_parameter("W", sum(member.width for member in members))
            device.set_parameter("L", first.length)
            self.members[device.id()] = members

    def device_class(self, model):
        device_class = self.netlist.device_class_by_name(model)
        if device_class is None:
            device_class = db.DeviceClassMOS3Transistor()
            device_class.name = model
            width = db.EqualDeviceParameters(db.DeviceClassMOS3Transistor.PARAM_W,
                                             0.0, SIZE_TOLERANCE)
            length = db.EqualDeviceParameters(db.DeviceClassMOS3Transistor.PARAM_L,
                                              0.0, SIZE_TOLERANCE)
            device_class.equal_parameters = width + length
            self.netlist.add(device_class)
        return device_class

    def net(self, key):
        if key not in self.nets:
            name = self.net_names(key)
            net = self.circuit.create_net(name) if name else self.circuit.create_net()
            net.set_property("key", len(self.keys))
            self.keys.append(key)
            self.nets[key] = net
        return self.nets[key]

    def key_of(self, net):
        return self.keys[net.property("key")]


# Pair drawn and schematic transistors
# The drawn fingers come from a flat extraction and are paired with the
# schematic by NetlistComparer on drain, gate and source nets, W and L. The
# bulk is left out because it is what the ring ties: a wrongly tied ring must
# show up as a wrong ring net, not as a device that pairs with nothing. Layout
# labels name the nets, so that the comparer can tell apart devices that
# differ only in their bulk.
class Pairing:
    def __init__(self, cell, drawn, schematic, extraction):
        self.layout = PairingNetlist(cell, drawn, extraction.net_name)
        self.schematic = PairingNetlist(cell, schematic, lambda key: key)
        comparer = db.NetlistComparer()
        comparer.same_circuits(self.layout.circuit, self.schematic.circuit)
        cross = db.NetlistCrossReference()
        self.matched = comparer.compare(self.layout.netlist, self.schematic.netlist, cross)

        # Collect device and net pairs
        # The comparer can pair devices by their nets and still flag their sizes
        # with a warning, so the sizes are compared here once more.
        self.device_pairs = []
        self.size_mismatches = []
        self.unmatched_drawn = []
        self.unmatched_schematic = []
        self.net_pairs = {}
        for circuit_pair in cross.each_circuit_pair():
            for pair in cross.each_device_pair(circuit_pair):
                first, second = pair.first(), pair.second()
                if first is not None and second is not None and pair.status() in PAIRED:
                    members = (self.layout.members[first.id()],
                               self.schematic.members[second.id()])
                    self.device_pairs.append(members)
                    if not same_size(*members):
                        self.size_mismatches.append(members)
                    continue
                if first is not None:
                    self.unmatched_drawn.append(self.layout.members[first.id()])
                if second is not None:
                    self.unmatched_schematic.append(self.schematic.members[second.id()])
            for pair in cross.each_net_pair(circuit_pair):
                first, second = pair.first(), pair.second()
                if first is not None and second is not None and pair.status() in PAIRED:
                    self.net_pairs[self.layout.key_of(first)] = self.schematic.key_of(second)


# Compare total W and L within the tolerance
def same_size(drawn, schematic):
    for values in ([sum(member.width for member in drawn),
                    sum(member.width for member in schematic)],
                   [drawn[0].length, schematic[0].length]):
        if abs(values[0] - values[1]) > SIZE_TOLERANCE * (values[0] + values[1]) / 2:
            return False
    return True


# Pick the smallest ring around the gates
def innermost_ring(rings, gates):
    best = None
    best_area = None
    gates_box = gates.bbox()
    for ring in rings.each():
        if not gates_box.inside(ring.bbox()):
            continue
        holes = db.Region(ring).holes()
        if holes.is_empty() or not gates.not_inside(holes).is_empty():
            continue
        area = holes.area()
        if best is None or area < best_area:
            best, best_area = ring, area
    return best


# Locate the gap of an open ring
# Sizing out and back in bridges gaps up to twice the step and leaves
# square corners as they are, so the added area is the gap itself.
def find_gap(rings, gates, dbu):
    for step in GAP_STEPS_UM:
        distance = int(round(step / dbu))
        closed = rings.sized(distance).sized(-distance)
        ring = innermost_ring(closed, gates)
        if ring is not None:
            return db.Region(ring) - rings
    return None


# Name what is wrong with a ring of the wrong kind
def implant_fault(kind, ring, layers):
    ring_region = db.Region(ring)
    wanted, other = ("psdm", "nsdm") if kind == "NMOS" else ("nsdm", "psdm")
    wanted_name = RING_NAMES[kind]
    other_name = "n+" if wanted_name == "p+" else "p+"
    if (ring_region - layers[other]).is_empty():
        return f"ring of {other_name} where {wanted_name} is needed"
    if not (ring_region - layers[wanted]).is_empty():
        return f"ring not {wanted_name} all round, part of its tap lacks {wanted}"
    if kind == "NMOS":
        return "p+ ring reaches into the n-well"
    return "n+ ring not inside the n-well"


# Compare the ring net with the expected net
def tie_fault(names, expected):
    folded = {name.upper() for name in names}
    if not names:
        return "ring not tied to any labelled net"
    if folded == {expected.upper()}:
        return None
    if expected.upper() in folded:
        others = ", ".join(name for name in names if name.upper() != expected.upper())
        return f"ring tied to {expected} but its net also carries {others}"
    return f"ring tied to {', '.join(names)} instead of {expected}"


# Find the closed ring of one device
def locate_ring(device, rings, layers, dbu):
    kind = device.kind
    ring_name = RING_NAMES[kind]

    # Accept a closed ring
    ring = innermost_ring(rings[kind], device.gates)
    if ring is not None:
        return ring, None

    # Look for a gap in a ring of the right kind
    gap = find_gap(rings[kind], device.gates, dbu)
    if gap is not None:
        place = um_box(gap.bbox(), dbu)
        if (gap & rings["any"]).is_empty():
            return None, f"ring not closed, gap at {place}"
        return None, (f"ring not closed, its {ring_name} tap is interrupted at {place} "
                      f"by tap of the wrong implant or well")

    # Diagnose a ring of wrong kind
    ring = innermost_ring(rings["any"], device.gates)
    if ring is not None:
        place = um_box(ring.bbox(), dbu)
        return None, f"{implant_fault(kind, ring, layers)} (ring at {place})"

    # Look for a gap in any ring
    gap = find_gap(rings["any"], device.gates, dbu)
    if gap is not None:
        return None, f"ring not closed, gap at {um_box(gap.bbox(), dbu)}"

    return None, f"missing ring, no closed {ring_name} tap ring around the gates"


# Add a schematic bulk to the devices listed by net
def add_bulk(bulks, net, name):
    for known in bulks:
        if known.upper() == net.upper():
            net = known
            break
    names = bulks.setdefault(net, [])
    if name not in names:
        names.append(name)


# Format bulks as device names on nets
def bulk_list(bulks):
    return ", ".join(f"{', '.join(names)} on {net}" for net, names in bulks.items())


# Find the net that the ring of one device must carry
def expected_net(device, ring_bulks):
    if device.unmatched:
        return None, "its gates match no schematic device, so the ring net can't be checked"
    if len(device.bulks) > 1:
        return None, f"its schematic devices have different bulks ({bulk_list(device.bulks)})"
    if device.bulks:
        return next(iter(device.bulks)), None
    if not device.dummies:
        return None, "no transistor was extracted from these gates"

    # Take the net of a dummy from the devices that share its ring
    if len(ring_bulks) > 1:
        return None, (f"dummy gates in a ring whose devices have different bulks "
                      f"({bulk_list(ring_bulks)})")
    if not ring_bulks:
        return None, "only dummy gates in this ring, no schematic bulk gives its net"
    return next(iter(ring_bulks)), None


# Name the net of a ring from its labels and its schematic partner
def ring_names(ring, extraction, pairing):
    cluster = extraction.ring_net(ring)
    if cluster is None:
        return []
    names = list(extraction.labels.get(cluster, []))
    partner = pairing.net_pairs.get(cluster)
    if partner is not None and partner.upper() not in {name.upper() for name in names}:
        names.append(partner)
    return names


# Place each drawn finger in its device
def place_fingers(fingers, devices):
    unplaced = []
    for finger in fingers:
        kind = MODELS.get(finger.model) or STANDARD_MODELS.get(finger.model)
        for device in devices:
            if device.kind == kind and not device.gates.interacting(finger.shape).is_empty():
                finger.device = device
                break
        else:
            unplaced.append(finger)
    return unplaced


# Name drawn fingers by kind and place
def group_name(fingers, dbu):
    shape = db.Region()
    for finger in fingers:
        shape += finger.shape
    kind = MODELS.get(fingers[0].model) or STANDARD_MODELS.get(fingers[0].model)
    return f"{kind} gates at {um_box(shape.bbox(), dbu)}"


# Pair the drawing with the schematic and report what stays unpaired
def pair_devices(cell, devices, extraction, schematic, path, dbu):
    faults = []
    for message in extraction.errors():
        faults.append(f"device extraction: {message}")

    # Split off the dummies
    # A dummy has gate, source and drain on one net and no schematic device,
    # so it takes its ring net from the devices that share its ring.
    fingers = extraction.fingers()
    for finger in place_fingers(fingers, devices):
        faults.append(f"gate at {um_box(finger.shape.bbox(), dbu)}: extracted {finger.model} "
                      f"lies in no NMOS or PMOS group")
    drawn = []
    for finger in fingers:
        if finger.drain == finger.gate == finger.source:
            if finger.device is not None:
                finger.device.dummies += 1
        else:
            drawn.append(finger)

    # Give each device the bulks of its schematic partners
    pairing = Pairing(cell, drawn, schematic, extraction)
    if not pairing.matched:
        faults.append(f"drawn devices and nets do not match subcircuit {cell} of {path}")
    for layout_members, schematic_members in pairing.device_pairs:
        for finger in layout_members:
            for transistor in schematic_members:
                if finger.device is not None:
                    add_bulk(finger.device.bulks, transistor.bulk, transistor.name)

    # List size mismatches and devices without a partner
    for drawn_members, schematic_members in pairing.size_mismatches:
        names = ", ".join(member.name for member in schematic_members)
        faults.append(f"{group_name(drawn_members, dbu)}: drawn {describe(drawn_members)} "
                      f"but schematic device {names} is {describe(schematic_members)}")
    for members in pairing.unmatched_drawn:
        for finger in members:
            if finger.device is not None:
                finger.device.unmatched += 1
        faults.append(f"{group_name(members, dbu)}: no schematic device matches the drawn "
                      f"{describe(members)}")
    for members in pairing.unmatched_schematic:
        names = ", ".join(member.name for member in members)
        faults.append(f"schematic device {names} ({describe(members)}) matches no drawn device")
    return pairing, faults


# Run the deck on one GDS
def run(arguments):
    layout, top = load_layout(arguments.gds, arguments.top)
    cell = top.name
    dbu = layout.dbu
    layers = read_layers(layout, top)
    labels = read_labels(layout, top)

    devices, stray_gates = find_devices(layers)
    if not devices and stray_gates.is_empty():
        raise DeckError(f"{cell}: no transistor (poly over diff) found in {arguments.gds}")
    schematic = read_schematic(arguments.netlist, cell)

    # Pair the devices
    extraction = Extraction(cell, dbu, layers, labels)
    pairing, messages = pair_devices(cell, devices, extraction, schematic, arguments.netlist, dbu)
    faults = 0
    counts = {"NMOS": 0, "PMOS": 0}
    for message in messages:
        print(f"guard_ring: {cell}: FAIL {message}")
        faults += 1

    # Split the taps into ring kinds
    tap = layers["tap"]
    nwell = layers["nwell"]
    rings = {
        "NMOS": ((tap & layers["psdm"]) - nwell).merged(),
        "PMOS": (tap & layers["nsdm"] & nwell).merged(),
        "any": tap,
    }

    for gate in stray_gates.each():
        print(f"guard_ring: {cell}: FAIL gate at {um_box(gate.bbox(), dbu)}: "
              f"neither NMOS (n+ outside n-well) nor PMOS (p+ inside n-well)")
        faults += 1

    # Find every ring and the bulks inside it
    ordered = sorted(devices, key=lambda item: (item.kind, item.box.left, item.box.bottom))
    located = []
    ring_bulks = {}
    for device in ordered:
        ring, message = locate_ring(device, rings, layers, dbu)
        located.append((device, ring, message))
        if ring is not None:
            shared = ring_bulks.setdefault((device.kind, str(ring)), {})
            for net, names in device.bulks.items():
                for name in names:
                    add_bulk(shared, net, name)

    # Check each device
    for device, ring, message in located:
        counts[device.kind] += 1
        where = f"{device.kind} gates at {um_box(device.box, dbu)}"
        if ring is not None:
            place = um_box(ring.bbox(), dbu)
            expected, message = expected_net(device, ring_bulks[(device.kind, str(ring))])
            if expected is not None:
                names = ring_names(ring, extraction, pairing)
                message = tie_fault(names, expected)
                if message is None:
                    print(f"guard_ring: {cell}: ok {where} in closed {RING_NAMES[device.kind]} "
                          f"ring at {place} tied to {names[0]}")
                    continue
            message = f"{message} (ring at {place})"
        print(f"guard_ring: {cell}: FAIL {where}: {message}")
        faults += 1

    if faults:
        noun = "fault" if faults == 1 else "faults"
        print(f"guard_ring: {cell}: {counts['NMOS']} NMOS and {counts['PMOS']} PMOS devices "
              f"checked, {faults} {noun}")
        return 1
    print(f"guard_ring: {cell}: {counts['NMOS']} NMOS and {counts['PMOS']} PMOS devices "
          f"in closed rings, 0 faults")
    return 0


# Report a fatal error as a failure
def main(argv):
    arguments = parse_arguments(argv)
    try:
        return run(arguments)
    except DeckError as error:
        print(f"guard_ring: FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
