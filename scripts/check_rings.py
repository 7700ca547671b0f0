import os
import sys

import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METALS = [(8, 0), (10, 0), (30, 0)]  # bottom up
VIAS = [(19, 0), (29, 0)]  # between neighbouring METALS
LABEL_DATATYPES = (2, 25)

GDS_HEADER = b"\x00\x06\x00\x02"

# What the check takes for a closed ring:
# - the tie Activ is one polygon with a hole (ptap: Activ under pSD outside NWell; ntap: Activ
#   inside NWell without pSD),
# - the Metal1 over it (Metal1 AND that tie) is one polygon with a hole around the same gates,
# - the contacts inside that Metal1, each grown by half of CONTACT_GAP_UM, merge into a loop around
#   the same gates, so no two neighbours along the loop are further apart than CONTACT_GAP_UM
#   between facing edges, and no side goes without contacts.
# A MOS gate is GatPoly AND Activ under ThickGateOx (one that ThickGateOx covers only in part counts
# too). It is enclosed when it lies wholly in the hole of all three loops. An NMOS needs a closed ptap
# ring. A PMOS (its channel under pSD) needs a closed ntap ring whose NWell also holds the gate, and a
# closed ptap ring around that well.
CONTACT_GAP_UM = 1.0


class CellError(Exception):
    pass


def fail(message):
    sys.stderr.write("check_rings.py: %s\n" % message)
    sys.exit(2)


# GEOMETRY

class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def region(self, layer):
        index = self.layout.find_layer(layer[0], layer[1])
        if index is None:
            return pya.Region()
        return pya.Region(self.cell.begin_shapes_rec(index)).merged()

    def labels(self, layer):
        texts = pya.Texts()
        for datatype in LABEL_DATATYPES:
            index = self.layout.find_layer(layer[0], datatype)
            if index is not None:
                texts += pya.Texts(self.cell.begin_shapes_rec(index))
        return texts


def holes(region):
    """The area in the holes of the polygons of REGION."""
    inside = pya.Region()
    for polygon in region.each():
        if polygon.holes():
            hull = pya.Region(pya.Polygon(list(polygon.each_point_hull())))
            inside += hull - pya.Region(polygon)
    return inside.merged()


def microns(layout, point):
    return "(%.3f, %.3f)" % (point.x * layout.dbu, point.y * layout.dbu)


# NETS

class Nets:
    def __init__(self, shapes):
        self.metals = [shapes.region(m) for m in METALS]
        self.vias = [shapes.region(v) for v in VIAS]
        self.labels = [shapes.labels(m) for m in METALS]

    def names(self, seed):
        """Labels of the net that the Metal1 of SEED belongs to, through the vias."""
        reached = [self.metals[0].interacting(seed)] + [pya.Region() for _ in self.metals[1:]]
        count = -1
        while count != sum(r.count() for r in reached):
            count = sum(r.count() for r in reached)
            for i, via in enumerate(self.vias):
                cuts = via.interacting(reached[i]) + via.interacting(reached[i + 1])
                reached[i] = (reached[i] + self.metals[i].interacting(cuts)).merged()
                reached[i + 1] = (reached[i + 1] + self.metals[i + 1].interacting(cuts)).merged()
        found = set()
        for texts, region in zip(self.labels, reached):
            found.update(t.string for t in texts.interacting(region).each())
        return "/".join(sorted(found)) or "(unlabelled)"


# DEVICES

class Devices:
    """Device instances of the cell, to name the gates they hold."""

    def __init__(self, cell):
        self.prefix = cell.name + "_"
        self.boxes = [(i.cell.name, i.bbox()) for i in cell.each_inst()]

    def name(self, gate):
        box = gate.bbox()
        for name, bbox in self.boxes:
            if bbox.contains(box.p1) and bbox.contains(box.p2):
                return name[len(self.prefix):] if name.startswith(self.prefix) else name
        return "gates drawn in the cell itself"

    def summary(self, gates, kind):
        counts = {}
        for gate in gates.each():
            name = self.name(gate)
            counts[name] = counts.get(name, 0) + 1
        return ", ".join("%s (%d %s gates)" % (name, n, kind) for name, n in sorted(counts.items()))


# RINGS

class Ring:
    def __init__(self, kind, tie, shapes, nets, metal1, contacts, half_gap):
        self.kind = kind
        self.tie = pya.Region(tie)
        self.at = tie.bbox().p1
        self.net = nets.names(metal1 & self.tie)
        self.activ_hole = holes(self.tie)
        metal = (metal1 & self.tie).merged()
        self.metal_hole = holes(metal)
        self.contact_hole = holes(contacts.inside(metal).sized(half_gap).merged())
        self.hole = self.activ_hole & self.metal_hole & self.contact_hole
        if kind == "ntap":
            self.hole &= shapes.region(NWELL).interacting(self.tie)

    def report(self, cell, layout, mos):
        name = "%s: %s ring %s at %s um" % (cell, self.kind, self.net, microns(layout, self.at))
        if self.activ_hole.is_empty():
            return "%s has no hole, so it is no ring" % name
        around = mos.inside(self.activ_hole).count()
        faults = []
        if mos.inside(self.activ_hole & self.metal_hole).count() < around:
            faults.append("its Metal1 is no closed loop over the tie")
        if mos.inside(self.activ_hole & self.contact_hole).count() < around:
            faults.append("its contacts leave a gap over %.3f um or a side without contacts" % CONTACT_GAP_UM)
        if faults:
            return "%s not closed: %s; encloses %d of %d gates" % (
                name, ", ".join(faults), mos.inside(self.hole).count(), around)
        return "%s: %s ring %s closed, encloses %d gates" % (cell, self.kind, self.net, mos.inside(self.hole).count())


# CELL

def read(path, name):
    if not os.path.isfile(path):
        raise CellError("%s: %s is missing (make emit writes it)" % (name, path))
    with open(path, "rb") as f:
        head = f.read(len(GDS_HEADER))
    if not head:
        raise CellError("%s: %s is empty" % (name, path))
    if head != GDS_HEADER:
        raise CellError("%s: %s is not a GDS file" % (name, path))
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise CellError("%s: cannot read %s: %s" % (name, path, e))
    cell = layout.cell(name)
    if cell is None:
        raise CellError("%s: %s has no cell %s (top cells: %s)"
                        % (name, path, name, ", ".join(c.name for c in layout.top_cells()) or "none"))
    return layout, cell


def check_cell(path):
    """Prints a line a ring; returns the gate count and whether every gate is enclosed."""
    name = os.path.splitext(os.path.basename(path))[0]
    layout, cell = read(path, name)
    shapes = Shapes(layout, cell)
    half_gap = int(round(CONTACT_GAP_UM / layout.dbu / 2))

    activ, psd, nwell = shapes.region(ACTIV), shapes.region(PSD), shapes.region(NWELL)
    gates = (activ & shapes.region(GATPOLY)).merged()
    mos = gates.interacting(shapes.region(THICKGATEOX))
    thin = gates.count() - mos.count()
    if mos.is_empty():
        raise CellError("%s: %s holds no MOS transistor (GatPoly over Activ inside ThickGateOx)%s"
                        % (name, path, "; %d thin-oxide gates" % thin if thin else ""))
    if thin:
        print("%s: note: %d thin-oxide gates lie outside the rule" % (name, thin))
    pmos = mos.overlapping(psd)
    nmos = mos.not_overlapping(psd)

    nets = Nets(shapes)
    metal1, contacts = shapes.region(METAL1), shapes.region(CONT)
    ties = [("ntap", ((activ & nwell) - psd).merged()), ("ptap", ((activ & psd) - nwell).merged())]
    rings = []
    for kind, region in ties:
        for tie in region.each():
            ring = Ring(kind, tie, shapes, nets, metal1, contacts, half_gap)
            print(ring.report(name, layout, mos))
            rings.append(ring)

    missed = []
    needs = [(nmos, "ptap", "NMOS", "an NMOS needs a closed ptap ring"),
             (pmos, "ntap", "PMOS", "a PMOS needs a closed ntap ring in its own NWell"),
             (pmos, "ptap", "PMOS", "a PMOS needs a closed ptap ring around its NWell")]
    for gates_of_kind, kind, what, need in needs:
        enclosed = pya.Region()
        for ring in rings:
            if ring.kind == kind:
                enclosed += ring.hole
        left = gates_of_kind.not_inside(enclosed.merged())
        if not left.is_empty():
            missed.append("%s: no guard ring around %s; %s" % (name, Devices(cell).summary(left, what), need))
    for line in missed:
        print(line)
    return mos.count(), not missed


# MAIN

def main():
    paths = globals().get("gds", "").split()
    if not paths:
        fail("run as klayout -zz -r check_rings.py -rd gds=\"CELL.gds ...\"")

    gates, failed = 0, []
    for path in paths:
        try:
            count, ok = check_cell(path)
            gates += count
            if not ok:
                failed.append(path)
        except CellError as e:
            print(str(e))
            failed.append(path)

    if failed:
        print("check-rings: FAIL in %s" % ", ".join(failed))
        sys.exit(1)
    print("check-rings: every MOS gate of %d cells (%d gates) lies in a closed ring of its own tie"
          % (len(paths), gates))


main()
