# ----------------------------------------------------------------------
# check_guard.py      guard rings of the input inverter
# ----------------------------------------------------------------------

import os
import re
import sys

import klayout.db as db

# ----------------------------------------------------------------------
# Layers and devices
# ----------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}

IMPLANTS = {
    "p+": "psdm",
    "n+": "nsdm",
}

# device, ring implant, ring held in an n-well
GUARDS = (
    ("M1", "p+", False),
    ("M2", "n+", True),
)

# Magic writes each instance name as GDS property 61, and the layout
# script names the instance of a device X followed by the device name.
NAME_PROPERTY = 61

GDS_HEADER = b"\x00\x06\x00\x02"

# reach of an open ring from the gates, in um
OPEN_REACH = 1.0

PASS, FAIL, ERROR = 0, 1, 2


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS: {error}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def flat(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def instances_of(layout, top, device):
    pattern = re.compile(rf"X?{re.escape(device)}(_\d+)?")
    found = []
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        name = iterator.current_inst_element().inst().property(NAME_PROPERTY)
        if name is not None and pattern.fullmatch(str(name)):
            trans = iterator.trans() * iterator.inst_trans()
            found.append((str(name), iterator.inst_cell(), trans))
        iterator.next()
    return found


def gates_of(layout, top, device):
    instances = instances_of(layout, top, device)
    if not instances:
        raise CheckError(f"no instance named X{device} in the layout")

    gates = db.Region()
    for name, cell, trans in instances:
        own = flat(layout, cell, "poly") & flat(layout, cell, "diff")
        if own.is_empty():
            raise CheckError(f"instance {name} holds no gate")
        gates += own.transformed(trans)
    return gates


# ----------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------

def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


# merged tap pieces with a hole that holds every gate
def enclosing_rings(tap, gates):
    rings = []
    for polygon in tap.each_merged():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (gates - inside).is_empty():
                rings.append(polygon)
                break
    return rings


# Tap pieces near the gates whose joint extent spans them on all four
# sides. They name the failure as an open ring rather than a lost one.
def open_ring(tap, gates, layout):
    reach = round(OPEN_REACH / layout.dbu)
    span = gates.bbox()
    window = db.Region(span.enlarged(reach, reach))
    extent = db.Box()
    for polygon in tap.merged().interacting(window).each():
        extent += polygon.bbox()
    return (not extent.empty() and extent.left < span.left and extent.right > span.right
            and extent.bottom < span.bottom and extent.top > span.top)


def check_device(layout, top, taps, well, device, implant, in_well):
    gates = gates_of(layout, top, device)

    rings = enclosing_rings(taps[implant], gates)
    if rings and not in_well:
        return PASS, f"closed {implant} ring"
    if rings:
        if any((hull(ring) - well).is_empty() for ring in rings):
            return PASS, f"closed {implant} ring in n-well"
        return FAIL, f"{implant} ring is not inside an n-well"

    other = "n+" if implant == "p+" else "p+"
    if enclosing_rings(taps[other], gates):
        return FAIL, f"no closed {implant} ring, the gates sit in an {other} ring"
    if open_ring(taps[implant], gates, layout):
        return FAIL, f"{implant} tap around the gates is open"
    return FAIL, f"no {implant} ring around the gates"


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        raise CheckError("usage: check_guard.py LAYOUT.gds")
    layout, top = read_layout(arguments[0])

    tap = flat(layout, top, "tap")
    taps = {implant: tap & flat(layout, top, layer) for implant, layer in IMPLANTS.items()}
    well = flat(layout, top, "nwell")

    status = PASS
    for device, implant, in_well in GUARDS:
        try:
            verdict, reason = check_device(layout, top, taps, well, device, implant, in_well)
        except CheckError as error:
            verdict, reason = ERROR, str(error)
        print(f"{device}: {reason}")
        status = max(status, verdict)
    return status


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as error:
        print(f"check_guard.py: {error}", file=sys.stderr)
        sys.exit(ERROR)
    except Exception as error:
        print(f"check_guard.py: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(ERROR)
