import json
import re
import sys

import pya

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

METAL1 = (8, 0)
CONT = (6, 0)
GATPOLY = (5, 0)
ACTIV = (1, 0)
NAMED_LAYERS = {"nwell": (31, 0), "psd": (14, 0), "nsd": (7, 0), "thickgateox": (44, 0)}

LENGTH = re.compile(r"^[0-9]+(\.[0-9]+)?(e-?[0-9]+)?[munp]?$")
COUNT = re.compile(r"^[1-9][0-9]*$")


SCALE = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


class JobError(Exception):
    pass


def microns(value):
    """A length string such as "10u" in um (a bare number is in metres)."""
    if value[-1] in SCALE:
        return float(value[:-1]) * SCALE[value[-1]]
    return float(value) * 1e6


def fail(message):
    sys.stderr.write("pcells.py: %s\n" % message)
    sys.exit(2)


def region(layout, cell, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def box(b):
    return [b.left, b.bottom, b.right, b.top]


def check_params(device, declaration):
    known = {p.name: p for p in declaration.get_parameters()}
    for key, value in device["params"].items():
        if key not in known:
            raise JobError("%s: %s has no parameter %s (it has %s)"
                           % (device["name"], device["pcell"], key, ", ".join(sorted(known))))
        if not isinstance(value, str):
            raise JobError("%s: parameter %s must be a string, not %r" % (device["name"], key, value))
        pattern = COUNT if key in ("ng", "m") else LENGTH
        if not pattern.match(value):
            raise JobError("%s: parameter %s = %r is not a %s"
                           % (device["name"], key, value, "count" if pattern is COUNT else "length such as 10u"))


# TERMINALS

def measure(layout, cell, device):
    name = device["name"]
    if cell.bbox().empty():
        raise JobError("%s: %s came out empty for %s" % (name, device["pcell"], device["params"]))

    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise JobError("%s: %s has no Activ" % (name, device["pcell"]))
    gates = sorted((p.bbox() for p in region(layout, cell, GATPOLY).each()), key=lambda b: b.left)
    contacts = region(layout, cell, CONT)

    # One Metal1 column a source or drain, alternating from the left
    columns = []
    for polygon in sorted(region(layout, cell, METAL1).each(), key=lambda p: p.bbox().left):
        b = polygon.bbox()
        count = contacts.interacting(pya.Region(b)).count()
        columns.append({"box": box(b), "role": "S" if len(columns) % 2 == 0 else "D", "contacts": count})

    ng = int(device["params"].get("ng", "1"))
    if len(gates) != ng:
        raise JobError("%s: %s drew %d gate stripes for ng = %d" % (name, device["pcell"], len(gates), ng))
    if len(columns) != ng + 1:
        raise JobError("%s: %s drew %d source and drain columns for ng = %d"
                       % (name, device["pcell"], len(columns), ng))
    bare = [i for i, c in enumerate(columns) if c["contacts"] == 0]
    if contacts.is_empty() or bare:
        raise JobError("%s: %s drew source and drain columns without contacts (columns %s) for %s"
                       % (name, device["pcell"], bare, device["params"]))

    # The PCell clamps some sizes without a word, so the drawn channel is measured
    channels = [p.bbox() for p in (region(layout, cell, GATPOLY) & activ).each()]
    drawn_w = sum(c.height() for c in channels) * layout.dbu
    drawn_l = [c.width() * layout.dbu for c in channels]
    for key, drawn in [("w", [drawn_w]), ("l", drawn_l)]:
        if key in device["params"]:
            wanted = microns(device["params"][key])
            if not drawn or any(abs(d - wanted) > 0.01 * wanted for d in drawn):
                raise JobError("%s: %s drew %s = %s um for %s = %s"
                               % (name, device["pcell"], key, sorted(set(round(d, 4) for d in drawn)),
                                  key, device["params"][key]))

    result = {
        "name": name,
        "cell": device["cell"],
        "pcell": device["pcell"],
        "params": device["params"],
        "bbox": box(cell.bbox()),
        "activ": box(activ.bbox()),
        "gates": [box(g) for g in gates],
        "sd": columns,
        "layers": sorted("%d/%d" % (layout.get_info(i).layer, layout.get_info(i).datatype)
                         for i in layout.layer_indexes() if not cell.bbox_per_layer(i).empty()),
    }
    for key, layer in NAMED_LAYERS.items():
        r = region(layout, cell, layer)
        if not r.is_empty():
            result[key] = box(r.bbox())
    return result


# MAIN

def main():
    job_path, gds_path, json_path = (globals().get(k) for k in ("job", "gds", "terminals"))
    if not (job_path and gds_path and json_path):
        fail("run as klayout -zz -r pcells.py -rd job=JOB.json -rd gds=OUT.gds -rd terminals=OUT.json")

    try:
        with open(job_path) as f:
            request = json.load(f)
    except (OSError, ValueError) as e:
        fail("cannot read job %s: %s" % (job_path, e))

    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        fail("KLayout library %s not found; KLAYOUT_PATH must name the kit's klayout folder" % LIBRARY)

    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    devices = []
    try:
        names = set()
        for device in request["devices"]:
            if device["cell"] in names:
                raise JobError("cell name %s is requested twice" % device["cell"])
            names.add(device["cell"])
            declaration = library.layout().pcell_declaration(device["pcell"])
            if declaration is None:
                raise JobError("%s: %s has no PCell %s" % (device["name"], LIBRARY, device["pcell"]))
            check_params(device, declaration)

            proxy = layout.create_cell(device["pcell"], LIBRARY, device["params"])
            if proxy is None:
                raise JobError("%s: %s did not make %s" % (device["name"], LIBRARY, device["pcell"]))
            static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
            static.name = device["cell"]
            layout.delete_cell(proxy.cell_index())
            devices.append(measure(layout, static, device))
    except KeyError as e:
        fail("job %s lacks field %s" % (job_path, e))
    except JobError as e:
        fail(str(e))

    layout.write(gds_path)
    with open(json_path, "w") as f:
        json.dump({"units": "dbu", "dbu_um": layout.dbu, "library": LIBRARY, "devices": devices}, f, indent=1)


main()
