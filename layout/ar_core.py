import sys

import klayout.db as db

from drawing import (capacitor, channel, draw, edge, extend, fingers, finish, pad, ports, resistor, ring, riser, run,
                     start, stub, taps, via, wire)

start("ar_core")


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
SWITCH_X, SWITCH_Y = 148500, 31000  # WELL nwell over the follower
LAG = db.Box(214000, 4000, 284000, 74000)
CHANNEL = {"IBL": 50000, "VIN": 52000, "ENI": 54000, "VREF": 56000, "FBA": 58000, "X": 60000, "EAO": 62000,
           "IBA": 64000, "IBB": 66000, "PG": 68000, "GATE": 70000,
           "ENB": 72000, "WELL": 74000}  # met2 levels across the band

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

# DIVIDER DUMMIES AND SWITCH SOURCES TO GROUND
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
kick = fingers(31000, 8000, "nmos", 1000, 1000, ["pgate", "kick", "GND"], ["sense", "ENI"], top={"sense", "ENI"}, tracks="below")
bias_tap = taps(db.Box(7000, 17500, 52000, 18100), "p", "GND")
pmos = fingers(7000, 24000, "pmos", 8000, 4000, ["pgate", "VIN", "ngate"], ["pgate"] * 2, top={"pgate"})
outputs = fingers(18000, 24000, "pmos", 8000, 4000, ["IBA", "VIN", "IBB"], ["pgate"] * 2, top={"pgate"})
limit_output = fingers(28000, 24000, "pmos", 8000, 4000, ["VIN", "IBL"], ["pgate"], top={"pgate"})
park = fingers(37000, 24000, "pmos", 1000, 1000, ["pgate", "VIN"], ["ENI"], tracks="above")
stack_low = fingers(7000, 38000, "pmos", 420, 20000, ["VIN", "pull1", "pull2"], ["ngate"] * 2, top={"ngate"}, tracks="below")
stack_high = fingers(7000, 44000, "pmos", 420, 20000, ["pull2", "pull3", "sense"], ["ngate"] * 2, top={"ngate"}, tracks="below")
bias_well = ring(db.Box(4500, 21000, 51500, 48000), "n", "VIN")
draw("nwell", db.Box(4170, 20670, 51830, 48330))

# GATE LINES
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

# SUPPLIES AND OUTPUTS
for x, piece in ((15800, unit["GND"][0]), (28300, release["GND"][0]), (32300, kick["GND"][0])):
    riser("GND", x, [piece, bias_tap, substrate])
riser("VIN", 11000, [bias_well[0], pmos["VIN"][0]])
riser("VIN", 22500, [bias_well[0], outputs["VIN"][0]])
riser("VIN", 29000, [bias_well[0], limit_output["VIN"][0]])
riser("VIN", 38300, [bias_well[0], park["VIN"][0]])
riser("VIN", 46000, [bias_well[0], stack_low["VIN"][0], bias_well[1], pad(46000, CHANNEL["VIN"])])
bar = park["ENI"][0][1]
riser("ENI", 33300, [kick["ENI"][0], wire("ENI", "met1", db.Box(32800, bar.bottom, bar.right, bar.top)), pad(33300, CHANNEL["ENI"])])
riser("IBA", 19500, [outputs["IBA"][0], pad(19500, CHANNEL["IBA"])])
riser("IBB", 25000, [outputs["IBB"][0], pad(25000, CHANNEL["IBB"])])
riser("IBL", 30300, [limit_output["IBL"][0], pad(30300, CHANNEL["IBL"])])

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

# TAIL MIRROR
# The diode and nine tail fingers on one diffusion beside the pair, the replica's sink apart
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

# MIRROR
# M3 and M4 interdigitated ABBA in a WELL nwell with its n-tap ring, sources on VIN. XMEG, which
# parks GATE at VIN while EN is low, sits to their right in the same ring.
W = "WELL"
mirror = fingers(MIRROR_X, MIRROR_Y, "pmos", 15000, 1000, [V, X, V, E, V, E, V, X, V], ["GATE"] * 8, top={"GATE"})
gate_park = fingers(MIRROR_X + 12600, MIRROR_Y + 7000, "pmos", 1000, 500, ["GATE", V], ["ENI"], tracks="above")
mirror_well = ring(db.Box(MIRROR_X - 2500, MIRROR_Y - 2500, MIRROR_X + 16800, MIRROR_Y + 18500), "n", W)
draw("nwell", db.Box(MIRROR_X - 2830, MIRROR_Y - 2830, MIRROR_X + 17130, MIRROR_Y + 18830))
riser(V, 97000, [mirror[V][0], pad(97000, CHANNEL[V])])
riser(X, 98500, [mirror[X][0], pad(98500, CHANNEL[X])])
riser("GATE", 100000, [mirror["GATE"][0], pad(100000, CHANNEL["GATE"])])
riser(E, 104000, [mirror[E][0], pad(104000, CHANNEL[E])])
riser(W, 107700, [mirror_well[0], mirror_well[1], pad(107700, CHANNEL[W])])
riser("ENI", 109140, [gate_park["ENI"][0], pad(109140, CHANNEL["ENI"])])
riser("GATE", 110100, [extend("GATE", gate_park["GATE"][0], 110100), pad(110100, CHANNEL["GATE"])])
riser(V, 111100, [extend(V, gate_park[V][0], 111100), pad(111100, CHANNEL[V])])

# BUFFER
# The follower's 12 um fingers, then the replica's on a diffusion of their own, since the
# follower drains to fdrain and the replica to VIN. The sink diode, sink and bleeder in one row
# of 4 um fingers under them, the amplifier's off-state pull-down at its end.
F = "fdrain"
sinks = fingers(BUF_X, 3000, "nmos", 4000, 2000, ["IBB", "GND"] + ["PG", "GND"] * 5 + ["VOUTS", "GND"] * 4, ["IBB"] * 19,
                top={"IBB"})
buffer_taps = [taps(db.Box(BUF_X, y, BUF_X + 72000, y + 600), "p", "GND") for y in (9500, 26500)]
follower = fingers(BUF_X, 12500, "native", 12000, 1000, ["PG", F] * 25 + ["PG"], [E] * 50, top={E})
replica = fingers(BUF_X + 65900, 12500, "native", 12000, 1000, [V, "GATE"] * 3, [X] * 5)
pulldown = fingers(182000, 3500, "nmos", 1000, 500, [E, "GND"], ["ENB"], top={"ENB"}, tracks="below")
riser("IBB", 137000, [sinks["IBB"][0], sinks["IBB"][1], pad(137000, CHANNEL["IBB"])])
riser("GND", 140000, [sinks["GND"][0], substrate] + buffer_taps)
riser("VOUTS", 175000, [sinks["VOUTS"][0], vouts])
riser(E, 170000, [follower[E][0], pad(170000, CHANNEL[E])])
riser(V, 202500, [replica[V][0], pad(202500, CHANNEL[V])])
riser(X, 204000, [replica[X][0], pad(204000, CHANNEL[X])])
riser("GATE", 205500, [replica["GATE"][0], pad(205500, CHANNEL["GATE"])])
riser("GND", 182300, [pulldown["GND"][0], substrate])
riser("ENB", 182540, [pulldown["ENB"][0], pad(182540, CHANNEL["ENB"])])
riser(E, 185000, [extend(E, pulldown[E][0], 185000), pad(185000, CHANNEL[E])])

# FOLLOWER DRAIN SWITCH AND PULL-UP
# XMSR and XMEN in a WELL nwell of their own over the follower
pullup = fingers(SWITCH_X, SWITCH_Y, "pmos", 5000, 500, [W, "PG", W, "PG", W], ["ENI"] * 4, top={"ENI"})
switch = fingers(SWITCH_X + 5500, SWITCH_Y, "pmos", 10000, 500, [V, F, V, F, V], ["ENB"] * 4, top={"ENB"})
switch_well = ring(db.Box(SWITCH_X - 2500, SWITCH_Y - 2500, SWITCH_X + 11500, SWITCH_Y + 13500), "n", W)
draw("nwell", db.Box(SWITCH_X - 2830, SWITCH_Y - 2830, SWITCH_X + 11830, SWITCH_Y + 13830))
riser("PG", 150000, [edge("PG", "met2", 150000, 300), sinks["PG"][0], follower["PG"][0], pullup["PG"][0],
                     pad(150000, CHANNEL["PG"])])
riser("ENI", 149000, [pullup["ENI"][0], pad(149000, CHANNEL["ENI"])])
riser(W, 152400, [switch_well[0], extend(W, pullup[W][0], 152400), switch_well[1], pad(152400, CHANNEL[W])])
riser(F, 154600, [follower[F][0], switch[F][0]])
riser(V, 155800, [switch[V][0], pad(155800, CHANNEL[V])])
riser("ENB", 156900, [switch["ENB"][0], pad(156900, CHANNEL["ENB"])])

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
channel(CHANNEL, {net: [edge(net, "met2", 300, CHANNEL[net])] for net in ("IBL", "VIN", "ENI", "VREF", "FBA", "ENB", "WELL")})

# THICK OXIDE
draw("hvi", db.Box(-500, -500, RIGHT + 500, 1100))
draw("hvi", db.Box(-500, -500, 209000, 69000))
draw("hvi", db.Box(SW_X - 500, SW_Y - 1500, SW_RIGHT + 500, SW_Y + SW_W + 1500))

finish(sys.argv[1])
