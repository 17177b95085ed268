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
top = None
nets = {}  # net: [(layer, box)] of the wiring drawn so far
ports = {}


# CELL

def start(name):
    global top
    top = layout.create_cell(name)


def finish(path):
    """Label every port in the top cell and write the GDS."""
    for net, (layer, box) in ports.items():
        top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(net, box.center().x, box.center().y))

    # No time stamps, so the same script writes the same bytes and a later build matches the sign-off run
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)


# DRAWING

def draw(layer, shape):
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)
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


def channel(levels, ends):
    """A met2 run at each net's level through every met3 piece of the net that crosses it, and through its ends."""
    for net, y in levels.items():
        run(net, y, [piece for piece in nets[net] if piece[0] == "met3" and piece[1].bottom < y < piece[1].top]
            + ends.get(net, []))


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

    # SOURCE AND DRAIN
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

    # GATES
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
