"""karcv_ca core layout, drawn with plain klayout.db shapes."""
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "hvi": (75, 20),
    "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
    "met3_pin": (70, 16), "met4_pin": (71, 16),
}

GRID = 0.005

# finger row geometry
STRIP = 0.6          # source/drain strip between gates
ENDCAP = 0.13        # poly past the diffusion
BAR_GAP = 0.35       # diffusion to the gate bar
BAR = 0.45           # gate bar height
TAP_GAP = 1.0        # device diffusion to the body tap
TAP_W = 0.6
TRACK_PITCH = 0.7
TRACK_W = 0.32
STRAP_W = 0.32       # met1 strap from a strip to its track
SPINE_PITCH = 1.0
SPINE_W = 0.4


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def label(self, layer, x, y, text):
        self.top.shapes(self.index[layer + "_label"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin):
        """A column or array of square cuts centred in a box, at least margin inside it."""
        span_x = x2 - x1 - 2 * margin
        span_y = y2 - y1 - 2 * margin
        count_x = max(1, int((span_x + space) // (size + space)))
        count_y = max(1, int((span_y + space) // (size + space)))
        width_x = count_x * size + (count_x - 1) * space
        width_y = count_y * size + (count_y - 1) * space
        start_x = snap((x1 + x2 - width_x) / 2)
        start_y = snap((y1 + y2 - width_y) / 2)
        for i in range(count_x):
            for j in range(count_y):
                cx = start_x + i * (size + space)
                cy = start_y + j * (size + space)
                self.box(layer, cx, cy, cx + size, cy + size)

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y, top, bottom="met1"):
        """Via stack at one point between two metals (met1 to met4)."""
        order = ["met1", "met2", "met3", "met4"]
        low, high = order.index(bottom), order.index(top)
        for level in range(low, high):
            if level == 0:
                self.via1(x, y)
                self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
                self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            elif level == 1:
                self.via2(x, y)
            else:
                self.via3(x, y)

    def write(self, path):
        self.layout.write(path)


class Row:
    """One row of finger islands of one device kind, a body tap beside every island, gate bars
    below and straps up to the source/drain tracks above.

    An island is (w, l, strips, gates): len(strips) == len(gates) + 1, each a net name.
    """

    def __init__(self, kind, body, islands, name=""):
        self.kind = kind
        self.body = body
        self.islands = islands
        self.name = name

    def size(self):
        width = TAP_W + sum(len(strips) * STRIP + len(gates) * l + 2 * TAP_GAP + TAP_W
                            for w, l, strips, gates in self.islands)
        height = max(w for w, l, strips, gates in self.islands)
        return width, height

    def sd_nets(self):
        nets = [self.body]
        for island in self.islands:
            for net in island[2]:
                if net not in nets:
                    nets.append(net)
        return nets

    def gate_nets(self):
        nets = []
        for island in self.islands:
            for net in island[3]:
                if net not in nets:
                    nets.append(net)
        return nets

    def tap(self, canvas, x, y0, height, pins):
        implant = "nsdm" if self.kind == "p" else "psdm"
        canvas.box("tap", x, y0, x + TAP_W, y0 + height)
        canvas.cuts("licon", x, y0, x + TAP_W, y0 + height, 0.17, 0.17, 0.13)
        canvas.box("li", x + 0.13, y0, x + TAP_W - 0.13, y0 + height)
        canvas.cuts("mcon", x + 0.13, y0 + 0.05, x + TAP_W - 0.13, y0 + height - 0.05, 0.17, 0.19, 0.0)
        canvas.box(implant, x - TAP_GAP / 2, y0 - 0.2, x + TAP_W + TAP_GAP / 2, y0 + height + 0.2)
        pins.append((x + TAP_W / 2, self.body, y0))

    def draw(self, canvas, x0, y0, sd_tracks, gate_tracks, spine):
        """Diffusion bottom at y0. Tracks are y positions per net; spine is x per net."""
        implant = "psdm" if self.kind == "p" else "nsdm"
        width, height = self.size()
        sd_pins = []
        gate_pins = []

        x = x0
        self.tap(canvas, x, y0, height, sd_pins)
        x += TAP_W + TAP_GAP
        for w, l, strips, gates in self.islands:
            island_x = x
            gate_spans = []
            for k, net in enumerate(strips):
                canvas.box("diff", x, y0, x + STRIP, y0 + w)
                canvas.cuts("licon", x + 0.215, y0, x + 0.385, y0 + w, 0.17, 0.17, 0.06)
                canvas.box("li", x + 0.135, y0, x + 0.465, y0 + w)
                canvas.cuts("mcon", x + 0.215, y0, x + 0.385, y0 + w, 0.17, 0.19, 0.06)
                sd_pins.append((x + STRIP / 2, net, y0))
                x += STRIP
                if k < len(gates):
                    canvas.box("diff", x, y0, x + l, y0 + w)
                    canvas.box("poly", x, y0 - BAR_GAP, x + l, y0 + w + ENDCAP)
                    gate_spans.append((x, x + l, gates[k]))
                    x += l
            if l < 0.5:
                raise ValueError("gate shorter than 0.5 um")
            canvas.box(implant, island_x - TAP_GAP / 2, y0 - 0.2, x + TAP_GAP / 2, y0 + w + 0.2)
            if self.kind == "n":
                canvas.box("hvntm", island_x - 0.185, y0 - 0.185, x + 0.185, y0 + w + 0.185)

            # gate bars, one per run of equal gate nets
            run = []
            for span in gate_spans + [None]:
                if run and (span is None or span[2] != run[-1][2]):
                    by2 = y0 - BAR_GAP
                    by1 = by2 - BAR
                    canvas.box("poly", run[0][0], by1, run[-1][1], by2)
                    middle = run[len(run) // 2]
                    cx = (middle[0] + middle[1]) / 2
                    canvas.box("licon", cx - 0.085, by1 + 0.14, cx + 0.085, by1 + 0.31)
                    canvas.box("li", cx - 0.165, by1 + 0.06, cx + 0.165, by1 + 0.39)
                    canvas.box("mcon", cx - 0.085, by1 + 0.14, cx + 0.085, by1 + 0.31)
                    canvas.box("npc", cx - 0.2, by1 + 0.04, cx + 0.2, by1 + 0.41)
                    gate_pins.append((cx, run[0][2], by1 + 0.39))
                    run = []
                if span is not None:
                    run.append(span)

            x += TAP_GAP
            self.tap(canvas, x, y0, height, sd_pins)
            x += TAP_W + TAP_GAP
        top = y0 + height
        if self.kind == "p":
            canvas.box("nwell", x0 - 0.6, y0 - 0.6, x0 + width + 0.6, top + 0.6)

        # straps up to the source/drain tracks, down to the gate tracks
        for px, net, py in sd_pins:
            ty = sd_tracks[net]
            canvas.box("met1", px - STRAP_W / 2, py, px + STRAP_W / 2, ty + 0.16)
            canvas.via1(px, ty)
        for px, net, py in gate_pins:
            ty = gate_tracks[net]
            canvas.box("met1", px - STRAP_W / 2, ty - 0.16, px + STRAP_W / 2, py)
            canvas.via1(px, ty)
        for tracks, pins in ((sd_tracks, sd_pins), (gate_tracks, gate_pins)):
            for net, ty in tracks.items():
                xs = [p[0] for p in pins if p[1] == net]
                if not xs:
                    continue
                x_left = min(spine[net], min(xs)) if net in spine else min(xs)
                canvas.box("met2", x_left - 0.16, ty - TRACK_W / 2, max(xs) + 0.16, ty + TRACK_W / 2)
                if net in spine:
                    canvas.via2(spine[net], ty)
        return width, top


def place_rows(canvas, rows, x0, y0, spine, row_gap=1.5):
    """Stack rows upwards from y0; returns the y span of each net's tracks and the top."""
    y = y0
    reach = {}
    widest = max(row.size()[0] for row in rows)
    for row in rows:
        gate_nets = row.gate_nets()
        sd_nets = row.sd_nets()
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
        row.draw(canvas, x0 + snap((widest - width) / 2), diff_y, sd_tracks, gate_tracks, spine)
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
    """One row of the input pair: four segments of two 10-finger islands, a dummy at each end."""
    islands = []
    for side in order:
        drain, gate = ("da", "inp") if side == "A" else ("db", "inn")
        for half in range(2):
            islands.append((50.0, 1.0, *alternate("tail", drain, gate, 10)))
    first, last = islands[0], islands[-1]
    islands[0] = (50.0, 1.0, ["tail"] + first[2], ["tail"] + first[3])
    islands[-1] = (50.0, 1.0, last[2] + ["tail"], last[3] + ["tail"])
    return Row("p", "tail", islands, "pair_" + "".join(order))


def stacked(unit_count, upper, lower, mid, top_gate, bottom_gate):
    """Series pair drawn finger by finger: upper |top_gate| mid |bottom_gate| lower |bottom_gate| mid ..."""
    strips = [upper]
    gates = []
    for k in range(unit_count):
        strips += [mid, lower, mid, upper]
        gates += [top_gate, bottom_gate, bottom_gate, top_gate]
    return strips, gates


def core_rows():
    tail_islands = [(23.0, 1.0, *stacked(2, "avdd", "tail", "tailc", "vbp", "vbt")) for k in range(5)]
    replica_strips, replica_gates = stacked(1, "avdd", "tailr", "tailrc", "vbp", "vbt")
    replica_strips += ["tailrc", "tailr"]
    replica_gates += ["vbp", "vbt"]
    folding = [(7.0, 8.0, ["avss", "fa" if side == "A" else "fb", "avss"], ["ib", "ib"]) for side in "ABBAABBA"]
    cascode_islands = []
    for drain, source in (("fa", "da"), ("fb", "db"), ("fb", "db"), ("fa", "da")):
        strips, gates = alternate(source, drain, "avss", 20)
        cascode_islands.append((50.0, 0.5, strips, gates))
    replica_cascode = alternate("dr", "foldr", "avss", 13)
    replica_input = alternate("tailr", "dr", "vicm", 13)
    return [
        Row("n", "avss", [
            *folding,
            (10.0, 2.0, *alternate("fa", "outn", "vcn", 4)),
            (10.0, 2.0, *alternate("fb", "outp", "vcn", 4)),
        ], "nmos"),
        Row("n", "avss", [
            (1.0, 0.5, ["csop", "outp"], ["ph2"]),
            (1.0, 0.5, ["csip", "ctl", "csin"], ["ph2", "ph2"]),
            (1.0, 0.5, ["cson", "outn"], ["ph2"]),
            (1.0, 0.5, ["ctl", "vref"], ["rst"]),
            (2.0, 0.5, ["inp", "vicm", "inn"], ["rst", "rst"]),
            (2.0, 0.5, ["outp", "vocm", "outn"], ["rst", "rst"]),
            (2.0, 8.0, ["ib", "avss", "vbp"], ["ib", "ib"]),
            (2.0, 8.0, ["vcp", "avss", "vbt"], ["ib", "ib"]),
            (4.0, 8.0, ["foldr", "avss", "foldr"], ["ib", "ib"]),
            (6.0, 2.0, ["foldr", "vref"], ["vcn"]),
            (0.8, 9.0, ["avss", "vcn"], ["vcn"]),
        ], "nmos_switches"),
        Row("p", "avdd", [
            (10.0, 1.0, ["vbp", "avdd", "vcn"], ["vbp", "vbp"]),
            (1.0, 3.7, ["avdd", "vbt"], ["vbt"]),
            (1.0, 3.3, ["avdd", "vcp"], ["vcp"]),
            (2.0, 2.0, ["avdd", "vref"], ["vref"]),
            (7.0, 2.0, ["pa", "avdd", "pb", "avdd", "pa"], ["ctlg"] * 4),
            (10.0, 3.0, *alternate("pa", "outn", "vcp", 4)),
            (10.0, 3.0, *alternate("pb", "outp", "vcp", 4)),
            (10.965, 1.0, replica_strips, replica_gates),
            (22.0, 0.5, *replica_cascode),
        ], "pmos_bias"),
        Row("p", "avdd", tail_islands, "tail"),
        Row("p", "avdd", cascode_islands, "input_cascodes"),
        pair_row("ABBA"),
        pair_row("BAAB"),
        Row("p", "tailr", [(22.0, 1.0, *replica_input)] * 2, "replica_input"),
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
INNER = ["ctl", "ctlg", "vref", "cifa", "cifb", "cira", "cirb", "csop", "csip", "cson", "csin",
         "vbp", "vcp", "vcn", "vbt", "tail", "tailc", "tailr", "tailrc", "dr", "foldr",
         "da", "db", "fa", "fb", "pa", "pb"]


def core(path):
    canvas = Canvas("karcv_ca")
    nets = PORTS + INNER
    spine = {net: -2.0 - k * SPINE_PITCH for k, net in enumerate(nets)}
    rows = core_rows()
    reach, top = place_rows(canvas, rows, 0.0, 0.0, spine, row_gap=2.0)
    reach.setdefault("ph1", (top, top))
    draw_spine(canvas, spine, reach, PORTS + INNER, top)
    bbox = canvas.top.dbbox()
    canvas.box("hvi", bbox.left - 1.0, -1.0, bbox.right + 1.0, top)
    canvas.write(path)


def proof(path):
    canvas = Canvas("proof_rows")
    rows = [
        Row("n", "vss", [(2.0, 8.0, ["a", "vss", "b"], ["g", "g"]), (1.0, 0.5, ["c", "a"], ["h"])]),
        Row("p", "vdd", [(5.0, 1.0, ["vdd", "d", "vdd"], ["e", "e"]), (2.0, 0.5, ["d", "f"], ["g"])]),
    ]
    nets = ["vss", "vdd", "a", "b", "c", "d", "e", "f", "g", "h"]
    spine = {net: -2.0 - k * SPINE_PITCH for k, net in enumerate(nets)}
    reach, top = place_rows(canvas, rows, 0.0, 0.0, spine)
    draw_spine(canvas, spine, reach, nets, top)
    hvi_box = canvas.top.dbbox()
    canvas.box("hvi", -1.0, -1.0, hvi_box.right + 1.0, top)
    canvas.write(path)


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "--proof":
        proof(sys.argv[2])
    else:
        core(sys.argv[1])
