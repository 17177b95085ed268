import sys

import klayout.db as db

from drawing import (capacitor, channel, draw, edge, extend, fingers, finish, pad, ports, resistor, ring, riser, run,
                     start, stub, taps, via, wire)

start("ar_limit")


def bridge(net, left, right):
    """Join the first piece of net in two groups of one row across the device between them."""
    layer, box = left[net][0]
    return wire(net, layer, box + right[net][0][1])


# FLOORPLAN
# A band of transistors on the left: the reset capacitor and the native reference devices at the
# bottom, the NMOS mirrors above them, a channel of met2 lanes, then the WELL well and the VIN
# well. The fold-back resistors and the ramp capacitor stand to the right on the substrate row.
RIGHT = 154200
RES_X, RES_Y, RES_PITCH = 47500, 2000, 1500
SS = db.Box(68000, 2500, 154000, 88500)
RU = db.Box(4000, 2000, 26000, 24000)
ROW_Y = 27700  # NMOS mirrors
CONVEYOR_Y, COMPARATOR_Y = 52500, 57000
SMALL_Y, REFERENCE_Y = 66000, 72500
LANE = {"IBL": 34000, "VOUTS": 35000, "ISNS": 36000, "PG": 37000, "WELL": 38000, "SSE": 39000, "VIN": 40000,
        "cg": 41000, "trip": 43000, "rdiode": 44000, "rbias": 45000, "ramp": 46000, "reset": 47000}

taps(db.Box(0, 0, RIGHT, 600), "p", "GND")
ports["GND"] = ("met1", db.Box(0, 0, 1000, 600))
taps(db.Box(34000, 600, 34600, 26000), "p", "GND")
wire("GND", "met1", db.Box(34170, 300, 34430, 26300))
row_tap = taps(db.Box(2000, 26000, 35500, 26600), "p", "GND")

# RESET CAPACITOR
# VIN on the top plate, taken out to the left; the reset node on the bottom plate, up to its lane
capacitor(RU)
draw("met4", db.Box(1700, 12700, RU.left + 900, 13300))
via(2000, 13000, 2, 4)
ru_top = wire("VIN", "met3", db.Box(1700, 12700, 2300, 13300))
wire("reset", "met3", db.Box(10950, RU.top, 11550, LANE["reset"] + 300))

# REFERENCE
# The follower, the soft-start device above it and the fold-back switch, natives in the substrate
follower = fingers(36000, 2500, "native", 20000, 1000, ["join", "refs"], ["IBL"], top={"IBL"},
                   at={"join": 21000, "refs": 3000})
soft_start = fingers(39000, 18500, "native", 4000, 1000, ["rdiode", "join"], ["ramp"], top={"ramp"},
                     at={"rdiode": 19500, "join": 21000})
fold = fingers(42500, 2500, "native", 4000, 1000, ["refs", "foldr"], ["VOUTS"], top={"VOUTS"},
               at={"refs": 3000, "foldr": 5500})
wire("join", "met2", follower["join"][0][1] + soft_start["join"][0][1])

# FOLD-BACK RESISTORS
# R_v as four 75 um units and R_f as eight 80 um units, joined in series alternately at the top
# and bottom heads; lvs merges each chain back into one device.
units = [75000] * 4 + [80000] * 8
heads = [resistor(RES_X + i * RES_PITCH, RES_Y, 350, length, rpm=False) for i, length in enumerate(units)]
draw("rpm", db.Box(RES_X - 500, RES_Y - 200, RES_X + 11 * RES_PITCH + 850, RES_Y + 84520))
for first, last in ((0, 3), (4, 11)):
    for i in range(first, last):
        on_top = (i - first) % 2 == 0
        wire(f"r{i}", "met1", heads[i][on_top] + heads[i + 1][on_top])
    ground = heads[last][0]
    wire("GND", "met1", db.Box(ground.left, 300, ground.right, ground.top))
run("refs", 3000, [follower["refs"][0], fold["refs"][0], ("met1", heads[0][0])])
run("foldr", 5500, [fold["foldr"][0], stub("foldr", heads[4][0], 5500)])

# NMOS MIRRORS
# The sense mirror's diode and half-size output on one diffusion, the bias devices off IBL beside it
sense = fingers(2500, ROW_Y, "nmos", 4000, 1000, ["GND", "sdiode"] * 2 + ["GND", "trip", "GND"], ["sdiode"] * 6,
                top={"sdiode"})
diode = fingers(12000, ROW_Y, "nmos", 4000, 2000, ["IBL", "GND"], ["IBL"], top={"IBL"})
conveyor_bias = fingers(16000, ROW_Y + 2000, "nmos", 2000, 2000, ["cg", "GND"], ["IBL"], top={"IBL"})
ramp_bias = fingers(20000, ROW_Y, "nmos", 4000, 8000, ["rbias", "GND"], ["IBL"], top={"IBL"})
reset_sink = fingers(30000, ROW_Y + 3000, "nmos", 1000, 2000, ["reset", "GND"], ["IBL"], top={"IBL"}, tracks="below")
ramp_reset = fingers(34000, ROW_Y + 3000, "nmos", 1000, 500, ["ramp", "GND"], ["reset"], top={"reset"}, tracks="below")
bar = diode["IBL"][1][1]
ibl_bar = wire("IBL", "met1", db.Box(bar.left, bar.bottom, reset_sink["IBL"][0][1].right, bar.top))
for x, device in ((3000, sense), (14300, diode), (18300, conveyor_bias), (27500, ramp_bias), (32300, reset_sink),
                  (34540, ramp_reset)):
    riser("GND", x, [row_tap, device["GND"][0]])

# WELL NWELL
# The conveyor's pair with XMCA in the middle of XMCS's twenty fingers, and the comparator's mirror
# with XMXD in the middle of XMPU's eight. Each row ends in a dummy finger with all its terminals on
# the row's outer strip, which lvs drops. XMXD's source goes up to the VIN ring above.
I, S, W = "ISNS", "sdiode", "WELL"
conveyor_left = fingers(3000, CONVEYOR_Y, "pmos", 2000, 1000, [I, I] + [S, I] * 5, [I] + ["cg"] * 10, top={"cg"})
conveyor_diode = fingers(18680, CONVEYOR_Y, "pmos", 2000, 1000, ["cg", "VOUTS"], ["cg"], top={"cg"}, tracks="below")
conveyor_right = fingers(21460, CONVEYOR_Y, "pmos", 2000, 1000, [I, S] * 5 + [I, I], ["cg"] * 10 + [I], top={"cg"})
comparator_left = fingers(16000, COMPARATOR_Y, "pmos", 2000, 1000, [W, W] + ["PG", W] * 2, [W] + ["trip"] * 4,
                          top={"trip"})
comparator_diode = fingers(23940, COMPARATOR_Y, "pmos", 2000, 1000, ["trip", "VIN"], ["trip"], top={"trip"}, tracks="below")
comparator_right = fingers(26720, COMPARATOR_Y, "pmos", 2000, 1000, [W, "PG"] * 2 + [W, W], ["trip"] * 4 + [W],
                           top={"trip"})
well_ring = ring(db.Box(1000, 49000, 38000, 61000), "n", W)
draw("nwell", db.Box(670, 48670, 38330, 61330))
conveyor = {net: bridge(net, conveyor_left, conveyor_right) for net in (I, S, "cg")}
comparator = {net: bridge(net, comparator_left, comparator_right) for net in (W, "PG", "trip")}

riser(I, 3790, [conveyor_left[I][1], conveyor_left[I][0], pad(3790, LANE[I])])
riser(I, 35150, [conveyor_right[I][1], conveyor_right[I][0]])
riser("cg", 19200, [conveyor_diode["cg"][0], conveyor["cg"], pad(19200, LANE["cg"])])
riser("VOUTS", 21700, [extend("VOUTS", conveyor_diode["VOUTS"][0], 22000), pad(21700, LANE["VOUTS"])])
riser(S, 8500, [sense[S][0], sense[S][1], conveyor_left[S][0]])
riser(W, 26700, [well_ring[0], comparator[W], pad(26700, LANE[W])])
riser(W, 16790, [comparator_left[W][1], comparator_left[W][0]])
riser(W, 32670, [comparator_right[W][1], comparator_right[W][0]])
riser("PG", 28500, [comparator["PG"], pad(28500, LANE["PG"])])

# VIN NWELL
# The reference mirror as the comparator's, with XMRD in the middle; the ramp's bias diode, charge
# source and reset pull-up in a row under it.
V, T, R = "VIN", "trip", "rdiode"
bias_diode = fingers(6000, SMALL_Y, "pmos", 4000, 1000, ["rbias", V], ["rbias"], top={"rbias"})
charge = fingers(9000, SMALL_Y + 3500, "pmos", 500, 4000, [V, "ramp"], ["rbias"], top={"rbias"}, tracks="below")
pullup = fingers(15000, SMALL_Y + 3000, "pmos", 1000, 500, [V, "reset"], ["SSE"], top={"SSE"}, tracks="below")
reference_left = fingers(3000, REFERENCE_Y, "pmos", 4000, 2000, [V, V] + [T, V] * 2 + [T], [V] + [R] * 5, top={R})
reference_diode = fingers(18230, REFERENCE_Y, "pmos", 4000, 2000, [V, R], [R], top={R}, tracks="below")
reference_right = fingers(22010, REFERENCE_Y, "pmos", 4000, 2000, [T, V] * 3 + [V], [R] * 5 + [V], top={R},
                         at={V: REFERENCE_Y + 1700, T: REFERENCE_Y + 2300})
vin_ring = ring(db.Box(1000, 63700, 38500, 78500), "n", V)
draw("nwell", db.Box(670, 63370, 38830, 78830))
reference = {net: bridge(net, reference_left, reference_right) for net in (V, T, R)}
rbias_bar = wire("rbias", "met1", bias_diode["rbias"][1][1] + charge["rbias"][0][1])

riser(V, 2000, [ru_top, pad(2000, LANE[V]), vin_ring[0]])
riser(V, 4300, [vin_ring[0], extend(V, bias_diode[V][0], 4000), reference_left[V][1], reference_left[V][0]])
riser(V, 10000, [vin_ring[0], charge[V][0]])
riser(V, 16700, [vin_ring[0], extend(V, pullup[V][0], 17000)])
riser(V, 18600, [reference_diode[V][0], reference[V]])
riser(V, 34750, [vin_ring[0], reference_right[V][1], reference_right[V][0]])
riser(V, 25500, [comparator_diode[V][0], vin_ring[0]])
riser(R, 20300, [reference_diode[R][0], reference[R], pad(20300, LANE[R])])
riser(T, 24300, [comparator_diode[T][0], comparator[T], reference[T], pad(24300, LANE[T])])
riser("rbias", 6800, [bias_diode["rbias"][0], rbias_bar, pad(6800, LANE["rbias"])])
riser("ramp", 12800, [charge["ramp"][0], pad(12800, LANE["ramp"])])
riser("reset", 14300, [extend("reset", pullup["reset"][0], 14100), pad(14300, LANE["reset"])])
riser("SSE", 15540, [pullup["SSE"][0], pad(15540, LANE["SSE"])])

# RISERS FROM BELOW
riser("IBL", 13300, [diode["IBL"][0], ibl_bar, pad(13300, LANE["IBL"])])
riser("IBL", 36800, [follower["IBL"][0], pad(36800, LANE["IBL"])])
riser("cg", 17300, [conveyor_bias["cg"][0], pad(17300, LANE["cg"])])
riser(T, 9800, [sense[T][0], pad(9800, LANE[T])])
riser("rbias", 23000, [ramp_bias["rbias"][0], pad(23000, LANE["rbias"])])
riser("reset", 31300, [reset_sink["reset"][0], pad(31300, LANE["reset"])])
riser("reset", 34540, [ramp_reset["reset"][0], pad(34540, LANE["reset"])])
riser("ramp", 35700, [extend("ramp", ramp_reset["ramp"][0], 36000), pad(35700, LANE["ramp"])])
riser("ramp", 39800, [soft_start["ramp"][0], pad(39800, LANE["ramp"])])
riser(R, 41300, [extend(R, soft_start[R][0], 41600), pad(41300, LANE[R])])
riser("VOUTS", 43300, [fold["VOUTS"][0], pad(43300, LANE["VOUTS"])])

# RAMP CAPACITOR
# GND on the bottom plate, down to the substrate row; the ramp on the top plate, out to its lane
capacitor(SS)
wire("GND", "met3", db.Box(69700, 0, 70300, SS.bottom))
via(70000, 300, 1, 3)
draw("met4", db.Box(65700, LANE["ramp"] - 300, SS.left + 900, LANE["ramp"] + 300))
via(66000, LANE["ramp"], 2, 4)

# CHANNEL
# The ports leave at the left edge, the ramp's lane ends on the capacitor's landing.
ends = {net: [edge(net, "met2", 300, LANE[net])] for net in ("IBL", "VOUTS", "ISNS", "PG", "WELL", "SSE", "VIN")}
ends["ramp"] = [pad(66000, LANE["ramp"])]
channel(LANE, ends)

# THICK OXIDE
# Around the reset capacitor, which has nothing under it
draw("hvi", db.Box(-500, -500, RIGHT + 500, 1100))
draw("hvi", db.Box(-500, 25500, 45000, 79500))
draw("hvi", db.Box(33000, -500, 45000, 25500))

finish(sys.argv[1])
