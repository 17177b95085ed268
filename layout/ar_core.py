import sys

import klayout.db as db

# Sizes in nm (dbu 0.001 um); every coordinate stays on the 5 nm grid.
LAYERS = {
    "nwell": (64, 20), "diffusion": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_resistor": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "hvi": (75, 20), "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvntm": (125, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}
GRID = 5
VIAS = {1: (150, 320, 370), 2: (200, 370, 600), 3: (200, 600, 600)}  # cut, pad below, pad above

layout = db.Layout()
layout.dbu = 0.001
core = layout.create_cell("ar_core")
nets = {}  # net: [(layer, box)] of the wiring drawn so far
ports = {}


# DRAWING

def draw(layer, shape):
    core.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    return shape


def snap(value):
    return value // GRID * GRID


def cuts(layer, area, size, space, length=None):
    """Centre as many cuts as fit in area; returns their bounding box."""
    length = length or size
    columns = max(1, (area.width() - size) // (size + space) + 1)
    rows = max(1, (area.height() - length) // (length + space) + 1)
    left = area.left + snap((area.width() - (columns * (size + space) - space)) // 2)
    bottom = area.bottom + snap((area.height() - (rows * (length + space) - space)) // 2)
    placed = db.Box()
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (length + space)
            placed += draw(layer, db.Box(x, y, x + size, y + length))
    return placed


def contacted_li(area):
    """licon, li, mcon and a met1 strip wide enough for via1 in area; returns the met1."""
    contacts = cuts("licon", area, 170, 170)
    along_x = area.width() > area.height()
    li = draw("li", contacts.enlarged(80, 0) if along_x else contacts.enlarged(0, 80))
    vias = cuts("mcon", li if along_x else li & area, 170, 190)
    return draw("met1", vias.enlarged(60, 45) if along_x else vias.enlarged(45, 60))


def via(x, y, lower, upper):
    """Cuts from met`lower` up to met`upper` at (x, y). The met1 pad is 0.26 high to fit a gate bar."""
    for level in range(lower, upper):
        cut, below, above = VIAS[level]
        height = 260 if level == 1 else below
        draw(f"via{level}", db.Box(x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2))
        draw(f"met{level}", db.Box(x - below // 2, y - height // 2, x + below // 2, y + height // 2))
        draw(f"met{level + 1}", db.Box(x - above // 2, y - above // 2, x + above // 2, y + above // 2))


# WIRING

def add(found):
    for net, pieces in found.items():
        nets.setdefault(net, []).extend(pieces)
    return found


def wire(net, layer, box):
    return add({net: [(layer, draw(layer, box))]})[net][0]


def pad(x, y):
    """A met2 spot for a riser or run to stop at."""
    return "met2", db.Box(x - 185, y - 185, x + 185, y + 185)


def edge(net, layer, x, y):
    ports[net] = wire(net, layer, db.Box(x - 300, y - 185, x + 300, y + 185))
    return ports[net]


def riser(net, x, pieces):
    """A met3 line at x through met1 or met2 pieces of one net, with vias down to each."""
    for layer, box in pieces:
        assert box.left <= x <= box.right, (net, x, box)
        via(x, box.center().y, int(layer[-1]), 3)
    low = min(box.center().y for _, box in pieces) - 300
    high = max(box.center().y for _, box in pieces) + 300
    return wire(net, "met3", db.Box(x - 200, low, x + 200, high))


def run(net, y, pieces):
    """A met2 line at y through met1, met2 or met3 pieces of one net, with vias to each."""
    for layer, box in pieces:
        assert box.bottom <= y <= box.top, (net, y, box)
        level = int(layer[-1])
        if level != 2:
            via(box.center().x, y, min(level, 2), max(level, 2))
    left = min(box.center().x for _, box in pieces) - 300
    right = max(box.center().x for _, box in pieces) + 300
    return wire(net, "met2", db.Box(left, y - 185, right, y + 185))


def stub(net, head, y):
    """met1 from a resistor head out to height y, with via1 there; returns the met2 spot."""
    x = head.center().x
    wire(net, "met1", db.Box(x - 200, min(head.bottom, y - 200), x + 200, max(head.top, y + 200)))
    via(x, y, 1, 2)
    return pad(x, y)


def extend(net, piece, x):
    """A met2 track stretched sideways to reach x."""
    box = piece[1]
    return wire(net, "met2", db.Box(min(box.left, x - 300), box.bottom, max(box.right, x + 300), box.top))


# DEVICES

def fingers(x, y, kind, width, length, columns, gates, top=(), tracks="over", at=None):
    """Fingers on one diffusion from (x, y): the net of every source/drain strip and of every gate.

    Gate nets in `top` are contacted above the diffusion, the rest below; neighbouring gates of one
    net on one side share a met1 bar. Each source/drain net gets a met2 track over the diffusion (at
    the heights `at` where given), or under or over it on the side without gate contacts.
    Returns {net: [(layer, box)]}, source/drain tracks first.
    """
    assert len(columns) == len(gates) + 1
    assert tracks == "over" or all((net in top) == (tracks == "below") for net in gates)
    p_type = kind == "pmos"
    strip = 290
    pitch = strip + length
    diffusion = draw("diffusion", db.Box(x, y, x + len(gates) * pitch + strip, y + width))
    draw("psdm" if p_type else "nsdm", diffusion.enlarged(125, 125))
    if not p_type:
        draw("hvntm", diffusion.enlarged(185, 185))
    if kind == "native":
        draw("lvtn", diffusion.enlarged(180, 180))
    found = {}

    # Source and drain
    names = list(dict.fromkeys(columns))
    if tracks == "over":
        spacing = min(600, (width - 400) // len(names))
        assert spacing >= 520, "no room for the tracks over the diffusion"
        levels = [at[net] for net in names] if at else \
            [snap(y + width // 2 + (k * 2 - len(names) + 1) * spacing // 2) for k in range(len(names))]
        reach = (y, y + width)
    elif tracks == "below":
        levels = [y - 585 - k * 600 for k in range(len(names))]
        reach = (levels[-1] - 230, y + width)
    else:
        levels = [y + width + 585 + k * 600 for k in range(len(names))]
        reach = (y, levels[-1] + 230)
    strips = []
    for i in range(len(columns)):
        left = x + i * pitch
        metal = contacted_li(db.Box(left + 60, y + 60, left + 230, y + width - 60))
        strips.append(draw("met1", db.Box(metal.left, min(metal.bottom, reach[0]), metal.right, max(metal.top, reach[1]))))
    for net, level in zip(names, levels):
        for metal, name in zip(strips, columns):
            if name == net:
                draw("via1", db.Box(metal.center().x - 75, level - 75, metal.center().x + 75, level + 75))
        found[net] = [("met2", draw("met2", db.Box(x, level - 185, diffusion.right, level + 185)))]

    # Gates
    groups = []
    for i, net in enumerate(gates):
        if groups and groups[-1][0] == net:
            groups[-1][2] = i
        else:
            groups.append([net, i, i])
    sides = {True: [], False: []}
    contacted = {True: db.Box(), False: db.Box()}
    clearance = 235 if p_type else 190
    for net, first, last in groups:
        left, right = x + strip + first * pitch, x + last * pitch + pitch
        above = net in top
        bottom = diffusion.top + clearance if above else diffusion.bottom - clearance - 170
        contacts = cuts("licon", db.Box(left + 50, bottom, right - 50, bottom + 170), 170, 170)
        for i in range(first, last + 1):
            gate = x + strip + i * pitch
            if above:
                draw("poly", db.Box(gate, y - 200, gate + length, contacts.top + 80))
            else:
                draw("poly", db.Box(gate, contacts.bottom - 80, gate + length, y + width + 200))
        draw("poly", db.Box(left, contacts.bottom - 80, right, contacts.top + 80))
        contacted[above] += contacts
        li = draw("li", contacts.enlarged(80, 0))
        bar = cuts("mcon", li, 170, 190).enlarged(60, 45)
        bar = bar.enlarged(max(0, (400 - bar.width()) // 2), 0)  # met1 area
        side = sides[above]
        if side and side[-1][0] == net:
            side[-1][1] += bar
        else:
            side.append([net, bar])
    for row in contacted.values():
        if not row.empty():
            draw("npc", row.enlarged(100, 100))  # one box a side, since npc may not leave gaps under 0.27
    for net, bar in sides[True] + sides[False]:
        found.setdefault(net, []).append(("met1", draw("met1", bar)))
    return add(found)


def taps(box, kind, net):
    """A tap strip, a row or a column, contacted along its length."""
    draw("tap", box)
    draw("psdm" if kind == "p" else "nsdm", box.enlarged(125, 125))
    return wire(net, "met1", contacted_li(box.enlarged(-120, -120)))


def ring(outer, kind, net, width=600):
    """A tap ring just inside `outer`; returns its sides: bottom, top, left, right."""
    inner = outer.enlarged(-width, -width)
    draw("tap", db.Region(outer) - db.Region(inner))
    draw("psdm" if kind == "p" else "nsdm", db.Region(outer.enlarged(125, 125)) - db.Region(inner.enlarged(-125, -125)))
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom), db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, inner.bottom, inner.left, inner.top), db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides[:2]:
        cuts("mcon", draw("li", cuts("licon", side.enlarged(-215, -215), 170, 170).enlarged(80, 0)), 170, 190)
    for side in sides[2:]:
        cuts("mcon", draw("li", cuts("licon", side.enlarged(-215, -300), 170, 170).enlarged(0, 80)), 170, 190)
    draw("li", db.Region(outer.enlarged(-100, -100)) - db.Region(inner.enlarged(100, 100)))
    draw("met1", db.Region(outer.enlarged(-100, -100)) - db.Region(inner.enlarged(100, 100)))
    return add({net: [("met1", side.enlarged(-100, -100)) for side in sides]})[net]


def resistor(x, y, width, length, along="y", rpm=True):
    """res_high_po from (x, y) with its body along x or y; returns the met1 of its first and last head.

    Magic takes l from the poly_resistor marker and w from the poly.
    """
    def box(u1, v1, u2, v2):
        u1, u2 = sorted((u1, u2))
        return db.Box(x + v1, y + u1, x + v2, y + u2) if along == "y" else db.Box(x + u1, y + v1, x + u2, y + v2)

    head = 2160
    total = 2 * head + length
    poly = draw("poly", box(0, 0, total, width))
    draw("poly_resistor", box(head, 0, head + length, width))
    if rpm:
        side = max(200, -(-(1270 - width) // (2 * GRID)) * GRID)  # rpm at least 1.27 wide
        draw("rpm", poly.enlarged(side, 200) if along == "y" else poly.enlarged(200, side))
    draw("npc", poly.enlarged(95, 95))
    draw("psdm", poly.enlarged(110, 110))
    heads = []
    for outer, inner in ((0, head), (total, total - head)):
        inward = 1 if inner > outer else -1
        slots = box(inner - inward * 2000, 80, inner, width - 80)
        cuts("licon", slots, 190, 520, length=2000) if along == "y" else cuts("licon", slots, 2000, 520, length=190)
        draw("li", box(outer, 0, inner + inward * 80, width))
        metal = draw("met1", box(outer + inward * 30, 50, inner - inward * 30, width - 50))
        cuts("mcon", metal.enlarged(-60, -60), 170, 190)
        heads.append(metal)
    return heads


def capacitor(plate):
    """cap_mim_m3_1 on capm `plate`; returns the met3 bottom plate.

    Magic adds met4 over the bottom plate as plate capacitance on top of the MIM's own, so the top
    plate is taken up by met4 strips 15 um apart and a frame, not by a full sheet.
    """
    draw("capm", plate)
    strips = [db.Box(plate.left + 100, plate.bottom + 100, plate.right - 100, plate.bottom + 700),
              db.Box(plate.left + 100, plate.top - 700, plate.right - 100, plate.top - 100),
              db.Box(plate.right - 700, plate.bottom + 100, plate.right - 100, plate.top - 100)]
    strips += [db.Box(left, plate.bottom + 100, left + 600, plate.top - 100) for left in range(plate.left + 300, plate.right - 900, 15000)]
    for strip in strips:
        vias = strip.enlarged(-200, -200) if strip.width() > strip.height() else strip.enlarged(-200, -900)
        cuts("via3", vias, 200, 1300)
        draw("met4", strip)
    return draw("met3", plate.enlarged(200, 200))


# FLOORPLAN
# A band of transistors, the lag capacitor and the trim switches sits on a p-tap row along the
# bottom edge. Above it run the gain resistor and the divider's trim row, then its long row
# beside Cff. met2 runs horizontally and met3 vertically.
RIGHT = 338000
LEFT, PITCH, UNIT_W = 3000, 6730, 5730  # divider columns
SHORT_Y, LONG_Y = 89000, 108000
CFF_X = 183000
SW_X, SW_Y, SW_W = 300500, 38000, 35000
PAIR_X, PAIR_Y = 63500, 7000
TAIL_X = 93000
MIRROR_X, MIRROR_Y = 96000, 17000
BUF_X = 136000
LAG = db.Box(214000, 4000, 284000, 74000)
CHANNEL = {"VIN": 52000, "EN": 54000, "VREF": 56000, "FBA": 58000, "X": 60000, "EAO": 62000,
           "IBA": 64000, "IBB": 66000, "PG": 68000, "GATE": 70000}  # met2 levels across the band

substrate = taps(db.Box(0, 0, RIGHT, 600), "p", "GND")
ports["GND"] = ("met1", db.Box(0, 0, 1000, 600))

# DIVIDER LONG ROW
# R1 and R2's long units interleaved so that gradients cancel in the ratio; a dummy at each end.
LONG_L = 173035
LONG_TOP = LONG_Y + LONG_L + 4320
long_row = ["dummy"] + ["R1"] * 24 + ["dummy"]
for position in (3, 6, 9, 13, 16, 19, 22):
    long_row[position] = "R2"
draw("rpm", db.Box(LEFT - 200, LONG_Y - 200, LEFT + 25 * PITCH + UNIT_W + 200, LONG_TOP + 200))
long_heads = [resistor(LEFT + i * PITCH, LONG_Y, UNIT_W, LONG_L, rpm=False) for i in range(len(long_row))]


def chain(kind, first_on_top, outer):
    """Join the units of one kind in series, alternately at the top and bottom heads.

    R1 joins in met2 right over the heads, R2 on a met2 level `outer` beyond them through met1
    stubs. Returns the free heads of the first and last unit.
    """
    units = [i for i, name in enumerate(long_row) if name == kind]
    for k in range(len(units) - 1):
        net = f"{kind}_{k + 1:02d}"
        on_top = (k % 2 == 0) == first_on_top
        a, b = long_heads[units[k]][on_top], long_heads[units[k + 1]][on_top]
        if outer:
            y = LONG_TOP + outer if on_top else LONG_Y - outer
            run(net, y, [stub(net, a, y), stub(net, b, y)])
        else:
            run(net, a.center().y, [("met1", a), ("met1", b)])
    last_on_top = (len(units) % 2 == 0) == first_on_top
    return long_heads[units[0]][not first_on_top], long_heads[units[-1]][not last_on_top]


vouts_head, r1_fb_head = chain("R1", True, 0)
r2_fb_head, r2_tail_head = chain("R2", False, 1500)
FB_Y, VOUTS_Y, R2_Y, DUMMY_Y = LONG_TOP + 3000, LONG_Y - 3000, LONG_Y - 4500, LONG_Y - 6000
for position in (0, len(long_row) - 1):
    low, high = long_heads[position]
    wire("GND", "met1", db.Box(low.center().x - 300, low.bottom, low.center().x + 300, high.top))
long_ground = run("GND", DUMMY_Y, [stub("GND", long_heads[0][0], DUMMY_Y), stub("GND", long_heads[-1][0], DUMMY_Y)])

# DIVIDER TRIM ROW
# The fixed part's short units, then the 16, 8, 4, 2 and 1 unit segments towards ground. Every
# segment node falls on a bottom head, from where a met1 stub takes it down to its own level.
SHORT_L = 5420
short_row = ["dummy"] + ["R2"] * 11 + ["T16"] * 16 + ["T8"] * 8 + ["T4"] * 4 + ["T2"] * 2 + ["T1"] + ["dummy"]
draw("rpm", db.Box(LEFT - 200, SHORT_Y - 200, LEFT + 43 * PITCH + UNIT_W + 200, SHORT_Y + SHORT_L + 4520))
short_heads = [resistor(LEFT + i * PITCH, SHORT_Y, UNIT_W, SHORT_L, rpm=False) for i in range(len(short_row))]
segment_unit = {"seg16": 12, "seg8": 28, "seg4": 36, "seg2": 40, "seg1": 42}  # first unit after the node
segment_y = {"seg16": SHORT_Y - 1500, "seg8": SHORT_Y - 2500, "seg4": SHORT_Y - 3500, "seg2": SHORT_Y - 4500,
             "seg1": SHORT_Y - 5500, "GND": SHORT_Y - 6500}
node = {unit: net for net, unit in segment_unit.items()}
for i in range(1, len(short_row) - 2):
    on_top = i % 2 == 0
    wire(node.get(i + 1, f"T_{i:02d}"), "met1", short_heads[i][on_top] + short_heads[i + 1][on_top])
wire("GND", "met1", short_heads[-2][1] + short_heads[-1][1])
for position in (0, len(short_row) - 1):
    low, high = short_heads[position]
    wire("GND", "met1", db.Box(low.center().x - 300, low.bottom, low.center().x + 300, high.top))
start = short_heads[1][1]
run("r2_07", R2_Y, [stub("r2_07", r2_tail_head, R2_Y),
                    wire("r2_07", "met1", db.Box(start.center().x - 200, start.top - 500, start.center().x + 200, R2_Y + 200))])

# FEED-FORWARD CAPACITOR
# Four 76.5 um units on one bottom plate (VOUTS) with their top plates (FB) joined in met4
CFF = 76500
plates = [db.Box(CFF_X + i * (CFF + 1500), LONG_Y + j * (CFF + 1500), CFF_X + i * (CFF + 1500) + CFF, LONG_Y + j * (CFF + 1500) + CFF)
          for i in (0, 1) for j in (0, 1)]
for plate in plates:
    capacitor(plate)
block = plates[0] + plates[-1]
draw("met3", block.enlarged(200, 200))
middle_x, middle_y = CFF_X + CFF + 750, LONG_Y + CFF + 750
for y in (block.bottom + 400, block.top - 400):
    draw("met4", db.Box(middle_x - 1000, y - 300, middle_x + 1000, y + 300))
for x in (block.left + 400, block.right - 400):
    draw("met4", db.Box(x - 300, middle_y - 1000, x + 300, middle_y + 1000))
landing = CFF_X + 3000
draw("met4", db.Box(landing - 300, block.top - 700, landing + 300, FB_Y + 300))
via(landing, FB_Y, 2, 4)
run("FB", FB_Y, [edge("FB", "met2", 300, FB_Y), stub("FB", r1_fb_head, FB_Y), stub("FB", r2_fb_head, FB_Y), pad(landing, FB_Y)])
draw("met3", db.Box(CFF_X - 2800, VOUTS_Y - 300, CFF_X + 100, LONG_Y + 100))
via(CFF_X - 2500, VOUTS_Y, 2, 3)
vouts = run("VOUTS", VOUTS_Y, [edge("VOUTS", "met2", 300, VOUTS_Y), stub("VOUTS", vouts_head, VOUTS_Y), pad(CFF_X - 2500, VOUTS_Y)])

# TRIM SWITCHES
# At the ground end, one diffusion each between p-tap columns: the 35 um fingers are too tall for
# tap rows above and below to reach their middle within the 15 um latch-up distance. Neighbouring
# switches share a node on one met2 level, so the levels follow the segment order.
order = ["seg16", "seg8", "seg4", "seg2", "seg1", "GND"]
switch_y = {net: SW_Y + SW_W // 2 + (k * 2 - 5) * 500 for k, net in enumerate(order)}
x = SW_X
columns = []
shared = {}
for k, (gate, count) in enumerate([("TRIM4", 1), ("TRIM3", 2), ("TRIM2", 4), ("TRIM1", 8), ("TRIM0", 16)]):
    columns.append(taps(db.Box(x, SW_Y - 1000, x + 600, SW_Y + SW_W + 1000), "p", "GND"))
    x += 1400
    outer, inner = (order[k + 1], order[k]) if gate == "TRIM0" else (order[k], order[k + 1])
    switch = fingers(x, SW_Y, "nmos", SW_W, 500, [inner if i % 2 else outer for i in range(count + 1)], [gate] * count,
                     at=switch_y)
    for net in (order[k], order[k + 1]):
        shared[net] = shared.get(net, db.Box()) + switch[net][0][1]
    middle = x + (count * 790 + 290) // 2 - (3000 if gate == "TRIM0" else 0)

    # Segment node down from the trim row, gate out to the right edge
    segment = order[k]
    y = segment_y[segment]
    riser(segment, middle, [run(segment, y, [stub(segment, short_heads[segment_unit[segment]][0], y), pad(middle, y)]),
                            switch[segment][0]])
    y = 5000 + k * 2000
    riser(gate, middle, [switch[gate][0], pad(middle, y)])
    run(gate, y, [pad(middle, y), edge(gate, "met2", RIGHT - 300, y)])
    x += count * 790 + 290 + 800
columns.append(taps(db.Box(x, SW_Y - 1000, x + 600, SW_Y + SW_W + 1000), "p", "GND"))
SW_RIGHT = x + 600
for net in order[1:5]:
    wire(net, "met2", shared[net])

# Divider dummies and switch sources to the substrate row
ground_x = columns[-1][1].center().x
short_ground = run("GND", segment_y["GND"], [stub("GND", short_heads[0][0], segment_y["GND"]),
                                              stub("GND", short_heads[-1][0], segment_y["GND"]), pad(ground_x, segment_y["GND"])])
riser("GND", long_heads[0][0].center().x, [long_ground, short_ground])
riser("GND", ground_x, [short_ground, run("GND", switch_y["GND"], columns), substrate])

# BIAS
# K = 4: two copies of the unit on each side of it. The PMOS mirrors and the start-up stack share
# one nwell with an n-tap ring.
bias_resistor = resistor(2000, 4000, 1410, 59000)
wire("GND", "met1", db.Box(2300, 300, 3100, bias_resistor[0].bottom + 100))
copies_left = fingers(7000, 5000, "nmos", 10000, 2000, ["degen", "pgate", "degen"], ["ngate"] * 2, top={"ngate"})
unit = fingers(13500, 5000, "nmos", 10000, 2000, ["ngate", "GND"], ["ngate"], top={"ngate"})
copies_right = fingers(17500, 5000, "nmos", 10000, 2000, ["degen", "pgate", "degen"], ["ngate"] * 2, top={"ngate"})
release = fingers(26000, 5000, "nmos", 2000, 2000, ["sense", "GND"], ["ngate"], top={"ngate"})
kick = fingers(31000, 8000, "nmos", 1000, 1000, ["pgate", "kick", "GND"], ["sense", "EN"], top={"sense", "EN"}, tracks="below")
bias_tap = taps(db.Box(7000, 17500, 52000, 18100), "p", "GND")
pmos = fingers(7000, 24000, "pmos", 8000, 4000, ["pgate", "VIN", "ngate"], ["pgate"] * 2, top={"pgate"})
outputs = fingers(18000, 24000, "pmos", 8000, 4000, ["IBA", "VIN", "IBB"], ["pgate"] * 2, top={"pgate"})
park = fingers(37000, 24000, "pmos", 1000, 1000, ["pgate", "VIN"], ["EN"], tracks="above")
stack_low = fingers(7000, 38000, "pmos", 420, 20000, ["VIN", "pull1", "pull2"], ["ngate"] * 2, top={"ngate"}, tracks="below")
stack_high = fingers(7000, 44000, "pmos", 420, 20000, ["pull2", "pull3", "sense"], ["ngate"] * 2, top={"ngate"}, tracks="below")
bias_well = ring(db.Box(4500, 21000, 51500, 48000), "n", "VIN")
draw("nwell", db.Box(4170, 20670, 51830, 48330))

# Gate lines
bar = copies_left["ngate"][0][1]
ngate_bar = wire("ngate", "met1", db.Box(bar.left, bar.bottom, copies_right["ngate"][0][1].right, bar.top))
bar = pmos["pgate"][1][1]
pgate_bar = wire("pgate", "met1", db.Box(bar.left, bar.bottom, 38000, bar.top))
run("ngate", 16500, [riser("ngate", 14000, [unit["ngate"][0], ngate_bar, pmos["ngate"][0], stack_low["ngate"][0],
                                            stack_high["ngate"][0], pad(14000, 16500)]),
                     riser("ngate", 27300, [release["ngate"][0], pad(27300, 16500)])])
riser("pgate", 9300, [copies_left["pgate"][0], pmos["pgate"][0], pgate_bar])
riser("pgate", 20800, [copies_right["pgate"][0], pgate_bar])
riser("pgate", 31300, [kick["pgate"][0], pgate_bar])  # start-up kick
riser("pgate", 34500, [extend("pgate", park["pgate"][0], 34000), pgate_bar])
run("degen", 19500, [riser("degen", 2700, [("met1", bias_resistor[1]), pad(2700, 19500)]),
                     riser("degen", 8000, [copies_left["degen"][0], pad(8000, 19500)]),
                     riser("degen", 21800, [copies_right["degen"][0], pad(21800, 19500)])])
bar = kick["sense"][0][1]
riser("sense", 26300, [release["sense"][0], wire("sense", "met1", db.Box(26000, bar.bottom, bar.right, bar.top)),
                       stack_high["sense"][0]])
riser("pull2", 45000, [stack_low["pull2"][0], stack_high["pull2"][0]])

# Supplies and outputs
for x, piece in ((15800, unit["GND"][0]), (28300, release["GND"][0]), (32300, kick["GND"][0])):
    riser("GND", x, [piece, bias_tap, substrate])
riser("VIN", 11000, [bias_well[0], pmos["VIN"][0]])
riser("VIN", 22500, [bias_well[0], outputs["VIN"][0]])
riser("VIN", 38300, [bias_well[0], park["VIN"][0]])
riser("VIN", 46000, [bias_well[0], stack_low["VIN"][0], bias_well[1], pad(46000, CHANNEL["VIN"])])
bar = park["EN"][0][1]
riser("EN", 33300, [kick["EN"][0], wire("EN", "met1", db.Box(32800, bar.bottom, bar.right, bar.top)), pad(33300, CHANNEL["EN"])])
riser("IBA", 19500, [outputs["IBA"][0], pad(19500, CHANNEL["IBA"])])
riser("IBB", 25000, [outputs["IBB"][0], pad(25000, CHANNEL["IBB"])])

# AMPLIFIER
# Input pair ABBA over BAAB in one p-tap ring. The dummy at each row end shares the TAIL strip and
# has its gate on TAIL as well, because lvs drops a device only when all three terminals are one net.
T, X, E, V = "TAIL", "X", "EAO", "VIN"
upper = fingers(PAIR_X, PAIR_Y + 16000, "native", 12500, 2000, [T, T, X, T, E, T, E, T, X, T, T],
                [T] + ["FBA"] * 2 + ["VREF"] * 4 + ["FBA"] * 2 + [T], top={"FBA", T})
lower = fingers(PAIR_X, PAIR_Y, "native", 12500, 2000, [T, T, E, T, X, T, X, T, E, T, T],
                [T] + ["VREF"] * 2 + ["FBA"] * 4 + ["VREF"] * 2 + [T], top={"VREF"})
pair_ring = ring(db.Box(PAIR_X - 3000, PAIR_Y - 4000, PAIR_X + 26200, PAIR_Y + 33000), "p", "GND")
riser("GND", 75000, [pair_ring[0], substrate])
tail_left = riser(T, 64800, [upper[T][1], upper[T][0], lower[T][0], lower[T][1]])
riser(T, 85400, [upper[T][2], upper[T][0], lower[T][0], lower[T][2]])
riser("FBA", 73000, [upper["FBA"][0], lower["FBA"][0], pad(73000, CHANNEL["FBA"])])
riser("VREF", 77000, [upper["VREF"][0], lower["VREF"][0], pad(77000, CHANNEL["VREF"])])
riser(X, 81000, [upper[X][0], lower[X][0], pad(81000, CHANNEL[X])])
riser(E, 83500, [upper[E][0], lower[E][0], pad(83500, CHANNEL[E])])

# Tail mirror beside the pair: the diode and nine tail fingers on one diffusion, the replica's sink apart
tail = fingers(TAIL_X, 4000, "nmos", 4000, 2000, ["IBA", "GND"] + [T, "GND"] * 4 + [T], ["IBA"] * 10, top={"IBA"})
replica_sink = fingers(TAIL_X + 24500, 4000, "nmos", 4000, 2000, ["GND", "GATE"], ["IBA"], top={"IBA"})
bar = tail["IBA"][1][1]
wire("IBA", "met1", db.Box(bar.left, bar.bottom, replica_sink["IBA"][0][1].right, bar.top))
tail_tap = taps(db.Box(TAIL_X, 10500, TAIL_X + 27500, 11100), "p", "GND")
riser("IBA", 94000, [tail["IBA"][0], tail["IBA"][1], pad(94000, CHANNEL["IBA"])])
run(T, 21200, [tail_left, riser(T, 95500, [tail[T][0], pad(95500, 21200)])])
riser("GND", 100000, [tail["GND"][0], tail_tap, substrate])
riser("GND", 118000, [replica_sink["GND"][0], tail_tap, substrate])
riser("GATE", 119700, [replica_sink["GATE"][0], pad(119700, CHANNEL["GATE"])])

# Mirror M3/M4 interdigitated ABBA in one nwell with its n-tap ring; both EN pull-ups beside it
mirror = fingers(MIRROR_X, MIRROR_Y, "pmos", 15000, 1000, [V, X, V, E, V, E, V, X, V], ["GATE"] * 8, top={"GATE"})
amp_pullup = fingers(MIRROR_X + 14000, MIRROR_Y + 3000, "pmos", 1000, 500, [E, V], ["EN"], top={"EN"}, tracks="below")
buffer_pullup = fingers(MIRROR_X + 14000, MIRROR_Y + 9000, "pmos", 4000, 500, ["PG", V], ["EN"], top={"EN"})
mirror_well = ring(db.Box(MIRROR_X - 2500, MIRROR_Y - 2500, MIRROR_X + 19000, MIRROR_Y + 18500), "n", V)
draw("nwell", db.Box(MIRROR_X - 2830, MIRROR_Y - 2830, MIRROR_X + 19330, MIRROR_Y + 18830))
riser(V, 97000, [mirror_well[0], mirror[V][0], mirror_well[1], pad(97000, CHANNEL[V])])
riser(X, 98500, [mirror[X][0], pad(98500, CHANNEL[X])])
riser("GATE", 100000, [mirror["GATE"][0], pad(100000, CHANNEL["GATE"])])
riser(E, 104000, [mirror[E][0], pad(104000, CHANNEL[E])])
x = amp_pullup["EN"][0][1].center().x
riser("EN", x, [amp_pullup["EN"][0], buffer_pullup["EN"][0], pad(x, CHANNEL["EN"])])
riser(V, 113000, [extend(V, amp_pullup[V][0], 113500), extend(V, buffer_pullup[V][0], 113500), mirror_well[1]])
riser(E, 107000, [extend(E, amp_pullup[E][0], 107000), pad(107000, CHANNEL[E])])
riser("PG", 108000, [extend("PG", buffer_pullup["PG"][0], 108000), pad(108000, CHANNEL["PG"])])

# BUFFER
# The follower's 12 um fingers with the replica's at one end, sharing a VIN strip; the sink
# diode, sink and bleeder in one row of 4 um fingers under it.
sinks = fingers(BUF_X, 3000, "nmos", 4000, 2000, ["IBB", "GND"] + ["PG", "GND"] * 5 + ["VOUTS", "GND"] * 4, ["IBB"] * 19,
                top={"IBB"})
buffer_taps = [taps(db.Box(BUF_X, y, BUF_X + 72000, y + 600), "p", "GND") for y in (9500, 26500)]
follower = fingers(BUF_X, 12500, "native", 12000, 1000, [V, "PG"] * 25 + [V, "GATE"] * 3, [E] * 50 + [X] * 5, top={E})
riser("IBB", 137000, [sinks["IBB"][0], sinks["IBB"][1], pad(137000, CHANNEL["IBB"])])
riser("GND", 140000, [sinks["GND"][0], substrate] + buffer_taps)
riser("PG", 150000, [edge("PG", "met2", 150000, 300), sinks["PG"][0], follower["PG"][0], pad(150000, CHANNEL["PG"])])
riser("VOUTS", 175000, [sinks["VOUTS"][0], vouts])
riser(E, 170000, [follower[E][0], pad(170000, CHANNEL[E])])
riser("GATE", 190000, [follower["GATE"][0], pad(190000, CHANNEL["GATE"])])
riser(X, 203500, [follower[X][0], pad(203500, CHANNEL[X])])
riser(V, 205000, [follower[V][0], pad(205000, CHANNEL[V])])

# GAIN RESISTOR AND LAG CAPACITOR
# The gain resistor is one straight piece: pieces joined in metal would each add their heads.
gain = resistor(LEFT, 79000, 350, 175000, along="x")
riser(X, 4000, [("met1", gain[0]), pad(4000, CHANNEL[X])])
capacitor(LAG)
run("lag", 79175, [("met1", gain[1]), wire("lag", "met3", db.Box(212000, LAG.top - 200, 214000, 79600))])
draw("met4", db.Box(210700, CHANNEL[E] - 300, LAG.left + 900, CHANNEL[E] + 300))
via(211000, CHANNEL[E], 2, 4)
wire(E, "met3", db.Box(210700, CHANNEL[E] - 300, 211300, CHANNEL[E] + 300))

# CHANNELS
left_edge = {net: edge(net, "met2", 300, CHANNEL[net]) for net in ("VIN", "EN", "VREF", "FBA")}
for net, y in CHANNEL.items():
    run(net, y, [piece for piece in nets[net] if piece[0] == "met3" and piece[1].bottom < y < piece[1].top]
        + ([left_edge[net]] if net in left_edge else []))

# THICK OXIDE
draw("hvi", db.Box(-500, -500, RIGHT + 500, 1100))
draw("hvi", db.Box(-500, -500, 209000, 69000))
draw("hvi", db.Box(SW_X - 500, SW_Y - 1500, SW_RIGHT + 500, SW_Y + SW_W + 1500))

# PORTS
for net, (layer, box) in ports.items():
    core.shapes(layout.layer(*LABELS[layer])).insert(db.Text(net, box.center().x, box.center().y))

# No time stamps, so the same script writes the same bytes and a later build matches the sign-off run
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(sys.argv[1], options)
