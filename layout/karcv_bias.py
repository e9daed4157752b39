"""karcv_bias layout, drawn with plain klayout.db shapes."""
import sys

import klayout.db as db

from primitives import (BAR, BAR_GAP, LAYERS, MIM_GAP, SPINE_PITCH, SPINE_W, TRACK_PITCH, Canvas, Row, mim_unit,
                        res_high_po, substrate_tap, wire_tracks)

PORTS = ["avdd", "avss", "ibias", "vicm", "vocm", "ib_ca", "ib_cmo", "ib_demod", "ib_lpf"]

# Spine order from the NMOS side to the PMOS side. The supplies and pcas keep the two
# buffers apart, and each divider tap sits beside its own buffer's nets.
ORDER = ["ibias", "pref", "ia", "io1", "vicm", "tap_icm", "avss", "pcas", "avdd", "tap_ocm", "oa", "oo1", "vocm",
         "otail", "itail", "sref", "sca", "scmo", "sdemod", "slpf", "ib_ca", "ib_cmo", "ib_demod", "ib_lpf"]

# pref units, two to an island around a shared avdd source, about the reference in the middle
# (i: vicm source, o: vocm source, t/T: buffer tails, c m d l: block legs, r: reference)
MIRROR_ORDER = "ioitcmirolidTioi"
MIRROR_DRAINS = {"i": "vicm", "o": "vocm", "t": "itail", "T": "otail", "c": "sca", "m": "scmo", "d": "sdemod",
                 "l": "slpf", "r": "sref"}
CASCODES = [("sca", "ib_ca"), ("scmo", "ib_cmo"), ("sref", "pref"), ("slpf", "ib_lpf"), ("sdemod", "ib_demod")]

# divider, bottom to top, with a dummy body at each end
RES_LENGTH = 200.0
RES_PITCH = 2.2
DIVIDER = ["avss", "d1", "d2", "tap_icm", "d4", "tap_ocm", "d6", "d7", "d8", "d9", "avdd"]

CC_SIDE = 11.03


def rank(net):
    return ORDER.index(net) if net in ORDER else len(ORDER)


def nmos_row():
    return Row("n", "avss", [
        (8.0, 8.0, ["avss", "pref"], ["ibias"]),
        (8.0, 8.0, ["avss", "ibias"], ["ibias"]),
        (8.0, 8.0, ["avss", "pcas"], ["ibias"]),
        (4.0, 2.0, ["ia", "avss", "io1"], ["ia", "ia"]),
        (4.0, 2.0, ["oa", "avss", "oo1"], ["oa", "oa"]),
        (24.0, 2.0, ["avss", "vicm"], ["io1"]),
        (12.0, 2.0, ["avss", "vocm"], ["oo1"]),
    ], "nmos")


def pmos_rows():
    mirror = []
    for k in range(0, len(MIRROR_ORDER), 2):
        first, second = MIRROR_DRAINS[MIRROR_ORDER[k]], MIRROR_DRAINS[MIRROR_ORDER[k + 1]]
        mirror.append((8.0, 2.0, [first, "avdd", second], ["pref", "pref"]))
    return [
        Row("p", "avdd", mirror, "mirror"),
        Row("p", "avdd", [(8.0, 1.0, [source, drain], ["pcas"]) for source, drain in CASCODES] + [
            (2.0, 4.0, ["avdd", "pcas"], ["pcas"]),
            (8.0, 2.0, ["ia", "itail", "io1"], ["vicm", "tap_icm"]),
            (8.0, 2.0, ["oa", "otail", "oo1"], ["vocm", "tap_ocm"]),
        ], "cascodes"),
    ]


def extend(reach, net, y):
    low, high = reach.get(net, (y, y))
    reach[net] = (min(low, y), max(high, y))


def plan_rows(row_list, y, row_gap=2.0):
    """Track and diffusion levels of rows stacked upwards from y, without drawing them."""
    plans = []
    for row in row_list:
        gate_tracks = {}
        ty = y + 0.5
        for net in sorted(row.gate_nets(), key=rank):
            gate_tracks[net] = ty
            ty += TRACK_PITCH
        diff_y = ty + 0.5 + BAR_GAP + BAR
        sd_tracks = {}
        ty = diff_y + row.size()[1] + 1.0
        for net in sorted(row.sd_nets(), key=rank):
            sd_tracks[net] = ty
            ty += TRACK_PITCH
        plans.append((row, diff_y, sd_tracks, gate_tracks))
        y = ty + row_gap
    return plans, y


def levels(plans):
    return [track_y for row, diff_y, sd, gate in plans for track_y in list(sd.values()) + list(gate.values())]


def draw_rows(canvas, plans, x0, spine, reach):
    for row, diff_y, sd_tracks, gate_tracks in plans:
        row.draw(canvas, x0, diff_y, sd_tracks, gate_tracks, spine)
        for net, track_y in list(sd_tracks.items()) + list(gate_tracks.items()):
            extend(reach, net, track_y)


def compensation_caps(canvas, tracks, x0, spine):
    """The two Miller capacitors beyond the NMOS row, over its channel, which already carries
    all four of their nets. Each top plate leaves south through a met4 tab on its left and
    each bottom plate through a met3 tab on its right."""
    tracks = {net: tracks[net] for net in ("io1", "vicm", "oo1", "vocm")}
    # Keep the via stacks' met3 well clear of the capm (Magic wants 1.34 to unrelated met3).
    cap_y = max(tracks.values()) + 3.0
    pins = []
    for k, (top, bottom) in enumerate((("io1", "vicm"), ("oo1", "vocm"))):
        x = x0 + k * (CC_SIDE + MIM_GAP + 2.0)
        plates = mim_unit(canvas.layout, canvas.top, db.DPoint(x, cap_y), CC_SIDE, top, bottom, (2.0, 2.0),
                          ("south",), 1.0)
        pad = plates[top]
        canvas.box("met4", pad.left, tracks[top] - 0.25, pad.right, pad.bottom)
        canvas.stack(pad.center().x, tracks[top], "met4", "met2")
        plate = plates[bottom]
        tab_x = x + CC_SIDE - 2.0
        canvas.box("met3", tab_x - 1.0, tracks[bottom] - 0.25, tab_x + 1.0, plate.bottom)
        canvas.via2(tab_x, tracks[bottom])
        pins += [(pad.center().x, top, 0.0), (tab_x, bottom, 0.0)]
    wire_tracks(canvas, tracks, pins, spine)
    return cap_y + CC_SIDE


def nmos_side(canvas, plans, spine):
    """The NMOS row and the capacitors, drawn with the spine on their left and mirrored
    into place on its left, so that Row's tracks run towards the spine."""
    side = Canvas("nmos_side")
    mirrored = {net: -x for net, x in spine.items()}
    reach = {}
    draw_rows(side, plans, 2.0, mirrored, reach)
    top = compensation_caps(side, plans[0][2], 2.0 + plans[0][0].size()[0] + 3.0, mirrored)
    flip = db.Trans(db.Trans.M90)
    for name in LAYERS:
        region = db.Region(side.top.shapes(side.index[name]))
        canvas.top.shapes(canvas.index[name]).insert(region.transformed(flip))
    return reach, top, -side.top.dbbox().right


def to_spine(canvas, net, x, y, spine, reach):
    """A met1 pad at (x, y) up to a met2 line that runs to the net's spine column."""
    canvas.via1(x, y)
    canvas.box("met2", min(x, spine[net]) - 0.16, y - 0.16, max(x, spine[net]) + 0.16, y + 0.16)
    canvas.via2(spine[net], y)
    extend(reach, net, y)


def divider(canvas, x, base, spine, reach):
    """Ten equal bodies stacked at one pitch and joined end to end in a serpentine, with a
    dummy body below and above tied to avss at both ends."""
    tap = substrate_tap(canvas.layout, canvas.top, db.DPoint(x, base), RES_LENGTH)
    to_spine(canvas, "avss", x + 1.0, tap["avss"].center().y, spine, reach)

    first_y = base + 2.0
    count = len(DIVIDER) + 1
    ends = []
    for k in range(count):
        if k == 0 or k == count - 1:
            nets = ("avss", "avss")
        else:
            low, high = DIVIDER[k - 1], DIVIDER[k]
            nets = (low, high) if k % 2 else (high, low)
        pads = res_high_po(canvas.layout, canvas.top, db.DPoint(x, first_y + k * RES_PITCH),
                           (nets[0] + "_left", nets[1] + "_right"), length=RES_LENGTH)
        ends.append((nets, pads[nets[0] + "_left"], pads[nets[1] + "_right"]))

    # serpentine links between neighbouring bodies
    for k in range(1, count - 2):
        (_, left, right), (_, next_left, next_right) = ends[k], ends[k + 1]
        side = (right, next_right) if k % 2 else (left, next_left)
        canvas.box("met1", side[0].left, side[0].bottom, side[0].right, side[1].top)

    done = set()
    for k, (nets, left, right) in enumerate(ends):
        y = left.center().y
        if k == 0 or k == count - 1:
            canvas.via1(left.center().x, y)
            canvas.via1(right.center().x, y)
            canvas.box("met2", left.center().x - 0.16, y - 0.16, right.center().x + 0.16, y + 0.16)
            canvas.via2(spine["avss"], y)
            extend(reach, "avss", y)
            continue
        for net, pad in zip(nets, (left, right)):
            if net in done:
                continue
            done.add(net)
            if net in spine:
                to_spine(canvas, net, pad.center().x, y, spine, reach)
            else:
                canvas.label("met1", pad.center().x, y, net)
    return first_y + count * RES_PITCH


def draw_spine(canvas, spine, reach, top):
    for net, x in spine.items():
        low, high = reach[net]
        if net in PORTS:
            high = top
        canvas.box("met3", x - SPINE_W / 2, low - 0.5, x + SPINE_W / 2, high + 0.5)
        if net in PORTS:
            canvas.box("met3_pin", x - SPINE_W / 2, high - 0.2, x + SPINE_W / 2, high + 0.2)
        canvas.label("met3", x, high, net)


def bias(path):
    canvas = Canvas("karcv_bias")
    spine = {net: k * SPINE_PITCH for k, net in enumerate(ORDER)}

    # NMOS side left of the spine, PMOS rows right of it
    nmos_plans, nmos_top = plan_rows([nmos_row()], 0.0)
    reach, caps_top, left_edge = nmos_side(canvas, nmos_plans, spine)

    # Tracks of the two sides meet in the spine, so the PMOS rows start at the first level
    # where no track of theirs lies within a pitch of an NMOS track.
    nmos_levels = levels(nmos_plans)
    start = 0.0
    while True:
        plans, pmos_top = plan_rows(pmos_rows(), start)
        if all(abs(a - b) >= TRACK_PITCH - 1e-6 for a in levels(plans) for b in nmos_levels):
            break
        start += 0.1
    widest = max(row.size()[0] for row, *_ in plans)
    right_x = spine[ORDER[-1]] + 2.0
    for row, diff_y, sd_tracks, gate_tracks in plans:
        row.draw(canvas, right_x + (widest - row.size()[0]) / 2, diff_y, sd_tracks, gate_tracks, spine)
        for net, track_y in list(sd_tracks.items()) + list(gate_tracks.items()):
            extend(reach, net, track_y)

    base = max(nmos_top, caps_top, pmos_top)
    top = divider(canvas, left_edge + 2.5, base, spine, reach)
    draw_spine(canvas, spine, reach, top)
    canvas.write(path)


if __name__ == "__main__":
    bias(sys.argv[1])
