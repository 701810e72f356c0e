# Guard ring test cells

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
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvt": (125, 44),
}

CONTACT = 0.17
RING_WIDTH = 0.4
IMPLANT_MARGIN = 0.125
WELL_MARGIN = 0.2


# Find a layer of the cell's layout
def layer(cell, name):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype)


# Draw a box in um
def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(cell, name)).insert(db.DBox(left, bottom, right, top))


# Place a text label
def label(cell, name, text, x, y):
    cell.shapes(layer(cell, name)).insert(db.DText(text, x, y))


# Draw a contact centred on a point
def contact(cell, name, x, y):
    half = CONTACT / 2
    box(cell, name, x - half, y - half, x + half, y + half)


# Draw a frame around a hole
def frame(cell, name, left, bottom, right, top, width):
    box(cell, name, left - width, bottom - width, right + width, bottom)
    box(cell, name, left - width, top, right + width, top + width)
    box(cell, name, left - width, bottom, left, top)
    box(cell, name, right, bottom, right + width, top)


# Draw a 1 um wide, 0.35 um long transistor
def transistor(cell, x, y, implant):
    # Draw the diffusion and the gate
    box(cell, "diff", x, y, x + 1.5, y + 1.0)
    for name in (implant, "lvt"):
        box(cell, name, x - IMPLANT_MARGIN, y - IMPLANT_MARGIN,
            x + 1.5 + IMPLANT_MARGIN, y + 1.0 + IMPLANT_MARGIN)
    box(cell, "poly", x + 0.575, y - 0.3, x + 0.925, y + 1.3)
    box(cell, "poly", x + 0.5, y + 1.3, x + 1.0, y + 1.65)
    box(cell, "npc", x + 0.4, y + 1.25, x + 1.1, y + 1.75)

    # Contact source, drain and gate
    for cx, cy in terminals(x, y).values():
        contact(cell, "licon", cx, cy)
        box(cell, "li", cx - 0.165, cy - 0.165, cx + 0.165, cy + 0.165)


# List the source, drain and gate contact centres
def terminals(x, y):
    return {"S": (x + 0.285, y + 0.5), "D": (x + 1.215, y + 0.5), "G": (x + 0.75, y + 1.475)}


# Label the source, drain and gate as PREFIX plus S, D or G
def terminal_labels(cell, x, y, prefix):
    for terminal, (cx, cy) in terminals(x, y).items():
        label(cell, "li_label", prefix + terminal, cx, cy)


# Draw a dummy transistor with gate, source and drain strapped in li
def dummy(cell, x, y, implant):
    transistor(cell, x, y, implant)
    box(cell, "li", x + 0.12, y + 0.335, x + 1.38, y + 0.665)
    box(cell, "li", x + 0.585, y + 0.5, x + 0.915, y + 1.64)


# Draw a tap ring around a hole
def ring(cell, left, bottom, right, top, implant, net, well=False):
    # Draw the tap, its implant and the metal over it
    frame(cell, "tap", left, bottom, right, top, RING_WIDTH)
    frame(cell, implant, left + IMPLANT_MARGIN, bottom + IMPLANT_MARGIN,
          right - IMPLANT_MARGIN, top - IMPLANT_MARGIN, RING_WIDTH + 2 * IMPLANT_MARGIN)
    frame(cell, "li", left, bottom, right, top, RING_WIDTH)
    frame(cell, "met1", left, bottom, right, top, RING_WIDTH)
    if well:
        box(cell, "nwell", left - RING_WIDTH - WELL_MARGIN, bottom - RING_WIDTH - WELL_MARGIN,
            right + RING_WIDTH + WELL_MARGIN, top + RING_WIDTH + WELL_MARGIN)

    # Stitch tap to li and li to met1
    middle = RING_WIDTH / 2
    for cx in frange(left - middle, right + middle, 0.5):
        for cy in (bottom - middle, top + middle):
            contact(cell, "licon", cx, cy)
            contact(cell, "mcon", cx, cy)
    for cy in frange(bottom + 0.25, top - 0.25, 0.5):
        for cx in (left - middle, right + middle):
            contact(cell, "licon", cx, cy)
            contact(cell, "mcon", cx, cy)

    if net:
        label(cell, "met1_label", net, (left + right) / 2, bottom - middle)


# List the contact positions along a side
def frange(start, stop, step):
    values = []
    value = start
    while value <= stop + 1e-9:
        values.append(round(value, 3))
        value += step
    return values


# Cut a box out of some layers
def cut(cell, names, left, bottom, right, top):
    hole = db.Region(db.DBox(left, bottom, right, top).to_itype(cell.layout().dbu))
    for name in names:
        shapes = cell.shapes(layer(cell, name))
        kept = db.Region(shapes) - hole
        shapes.clear()
        shapes.insert(kept)


# Device origins and ring hole
NMOS_ORIGIN = (0.0, 0.0)
PMOS_ORIGIN = (6.0, 0.0)
BOOST_ORIGIN = (12.0, 0.0)
HOLE = (-0.7, -0.9, 2.2, 2.35)


# Place the ring hole around a device
def ring_box(origin):
    x, y = origin
    return (x + HOLE[0], y + HOLE[1], x + HOLE[2], y + HOLE[3])


# Build the NMOS and PMOS cell of the cases
# A boost net adds a third PMOS in its own n-well, its ring labelled with that net.
def standard_cell(name, nmos_ring=True, nmos_net="VSS", pmos_implant="nsdm",
                  devices_in_subcells=False, boost_net=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    # Place the transistors
    if devices_in_subcells:
        nmos = layout.create_cell(name + "_nmos")
        pmos = layout.create_cell(name + "_pmos")
        transistor(nmos, 0.0, 0.0, "nsdm")
        transistor(pmos, 0.0, 0.0, "psdm")
        for child, (x, y) in ((nmos, NMOS_ORIGIN), (pmos, PMOS_ORIGIN)):
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    else:
        transistor(top, *NMOS_ORIGIN, "nsdm")
        transistor(top, *PMOS_ORIGIN, "psdm")

    # Name the terminals
    terminal_labels(top, *NMOS_ORIGIN, "N")
    terminal_labels(top, *PMOS_ORIGIN, "P")

    # Ring them
    if nmos_ring:
        ring(top, *ring_box(NMOS_ORIGIN), "psdm", nmos_net)
    ring(top, *ring_box(PMOS_ORIGIN), pmos_implant, "VDD", well=True)

    # Add the boosted PMOS
    if boost_net:
        transistor(top, *BOOST_ORIGIN, "psdm")
        terminal_labels(top, *BOOST_ORIGIN, "B")
        ring(top, *ring_box(BOOST_ORIGIN), "nsdm", boost_net, well=True)
    return layout


# Take the output folder from the command line
def output_folder():
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} FOLDER")
    return sys.argv[1]


# Write the GDS
def write(layout, folder, filename):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, filename)
    layout.write(path)
    print(f"wrote {path}")
    return path
