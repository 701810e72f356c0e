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


# Stop the deck with a message
class DeckError(Exception):
    pass


# Hold one transistor's gates
class Device:
    def __init__(self, kind, gates):
        self.kind = kind
        self.gates = gates
        self.box = gates.bbox()


# Read the command line
def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="guard_ring.py",
        description="Check that every transistor sits in a closed, tied guard ring.",
    )
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    parser.add_argument("--nmos-net", default="VSS", help="net of the p+ rings around NMOS")
    parser.add_argument("--pmos-net", default="VDD", help="net of the n+ rings around PMOS")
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


# Trace nets from tap to labels
class Connectivity:
    def __init__(self, layers, labels):
        gates = layers["poly"] & layers["diff"]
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
        self.cuts = [
            (layers["licon"], "diffusion", "li"),
            (layers["licon"], "poly", "li"),
            (layers["mcon"], "li", "met1"),
            (layers["via"], "met1", "met2"),
            (layers["via2"], "met2", "met3"),
            (layers["via3"] - layers["capm"], "met3", "met4"),
            (layers["via3"] & layers["capm"], "capm", "met4"),
            (layers["via4"] - layers["cap2m"], "met4", "met5"),
            (layers["via4"] & layers["cap2m"], "cap2m", "met5"),
        ]
        self.labels = labels
        self.cache = {}

    def net_labels(self, ring):
        key = str(ring)
        if key not in self.cache:
            self.cache[key] = self.trace(db.Region(ring))
        return self.cache[key]

    def trace(self, ring):
        net = {name: db.Region() for name in self.conductors}
        net["diffusion"] = self.conductors["diffusion"].interacting(ring)

        # Flood through the cuts
        changed = True
        while changed:
            changed = False
            for cut, lower, upper in self.cuts:
                for source, target in ((lower, upper), (upper, lower)):
                    if net[source].is_empty() or cut.is_empty():
                        continue
                    landed = cut.interacting(net[source])
                    reached = self.conductors[target].interacting(landed)
                    grown = (net[target] + reached).merged()
                    if grown.count() != net[target].count():
                        net[target] = grown
                        changed = True

        # Collect the net labels
        names = []
        for layer, texts in self.labels.items():
            for text in texts.interacting(net[layer]).each():
                if text.string not in names:
                    names.append(text.string)
        return names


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


# Check one device
def check_device(device, rings, layers, connectivity, nets, dbu):
    kind = device.kind
    ring_name = RING_NAMES[kind]
    expected = nets[kind]

    # Accept a tied closed ring
    ring = innermost_ring(rings[kind], device.gates)
    if ring is not None:
        place = um_box(ring.bbox(), dbu)
        names = connectivity.net_labels(ring)
        fault = tie_fault(names, expected)
        if fault:
            return False, f"{fault} (ring at {place})"
        return True, f"in closed {ring_name} ring at {place} tied to {names[0]}"

    # Look for a gap in a ring of the right kind
    gap = find_gap(rings[kind], device.gates, dbu)
    if gap is not None:
        place = um_box(gap.bbox(), dbu)
        if (gap & rings["any"]).is_empty():
            return False, f"ring not closed, gap at {place}"
        return False, (f"ring not closed, its {ring_name} tap is interrupted at {place} "
                       f"by tap of the wrong implant or well")

    # Diagnose a ring of wrong kind
    ring = innermost_ring(rings["any"], device.gates)
    if ring is not None:
        place = um_box(ring.bbox(), dbu)
        return False, f"{implant_fault(kind, ring, layers)} (ring at {place})"

    # Look for a gap in any ring
    gap = find_gap(rings["any"], device.gates, dbu)
    if gap is not None:
        return False, f"ring not closed, gap at {um_box(gap.bbox(), dbu)}"

    return False, f"missing ring, no closed {ring_name} tap ring around the gates"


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

    # Split the taps into ring kinds
    tap = layers["tap"]
    nwell = layers["nwell"]
    rings = {
        "NMOS": ((tap & layers["psdm"]) - nwell).merged(),
        "PMOS": (tap & layers["nsdm"] & nwell).merged(),
        "any": tap,
    }
    nets = {"NMOS": arguments.nmos_net, "PMOS": arguments.pmos_net}
    connectivity = Connectivity(layers, labels)

    faults = 0
    counts = {"NMOS": 0, "PMOS": 0}
    for gate in stray_gates.each():
        print(f"guard_ring: {cell}: FAIL gate at {um_box(gate.bbox(), dbu)}: "
              f"neither NMOS (n+ outside n-well) nor PMOS (p+ inside n-well)")
        faults += 1

    # Check each device
    for device in sorted(devices, key=lambda item: (item.kind, item.box.left, item.box.bottom)):
        counts[device.kind] += 1
        passed, message = check_device(device, rings, layers, connectivity, nets, dbu)
        where = f"{device.kind} gates at {um_box(device.box, dbu)}"
        if passed:
            print(f"guard_ring: {cell}: ok {where} {message}")
        else:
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
