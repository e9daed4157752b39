"""Wiring between the blocks of karcv_afe, estimated from the drawn blocks' port positions.

Prints one Cw line per net for spice/karcv_afe.spice. Each drawn block sits at its place in
the floor plan below; a net's route is the minimum spanning tree of its ports in Manhattan
distance, on 1 um met3 at 0.1 fF/um (the kit's Magic file gives 12.37 aF/um2 and 40.99 aF/um
a side for met3 over substrate, 0.094 fF/um, and 10% is added for bends and vias).
"""
import sys

import klayout.db as db

FF_PER_UM = 0.1

# lower-left corner of each block's own origin in the floor plan (um); the charge amplifier
# at the origin, the CMO and demodulator above its port edge, the bias above the CMO
PLACES = {
    "karcv_ca": (0.0, 0.0),
    "karcv_cmo": (-109.2, 702.0),
    "karcv_demod": (50.0, 702.0),
    "karcv_bias": (-20.0, 895.0),
}
# Blocks not drawn yet stand as one port point each, at the place planned for them.
UNDRAWN = {
    "karcv_lpf": {"dmp": (150.0, 820.0), "dmn": (160.0, 820.0), "vocm": (155.0, 820.0),
                  "ib_lpf": (165.0, 820.0)},
}

# net of karcv_afe: (block, port) pairs it joins
NETS = {
    "cap": [("karcv_ca", "outp"), ("karcv_demod", "inp")],
    "can": [("karcv_ca", "outn"), ("karcv_demod", "inn")],
    "inp_link": [("karcv_cmo", "inp"), ("karcv_ca", "inp")],
    "inn_link": [("karcv_cmo", "inn"), ("karcv_ca", "inn")],
    "vicm": [("karcv_bias", "vicm"), ("karcv_cmo", "vicm"), ("karcv_ca", "vicm")],
    "vocm": [("karcv_bias", "vocm"), ("karcv_cmo", "vocm"), ("karcv_ca", "vocm"), ("karcv_lpf", "vocm")],
    "ib_ca": [("karcv_bias", "ib_ca"), ("karcv_ca", "ib")],
    "ib_cmo": [("karcv_bias", "ib_cmo"), ("karcv_cmo", "ib")],
    "ib_demod": [("karcv_bias", "ib_demod"), ("karcv_demod", "ib")],
    "ib_lpf": [("karcv_bias", "ib_lpf"), ("karcv_lpf", "ib_lpf")],
    "dmp": [("karcv_demod", "outp"), ("karcv_lpf", "dmp")],
    "dmn": [("karcv_demod", "outn"), ("karcv_lpf", "dmn")],
}
# twins are routed to the same length, the longer of the two
TWINS = [("cap", "can"), ("inp_link", "inn_link"), ("dmp", "dmn")]


def ports(cell, gds):
    """Port label positions of a drawn block, in its own coordinates."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 5:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, (shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return found


def spanning_length(points):
    inside, rest, total = [points[0]], list(points[1:]), 0.0
    while rest:
        length, point = min((abs(a[0] - b[0]) + abs(a[1] - b[1]), b) for a in inside for b in rest)
        total += length
        inside.append(point)
        rest.remove(point)
    return total


def main(folder):
    positions = {cell: dict(points) for cell, points in UNDRAWN.items()}
    for cell, (x0, y0) in PLACES.items():
        positions[cell] = {net: (x0 + x, y0 + y) for net, (x, y) in ports(cell, f"{folder}/{cell}.gds").items()}
    lengths = {}
    for net, members in NETS.items():
        missing = [f"{cell}.{port}" for cell, port in members if port not in positions[cell]]
        if missing:
            sys.exit(f"afe_wiring: no port label for {', '.join(missing)}")
        lengths[net] = spanning_length([positions[cell][port] for cell, port in members])
    for first, second in TWINS:
        lengths[first] = lengths[second] = max(lengths[first], lengths[second])
    for net, length in lengths.items():
        node = {"inp_link": "inp", "inn_link": "inn"}.get(net, net)
        print(f"* {net}, {length:.0f} um")
        print(f"Cw_{net} {node} avss {length * FF_PER_UM:.1f}f")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
