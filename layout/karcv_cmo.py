"""karcv_cmo layout: the input common-mode amplifier over its two Cfb arrays."""
import sys

import klayout.db as db

from primitives import (BAR, BAR_GAP, CAPM_M3_ENCLOSURE, MIM_GAP, SPINE_PITCH, TRACK_PITCH, TRACK_W, VIA3_SIZE,
                        VIA_SPACE, Canvas, Row, cut_array, mim_unit, rect, res_high_po, wire_tracks)

SIDE = 11.03
# Miller capacitors, 1.25 Cfb units each
CC_SIDE = 12.33
PITCH = SIDE + MIM_GAP
PAD = (2.0, 2.0)
TAB = 2.0
RAIL = 1.0
LINK = 1.0
BAR_WIDTH = 1.0
# room for the input band, checked once it is drawn
INPUT_BAND = 19.5
# capm row, rail, gap, rail, gap: the inn rail of one row faces the inp rail of the next
ROW_PITCH = SIDE + 1.0 + RAIL + 1.0 + RAIL + 1.0
# Alternate rows start on the other side, so that inp and inn units each sit next to a
# dummy equally often.
CFB_ORDERS = ["ABBA", "BAAB"] * 4

PORTS = ["avdd", "avss", "ib", "inp", "inn", "cmo", "vicm", "vocm", "rst", "rstb"]
# spine and channel order, nearest the core first
ORDER = ["cmo", "avss", "vicm", "inp", "tail", "inn", "avdd", "diode", "out1", "pbias", "ib",
         "vocm", "rst", "rstb"]


def cfb_array(canvas, x0, y0):
    """Rows of D + four units + D over one cmo plate; x0, y0 is the first capm's corner.

    A units (inp) reach down to an inp rail under their row and B units (inn) up to an inn
    rail over it. The inp rails run out to a bar on the right and the inn rails to a bar on
    the left."""
    layout, cell = canvas.layout, canvas.top
    enclosure = CAPM_M3_ENCLOSURE
    rows = len(CFB_ORDERS)
    columns = len(CFB_ORDERS[0]) + 2
    first = x0 + PITCH
    last = x0 + (columns - 2) * PITCH + SIDE
    # bar centres, 2 um outside the dummy links
    left_bar = x0 - enclosure - LINK - 2.0 - BAR_WIDTH / 2
    right_bar = x0 + (columns - 1) * PITCH + SIDE + enclosure + LINK + 2.0 + BAR_WIDTH / 2
    top_row = y0 + (rows - 1) * ROW_PITCH

    for row, order in enumerate(CFB_ORDERS):
        y = y0 + row * ROW_PITCH
        for column, kind in enumerate("D" + order + "D"):
            x = x0 + column * PITCH
            if kind == "D":
                # tie on the side away from the rail that crosses this column
                north = column > 0
                mim_unit(layout, cell, db.DPoint(x, y), SIDE, "avss", "avss", PAD,
                         ("north",) if north else ("south",), 1.0)
                near, far = (y + SIDE, y + SIDE + 1.5) if north else (y - 1.5, y)
                rect(layout, cell, "met4", db.DBox(x + 1.0, near, x + SIDE - 1.0, far))
                ties = (y + SIDE + 0.3, y + SIDE + 1.5) if north else (y - 1.5, y - 0.3)
                cut_array(layout, cell, "via3", db.DBox(x + 1.0, ties[0], x + SIDE - 1.0, ties[1]).enlarged(-0.1, -0.1),
                          VIA3_SIZE, VIA_SPACE)
                continue
            net = "inp" if kind == "A" else "inn"
            south = kind == "A"
            mim_unit(layout, cell, db.DPoint(x, y), SIDE, net, "cmo", PAD, ("south",) if south else ("north",), 1.0)
            near, far = (y - 1.5, y) if south else (y + SIDE, y + SIDE + 1.5)
            rect(layout, cell, "met4", db.DBox(x + 1.0, near, x + 1.0 + TAB, far))

        # rails, equal lengths over the cmo plate
        rect(layout, cell, "met4", db.DBox(first + 1.0, y - 1.0 - RAIL, right_bar + BAR_WIDTH / 2, y - 1.0))
        rect(layout, cell, "met4", db.DBox(left_bar - BAR_WIDTH / 2, y + SIDE + 1.0, last - 1.0, y + SIDE + 1.0 + RAIL))

    # Dummy plates are joined by a 1 um strip on their outer side only, so the rails that
    # cross the dummy columns pass over little avss.
    low = y0 - 1.0 - RAIL - 3.0
    high = top_row + SIDE + 1.0 + RAIL + 3.0
    links = []
    for column, north in ((0, False), (columns - 1, True)):
        x = x0 + column * PITCH
        outer = x - enclosure - LINK if column == 0 else x + SIDE + enclosure
        links.append(rect(layout, cell, "met3", db.DBox(outer, low, outer + LINK, high)))
        for row in range(rows):
            y = y0 + row * ROW_PITCH
            bottom, top = (y - enclosure, y + SIDE + 1.7) if north else (y - 1.7, y + SIDE + enclosure)
            rect(layout, cell, "met3", db.DBox(x - enclosure, bottom, x + SIDE + enclosure, top))
    plate = rect(layout, cell, "met3", db.DBox(first - enclosure, low, last + enclosure, high))
    return {"left_bar": left_bar, "right_bar": right_bar, "links": links, "plate": plate,
            "top_rail": top_row + SIDE + 1.0 + RAIL}


def strap_order(nets):
    return sorted(set(nets), key=lambda net: ORDER.index(net) if net in ORDER else len(ORDER))


def band(canvas, rows, xs, y, spine, gate_order=None, extra_gate_pins=()):
    """Rows side by side over one channel pair: gate tracks below, source/drain tracks above.

    A net named twice in gate_order gets a second track, a shield from its spine column to
    the channel's end."""
    gate_nets = gate_order or strap_order(net for row in rows for net in row.gate_nets())
    sd_nets = strap_order(net for row in rows for net in row.sd_nets())
    gate_tracks = {}
    shields = []
    for k, net in enumerate(gate_nets):
        track_y = y + 0.5 + k * TRACK_PITCH
        if net in gate_tracks:
            shields.append((net, track_y))
        else:
            gate_tracks[net] = track_y
    diff_y = y + 0.5 + len(gate_nets) * TRACK_PITCH + 0.5 + BAR_GAP + BAR
    height = max(row.size()[1] for row in rows)
    sd_tracks = {net: diff_y + height + 1.0 + k * TRACK_PITCH for k, net in enumerate(sd_nets)}
    for row, x in zip(rows, xs):
        row.draw(canvas, x, diff_y, sd_tracks, gate_tracks, spine, extra_gate_pins)
    for net, track_y in shields:
        end = max(x for x, _ in extra_gate_pins)
        canvas.box("met2", spine[net] - 0.16, track_y - TRACK_W / 2, end + 0.16, track_y + TRACK_W / 2)
        canvas.via2(spine[net], track_y)
    top = diff_y + height + 1.0 + len(sd_nets) * TRACK_PITCH
    return gate_tracks, sd_tracks, top


def input_row():
    """Four fingers of 10 um per device, R R R R P N N P | N P P N R R R R, a dummy at each end
    of both halves and a body tap between them.

    inp (P) and inn (N) mirror each other about the centre and share its first and second
    moments; the vicm references take the outer fingers."""
    gates = {"R": "vicm", "P": "inp", "N": "inn"}
    islands = []
    for half in ("RRRRPNNP", "NPPNRRRR"):
        strips = ["tail", "tail"]
        for k, kind in enumerate(half):
            strips.append(("out1" if kind == "R" else "diode") if k % 2 == 0 else "tail")
        strips.append("tail")
        islands.append((10.0, 1.0, strips, ["tail"] + [gates[kind] for kind in half] + ["tail"]))
    return Row("p", "avdd", islands, "input")


def passives(canvas, x, y, tracks, spine):
    """Rz and four Cc units on one cmo plate, right of the bias row; out1 and cmo reach its
    source/drain tracks. x is Rz's left end and y the lower edge of the Cc units."""
    layout, cell = canvas.layout, canvas.top
    enclosure = CAPM_M3_ENCLOSURE
    # Rz stays at the height that clears the channel's cmo track; comp climbs to the Cc gap on met4
    resistor = res_high_po(layout, cell, db.DPoint(x + 2.08, y + SIDE + 0.5 - 0.705), ("out1", "comp"), 1.41, 18.0)
    left = resistor["comp"].right + 4.0
    for column in range(2):
        for row in range(2):
            mim_unit(layout, cell, db.DPoint(left + column * (CC_SIDE + 1.0), y + row * (CC_SIDE + 1.0)), CC_SIDE,
                     "comp", "cmo", PAD, ("south",) if row else ("north",), 1.0)
    right = left + 2 * CC_SIDE + 1.0
    plate = rect(layout, cell, "met3", db.DBox(left - enclosure, y - enclosure, right + enclosure,
                                               y + 2 * CC_SIDE + 1.0 + enclosure))

    # comp on met4 in the gap between the rows, over to Rz
    pad = resistor["comp"]
    for column in range(2):
        start = left + column * (CC_SIDE + 1.0) + 1.0
        canvas.box("met4", start, y + CC_SIDE - PAD[1], start + PAD[0], y + CC_SIDE + 1.0 + PAD[1])
    canvas.box("met4", pad.center().x - 0.3, y + CC_SIDE + 0.2, left + CC_SIDE + 3.0, y + CC_SIDE + 0.8)
    canvas.box("met4", pad.center().x - 0.3, pad.center().y - 0.25, pad.center().x + 0.3, y + CC_SIDE + 0.8)
    canvas.stack(pad.center().x, pad.center().y, "met4")
    canvas.label("met4", left - 2.0, y + CC_SIDE + 0.5, "comp")

    # out1 up to its track, cmo through a tab left of the plate
    out1 = resistor["out1"]
    strap(canvas, out1.center().x, out1.center().y, tracks["out1"])
    tab = rect(layout, cell, "met3", db.DBox(left - 3.0, tracks["cmo"] - 0.5, plate.left, tracks["cmo"] + 0.5))
    canvas.via2(tab.left + 0.5, tracks["cmo"])
    wire_tracks(canvas, {net: tracks[net] for net in ("out1", "cmo")},
                [(out1.center().x, "out1", 0.0), (tab.left + 0.5, "cmo", 0.0)], spine)
    return plate.top


def strap(canvas, x, y, track_y):
    canvas.box("met1", x - 0.16, min(y, track_y) - 0.16, x + 0.16, max(y, track_y) + 0.16)
    canvas.via1(x, track_y)


def core(path):
    canvas = Canvas("karcv_cmo")
    spine = {net: -2.0 - k * SPINE_PITCH for k, net in enumerate(ORDER) if net not in ("inp", "inn")}
    reach = {}

    def extend(*channels):
        for tracks in channels:
            for net, track_y in tracks.items():
                low, high = reach.get(net, (track_y, track_y))
                reach[net] = (min(low, track_y), max(high, track_y))

    # bias and reset switches, Rz and Cc beside them
    nmos = Row("n", "avss", [
        (8.0, 8.0, ["ib", "avss", "pbias"], ["ib", "ib"]),
        (4.0, 0.5, ["cmo", "vocm"], ["rst"]),
        (2.0, 0.5, ["out1", "diode"], ["rst"]),
    ], "nmos_small")
    pmos = Row("p", "avdd", [
        (8.0, 2.0, ["pbias", "avdd"], ["pbias"]),
        (8.0, 0.5, ["cmo", "vocm"], ["rstb"]),
        (4.0, 0.5, ["out1", "diode"], ["rstb"]),
    ], "pmos_small")
    pmos_x = 4.0 + nmos.size()[0] + 6.0
    gate_tracks, sd_tracks, top = band(canvas, [nmos, pmos], [4.0, pmos_x], 0.0, spine)
    extend(gate_tracks, sd_tracks)
    passives_top = passives(canvas, pmos_x + pmos.size()[0] + 4.0, 1.0, sd_tracks, spine)
    input_base = max(top, passives_top) + 2.0

    # output stage, load mirror and tail; the mirror halves as diode | A | B | B | A
    nmos = Row("n", "avss", [
        (100.0, 1.0, ["avss", "cmo"], ["out1"]),
        (24.0, 2.0, ["diode", "avss", "out1", "avss", "diode"], ["diode"] * 4),
    ], "nmos_output")
    pmos = Row("p", "avdd", [
        (60.0, 2.0, ["avdd", "cmo", "avdd"], ["pbias"] * 2),
        (48.0, 2.0, ["avdd", "tail"], ["pbias"]),
    ], "pmos_output")
    pmos_x = 4.0 + nmos.size()[0] + 6.0
    output_base = input_base + INPUT_BAND + 2 * TRACK_PITCH + 0.2
    gate_tracks, output_tracks, output_top = band(canvas, [nmos, pmos], [4.0, pmos_x], output_base, spine)
    extend(gate_tracks, output_tracks)

    # feedback arrays right of the output band
    lines = {"cmo": input_base + INPUT_BAND + 0.4, "avss": input_base + INPUT_BAND + 0.4 + TRACK_PITCH}
    plate_bottom = lines["avss"] + 1.5
    array_x = pmos_x + pmos.size()[0] + 5.0 + BAR_WIDTH + 2.0 + LINK + CAPM_M3_ENCLOSURE
    array = cfb_array(canvas, array_x, plate_bottom + 1.0 + RAIL + 3.0)
    plate = array["plate"]

    # cmo and avss on met2 lines under the array, up into the plate and the dummy links
    tab = rect(canvas.layout, canvas.top, "met3", db.DBox(plate.left + 1.0, lines["cmo"] - 0.5, plate.left + 3.0,
                                                           plate.bottom))
    canvas.via2(tab.center().x, lines["cmo"])
    for link in array["links"]:
        rect(canvas.layout, canvas.top, "met3", db.DBox(link.left, lines["avss"] - 0.5, link.right, link.bottom))
        canvas.via2(link.center().x, lines["avss"])
    wire_tracks(canvas, lines, [(tab.center().x, "cmo", 0.0), (array["links"][1].center().x, "avss", 0.0)], spine)
    extend(lines)

    # input stage under the array, its inp and inn tracks out to the bars
    row = input_row()
    width = row.size()[0]
    row_x = (array["left_bar"] + array["right_bar"]) / 2 - width / 2
    left_x = array["left_bar"]
    right_x = array["right_bar"]
    gate_tracks, sd_tracks, input_top = band(canvas, [row], [row_x], input_base, spine,
                                             ["vicm", "inp", "tail", "inn", "vicm"],
                                             [(left_x, "inn"), (right_x, "inp"), (right_x + 1.5, "vicm"),
                                              (right_x + 1.5, "tail")])
    if input_top > input_base + INPUT_BAND:
        raise ValueError("input band taller than its room")
    extend(gate_tracks, sd_tracks)
    for net in ("inp", "inn"):
        x = right_x if net == "inp" else left_x
        bottom = gate_tracks[net] - 0.25
        canvas.box("met4", x - BAR_WIDTH / 2, bottom, x + BAR_WIDTH / 2, array["top_rail"])
        canvas.stack(x, gate_tracks[net], "met4", "met2")
        canvas.box("met4_pin", x - BAR_WIDTH / 2, bottom, x + BAR_WIDTH / 2, bottom + 1.0)
        canvas.label("met4", x, bottom + 0.5, net)

    # spine, ports at the top
    top = max(output_top, plate.top) + 1.0
    for net, x in spine.items():
        low, high = reach[net]
        if net in PORTS:
            high = top
        canvas.box("met3", x - 0.2, low - 0.5, x + 0.2, high + 0.5)
        if net in PORTS:
            canvas.box("met3_pin", x - 0.2, high - 0.2, x + 0.2, high + 0.2)
        canvas.label("met3", x, high, net)

    # block origin at the lower left corner
    box = canvas.top.dbbox()
    canvas.top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    canvas.write(path)


if __name__ == "__main__":
    core(sys.argv[1])
