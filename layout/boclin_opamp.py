import sys
from types import SimpleNamespace

import klayout.db as db

# device sizes from the cells
devices = {
    #  name     model       w      l     nf
    "xmbias": ("pfet",     50,    0.5,  10),
    "xmt1":   ("pfet",     400,   0.5,  80),
    "xm1p":   ("pfet_lvt", 400,   0.5,  80),
    "xm1n":   ("pfet_lvt", 400,   0.5,  80),
    "xmdp":   ("nfet_lvt", 43,    1.5,  12),
    "xmdn":   ("nfet_lvt", 43,    1.5,  12),
    "xmcp":   ("nfet_lvt", 46.9,  1.5,  12),
    "xmcn":   ("nfet_lvt", 46.9,  1.5,  12),
    "xm2p":   ("nfet_lvt", 447,   1.5,  84),
    "xm2n":   ("nfet_lvt", 447,   1.5,  84),
    "xmtf":   ("pfet",     300,   0.25, 60),
    "xmffp":  ("pfet_lvt", 500,   0.35, 100),
    "xmffn":  ("pfet_lvt", 500,   0.35, 100),
    "xmet":   ("pfet",     50,    0.5,  10),
    "xmes":   ("pfet_lvt", 25,    0.35, 5),
    "xmer":   ("pfet_lvt", 25,    0.35, 5),
    "xmna":   ("nfet",     6,     0.3,  2),
    "xmnb":   ("nfet",     6,     0.3,  2),
    "xmxa":   ("nfet",     2,     2,    1),
    "xmxb":   ("nfet",     2,     2,    1),
    "xmnc":   ("nfet",     44,    0.3,  16),
    "xmpd":   ("pfet",     24,    0.25, 6),
    "xmpr":   ("pfet_lvt", 80,    0.35, 16),
}
resistor_length = 60                                              # xrsp, xrsn
capacitors = {"xcsp": (14, 14), "xcsn": (14, 14), "xcsg": (28, 28)}  # w, l

layers = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "boundary": (235, 4), "m3label": (70, 5), "m3pin": (70, 16),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("boclin_opamp")
index = {name: layout.layer(*number) for name, number in layers.items()}


# shape helpers
def grid(value):
    return int(round(value / 0.005)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                           grid(max(x1, x2)), grid(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space):
    # cuts step from one snapped corner, as snapping each cut alone left some 5 nm under the minimum.
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = grid((x1 + x2 - (columns - 1) * pitch - size) / 2)
    bottom = grid((y1 + y2 - (rows - 1) * pitch - size) / 2)
    step, side = grid(pitch), grid(size)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * step, bottom + j * step
            top.shapes(index[layer]).insert(db.Box(x, y, x + side, y + side))


def via_stack(x1, y1, x2, y2, low, high):
    cut = {1: ("via1", 0.15, 0.17, 0.085), 2: ("via2", 0.2, 0.2, 0.085), 3: ("via3", 0.2, 0.2, 0.09)}
    for level in range(low, high):
        name, size, space, margin = cut[level]
        cuts(name, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)
    for level in range(low, high + 1):
        rect("m%d" % level, x1, y1, x2, y2)


def label(net, x, y):
    rect("m3pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(index["m3label"]).insert(db.Text(net, db.Trans(grid(x), grid(y))))


# finger patterns
def finger_size(*names):
    sizes = {(devices[name][0], round(devices[name][1] / devices[name][3], 2), devices[name][2]) for name in names}
    assert len(sizes) == 1, "one model and finger size a row: %s" % (names,)
    return sizes.pop()


def pairs(source, units, drains):
    # two-finger units about drains
    strips = [source]
    for letter in units:
        strips += [drains[letter], source]
    return strips


def singles(source, count, first, second):
    # drains at both ends
    strips = []
    for i in range(count + 1):
        strips += [first if i % 2 == 0 else second, source]
    return strips[:-1]


def complement(units):
    return units.translate(str.maketrans("AB", "BA"))


def check(units, letter, names):
    total = sum(2 * item.count(letter) for item in units)
    assert all(total == devices[name][3] for name in names), (letter, names, total)


def quad(first, second):
    # four rows hold a pattern, its complement twice and the pattern again, so both devices share one centroid.
    units = ("ABBA" * 40)[:devices[first][3] // 4]
    rows = [units, complement(units), complement(units), units]
    check(rows, "A", [first, second])
    return rows


# finger row
def row(x_center, y0, strips, gate_of, names, kind, tracks, top_gates, reach, dummies=False, exits=None):
    # strips are the source and drain nets from left to right, and gate_of names the gate of each drain.
    model, width, length = finger_size(*names)
    if dummies:
        strips = [strips[0]] + strips + [strips[-1]]
    count = len(strips) - 1
    pitch = length + 0.29
    x0 = grid(x_center - count * pitch / 2) / 1000
    xs = [x0 + i * pitch for i in range(count + 1)]
    gates = []
    for i in range(count):
        if dummies and i in (0, count - 1):
            gates.append(None)
        else:
            gates.append(gate_of[strips[i] if strips[i] in gate_of else strips[i + 1]])
    y1 = y0 + width
    item = SimpleNamespace(y0=y0, y1=y1, reach=reach, tracks={}, track_x={}, bars={},
                           source=strips[1] if strips[0] in gate_of else strips[0])
    assert reach[0] <= xs[0] - 0.145 and xs[-1] + 0.145 <= reach[1], ("row too long", names)

    # diffusion and implants
    rect("diff", xs[0] - 0.145, y0, xs[-1] + 0.145, y1)
    rect("nsdm" if kind == "n" else "psdm", xs[0] - 0.275, y0 - 0.13, xs[-1] + 0.275, y1 + 0.13)
    if model.endswith("lvt"):
        rect("lvtn", xs[0] - 0.45, y0 - 0.3, xs[-1] + 0.45, y1 + 0.3)

    # metal2 tracks over fingers
    height = (width - 0.3 * (len(tracks) - 1)) / len(tracks)
    for i, net in enumerate(tracks):
        bottom = y0 + i * (height + 0.3)
        low, high = reach
        if exits and net in exits:
            low, high = min(low, exits[net][0]), max(high, exits[net][1])
        rect("m2", low, bottom, high, bottom + height)
        item.tracks[net] = (bottom, bottom + height)
        item.track_x[net] = (low, high)

    # source and drain straps
    contacts = int((width - 0.29) / 0.36 + 1e-6) + 1
    span = (contacts - 1) * 0.36 + 0.17
    for i, x in enumerate(xs):
        for j in range(contacts):
            y = y0 + (width - span) / 2 + j * 0.36
            rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
            rect("mcon", x - 0.085, y, x + 0.085, y + 0.17)
        rect("li", x - 0.085, y0 - 0.02, x + 0.085, y1 + (0.5 if dummies and i in (0, count) else 0.02))
        rect("m1", x - 0.13, y0, x + 0.13, y1)
        bottom, upper = item.tracks[strips[i]]
        cuts("via1", x - 0.075, bottom + 0.085, x + 0.075, upper - 0.085, 0.15, 0.17)

    # gates and dummies
    for i, net in enumerate(gates):
        x = xs[i] + pitch / 2
        if net is None:
            # magic wants a poly contact 0.235 um from p diffusion, so the dummy's sits 0.25 um above it.
            outer = xs[0] if i == 0 else xs[-1]
            rect("poly", x - length / 2, y0 - 0.13, x + length / 2, y1 + 0.5)
            rect("poly", min(outer - 0.135, x - length / 2), y1 + 0.17, max(outer + 0.135, x + length / 2), y1 + 0.5)
            rect("licon", outer - 0.085, y1 + 0.25, outer + 0.085, y1 + 0.42)
            rect("npc", outer - 0.185, y1 + 0.15, outer + 0.185, y1 + 0.52)
        elif net in top_gates:
            rect("poly", x - length / 2, y0 - 0.13, x + length / 2, y1 + 0.9)
        else:
            rect("poly", x - length / 2, y0 - 0.9, x + length / 2, y1 + 0.13)

    # gate bars
    for net in [net for net in dict.fromkeys(gates) if net is not None]:
        bar = (y1 + 0.8, y1 + 1.13) if net in top_gates else (y0 - 1.13, y0 - 0.8)
        centres = [xs[i] + pitch / 2 for i, gate in enumerate(gates) if gate == net]
        edge = max(length / 2, 0.135)
        rect("poly", centres[0] - edge, bar[0], centres[-1] + edge, bar[1])
        rect("npc", centres[0] - edge - 0.1, bar[0] - 0.02, centres[-1] + edge + 0.1, bar[1] + 0.02)
        for x in centres:
            rect("licon", x - 0.085, bar[0] + 0.08, x + 0.085, bar[0] + 0.25)
            rect("mcon", x - 0.085, bar[0] + 0.08, x + 0.085, bar[0] + 0.25)
        rect("li", centres[0] - 0.165, bar[0], centres[-1] + 0.165, bar[1])
        rect("m1", min(reach[0], centres[0] - 0.165), bar[0], max(reach[1], centres[-1] + 0.165), bar[1])
        item.bars[net] = bar
    return item


def tap_strip(x1, y1, x2, y2, kind, end=0.12):
    rect("tap", x1, y1, x2, y2)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    rect("li", x1, y1, x2, y2)
    rect("m1", x1, y1, x2, y2)
    vertical = y2 - y1 > x2 - x1
    margin_x, margin_y = (0.12, end) if vertical else (end, 0.12)
    cuts("licon", x1 + margin_x, y1 + margin_y, x2 - margin_x, y2 - margin_y, 0.17, 0.19)
    cuts("mcon", x1 + margin_x, y1 + margin_y, x2 - margin_x, y2 - margin_y, 0.17, 0.19)


def block_height(specs):
    return 0.41 + sum(finger_size(*spec["names"])[1] + 3.06 + 0.41 for spec in specs)


# rows in a tap ring
def block(x_center, y_bottom, half, specs, kind, source_exits=(0, 0), body=None):
    ring = 0.41
    left, right = x_center - half - 0.6 - ring, x_center + half + 0.6 + ring
    y = y_bottom
    edges = [y]
    rows = []
    for spec in specs:
        spec = dict(spec)
        y0 = y + ring + 1.53
        rows.append(row(spec.pop("x", x_center), y0, kind=kind,
                        reach=spec.pop("reach", (x_center - half, x_center + half)), **spec))
        y = rows[-1].y1 + 1.53
        edges.append(y)
    tap = "p" if kind == "n" else "n"
    for edge in edges:
        tap_strip(left, edge, right, edge + ring, tap)
    for lower, upper in zip(edges, edges[1:]):
        tap_strip(left, lower + ring, left + ring, upper, tap, end=0.5)
        tap_strip(right - ring, lower + ring, right, upper, tap, end=0.5)
    if kind == "p":
        rect("nwell", left - 0.3, y_bottom - 0.3, right + 0.3, y + ring + 0.3)

    # source tracks to the ring, unless the body is another net
    for item in rows:
        bottom, upper = item.tracks[item.source]
        item.track_x[item.source] = (left - source_exits[0], right + source_exits[1])
        rect("m2", left - source_exits[0], bottom, right + source_exits[1], upper)
        if body is None:
            via_stack(left, bottom, left + ring, upper, 1, 2)
            via_stack(right - ring, bottom, right, upper, 1, 2)
    return rows, (left, y_bottom, right, y + ring)


# metal3 column
def column(net, x, width, rows, extend=(0, 0)):
    spans = []
    for item in rows:
        if net in item.tracks:
            bottom, upper = item.tracks[net]
            assert item.track_x[net][0] <= x - width / 2 and x + width / 2 <= item.track_x[net][1], net
            cuts("via2", x - width / 2 + 0.065, bottom + 0.085, x + width / 2 - 0.065, upper - 0.085, 0.2, 0.2)
            spans += [bottom, upper]
        if net in item.bars:
            middle = sum(item.bars[net]) / 2
            via_stack(x - 0.225, middle - 0.225, x + 0.225, middle + 0.225, 1, 2)
            rect("via2", x - 0.1, middle - 0.1, x + 0.1, middle + 0.1)
            spans += [middle - 0.3, middle + 0.3]
    assert spans, net
    low, high = min(spans) - extend[0], max(spans) + extend[1]
    rect("m3", x - width / 2, low, x + width / 2, high)
    return low, high


gap = 2.0
main_half = 22.0

# feedforward tail and cmfb diode
tail_units = "t" * (devices["xmtf"][3] // 2)
diode_units = "p" * (devices["xmpd"][3] // 2)
check([tail_units], "t", ["xmtf"])
check([diode_units], "p", ["xmpd"])
f_rows, f_box = block(0, 0, main_half, [
    dict(strips=pairs("vdd", diode_units, {"p": "rt"}), gate_of={"rt": "cmc_out"}, names=["xmpd"],
         tracks=["rt", "vdd"], top_gates={"cmc_out"}, exits={"rt": (0, 26.0)}, reach=(8.0, main_half), x=12.0),
    dict(strips=pairs("vdd", tail_units, {"t": "sf"}), gate_of={"sf": "cmc_in"}, names=["xmtf"],
         tracks=["vdd", "sf"], top_gates={"cmc_in"}),
], "p")

# feedforward pair, body vdd: one well with the tail, rings joined in metal1
ff_units = quad("xmffp", "xmffn")
ff_rows, ff_box = block(0, f_box[3] + gap, main_half, [
    dict(strips=pairs("sf", units, {"A": "outp", "B": "outn"}), gate_of={"outp": "inn", "outn": "inp"},
         names=["xmffp", "xmffn"], tracks=["outp", "sf", "outn"], top_gates={"inn"}, dummies=True)
    for units in ff_units], "p", body="vdd")
rect("nwell", ff_box[0] - 0.3, f_box[3], ff_box[2] + 0.3, ff_box[1])
rect("m1", ff_box[0], f_box[3] - 0.41, ff_box[2], ff_box[1] + 0.41)

# second stage and loads
mirror_units = "ABBAAB" + "BAABBA"
second_units = [mirror_units] * (devices["xm2p"][3] // 12)
check(second_units, "A", ["xm2p", "xm2n"])
check([mirror_units], "A", ["xmdp", "xmdn", "xmcp", "xmcn"])
nmos_specs = [dict(strips=pairs("vss", units, {"A": "outp", "B": "outn"}), gate_of={"outp": "d1p", "outn": "d1n"},
                   names=["xm2p", "xm2n"], tracks=["outp", "vss", "outn"], top_gates={"d1p"})
              for units in second_units]
nmos_specs += [
    dict(strips=pairs("vss", mirror_units, {"A": "d1p", "B": "d1n"}), gate_of={"d1p": "d1n", "d1n": "d1p"},
         names=["xmcp", "xmcn"], tracks=["d1p", "vss", "d1n"], top_gates={"d1p"}),
    dict(strips=pairs("vss", mirror_units, {"A": "d1p", "B": "d1n"}), gate_of={"d1p": "d1p", "d1n": "d1n"},
         names=["xmdp", "xmdn"], tracks=["d1p", "vss", "d1n"], top_gates={"d1p"}),
]
nmos_rows, nmos_box = block(0, ff_box[3] + gap, main_half, nmos_specs, "n")

# input pair, body s1
input_units = quad("xm1p", "xm1n")
input_rows, input_box = block(0, nmos_box[3] + gap, main_half, [
    dict(strips=pairs("s1", units, {"A": "d1p", "B": "d1n"}), gate_of={"d1p": "inp", "d1n": "inn"},
         names=["xm1p", "xm1n"], tracks=["d1p", "s1", "d1n"], top_gates={"inp"}, dummies=True)
    for units in input_units], "p")

# tails and bias diode, body vdd
mirror_rows = ["t" * 10 + "ebbbe" + "t" * 10, "t" * 10 + "beeeb" + "t" * 10]
check(mirror_rows, "t", ["xmt1"])
check(mirror_rows, "b", ["xmbias"])
check(mirror_rows, "e", ["xmet"])
tail_rows, tail_box = block(0, input_box[3] + gap, main_half, [
    dict(strips=pairs("vdd", units, {"t": "s1", "b": "ib", "e": "se"}), gate_of={"s1": "ib", "ib": "ib", "se": "ib"},
         names=["xmt1", "xmbias", "xmet"], tracks=["ib", "vdd", "s1", "se"], top_gates={"ib"}, exits={"se": (0, 24.6)})
    for units in mirror_rows], "p")

# main column wiring
for x in (0, -14.4, 14.4):
    column("s1", x, 1.2, input_rows + tail_rows)
    column("sf", x, 1.2, ff_rows + f_rows[1:])
for x in (0, -9.6, 9.6, -14.4, 14.4):
    column("vss", x, 1.2, nmos_rows)
column("d1p", -2.4, 1.2, input_rows + nmos_rows)
column("d1n", 2.4, 1.2, input_rows + nmos_rows)
for x in (4.8, 12.0):
    column("outp", -x, 1.2, nmos_rows + ff_rows)
    column("outn", x, 1.2, nmos_rows + ff_rows)
column("inp", -7.2, 1.2, ff_rows + input_rows)
column("inn", 7.2, 1.2, ff_rows + input_rows)
ib_span = column("ib", -9.6, 1.2, tail_rows)
for x in (-19.2, 19.2):
    vdd_span = column("vdd", x, 1.5, f_rows + ff_rows + nmos_rows + input_rows + tail_rows)
cmc_in_span = column("cmc_in", -16.8, 1.2, f_rows, extend=(f_rows[1].bars["cmc_in"][0] + 3.0, 0))

# cmfb column
right_x = 32.2
right_half = 5.6

# replica, body vdd like the pair, its ring joined to the tail's in metal1. its rt track lies level
# with the diode's, whose exit runs onto it.
replica_units = "r" * (devices["xmpr"][3] // 2)
check([replica_units], "r", ["xmpr"])
replica_rows, replica_box = block(right_x, f_box[1], right_half, [
    dict(strips=pairs("rt", replica_units, {"r": "cmc_out"}), gate_of={"cmc_out": "vcm"}, names=["xmpr"],
         tracks=["rt", "cmc_out"], top_gates={"vcm"})], "p", body="vdd")
rt_track = f_rows[0].tracks["rt"]
assert replica_rows[0].tracks["rt"][0] == rt_track[0] and replica_rows[0].track_x["rt"][0] < 26.0
rect("nwell", f_box[2], replica_box[1] - 0.3, replica_box[0], min(f_box[3], replica_box[3]) + 0.3)
rect("m1", f_box[2] - 0.41, replica_box[1], replica_box[0] + 0.41, min(f_box[3], replica_box[3]))

# error loads and mirror
assert devices["xmxa"][3] == 1 and devices["xmxb"][3] == 1 and devices["xmna"][3] == 2 and devices["xmnb"][3] == 2
output_units = "c" * (devices["xmnc"][3] // 2)
check([output_units], "c", ["xmnc"])
load_specs = [
    dict(strips=pairs("vss", output_units, {"c": "cmc_out"}), gate_of={"cmc_out": "na"}, names=["xmnc"],
         tracks=["cmc_out", "vss"], top_gates={"na"}),
    dict(strips=["na", "vss", "nb"], gate_of={"na": "nb", "nb": "na"}, names=["xmxa", "xmxb"],
         tracks=["na", "vss", "nb"], top_gates={"nb"}),
    dict(strips=pairs("vss", "AB", {"A": "na", "B": "nb"}), gate_of={"na": "na", "nb": "nb"}, names=["xmna", "xmnb"],
         tracks=["na", "vss", "nb"], top_gates={"na"}),
]
load_rows, load_box = block(right_x, nmos_box[3] - block_height(load_specs), right_half, load_specs, "n")

# error pair, body se
assert devices["xmes"][3] % 2 == 1 and devices["xmes"][3] == devices["xmer"][3]
error_specs = [dict(strips=singles("se", devices["xmes"][3], "na", "nb"), gate_of={"na": "sense", "nb": "vcm"},
                    names=["xmes", "xmer"], tracks=["na", "se", "nb"], top_gates={"sense"})]
error_rows, error_box = block(right_x, load_box[3] + gap, right_half, error_specs, "p", source_exits=(1.6, 0))

# cmfb wiring
column("se", 24.3, 0.6, tail_rows + error_rows)
column("na", right_x - 1.0, 0.6, load_rows + error_rows)
column("nb", right_x + 1.0, 0.6, load_rows + error_rows)
column("vss", right_x - 4.4, 0.6, load_rows)
column("vcm", right_x + 3.2, 0.6, replica_rows + error_rows)
cmc_span = column("cmc_out", right_x - 3.2, 0.6, replica_rows + load_rows,
                  extend=(replica_rows[0].tracks["cmc_out"][0] + 3.6, 0))
column("cmc_out", 9.6, 0.6, f_rows[:1], extend=(f_rows[0].bars["cmc_out"][0] + 3.6, 0))
via_stack(9.3, -3.6, 9.9, -3.0, 3, 4)
via_stack(right_x - 3.5, -3.6, right_x - 2.9, -3.0, 3, 4)
rect("m4", 9.3, -3.6, right_x - 2.9, -3.0)

# the cmfb substrate ring is strapped to the main one in metal1, not left to the substrate.
low = max(nmos_box[1], load_box[1]) + 1.0
high = min(nmos_box[3], load_box[3]) - 1.0
for y in (low, (low + high) / 2, high - 1.0):
    rect("m1", nmos_box[2] - 0.41, y, load_box[0] + 0.41, y + 1.0)


# sense resistor
def resistor(x, y):
    # magic takes only a 0.19 x 2.0 um contact slot on each head of this resistor.
    half = 0.345
    rect("poly", x - 2.1, y - half, x + resistor_length + 2.1, y + half)
    rect("polyres", x, y - half, x + resistor_length, y + half)
    rect("psdm", x - 2.21, y - half - 0.11, x + resistor_length + 2.21, y + half + 0.11)
    rect("npc", x - 2.195, y - half - 0.095, x + resistor_length + 2.195, y + half + 0.095)
    rect("rpm", x - 2.3, y - 0.635, x + resistor_length + 2.3, y + 0.635)
    heads = []
    for outer, inner in ((x - 2.1, x), (x + resistor_length + 2.1, x + resistor_length)):
        sign = 1 if inner > outer else -1
        rect("licon", outer + sign * 0.02, y - 0.095, outer + sign * 2.02, y + 0.095)
        rect("li", outer - sign * 0.06, y - half, inner, y + half)
        rect("m1", outer - sign * 0.035, y - 0.295, outer + sign * 2.07, y + 0.295)
        cuts("mcon", min(outer, inner) + 0.1, y - 0.2, max(outer, inner) - 0.1, y + 0.2, 0.17, 0.19)
        via_stack(min(outer, inner) + 0.1, y - 0.295, max(outer, inner) - 0.1, y + 0.295, 1, 3)
        heads.append((outer + inner) / 2)
    return heads


# sense resistors below
# each output head sits under its own output columns, so the two outputs never cross.
band = f_box[1] - 5.0
outp_y, outn_y = band - 1.5, band - 3.9
outp_head, sense_right = resistor(-resistor_length / 2, outp_y)
sense_left, outn_head = resistor(-resistor_length / 2, outn_y)

# outputs to resistors and capacitors
shunt_top = outn_y - 3.0
for net, x, y, head in (("outp", -12.0, outp_y, outp_head), ("outn", 12.0, outn_y, outn_head)):
    column(net, x, 1.2, ff_rows[:1], extend=(ff_rows[0].tracks[net][0] - y + 0.4, 0))
    via_stack(x - 0.6, y - 0.4, x + 0.6, y + 0.4, 3, 4)
    via_stack(head - 0.4, y - 0.4, head + 0.4, y + 0.4, 3, 4)
    rect("m4", min(x, head), y - 0.4, max(x, head), y + 0.4)
    rect("m4", head - 0.4, shunt_top - 1.0, head + 0.4, y + 0.4)

# shunt capacitors
side = capacitors["xcsp"][0]
assert capacitors["xcsp"] == capacitors["xcsn"] == (side, side) and side <= 14
for sign, head, y in ((-1, sense_left, outn_y), (1, sense_right, outp_y)):
    inner, outer = sign * (32 - side), sign * 32
    rect("capm", inner, shunt_top - side, outer, shunt_top)
    rect("m4", inner, shunt_top - side, outer, shunt_top)
    cuts("via3", min(inner, outer) + 0.5, shunt_top - side + 0.5, max(inner, outer) - 0.5, shunt_top - 0.5, 0.2, 0.6)
    rect("m3", sign * 16, shunt_top - side - 0.6, sign * 34.3, shunt_top + 0.6)
    # the strip is part of a bottom plate, so it keeps 1.2 um from the other resistor's output head.
    rect("m3", head, y - 0.3, sign * 34.3, y + 0.3)
    rect("m3", sign * 33.5, y, sign * 34.3, shunt_top)

# ground capacitor
ground = capacitors["xcsg"][0]
assert capacitors["xcsg"] == (ground, ground) and ground <= 28
rect("capm", -ground / 2, shunt_top - ground, ground / 2, shunt_top)
rect("m4", -ground / 2 + 0.35, shunt_top - ground + 0.35, ground / 2 - 0.35, shunt_top - 0.35)
cuts("via3", -ground / 2 + 0.5, shunt_top - ground + 0.5, ground / 2 - 0.5, shunt_top - 0.5, 0.2, 0.6)
rect("m3", -ground / 2 - 0.6, shunt_top - ground - 0.6, ground / 2 + 0.6, shunt_top + 0.6)
middle = shunt_top - side / 2
for sign in (-1, 1):
    via_stack(sign * 17.4, middle - 0.5, sign * 16.7, middle + 0.5, 3, 4)
    rect("m4", sign * 16.7, middle - 0.5, sign * (ground / 2 - 0.35), middle + 0.5)

# sense to error pair
rect("m3", 34.3, middle - 1.0, right_x + 4.7, middle + 1.0)
column("sense", right_x + 4.4, 0.6, error_rows, extend=(sum(error_rows[0].bars["sense"]) / 2 - 0.3 - middle, 0))

# ground capacitor to vss
via_stack(-0.6, shunt_top + 0.1, 0.6, shunt_top + 0.6, 3, 4)
bottom, upper = nmos_rows[0].tracks["vss"]
via_stack(-0.6, bottom, 0.6, upper, 3, 4)
rect("m4", -0.6, shunt_top + 0.1, 0.6, upper)

# port labels
label("inp", -7.2, input_rows[-1].bars["inp"][1])
label("inn", 7.2, ff_rows[-1].bars["inn"][0])
label("outp", -4.8, nmos_rows[0].tracks["outp"][0] + 0.3)
label("outn", 4.8, nmos_rows[0].tracks["outn"][0] + 0.3)
label("vcm", right_x + 3.2, error_rows[0].bars["vcm"][0])
label("cmc_out", right_x - 3.2, cmc_span[0] + 0.3)
label("cmc_in", -16.8, cmc_in_span[0] + 0.3)
label("ib", -9.6, ib_span[1] - 0.3)
label("vdd", -19.2, vdd_span[1] - 0.3)
label("vss", 0, sum(nmos_rows[3].tracks["vss"]) / 2)

# cell boundary
box = top.bbox()
top.shapes(index["boundary"]).insert(db.Box(box.left - 500, box.bottom - 500, box.right + 500, box.top + 500))
layout.write(sys.argv[1])
