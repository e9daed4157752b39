"""karcv_ca core layout, drawn with plain klayout.db shapes."""
import sys

import klayout.db as db

from primitives import (BAR, BAR_GAP, CAPM_M3_ENCLOSURE, CAPM_VIA3_ENCLOSURE, MIM_GAP, SPINE_PITCH, SPINE_W, STRAP_W, TRACK_PITCH,
                        VIA2_SIZE, VIA3_SIZE, VIA_SPACE, Canvas, Row, alternate, cut_array, mim_unit, rect,
                        TRACK_W, res_high_po, snap, substrate_tap, via2_stack, wire_tracks)

# Ci row. A units (inp) and B units (inn) each have their centroid at the row's centre, and
# the row with its tabs, rails and buses is the same turned by 180 degrees, with A and B
# exchanged, so the fixed units (cifa, cifb) sit beside the centre with like neighbours.
CI_SIDE = 11.03
CI_ORDER = "DABBABAABD"
CI_BOTTOMS = ["avss", "cira", "cirb", "cirb", "cifa", "cifb", "cira", "cira", "cirb", "avss"]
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
    """The Ci row; origin is the lower-left corner of the first capm.

    A units take their top plate south to the inp rail and their bottom plate south to the
    cira bus; B units do the same northwards from the other third of the unit. Returns met4
    rails for inp and inn, and met3 tab ends below the row (cira, cifa, avss) and above it
    (cirb, cifb, avss_upper).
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

    # the range buses leave the row at the outermost units, one at each end
    terminal_units = {"cira": CI_BOTTOMS.index("cira"),
                      "cirb": len(CI_BOTTOMS) - 1 - CI_BOTTOMS[::-1].index("cirb")}
    terminals = {}

    for index, kind in enumerate(CI_ORDER):
        x = x0 + index * pitch
        left_third = x + 1.0
        right_third = x + side - 1.0 - TAB
        net_bottom = CI_BOTTOMS[index]

        if kind == "D":
            # dummy: top and bottom plates to avss, a tab each way, turned like the units
            mim_unit(layout, cell, db.DPoint(x, y0), side, "avss", net_bottom, PAD, ("south",), 1.0)
            for sign in (-1, 1):
                pad_x, tab_x = (left_third, right_third) if sign < 0 else (right_third, left_third)
                base = y0 if sign < 0 else y0 + side
                if sign > 0:
                    pad = rect(layout, cell, "met4", db.DBox(pad_x, base - PAD[1], pad_x + PAD[0], base))
                    inner = db.DBox(x, y0, x + side, y0 + side).enlarged(-CAPM_VIA3_ENCLOSURE, -CAPM_VIA3_ENCLOSURE)
                    cut_array(layout, cell, "via3", pad.enlarged(-0.1, -0.1) & inner, VIA3_SIZE, VIA_SPACE)

                def span(near, far):
                    return min(base + sign * near, base + sign * far), max(base + sign * near, base + sign * far)

                low, high = span(enclosure, avss_far)
                rect(layout, cell, "met3", db.DBox(tab_x, low, tab_x + TAB, high))
                low, high = span(0.0, 1.5)
                rect(layout, cell, "met4", db.DBox(min(pad_x, tab_x), low, max(pad_x, tab_x) + TAB, high))
                low, high = span(0.3, 1.5)
                cut_array(layout, cell, "via3", db.DBox(tab_x, low, tab_x + TAB, high).enlarged(-0.1, -0.1),
                          VIA3_SIZE, VIA_SPACE)
                low, high = span(avss_near, avss_far)
                via2_stack(layout, cell, db.DBox(tab_x, low, tab_x + TAB, high))
                if index == 0 and sign < 0 or index == len(CI_ORDER) - 1 and sign > 0:
                    low, high = span(avss_far, edge)
                    name = "avss" if sign < 0 else "avss_upper"
                    terminals[name] = rect(layout, cell, "met3", db.DBox(tab_x, low, tab_x + TAB, high))
            continue

        sign = -1 if kind == "A" else 1
        base = y0 if sign < 0 else y0 + side
        net_top = "inp" if kind == "A" else "inn"
        top_x, bottom_x = (left_third, right_third) if kind == "A" else (right_third, left_third)
        edges = ("south",) if kind == "A" else ("north",)
        mim_unit(layout, cell, db.DPoint(x, y0), side, net_top, net_bottom, PAD, edges, top_x - x)

        def span(near, far):
            return min(base + sign * near, base + sign * far), max(base + sign * near, base + sign * far)

        low, high = span(0.0, rail_near + 0.5)
        rect(layout, cell, "met4", db.DBox(top_x, low, top_x + TAB, high))

        fixed = net_bottom in ("cifa", "cifb")
        leaves = fixed or terminal_units.get(net_bottom) == index
        low, high = span(enclosure, edge if leaves else bus_far)
        rect(layout, cell, "met3", db.DBox(bottom_x, low, bottom_x + TAB, high))
        if not fixed:
            low, high = span(bus_near, bus_far)
            via2_stack(layout, cell, db.DBox(bottom_x, low, bottom_x + TAB, high))
        if leaves:
            low, high = span(edge - 1.0, edge)
            terminals[net_bottom] = db.DBox(bottom_x, low, bottom_x + TAB, high)

    # Rails and buses of both sides span units 1 to 8 alike, so each side sees the same
    # fringe from the other side's plates.
    first_x = x0 + pitch + 1.0
    last_x = x0 + (len(CI_ORDER) - 2) * pitch + side - 1.0
    for net, bus, sign in (("inp", "cira", -1), ("inn", "cirb", 1)):
        base = y0 if sign < 0 else y0 + side
        low, high = sorted((base + sign * rail_near, base + sign * rail_far))
        terminals[net] = rect(layout, cell, "met4", db.DBox(first_x, low, last_x, high))
        low, high = sorted((base + sign * bus_near, base + sign * bus_far))
        rect(layout, cell, "met2", db.DBox(first_x, low, last_x, high))

    # avss lines on met2 between the dummies' tabs
    last = x0 + (len(CI_ORDER) - 1) * pitch
    for sign, start, stop in ((-1, x0 + side - 1.0 - TAB, last + side - 1.0),
                              (1, x0 + 1.0, last + 1.0 + TAB)):
        base = y0 if sign < 0 else y0 + side
        low, high = sorted((base + sign * avss_near, base + sign * avss_far))
        rect(layout, cell, "met2", db.DBox(start, low, stop, high))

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


def lay_channel(entries, base):
    """y of each track of a channel, upwards from base: main tracks by net, shields as a list."""
    tracks, shields = {}, []
    y = base
    for net, shield in entries:
        if shield:
            shields.append((net, y))
        else:
            tracks[net] = y
        y += TRACK_PITCH
    return tracks, shields, y


def finish_channel(canvas, tracks, shields, spine, right, record):
    """Shields and twin tracks run from the strap column to the channel's end, so that both
    nets of a twin see the same length of the same neighbours."""
    for net, y in shields:
        canvas.box("met2", spine[net] - 0.16, y - TRACK_W / 2, right, y + TRACK_W / 2)
        canvas.via2(spine[net], y)
    for net, y in tracks.items():
        if net in TWINS:
            canvas.box("met2", spine[net] - 0.16, y - TRACK_W / 2, right, y + TRACK_W / 2)
    for net, y in list(tracks.items()) + shields:
        if net in spine:
            record.append((net, y))


def place_rows(canvas, rows, x0, y0, spine, record, row_gap=1.5):
    """Stack rows upwards from y0; returns the top. Every track goes into record."""
    y = y0
    widest = max(row.size()[0] for row in rows)
    for row in rows:
        gate_nets = row.gate_nets()
        band_y = y
        if row.below:
            height, band_nets, draw_band = row.below
            gate_nets = [net for net in band_nets if net not in gate_nets] + gate_nets
            y += height
        gate_tracks, gate_shields, top = lay_channel(channel_order(gate_nets), y + 0.5)
        diff_y = top + 0.5 + BAR_GAP + BAR
        width, height = row.size()
        sd_tracks, sd_shields, top = lay_channel(channel_order(row.sd_nets()), diff_y + height + 1.0)
        row_x = x0 + snap((widest - width) / 2)
        band_pins = []
        if row.below:
            band_pins = draw_band(canvas, row, row_x, band_y)
            for px, net, py in band_pins:
                canvas.box("met1", px - STRAP_W / 2, py, px + STRAP_W / 2, gate_tracks[net] + 0.16)
                canvas.via1(px, gate_tracks[net])
        row.draw(canvas, row_x, diff_y, sd_tracks, gate_tracks, spine, [(px, net) for px, net, py in band_pins])
        for tracks, shields in ((gate_tracks, gate_shields), (sd_tracks, sd_shields)):
            finish_channel(canvas, tracks, shields, spine, row_x + width, record)
        y = top + row_gap
    return y


def spine_x(index):
    return -2.0 - index * SPINE_PITCH


def draw_spine(canvas, record, ports, port_y):
    """The met3 strap column. The signal group's straps all span the signals' reach; any other
    twin spans the reach of both; a shield copy spans its neighbours'. Copies join their net
    through a via2 wherever one of its tracks passes under them."""
    reach = {}
    for net, y in record:
        low, high = reach.get(net, (y, y))
        reach[net] = (min(low, y), max(high, y))
    for net in ports:
        if net in reach:
            reach[net] = (reach[net][0], max(reach[net][1], port_y))
    for net, mate in TWINS.items():
        if net in reach and mate in reach:
            reach[net] = (min(reach[net][0], reach[mate][0]), max(reach[net][1], reach[mate][1]))
    signal = (min(reach[net][0] for net in SENSITIVE), max(reach[net][1] for net in SENSITIVE))

    spans = []
    for index, net in enumerate(SPINE):
        if index < SIGNAL_GROUP:
            low, high = signal
            if MAIN[net] == index:
                low, high = min(low, reach[net][0]), max(high, reach[net][1])
        elif MAIN[net] == index:
            low, high = reach[net]
        else:
            around = [reach[SPINE[k]] for k in (index - 1, index + 1)
                      if 0 <= k < len(SPINE) and MAIN[SPINE[k]] == k and SPINE[k] in reach]
            low, high = min(span[0] for span in around), max(span[1] for span in around)
        spans.append((low, high))

    for index, net in enumerate(SPINE):
        x = spine_x(index)
        low, high = spans[index]
        canvas.box("met3", x - SPINE_W / 2, low - 0.5, x + SPINE_W / 2, high + 0.5)
        if MAIN[net] != index:
            for track_net, y in record:
                if track_net == net and low <= y <= high:
                    canvas.via2(x, y)
            continue
        if net in ports:
            canvas.box("met3_pin", x - SPINE_W / 2, high - 0.2, x + SPINE_W / 2, high + 0.2)
        canvas.label("met3", x, high, net)


def pair_row(order):
    """One row of the input pair: four 10-finger segments, a dummy finger at each end."""
    islands = []
    for side in order:
        drain, gate = ("da", "inp") if side == "A" else ("db", "inn")
        islands.append((100.0, 1.0, *alternate("tail", drain, gate, 10)))
    first, last = islands[0], islands[-1]
    islands[0] = (100.0, 1.0, ["tail"] + first[2], ["tail"] + first[3])
    islands[-1] = (100.0, 1.0, last[2] + ["tail"], last[3] + ["tail"])
    return Row("p", "tail", islands, "pair_" + "".join(order), contacts="finger", both_ends=True)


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


def switch_row(kind, body, half, middle, name):
    """A row of switches mirrored about its middle island, each half the other's twin, so the
    CMFB group sits symmetric about ctl and every twin net has the same neighbours."""
    def mirror(island):
        w, l, strips, gates = island
        return (w, l, [TWINS.get(net, net) for net in reversed(strips)], list(reversed(gates)))
    return Row(kind, body, half + [middle] + [mirror(island) for island in reversed(half)], name)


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
        cascode_islands.append((100.0, 1.0, *alternate(source, drain, "avss", 2)))
    cascode_islands.append((57.14, 1.0, *alternate("dr", "foldr", "avss", 1)))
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
        switch_row("n", "avss", [
            (2.0, 0.5, ["cira", "outn", "cira", "outn"], ["rngb"] * 3),
            (2.0, 0.5, ["cifa", "outn"], ["avdd"]),
            (2.0, 0.5, ["cira", "vocm"], ["rng"]),
            (2.0, 0.5, ["inp", "vicm"], ["rst"]),
            (2.0, 0.5, ["outp", "vocm"], ["rst"]),
            (1.0, 0.5, ["outp", "csop"], ["ph2"]),
            (0.5, 0.5, ["vref", "ctl"], ["rst"]),
        ], (1.0, 0.5, ["csip", "ctl", "csin"], ["ph2", "ph2"]), "nmos_switches"),
        switch_row("p", "avdd", [
            (7.0, 0.5, ["cira", "outn", "cira", "outn"], ["rng"] * 3),
            (7.0, 0.5, ["cifa", "outn"], ["avss"]),
            (7.0, 0.5, ["cira", "vocm"], ["rngb"]),
            (2.0, 0.5, ["inp", "vicm"], ["rstb"]),
            (2.0, 0.5, ["outp", "vocm"], ["rstb"]),
            (2.0, 0.5, ["outp", "csop"], ["ph2b"]),
            (2.0, 0.5, ["csop", "vocm"], ["ph1b"]),
            (2.0, 0.5, ["csip", "vref"], ["ph1b"]),
            (1.0, 0.5, ["vref", "ctl"], ["rstb"]),
        ], (2.0, 0.5, ["csip", "ctl", "csin"], ["ph2b", "ph2b"]), "pmos_switches"),
    ]


PORTS = ["avdd", "avss", "ib", "inp", "inn", "outp", "outn", "vicm", "vocm",
         "rst", "rstb", "rng", "rngb", "ph1", "ph1b", "ph2", "ph2b"]

# Strap column, nearest the core first. The four signals repeat one pattern (avss on the
# left, vicm or vocm on the right, then avss again), so each twin has the same nets on the
# same sides, and avss closes the column at the core. The range capacitors' nets, the
# folding nodes and the CMFB group are each mirrored about their middle strap. rst and
# rstb run together between quiet nets, and the clocks sit at the outer end.
SPINE = ["avss", "vicm", "avss", "inp", "vicm", "avss", "inn", "vicm", "avss",
         "vocm", "avss", "outp", "vocm", "avss", "outn", "vocm", "avss",
         "cira", "cifa", "vref", "cifb", "cirb", "avss",
         "ib", "vbp", "vcp", "vcn", "vbt",
         "avdd", "da", "fa", "pa", "tailc", "pb", "fb", "db", "avdd",
         "csop", "csip", "ctl", "csin", "cson", "avdd",
         "dr", "foldr", "tail", "rng", "rngb", "tailr", "rst", "rstb", "tailrc",
         "ph2", "ph2b", "ph1b", "ph1", "avss"]
SIGNAL_GROUP = 17
MAIN = {net: index for index, net in enumerate(SPINE)}
SENSITIVE = ("inp", "inn", "outp", "outn")
TWINS = {}
for _a, _b in (("inp", "inn"), ("outp", "outn"), ("cira", "cirb"), ("cifa", "cifb"), ("da", "db"),
               ("fa", "fb"), ("pa", "pb"), ("csop", "cson"), ("csip", "csin")):
    TWINS[_a], TWINS[_b] = _b, _a


def channel_order(nets):
    """Tracks of a channel as (net, shield) in strap column order. A signal brings the two
    entries either side of it in the column as shields, so that in every channel it has the
    same neighbours as its twin."""
    nets = set(nets)
    chosen = set()
    for index, net in enumerate(SPINE):
        if net in SENSITIVE and net in nets:
            chosen.update(range(max(0, index - 2), min(len(SPINE), index + 3)))
    for net in nets:
        if net in MAIN and not any(SPINE[index] == net for index in chosen):
            chosen.add(MAIN[net])
    entries, seen = [], set()
    for index in sorted(chosen):
        entries.append((SPINE[index], SPINE[index] in seen))
        seen.add(SPINE[index])
    return entries + [(net, False) for net in sorted(nets) if net not in MAIN]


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
    tracks, shields, top = lay_channel(channel_order(nets), base + 0.5)
    return tracks, shields, top


def passives(canvas, base, spine, record):
    """Ci row, CMFB capacitors and gate-line resistor in one band above the rows, with a strap
    channel below and above it."""
    lower, lower_shields, band = channel(base, ["inp", "cira", "cifa", "avss", "ctl", "csip", "csin"])
    band += 3.0
    ci_origin = db.DPoint(4.0, band + 8.0)
    ci = ci_array(canvas.layout, canvas.top, ci_origin)
    pitch = CI_SIDE + MIM_GAP
    middle_gap = ci_origin.x + 4 * pitch + CI_SIDE + MIM_GAP / 2

    cmfb_x = ci_origin.x + len(CI_ORDER) * pitch + 22.0
    cmfb = cmfb_caps(canvas.layout, canvas.top, db.DPoint(cmfb_x, band + 8.0 + CI_SIDE / 2))
    band_top = ci_origin.y + CI_SIDE + 8.0
    upper, upper_shields, top = channel(band_top + 3.0, ["inn", "cirb", "cifb", "avss", "outp", "outn",
                                                         "csop", "cson"])

    pins = []
    pins.append((drop(canvas, ci["inp"], "met4", lower["inp"], x=middle_gap), "inp"))
    pins.append((drop(canvas, ci["inn"], "met4", upper["inn"], x=middle_gap), "inn"))
    for net in ("cira", "cifa", "avss"):
        pins.append((drop(canvas, ci[net], "met3", lower[net]), net))
    for net in ("cirb", "cifb"):
        pins.append((drop(canvas, ci[net], "met3", upper[net]), net))
    pins.append((drop(canvas, ci["avss_upper"], "met3", upper["avss"]), "avss"))
    for net in ("ctl", "csip", "csin"):
        pins.append((drop(canvas, cmfb[net], "met3", lower[net]), net))
    for net in ("outp", "outn", "csop", "cson"):
        pins.append((drop(canvas, cmfb[net], "met4", upper[net], extend=1.5), net))

    right = max(x for x, net in pins) + 0.16
    for tracks, shields in ((lower, lower_shields), (upper, upper_shields)):
        wire_tracks(canvas, tracks, [(x, net, 0.0) for x, net in pins], spine)
        finish_channel(canvas, tracks, shields, spine, right, record)
    return top


def core(path):
    canvas = Canvas("karcv_ca")
    spine = {net: spine_x(index) for net, index in MAIN.items()}
    record = []
    rows_top = place_rows(canvas, core_rows(), 0.0, 0.0, spine, record, row_gap=2.0)
    top = passives(canvas, rows_top + 1.0, spine, record)
    # ph1 has no device in the core; its port stays for the block's pin order
    record += [("ph1", top - 2.0), ("ph1", top)]
    draw_spine(canvas, record, PORTS, top)
    canvas.write(path)


if __name__ == "__main__":
    core(sys.argv[1])
