# Kit device cells for gumtik_cmp
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices

# Keep drawing layers only. The kit's pmos puts a Substrate (40/0) marker on its last
# drain pad, and its pin and text shapes would otherwise reach the assembled cell.
KEEP = {(1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0), (31, 0), (36, 0), (44, 0),
        (67, 0), (126, 0), (129, 0)}


DUMMY_GAP = 0.3      # diffusion space to an end dummy


def um(value):
    return f"{value:.3f}u"


def variants():
    table = {row[0]: row for row in devices.DEVICES}
    capacitors = {row[0]: row for row in devices.CAPACITORS}
    for _, columns, _, _ in devices.ROWS:
        for column in columns:
            for name in column:
                if name in devices.ARRAYS:
                    array = devices.ARRAYS[name]
                    fingers = len(array["gates"]) - (2 if array.get("end_dummies") else 0)
                    params = {"w": um(array["finger_w"] * fingers), "l": um(array["l"]), "ng": str(fingers)}
                    yield name, array["type"], params
                elif name in capacitors:
                    _, w, l, *_ = capacitors[name]
                    yield name, "cmim", {"w": um(w), "l": um(l)}
                else:
                    _, kind, w, l, fingers, *_ = table[name]
                    fingers = devices.FOLDS.get(name, fingers)
                    yield name, kind, {"w": um(w), "l": um(l), "ng": str(fingers)}


output = os.environ.get("PCELL_GDS", "build/layout/pcells.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout = pya.Layout()
layout.dbu = 0.001


def copy(variant, plain, shift=0):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in KEEP:
            plain.shapes(index).insert(variant.shapes(index), pya.Trans(shift, 0))


# Copy each kit cell into a plain cell, one PCell at a time
activ = layout.layer(1, 0)
for name, kind, params in variants():
    print(f"pcell {name}: {kind} {params}")
    variant = layout.create_cell(kind, "SG13_dev", params)
    if variant is None:
        sys.exit(f"pcell {name}: the kit library SG13_dev is not loaded")
    plain = layout.create_cell("pc_" + name.replace(".", "_"))
    copy(variant, plain)

    # Add a one-finger dummy on its own diffusion at each end
    if devices.ARRAYS.get(name, {}).get("end_dummies"):
        body = variant.bbox_per_layer(activ)
        dummy = layout.create_cell(kind, "SG13_dev", dict(params, w=um(devices.ARRAYS[name]["finger_w"]), ng="1"))
        edge = dummy.bbox_per_layer(activ)
        gap = round(DUMMY_GAP / layout.dbu)
        copy(dummy, plain, body.left - gap - edge.right)
        copy(dummy, plain, body.right + gap - edge.left)
        layout.delete_cell(dummy.cell_index())

    if plain.bbox().empty():
        sys.exit(f"pcell {name}: the kit drew nothing")
    layout.delete_cell(variant.cell_index())

layout.write(output)
print(f"wrote {output}")
