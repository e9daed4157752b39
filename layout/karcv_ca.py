"""karcv_ca core layout, drawn with plain klayout.db shapes."""
import sys

import klayout.db as db

from primitives import (BAR, BAR_GAP, CAPM_M3_ENCLOSURE, MIM_GAP, SPINE_PITCH, SPINE_W, STRAP_W, TRACK_PITCH,
                        VIA2_SIZE, VIA3_SIZE, VIA_SPACE, Canvas, Row, cut_array, mim_unit, rect,
                        res_high_po, snap, substrate_tap, via2_stack, wire_tracks)

# Ci row
CI_SIDE = 11.03
CI_ORDER = "DABABBABAD"
CI_BOTTOMS = ["avss", "cira", "cirb", "cifa", "cifb", "cirb", "cira", "cirb", "cira", "avss"]
TAB = 2.0
# Magic counts met4 over met3 under a capm at 84 aF/um2 as if the top plate were not
# there, so the top plate is contacted through a small pad at the tab, not a full cover.
PAD = (2.0, 2.0)
RAIL = 2.0
BUS = 1.0

# CMFB capacitors
CC_SIDE = 7.6
CS_SIDE = 5.33
# ccp and ccn share one ctl plate, so only the capm spacing applies between them
CC_GAP = 1.0
def ci_array(layout, cell, origin):
    """The Ci row D A B A B B A B A D; origin is the lower-left corner of the first capm.

    A tops go down to the inp rail and A bottoms down to the cira bus; the B side is the
    same mirrored upwards. Returns met4 rails for inp and inn, and met3 tab ends at the
    row's lower (cira, cifa, avss) and upper (cirb, cifb) edges.
    """
    x0, y0 = origin.x, origin.y
    side = CI_SIDE
    pitch = side + MIM_GAP
    enclosure = CAPM_M3_ENCLOSURE

    # rail and channel levels, measured out from the capm edge
    rail_near = 1.0
    rail_far = rail_near + RAIL
    bus_near = rail_far + 1.0
    bus_far = bus_near + BUS
    avss_near = bus_far + 0.5
    avss_far = avss_near + BUS
    edge = avss_far + 1.5

    terminals = {}

    for index, kind in enumerate(CI_ORDER):
        x = x0 + index * pitch
        net_bottom = CI_BOTTOMS[index]
        net_top = {"A": "inp", "B": "inn", "D": "avss"}[kind]
        edges = {"A": ("south",), "B": ("north",), "D": ("south", "north")}[kind]
        mim_unit(layout, cell, db.DPoint(x, y0), side, net_top, net_bottom, PAD, edges, 1.0)

        # met4 tab on the left third, met3 tab on the right third
        top_left = x + 1.0
        bottom_left = x + side - 1.0 - TAB

        if kind == "D":
            # dummy: a tab each way to the avss lines, top plate tied to it on the way
            for sign in (-1, 1):
                base = y0 if sign < 0 else y0 + side
                near = base + sign * enclosure
                far = base + sign * avss_far
                tab = rect(layout, cell, "met3", db.DBox(bottom_left, min(near, far), bottom_left + TAB,
                                                          max(near, far)))
                tie = db.DBox(bottom_left, min(base + sign * 0.3, base + sign * 1.5), bottom_left + TAB,
                              max(base + sign * 0.3, base + sign * 1.5))
                rect(layout, cell, "met4", db.DBox(top_left, min(base, base + sign * 1.5),
                                                   bottom_left + TAB, max(base, base + sign * 1.5)))
                cut_array(layout, cell, "via3", tie.enlarged(-0.1, -0.1), VIA3_SIZE, VIA_SPACE)
                line = db.DBox(bottom_left, min(base + sign * avss_near, far), bottom_left + TAB,
                               max(base + sign * avss_near, far))
                via2_stack(layout, cell, line)
            if index == 0:
                end = rect(layout, cell, "met3", db.DBox(bottom_left, y0 - edge, bottom_left + TAB,
                                                          y0 - avss_far))
                terminals["avss"] = end
            continue

        sign = -1 if kind == "A" else 1
        base = y0 if sign < 0 else y0 + side

        def span(near, far):
            return min(base + sign * near, base + sign * far), max(base + sign * near, base + sign * far)

        low, high = span(0.0, rail_near + 0.5)
        rect(layout, cell, "met4", db.DBox(top_left, low, top_left + TAB, high))

        fixed = net_bottom in ("cifa", "cifb")
        first = net_bottom in ("cira", "cirb") and net_bottom not in terminals
        reach = edge if (fixed or first) else bus_far
        low, high = span(enclosure, reach)
        rect(layout, cell, "met3", db.DBox(bottom_left, low, bottom_left + TAB, high))
        if not fixed:
            low, high = span(bus_near, bus_far)
            via2_stack(layout, cell, db.DBox(bottom_left, low, bottom_left + TAB, high))
        if fixed or first:
            low, high = span(edge - 1.0, edge)
            terminals[net_bottom] = db.DBox(bottom_left, low, bottom_left + TAB, high)

    # Rails and buses of both sides span units 1 to 8 alike, so each side sees the same
    # fringe from the other side's plates.
    first_x = x0 + pitch + 1.0
    last_x = x0 + (len(CI_ORDER) - 2) * pitch + side - 1.0
    for net, sign in (("inp", -1), ("inn", 1)):
        base = y0 if sign < 0 else y0 + side
        low = min(base + sign * rail_near, base + sign * rail_far)
        high = max(base + sign * rail_near, base + sign * rail_far)
        terminals[net] = rect(layout, cell, "met4", db.DBox(first_x, low, last_x, high))

    # range buses on met2
    for net, sign in (("cira", -1), ("cirb", 1)):
        base = y0 if sign < 0 else y0 + side
        low = min(base + sign * bus_near, base + sign * bus_far)
        high = max(base + sign * bus_near, base + sign * bus_far)
        rect(layout, cell, "met2", db.DBox(first_x, low, last_x, high))

    # avss lines on met2 between the dummies
    last = x0 + (len(CI_ORDER) - 1) * pitch + side - 1.0 - TAB
    for sign in (-1, 1):
        base = y0 if sign < 0 else y0 + side
        low = min(base + sign * avss_near, base + sign * avss_far)
        high = max(base + sign * avss_near, base + sign * avss_far)
        rect(layout, cell, "met2", db.DBox(x0 + side - 1.0 - TAB, low, last + TAB, high))

    return terminals


def cmfb_caps(layout, cell, origin):
    """Cs Cc | Cc Cs, mirrored about the vertical line through origin, centred on origin.y.

    ccp and ccn sit on one shared ctl plate. Tops leave north and bottoms south through
    stubs outside the capm, which are returned: met4 for outp, outn, csop and cson, met3
    for ctl, csip and csin.
    """
    axis, middle = origin.x, origin.y
    enclosure = CAPM_M3_ENCLOSURE
    bottom = middle - CC_SIDE / 2 - enclosure - 2.0
    terminals = {}

    def stub(metal, box, north):
        low, high = (box.top, box.top + 1.0) if north else (box.bottom - 1.0, box.bottom)
        return rect(layout, cell, metal, db.DBox(box.left, low, box.right, high))

    for sign, out, cs_top, cs_bottom in ((-1, "outp", "csop", "csip"), (1, "outn", "cson", "csin")):
        near = axis + sign * CC_GAP / 2
        far = near + sign * CC_SIDE
        left = min(near, far)
        units = mim_unit(layout, cell, db.DPoint(left, middle - CC_SIDE / 2), CC_SIDE, out, "ctl",
                         PAD, ("north",))
        terminals[out] = stub("met4", units[out], True)

        start = far + sign * MIM_GAP
        left = min(start, start + sign * CS_SIDE)
        units = mim_unit(layout, cell, db.DPoint(left, middle - CS_SIDE / 2), CS_SIDE, cs_top, cs_bottom,
                         PAD, ("north",))
        terminals[cs_top] = stub("met4", units[cs_top], True)
        plate = units[cs_bottom]
        tab = rect(layout, cell, "met3", db.DBox(plate.center().x - TAB / 2, bottom,
                                                  plate.center().x + TAB / 2, plate.bottom))
        terminals[cs_bottom] = db.DBox(tab.left, tab.bottom, tab.right, tab.bottom + 1.0)

    # shared ctl plate, tab down on the axis
    half = CC_GAP / 2 + CC_SIDE + enclosure
    plate = rect(layout, cell, "met3", db.DBox(axis - half, middle - CC_SIDE / 2 - enclosure, axis + half,
                                               middle + CC_SIDE / 2 + enclosure))
    tab = rect(layout, cell, "met3", db.DBox(axis - TAB / 2, bottom, axis + TAB / 2, plate.bottom))
    terminals["ctl"] = db.DBox(tab.left, tab.bottom, tab.right, tab.bottom + 1.0)
    return terminals


def place_rows(canvas, rows, x0, y0, spine, row_gap=1.5):
    """Stack rows upwards from y0; returns the y span of each net's tracks and the top."""
    y = y0
    reach = {}
    widest = max(row.size()[0] for row in rows)
    for row in rows:
        gate_nets = row.gate_nets()
        band_y = y
        if row.below:
            height, band_nets, draw_band = row.below
            gate_nets = [net for net in band_nets if net not in gate_nets] + gate_nets
            y += height
        gate_nets = strap_order(gate_nets)
        sd_nets = strap_order(row.sd_nets())
        gate_tracks = {}
        ty = y + 0.5
        for net in gate_nets:
            gate_tracks[net] = ty
            ty += TRACK_PITCH
        diff_y = ty + 0.5 + BAR_GAP + BAR
        width, height = row.size()
        sd_tracks = {}
        ty = diff_y + height + 1.0
        for net in sd_nets:
            sd_tracks[net] = ty
            ty += TRACK_PITCH
        row_x = x0 + snap((widest - width) / 2)
        band_pins = []
        if row.below:
            band_pins = draw_band(canvas, row, row_x, band_y)
            for px, net, py in band_pins:
                canvas.box("met1", px - STRAP_W / 2, py, px + STRAP_W / 2, gate_tracks[net] + 0.16)
                canvas.via1(px, gate_tracks[net])
        row.draw(canvas, row_x, diff_y, sd_tracks, gate_tracks, spine, [(px, net) for px, net, py in band_pins])
        for net, track_y in list(sd_tracks.items()) + list(gate_tracks.items()):
            low, high = reach.get(net, (track_y, track_y))
            reach[net] = (min(low, track_y), max(high, track_y))
        y = ty + row_gap
    return reach, y


def draw_spine(canvas, spine, reach, ports, port_y):
    for net, x in spine.items():
        if net not in reach:
            continue
        low, high = reach[net]
        if net in ports:
            high = max(high, port_y)
        canvas.box("met3", x - SPINE_W / 2, low - 0.5, x + SPINE_W / 2, high + 0.5)
        if net in ports:
            canvas.box("met3_pin", x - SPINE_W / 2, high - 0.2, x + SPINE_W / 2, high + 0.2)
        canvas.label("met3", x, high, net)



def alternate(first, second, gate, count):
    """Strips and gates of count fingers that alternate between two nets, starting on first."""
    strips = [first]
    for k in range(count):
        strips.append(second if k % 2 == 0 else first)
    return strips, [gate] * count


def pair_row(order):
    """One row of the input pair: four 10-finger segments, a dummy finger at each end."""
    islands = []
    for side in order:
        drain, gate = ("da", "inp") if side == "A" else ("db", "inn")
        islands.append((100.0, 1.0, *alternate("tail", drain, gate, 10)))
    first, last = islands[0], islands[-1]
    islands[0] = (100.0, 1.0, ["tail"] + first[2], ["tail"] + first[3])
    islands[-1] = (100.0, 1.0, last[2] + ["tail"], last[3] + ["tail"])
    return Row("p", "tail", islands, "pair_" + "".join(order))


def stacked(unit_count, upper, lower, mid, top_gate, bottom_gate):
    """Series pair drawn finger by finger: upper |top_gate| mid |bottom_gate| lower |bottom_gate| mid ..."""
    strips = [upper]
    gates = []
    for k in range(unit_count):
        strips += [mid, lower, mid, upper]
        gates += [top_gate, bottom_gate, bottom_gate, top_gate]
    return strips, gates


def gate_line(canvas, row, row_x, band_y):
    """The load gate-line resistor under the bias row, its ctlg end below the load gates, so
    ctlg stays a short local net. A long ctlg picked up coupling from the outputs, which the
    load gates' gain turns into a Miller path around the CMFB sense capacitors."""
    loads_x = row.island_x(4, row_x)
    origin = db.DPoint(loads_x - 19.5 - 2.08 + 1.0, band_y + 3.0)
    resistor = res_high_po(canvas.layout, canvas.top, origin)
    tap = substrate_tap(canvas.layout, canvas.top, db.DPoint(origin.x - 6.0, band_y + 0.8), 27.58)
    canvas.label("met1", resistor["ctlg"].center().x, resistor["ctlg"].center().y, "ctlg")
    pins = []
    for net, box in (("ctl", resistor["ctl"]), ("ctlg", resistor["ctlg"])):
        pins.append((box.center().x, net, box.bottom))
    pins.append((tap["avss"].left + 1.0, "avss", tap["avss"].bottom))
    return pins


def core_rows():
    """Every device of spice/karcv_ca.spice with the schematic's finger width, so that the
    extracted fingers fall in the same model bins as the schematic's nf devices."""
    # tail and its cascode, 46 fingers of 10 um each, in islands of three stacked units
    tail_islands = [(10.0, 1.0, *stacked(units, "avdd", "tail", "tailc", "vbp", "vbt")) for units in (3,) * 7 + (2,)]
    replica_strips, replica_gates = stacked(1, "avdd", "tailr", "tailrc", "vbp", "vbt")
    replica_strips += ["tailrc", "tailr"]
    replica_gates += ["vbp", "vbt"]

    # folding sinks, 28 fingers of 2 um a side, two-finger islands in ABBA order over four rows
    folding = [(2.0, 8.0, ["avss", "fa" if side == "A" else "fb", "avss"], ["ib", "ib"]) for side in "ABBA" * 7]
    folding_rows = [Row("n", "avss", folding[k:k + 7], "folding") for k in range(0, 28, 7)]

    cascode_islands = []
    for drain, source in (("fa", "da"), ("fb", "db"), ("fb", "db"), ("fa", "da")):
        cascode_islands.append((100.0, 0.5, *alternate(source, drain, "avss", 10)))
    cascode_islands.append((95.335, 0.5, *alternate("dr", "foldr", "avss", 3)))
    loads = ["pa", "avdd", "pb", "avdd"] * 2
    return folding_rows + [
        Row("n", "avss", [
            (10.0, 2.0, *alternate("fa", "outn", "vcn", 4)),
            (10.0, 2.0, *alternate("fb", "outp", "vcn", 4)),
            (2.0, 8.0, ["ib", "avss", "vbp"], ["ib", "ib"]),
            (2.0, 8.0, ["vcp", "avss", "vbt"], ["ib", "ib"]),
            (2.0, 8.0, ["foldr", "avss", "foldr", "avss", "foldr"], ["ib"] * 4),
            (6.0, 2.0, ["foldr", "vref"], ["vcn"]),
            (0.8, 9.0, ["avss", "vcn"], ["vcn"]),
        ], "nmos_bias"),
        Row("n", "avss", [
            (1.0, 0.5, ["csop", "outp"], ["ph2"]),
            (1.0, 0.5, ["csip", "ctl", "csin"], ["ph2", "ph2"]),
            (1.0, 0.5, ["cson", "outn"], ["ph2"]),
            (1.0, 0.5, ["ctl", "vref"], ["rst"]),
            (2.0, 0.5, ["inp", "vicm", "inn"], ["rst", "rst"]),
            (2.0, 0.5, ["outp", "vocm", "outn"], ["rst", "rst"]),
            (2.0, 0.5, ["cira", "outn", "cira", "outn"], ["rngb"] * 3),
            (2.0, 0.5, ["cifa", "outn"], ["avdd"]),
            (2.0, 0.5, ["cifb", "outp"], ["avdd"]),
            (2.0, 0.5, ["cirb", "outp", "cirb", "outp"], ["rngb"] * 3),
            (2.0, 0.5, ["cira", "vocm", "cirb"], ["rng", "rng"]),
        ], "nmos_switches"),
        Row("p", "avdd", [
            (10.0, 1.0, ["vbp", "avdd", "vcn"], ["vbp", "vbp"]),
            (1.0, 3.7, ["avdd", "vbt"], ["vbt"]),
            (1.0, 3.3, ["avdd", "vcp"], ["vcp"]),
            (2.0, 2.0, ["avdd", "vref"], ["vref"]),
            (2.0, 2.0, loads, ["ctlg"] * 7),
            (2.0, 2.0, [{"pa": "pb", "pb": "pa"}.get(net, net) for net in loads], ["ctlg"] * 7),
            (10.0, 3.0, *alternate("pa", "outn", "vcp", 4)),
            (10.0, 3.0, *alternate("pb", "outp", "vcp", 4)),
            (10.965, 1.0, replica_strips, replica_gates),
        ], "pmos_bias", below=(6.0, ["ctl", "ctlg", "avss"], gate_line)),
        Row("p", "avdd", tail_islands, "tail"),
        Row("p", "avdd", cascode_islands, "input_cascodes"),
        pair_row("ABBA"),
        pair_row("BAAB"),
        Row("p", "tailr", [(95.335, 1.0, *alternate("tailr", "dr", "vicm", 6))], "replica_input"),
        Row("p", "avdd", [
            (7.0, 0.5, ["cira", "outn", "cira", "outn"], ["rng"] * 3),
            (7.0, 0.5, ["cifa", "outn"], ["avss"]),
            (2.0, 0.5, ["csop", "outp"], ["ph2b"]),
            (2.0, 0.5, ["csop", "vocm", "cson"], ["ph1b", "ph1b"]),
            (2.0, 0.5, ["csip", "vref", "csin"], ["ph1b", "ph1b"]),
            (2.0, 0.5, ["csip", "ctl", "csin"], ["ph2b", "ph2b"]),
            (2.0, 0.5, ["cson", "outn"], ["ph2b"]),
            (7.0, 0.5, ["cifb", "outp"], ["avss"]),
            (7.0, 0.5, ["cirb", "outp", "cirb", "outp"], ["rng"] * 3),
            (7.0, 0.5, ["cira", "vocm", "cirb"], ["rngb", "rngb"]),
            (2.0, 0.5, ["inp", "vicm", "inn"], ["rstb", "rstb"]),
            (2.0, 0.5, ["outp", "vocm", "outn"], ["rstb", "rstb"]),
            (2.0, 0.5, ["ctl", "vref"], ["rstb"]),
        ], "pmos_switches"),
    ]


PORTS = ["avdd", "avss", "ib", "inp", "inn", "outp", "outn", "vicm", "vocm",
         "rst", "rstb", "rng", "rngb", "ph1", "ph1b", "ph2", "ph2b"]

# Strap order, nearest the core first, for the spine and every channel. Each net of a
# mirrored pair sits between two quiet nets, with its twin beside the same kind of
# neighbours, so that no input picks up more of an output than the other input does. The
# first order put inn beside outp, which added 42 fF of feedback to one side only. The
# outputs keep away from the bias nets: with outp between ib and vbp, 170 fF put its carrier
# on the bias lines and the output common mode moved with dC. Each input is two straps from
# one output and four from the other, the same for both.
ORDER = ["outn", "avss", "inp", "vicm", "inn", "avdd", "outp", "vocm", "ib",
         "vbp", "cifa", "vcp", "cifb", "vcn", "cira", "vbt", "cirb", "vref",
         "da", "tailc", "db", "tailr", "fa", "tailrc", "fb", "dr", "pa", "foldr", "pb",
         "rng", "csop", "rngb", "cson", "ctl", "csip", "tail", "csin",
         "rst", "rstb", "ph2", "ph2b", "ph1b", "ph1"]


QUIET = {"vocm", "avss", "vicm", "avdd", "ib", "vbp", "vcp", "vcn", "vbt", "vref",
         "tailc", "tailr", "tailrc", "dr", "foldr", "rng", "rngb"}
SENSITIVE = ("inp", "inn", "outp", "outn")


def strap_order(nets):
    """Channel order after ORDER. A channel that carries an input or output also gets
    the quiet straps beside it in ORDER, drawn as shields, because in a short channel its
    next neighbour would otherwise be any signal that happens to be there."""
    nets = list(nets)
    for net in SENSITIVE:
        if net in nets:
            index = ORDER.index(net)
            for side in (index - 1, index + 1):
                if 0 <= side < len(ORDER) and ORDER[side] in QUIET and ORDER[side] not in nets:
                    nets.append(ORDER[side])
    return sorted(nets, key=lambda net: ORDER.index(net) if net in ORDER else len(ORDER))


def drop(canvas, box, metal, track_y, x=None, extend=0.0):
    """Strap a passive's terminal to its channel track: on its own metal out past the plates,
    down a via stack to met1, and along met1 to the track."""
    x = box.center().x if x is None else x
    up = track_y > box.center().y
    edge = box.top if up else box.bottom
    if extend:
        outer = edge + extend if up else edge - extend
        canvas.box(metal, box.left, edge, box.right, outer)
        edge = outer
    y = edge - 0.25 if up else edge + 0.25
    if metal != "met1":
        canvas.stack(x, y, metal)
    canvas.box("met1", x - STRAP_W / 2, min(y, track_y) - 0.16, x + STRAP_W / 2, max(y, track_y) + 0.16)
    canvas.via1(x, track_y)
    return x


def channel(base, nets):
    nets = strap_order(nets)
    return {net: base + 0.5 + k * TRACK_PITCH for k, net in enumerate(nets)}, base + len(nets) * TRACK_PITCH + 0.5


def passives(canvas, base, spine, reach):
    """Ci row, CMFB capacitors and gate-line resistor in one band above the rows, with a strap
    channel below and above it."""
    lower, band = channel(base, ["inp", "cira", "cifa", "avss", "ctl", "csip", "csin"])
    band += 3.0
    ci_origin = db.DPoint(4.0, band + 8.0)
    ci = ci_array(canvas.layout, canvas.top, ci_origin)
    pitch = CI_SIDE + MIM_GAP
    middle_gap = ci_origin.x + 4 * pitch + CI_SIDE + MIM_GAP / 2

    cmfb_x = ci_origin.x + len(CI_ORDER) * pitch + 22.0
    cmfb = cmfb_caps(canvas.layout, canvas.top, db.DPoint(cmfb_x, band + 8.0 + CI_SIDE / 2))
    band_top = ci_origin.y + CI_SIDE + 8.0
    upper, top = channel(band_top + 3.0, ["inn", "cirb", "cifb", "outp", "outn", "csop", "cson"])

    pins = []
    pins.append((drop(canvas, ci["inp"], "met4", lower["inp"], x=middle_gap), "inp"))
    pins.append((drop(canvas, ci["inn"], "met4", upper["inn"], x=middle_gap), "inn"))
    for net in ("cira", "cifa", "avss"):
        pins.append((drop(canvas, ci[net], "met3", lower[net]), net))
    for net in ("cirb", "cifb"):
        pins.append((drop(canvas, ci[net], "met3", upper[net]), net))
    for net in ("ctl", "csip", "csin"):
        pins.append((drop(canvas, cmfb[net], "met3", lower[net]), net))
    for net in ("outp", "outn", "csop", "cson"):
        pins.append((drop(canvas, cmfb[net], "met4", upper[net], extend=1.5), net))

    for tracks in (lower, upper):
        wire_tracks(canvas, tracks, [(x, net, 0.0) for x, net in pins], spine)
        for net, track_y in tracks.items():
            low, high = reach.get(net, (track_y, track_y))
            reach[net] = (min(low, track_y), max(high, track_y))
    return top


def core(path):
    canvas = Canvas("karcv_ca")
    spine = {net: -2.0 - k * SPINE_PITCH for k, net in enumerate(ORDER)}
    rows = core_rows()
    reach, rows_top = place_rows(canvas, rows, 0.0, 0.0, spine, row_gap=2.0)
    top = passives(canvas, rows_top + 1.0, spine, reach)
    # ph1 has no device in the core; its port stays for the block's pin order
    reach["ph1"] = (top - 2.0, top)
    draw_spine(canvas, spine, reach, ORDER, top)
    canvas.write(path)


if __name__ == "__main__":
    core(sys.argv[1])
