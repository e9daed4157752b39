"""karcv_demod layout, drawn with plain klayout.db shapes."""
import sys

import klayout.db as db

from primitives import BAR, BAR_GAP, SPINE_PITCH, SPINE_W, STRAP_W, TRACK_PITCH, TRACK_W, Canvas, Row, alternate, \
    res_high_po

# isolated p-well
TUB_MARGIN = 2.2     # device row to the deep n-well edge
TUB_SPACE = 6.5      # deep n-well to deep n-well
RING_IN = 1.1        # nwell ring inside the deep n-well edge
RING_OUT = 0.6       # and outside it

RESISTOR_W = 2.85
LOAD_L = 94.0
DEGENERATION_L = 52.0
RESISTOR_GAP = 3.0
LOAD_GAP = 2.0       # body to body between load rows

# Spine order, nearest the core first. The outputs stand mirrored about avdd between two avss
# shield straps, and the quad gate lines gp and gn stay beyond the shields. Each gate line
# switches both outputs, so a gate line beside one output only puts its clock on the
# output difference. inp/inn leave at the bottom edge and lo/lob at the top edge in the same
# two columns, so the clocks never run beside the inputs. avss repeats; the outermost avss
# strap is the port, and the others join it through the avss tracks passing under them.
SPINE = ["avss", "tail", "ib", "srcp", "srcn", "drp", "drn", "gp", "gn", "avss", "outp", "avdd", "outn",
         "avss", ("inp", "lo"), ("inn", "lob")]
BOTTOM_PORTS = ["avss", "ib", "inp", "inn"]
TOP_PORTS = ["avdd", "outp", "outn", "lo", "lob"]


def channel(y, nets):
    return [(net, y + 0.5 + k * TRACK_PITCH) for k, net in enumerate(nets)], y + len(nets) * TRACK_PITCH + 0.5


def band(canvas, placed, y, gate_nets, sd_nets, tracks):
    """Rows side by side at their x, a gate channel below and a strap channel above."""
    gate, top = channel(y, gate_nets)
    diff_y = top + 0.5 + BAR_GAP + BAR
    height = max(row.size()[1] for row, x in placed)
    sd, top = channel(diff_y + height + 0.5, sd_nets)
    for row, x in placed:
        own_sd = {net: ty for net, ty in reversed(sd) if net in row.sd_nets()}
        own_gate = {net: ty for net, ty in reversed(gate) if net in row.gate_nets()}
        row.draw(canvas, x, diff_y, own_sd, own_gate, {})
    tracks += gate + sd
    return top


def tub(canvas, x1, y1, x2, y2, avdd_y):
    """Deep n-well with its nwell ring and n-tap ring tied to avdd on the two sides."""
    canvas.box("dnwell", x1, y1, x2, y2)
    for box in ((x1 - RING_OUT, y1 - RING_OUT, x1 + RING_IN, y2 + RING_OUT),
                (x2 - RING_IN, y1 - RING_OUT, x2 + RING_OUT, y2 + RING_OUT),
                (x1 - RING_OUT, y1 - RING_OUT, x2 + RING_OUT, y1 + RING_IN),
                (x1 - RING_OUT, y2 - RING_IN, x2 + RING_OUT, y2 + RING_OUT)):
        canvas.box("nwell", *box)
    for box in ((x1 - 0.05, y1 - 0.05, x1 + 0.55, y2 + 0.05), (x2 - 0.55, y1 - 0.05, x2 + 0.05, y2 + 0.05),
                (x1 - 0.05, y1 - 0.05, x2 + 0.05, y1 + 0.55), (x1 - 0.05, y2 - 0.55, x2 + 0.05, y2 + 0.05)):
        canvas.box("tap", *box)
        canvas.box("li", *box)
        canvas.box("nsdm", box[0] - 0.13, box[1] - 0.13, box[2] + 0.13, box[3] + 0.13)
    for left in (x1 - 0.05, x2 - 0.55):
        canvas.cuts("licon", left, y1 + 0.6, left + 0.6, y2 - 0.6, 0.17, 0.17, 0.13)
        canvas.cuts("mcon", left, y1 + 0.6, left + 0.6, y2 - 0.6, 0.17, 0.19, 0.13)
        canvas.box("met1", left, y1 + 0.6, left + 0.6, y2 - 0.6)
        canvas.via1(left + 0.3, avdd_y)


def drop(canvas, box, track_y, x):
    """Strap a resistor's met1 pad to its channel track."""
    y = box.top - 0.25 if track_y > box.center().y else box.bottom + 0.25
    canvas.box("met1", x - STRAP_W / 2, min(y, track_y) - 0.16, x + STRAP_W / 2, max(y, track_y) + 0.16)
    canvas.via1(x, track_y)


def resistor_pair(canvas, centre, y, length, nets_left, nets_right):
    """Two equal res_high_po bodies mirrored about centre; returns the met1 pads of each."""
    head = 2.08
    left = res_high_po(canvas.layout, canvas.top, db.DPoint(centre - RESISTOR_GAP / 2 - head - length, y),
                       nets_left, RESISTOR_W, length)
    right = res_high_po(canvas.layout, canvas.top, db.DPoint(centre + RESISTOR_GAP / 2 + head, y),
                        nets_right, RESISTOR_W, length)
    return {"left": left, "right": right}


def demod(path):
    canvas = Canvas("karcv_demod")
    tracks = []

    # tail and bias reference
    tail = (2.0, 2.0, *alternate("avss", "tail", "ib", 7))
    reference = (2.0, 2.0, *alternate("avss", "ib", "ib", 4))
    tail_rows = [Row("n", "avss", [tail] * 4 + [reference] + [tail] * 4, "tail_reference"),
                 Row("n", "avss", [tail] * 8, "tail")]

    # input pair, A | B B | A. Each side's body is its own source, so each side sits in
    # an isolated p-well: a deep n-well ringed by nwell tied to avdd, one tub per segment.
    side_a = (10.0, 1.0, *alternate("srcp", "drp", "inp", 10))
    side_b = (10.0, 1.0, *alternate("srcn", "drn", "inn", 10))
    pair = [Row("n", "srcp", [side_a] * 2, "pair_a"), Row("n", "srcn", [side_b] * 4, "pair_b"),
            Row("n", "srcp", [side_a] * 2, "pair_a")]

    # switching quad, pull-downs at the ends
    quad = Row("n", "avss", [
        (0.42, 2.0, ["gp", "avss"], ["lob"]),
        (5.0, 0.5, ["outn", "drp", "outp", "drp", "outn"], ["gp", "gn", "gn", "gp"]),
        (5.0, 0.5, ["outp", "drn", "outn", "drn", "outp"], ["gp", "gn", "gn", "gp"]),
        (0.42, 2.0, ["avss", "gn"], ["lo"]),
    ], "quad")
    pull_ups = Row("p", "avdd", [(4.0, 0.5, ["gp", "avdd"], ["lob"]), (4.0, 0.5, ["avdd", "gn"], ["lo"])],
                   "pull_ups")

    width = 2 * (LOAD_L + 2 * 2.08 + 0.2) + RESISTOR_GAP
    centre = width / 2

    def centred(row):
        return row, centre - row.size()[0] / 2

    y = 0.0
    y = band(canvas, [centred(tail_rows[0])], y, ["ib"], ["ib", "avss", "tail"], tracks)
    y = band(canvas, [centred(tail_rows[1])], y + 1.0, ["ib"], ["avss", "tail"], tracks)
    tail_y = dict(tracks[-2:])["tail"]

    # degeneration, tail ends inwards
    body_y = y + 2.0
    pads = resistor_pair(canvas, centre, body_y, DEGENERATION_L, ("srcp", "tail"), ("tail", "srcn"))
    source_tracks, y = channel(body_y + RESISTOR_W + 2.0, ["srcp", "avss", "srcn"])
    tracks += source_tracks
    source_y = dict(source_tracks)
    drop(canvas, pads["left"]["srcp"], source_y["srcp"], pads["left"]["srcp"].center().x)
    drop(canvas, pads["right"]["srcn"], source_y["srcn"], pads["right"]["srcn"].center().x)
    drop(canvas, pads["left"]["tail"], tail_y, pads["left"]["tail"].center().x)
    drop(canvas, pads["right"]["tail"], tail_y, pads["right"]["tail"].center().x)

    # input pair tubs, with avss shields on both sides of each input and source track
    widths = [row.size()[0] for row in pair]
    total = sum(widths) + len(pair) * 2 * TUB_MARGIN + (len(pair) - 1) * TUB_SPACE
    tub_bottom = y + 2.5
    x = centre - total / 2 + TUB_MARGIN
    placed = []
    for row, row_width in zip(pair, widths):
        placed.append((row, x))
        x += row_width + 2 * TUB_MARGIN + TUB_SPACE
    top = band(canvas, placed, tub_bottom + 0.6, ["avss", "inp", "avss", "inn", "avss"],
                  ["avss", "srcp", "drp", "avdd", "drn", "srcn", "avss"], tracks)
    tub_top = top + 0.6
    avdd_y = dict(tracks[-7:])["avdd"]
    for row, x in placed:
        tub(canvas, x - TUB_MARGIN, tub_bottom, x + row.size()[0] + TUB_MARGIN, tub_top, avdd_y)
    first, last = placed[0], placed[-1]
    canvas.box("hvi", first[1] - TUB_MARGIN - 1.3, tub_bottom - 1.3,
               last[1] + last[0].size()[0] + TUB_MARGIN + 1.3, tub_top + 1.3)

    # quad and gate drivers
    y = band(canvas, [centred(quad)], tub_top + 2.0, ["lob", "gp", "gn", "lo"],
                ["gp", "gn", "avss", "outp", "drp", "avss", "drn", "outn", "avss"], tracks)
    y = band(canvas, [centred(pull_ups)], y + 1.0, ["lob", "lo"], ["gp", "avdd", "gn"], tracks)

    # loads, four bodies a side in two series pairs; the mid-points lmp and lmn join all
    # four rows at the inner ends, the outputs leave below and avdd above
    load_tracks, y = channel(y + 1.0, ["avss", "outp", "avdd", "outn", "avss"])
    tracks += load_tracks
    load_y = dict(load_tracks)
    rows = []
    body_y = y + 2.0
    for outer in ("out", "out", "avdd", "avdd"):
        left, right = ("outp", "outn") if outer == "out" else ("avdd", "avdd")
        rows.append(resistor_pair(canvas, centre, body_y, LOAD_L, (left, "lmp"), ("lmn", right)))
        body_y += RESISTOR_W + LOAD_GAP
    supply_tracks, top = channel(body_y - LOAD_GAP + 1.5, ["avdd"])
    tracks += supply_tracks
    for side, net in (("left", "outp"), ("right", "outn")):
        pad = rows[1][side][net]
        drop(canvas, pad, load_y[net], pad.center().x)
        low = rows[0][side][net]
        canvas.box("met1", pad.center().x - STRAP_W / 2, low.bottom, pad.center().x + STRAP_W / 2, pad.top)
    for side in ("left", "right"):
        pad = rows[2][side]["avdd"]
        drop(canvas, pad, dict(supply_tracks)["avdd"], pad.center().x)
        high = rows[3][side]["avdd"]
        canvas.box("met1", pad.center().x - STRAP_W / 2, pad.bottom, pad.center().x + STRAP_W / 2, high.top)
    for side, net in (("left", "lmp"), ("right", "lmn")):
        low, high = rows[0][side][net], rows[-1][side][net]
        canvas.box("met1", low.center().x - STRAP_W / 2, low.bottom, low.center().x + STRAP_W / 2, high.top)
    top += 1.0

    # tracks across the whole block, spine on the left
    spine = {}
    for k, entry in enumerate(SPINE):
        for net in (entry if isinstance(entry, tuple) else (entry,)):
            spine[net] = -2.0 - k * SPINE_PITCH
    reach = {}
    for net, ty in tracks:
        canvas.box("met2", spine[net] - 0.2, ty - TRACK_W / 2, width, ty + TRACK_W / 2)
        canvas.via2(spine[net], ty)
        low, high = reach.get(net, (ty, ty))
        reach[net] = (min(low, ty), max(high, ty))
    bottom = -1.0
    outputs = (min(reach["outp"][0], reach["outn"][0]) - 0.5, top)
    for k, entry in enumerate(SPINE):
        x = -2.0 - k * SPINE_PITCH
        if entry != "avss" or x == spine["avss"]:
            continue
        canvas.box("met3", x - SPINE_W / 2, outputs[0], x + SPINE_W / 2, outputs[1])
        for net, ty in tracks:
            if net == "avss" and outputs[0] <= ty <= outputs[1]:
                canvas.via2(x, ty)
    for net, (low, high) in reach.items():
        x = spine[net]
        low, high = low - 0.5, high + 0.5
        if net in BOTTOM_PORTS:
            low = bottom
        if net in TOP_PORTS:
            high = top
        canvas.box("met3", x - SPINE_W / 2, low, x + SPINE_W / 2, high)
        end = low + 0.2 if net in BOTTOM_PORTS else high - 0.2
        if net in BOTTOM_PORTS or net in TOP_PORTS:
            canvas.box("met3_pin", x - SPINE_W / 2, end - 0.2, x + SPINE_W / 2, end + 0.2)
            canvas.label("met3", x, end, net)
        else:
            canvas.label("met3", x, (low + high) / 2, net)

    box = canvas.top.dbbox()
    canvas.top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    canvas.write(path)


if __name__ == "__main__":
    demod(sys.argv[1])
