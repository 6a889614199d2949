# Output core layout

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's PCell library SG13_dev

SCHEMATIC = os.path.join(ROOT, "ip", "pa_core.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "pa_core.gds")


# Schematic devices
def read_schematic(path):
    devices, lines = {}, []
    for line in open(path):
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=") for word in words[1:] if "=" in word)
            devices[words[0]] = {"nets": nets[:-1], "model": nets[-1], **values}
    return devices


DEVICES = read_schematic(SCHEMATIC)


def micron(text):
    """A schematic length in um, from 9.5u, 450n or 9.5e-6."""
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text) * 1e6


def finger(name):
    """Finger width, length and fingers of a schematic MOS device."""
    device = DEVICES[name]
    fingers = int(device.get("ng", 1))
    return round(micron(device["w"]) / fingers, 4), micron(device["l"]), fingers


# Device sizes, each read from the schematic by instance name
OUTPUT_LV = finger("Xoutput_common_source")
CASCODES = sorted((name for name in DEVICES if name.startswith("Xoutput_cascode")), key=lambda name: int(name[15:]))
STOPPERS = [f"Xcascode_gate{name[15:]}" for name in CASCODES]
OUTPUT_HV = finger(CASCODES[0])
STOPPER = micron(DEVICES[STOPPERS[0]]["w"]), micron(DEVICES[STOPPERS[0]]["l"])
REPLICA = finger("Xreplica")
REPLICA_HV = finger("Xreplica_cascode")
FEED = micron(DEVICES["Xreplica_feed"]["w"]), micron(DEVICES["Xreplica_feed"]["l"])
SHIFT = micron(DEVICES["Xshift"]["w"]), micron(DEVICES["Xshift"]["l"])
BYPASSES = sorted(name for name in DEVICES if name.startswith("Xgate_bypass"))
BYPASS = micron(DEVICES[BYPASSES[0]]["w"]), micron(DEVICES[BYPASSES[0]]["l"])
REPLICA_BYPASS = micron(DEVICES["Xreplica_bypass"]["w"]), micron(DEVICES["Xreplica_bypass"]["l"])
DAC_DIODE = finger("Xdac_diode")
DAC_BASE = finger("Xbase")
DAC_UNIT = finger("Xsource0")
SHIFT_SOURCE = finger("Xshift_source")
LOGIC = {name: finger(name) for name in ["Xenable_p", "Xenable_n", "Xdac_off", "Xreplica_off"]
         + [f"Xinvert{bit}_{kind}" for bit in range(5) for kind in "pn"]}
# hv NMOS devices beside the logic: name, source and drain nets, gate net
SIDE_DEVICES = [("Xreplica_cascode", ["REPLICA_MID", "REPLICA_TOP"], "VCASO"),
                ("Xreplica_bleed", ["REPLICA_MID", "REPLICA_TOP"], "VDD"),
                ("Xshift_diode", ["VSSPA", "SHIFT_GATE"], "SHIFT_GATE"),
                ("Xshift_sink", ["VSSPA", "IREP"], "SHIFT_GATE")]
BITS = 5

# Floorplan constants
# Current: the drain and VSSPA carry a 40 mA peak. The process specification's
# maximum current densities give TopMetal1 15 mA/um and TopMetal2 16 mA/um, so the
# drain and VSSPA sheets over the rows are on those; a finger strip is 0.21 um of
# Metal1 and Metal2 (0.36 and 0.6 mA) with a Via1 (0.4 mA) every 0.41 um.
# A shared MID strip of the lv array carries 1.6 mA, half through each end.
MID_EXIT = 0.45         # Metal2 width of those ends beyond the active: 2 mA/um over 0.3 um, 0.9 mA
DUMMY_FINGERS = 2       # at each end of the output lv array
HV_ROWS = 2             # output cascode rows, above and below the lv array
MID_GAP = 5.0           # lv array to cascode row
BREAK = 0.6             # active gap right of the replica, whose drain is its own
STOPPER_GAP = 2.6       # cascode gate strap edge to stopper body
CAP_COLUMNS = 2         # bypass capacitor pieces side by side
CAP_SPACE = 1.2         # between bypass pieces
TRACK = 0.8             # channel track pitch, Metal3
SPINE = 1.0             # spine pitch, Metal4
UNIT_GAP = 0.6          # between DAC source PCells
LOGIC_PITCH = 3.5       # between logic columns
SIDE_GAP = 2.0          # between the hv NMOS devices beside the logic
SWITCH_WELL_SPACE = 2.0  # between switch wells of different nets
DRAIN_SPACE = 5.0       # between drain strips, TopMetal2 (TM2.bR)

# The ladder of unit sources in two rows: the weight of each slot, None for a dummy
# Each row mirrors the other about the array centre, and the one-unit weight sits
# beside the centre with a dummy as its mirror.
UNIT_ROW = [4, 3, 4, 2, 4, 3, 4, 1, 0, 4, 3, 4, 2, 4, 3, 4]
UNIT_ROWS = [UNIT_ROW, [None if UNIT_ROW[-1 - n] == 0 else UNIT_ROW[-1 - n] for n in range(len(UNIT_ROW))]]

for bit in range(BITS):
    assert finger(f"Xsource{bit}") == (DAC_UNIT[0], DAC_UNIT[1], 2 ** bit), f"Xsource{bit} is not 2^{bit} units"
    assert sum(row.count(bit) for row in UNIT_ROWS) == 2 ** bit
assert all(finger(name) == OUTPUT_HV for name in CASCODES), "the cascode devices differ"
assert len(CASCODES) % HV_ROWS == 0 and all(name in DEVICES for name in STOPPERS)
assert REPLICA[:2] == OUTPUT_LV[:2] and REPLICA[2] == 1, "the replica is one output lv finger"
assert REPLICA_HV[:2] == OUTPUT_HV[:2], "the replica cascode takes the output cascode finger"
assert OUTPUT_LV[2] % 2 == 0
assert DAC_DIODE[2] % 2 == 0 and DAC_BASE[2] % 2 == 0 and SHIFT_SOURCE[2] % 2 == 0
assert SHIFT_SOURCE[:2] == DAC_UNIT[:2] and finger("Xshift_mirror_source") == SHIFT_SOURCE

# Layers
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# Cut size, space in a line, space in an array, margin to the metal edges
CUT = {"Via1": (0.19, 0.22, 0.29, 0.06), "Via2": (0.19, 0.22, 0.29, 0.06), "Via3": (0.19, 0.22, 0.29, 0.06),
       "Via4": (0.19, 0.22, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 1.06, 0.5),
       "Cont": (0.16, 0.18, 0.2, 0.07)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pa_core")
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}
drawn = set()


def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.Text(text, nm(x), nm(y)))


def cut(layer, x, y):
    """One cut centred on the grid."""
    half = CUT[layer][0] / 2
    x, y = nm(x) / 1000, nm(y) / 1000
    box(layer, x - half, y - half, x + half, y + half)


def cuts(layer, x1, y1, x2, y2, margin=None):
    """An array of cuts centred in a rectangle, at least one."""
    size, line, array, edge = CUT[layer]
    edge = edge if margin is None else margin
    width, height = x2 - x1 - 2 * edge, y2 - y1 - 2 * edge
    count = [max(1, int((length + line) // (size + line))) for length in (width, height)]
    if min(count) >= 3:
        count = [max(1, int((length + array) // (size + array))) for length in (width, height)]
    space = line if min(count) < 3 else array
    for column in range(count[0]):
        for row in range(count[1]):
            x = (x1 + x2) / 2 + (column - (count[0] - 1) / 2) * (size + space)
            y = (y1 + y2) / 2 + (row - (count[1] - 1) / 2) * (size + space)
            cut(layer, x, y)


def stack(x1, y1, x2, y2, low, high):
    """Metals from low to high over one rectangle, joined by cut arrays."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        box(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        cuts(CUTS[level], x1, y1, x2, y2)


def strip(x, y1, y2, high, cut_from=None, cut_to=None):
    """A 0.21 um strip over a PCell's Metal1 from Metal1 to high, with one line of cuts.
    Metal1 and the cuts stay between cut_from and cut_to, the device's own strip."""
    top_level = METALS.index(high)
    low, upper = (y1, y2) if cut_from is None else (cut_from, cut_to)
    box("Metal1", x - 0.105, low, x + 0.105, upper)
    for level in range(1, top_level + 1):
        box(METALS[level], x - 0.105, y1, x + 0.105, y2)
    for level in range(top_level):
        count = max(1, int((upper - low - 0.1 + 0.22) // 0.41))
        for n in range(count):
            y = (low + upper) / 2 + (n - (count - 1) / 2) * 0.41
            cut(CUTS[level], x, y)


class Placed:
    """A PCell instance and its geometry in um: active box, Metal1 strip centres and gate poly ranges."""

    def __init__(self, name, pcell, params, x, y, flip=False):
        print(f"  {pcell} {name} {params}", flush=True)
        cell = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.trans = db.Trans(db.Trans.M0 if flip else db.Trans.R0, nm(x), nm(y))
        top.insert(db.CellInstArray(cell.cell_index(), self.trans))
        drawn.add(name)

        def boxes(layer):
            found, shapes = [], cell.begin_shapes_rec(LAYER[layer])
            while not shapes.at_end():
                found.append((self.trans * shapes.shape().bbox().transformed(shapes.trans())).to_dtype(layout.dbu))
                shapes.next()
            return found
        active = max(boxes("Activ"), key=lambda item: item.area(),
                     default=(self.trans * cell.bbox()).to_dtype(layout.dbu))
        self.left, self.bottom, self.right, self.top = active.left, active.bottom, active.right, active.top
        self.strips = sorted({round(item.center().x, 3) for item in boxes("Metal1")
                              if item.bottom <= self.bottom + 0.01 and item.top >= self.top - 0.01})
        self.polys = sorted({(round(item.left, 3), round(item.right, 3)) for item in boxes("GatPoly")})


def quantity(value):
    return f"{round(value, 4)}u"


# Output stack
print("output stack", flush=True)
lv_finger, lv_length, lv_fingers = OUTPUT_LV
hv_finger, hv_length, hv_fingers = OUTPUT_HV
row_devices = len(CASCODES) // HV_ROWS
hv_row_fingers = hv_fingers * row_devices
hv_pitch = hv_length + 0.38
hv_width = hv_row_fingers * hv_pitch + 0.3
lv_pitch = lv_length + 0.38
lv_total = 2 * DUMMY_FINGERS + lv_fingers + REPLICA[2]
lv_width = lv_total * lv_pitch + 0.3 + 0.3 + BREAK
XH = 0.0
XHR = XH + hv_width
XL = XH + round((hv_width - lv_width) / 2 / lv_pitch) * lv_pitch
YB = 0.0                                   # lower cascode row, active bottom
YL = YB + hv_finger + MID_GAP              # lv array, active bottom
YA = YL + lv_finger + MID_GAP              # upper cascode row, active bottom
COLUMN = (XH - 8.0, XH - 6.0)              # VSSPA column
VCASO_SPINE = (XH - 3.5, XH - 2.5)
# strap, gap, stopper, its far pad and the VCASO bar, then the substrate tie
STOPPER_REACH = 1.2 + STOPPER_GAP + STOPPER[1] + 1.07
STACK_BOTTOM, STACK_TOP = YB - STOPPER_REACH - 1.7, YA + hv_finger + STOPPER_REACH + 1.7

# lv array: dummy, half, replica, a break, half, dummy; neighbours share their end strip
# The replica is one finger, so its drain strip ends the first group, and the
# halves are even so that each ends on a VSSPA strip.
first_half = 2 * (lv_fingers // 4)
lv_parts = [("dummy_left", DUMMY_FINGERS), ("Xoutput_common_source", first_half), ("Xreplica", REPLICA[2]),
            ("break", 0), ("Xoutput_common_source", lv_fingers - first_half), ("dummy_right", DUMMY_FINGERS)]
strip_net, gate_net, gate_groups = {}, [], []
replica_drain = None
x = XL
for part, fingers in lv_parts:
    if part == "break":
        x += 0.3 + BREAK
        continue
    placed = Placed(part, "nmos", {"w": quantity(lv_finger * fingers), "l": quantity(lv_length), "ng": fingers}, x, YL)
    if part == "Xoutput_common_source":
        nets = ["VSSPA", "MID"]
        gate = "GATE"
    elif part == "Xreplica":
        nets = ["VSSPA", "REPLICA_MID"]
        gate = "IREP"
        replica_drain = placed.strips[-1]
    else:
        nets = ["VSSPA", "VSSPA"]
        gate = "VSSPA"
    for index, centre in enumerate(placed.strips):
        net = nets[index % 2]
        assert strip_net.get(centre, net) == net, f"shared strip at {centre} joins {strip_net[centre]} and {net}"
        strip_net[centre] = net
    gate_net += [(poly, gate) for poly in placed.polys]
    gate_groups.append((gate, placed))
    x += fingers * lv_pitch
lv_top = YL + lv_finger
assert abs(x + 0.3 - (XL + lv_width)) < 0.01

for centre, net in sorted(strip_net.items()):
    if net == "VSSPA":
        # held back from the active ends, to clear the wide MID exits beside them
        strip(centre, YL + 0.3, lv_top - 0.3, "Metal3")
    elif net == "MID":
        strip(centre, YL - 0.65, lv_top + 0.65, "Metal2", YL, lv_top)
        for y1, y2 in ((YL - 0.65, YL), (lv_top, lv_top + 0.65)):
            box("Metal2", centre - MID_EXIT / 2, y1, centre + MID_EXIT / 2, y2)
    else:
        # replica drain: up on Metal2 through a notch in the MID sheet, then Metal3 to its spine
        # over the IREP line, whose spine stack it passes
        strip(centre, YL, lv_top + 2.9, "Metal2", YL, lv_top)
        box("Metal2", centre - 0.15, lv_top + 2.4, centre + 0.15, lv_top + 2.9)
        cut("Via2", centre, lv_top + 2.65)

# GATE strap under the array
gate_polys = [poly for poly, net in gate_net if net == "GATE"]
for left, right in gate_polys:
    box("GatPoly", left, YL - 0.38, right, YL - 0.18)
    box("Cont", (left + right) / 2 - 0.08, YL - 0.66, (left + right) / 2 + 0.08, YL - 0.50)
gate_left, gate_right = gate_polys[0][0] - 0.1, gate_polys[-1][1] + 0.1
box("GatPoly", gate_left, YL - 0.78, gate_right, YL - 0.38)

# Replica and dummy gate straps above the array; a dummy's is tied to its middle strip
replica_pad = None
for gate, placed in gate_groups:
    if gate == "GATE":
        continue
    left, right = placed.polys[0][0] - 0.1, placed.polys[-1][1] + 0.1
    for poly_left, poly_right in placed.polys:
        box("GatPoly", poly_left, lv_top + 0.18, poly_right, lv_top + 0.36)
        centre = (poly_left + poly_right) / 2
        box("Cont", centre - 0.08, lv_top + 0.48, centre + 0.08, lv_top + 0.64)
    box("GatPoly", left, lv_top + 0.36, right, lv_top + 0.76)
    box("Metal1", left, lv_top + 0.38, right, lv_top + 0.76)
    if gate == "IREP":
        replica_pad = (left, right)
    else:
        middle = placed.strips[len(placed.strips) // 2]
        box("Metal1", middle - 0.105, lv_top, middle + 0.105, lv_top + 0.76)

# Cascode rows, one above and one below the lv array
# Each row is one PCell of several devices' fingers; each device has its own
# gate strap and its own stopper resistor to the VCASO bar.
# The drain's TopMetal2 is cut into strips narrower than the width that needs slits.
# Strips wider than 5 um that run side by side for more than 50 um need 5 um
# between them (layout rules, section 5.25, TM2.bR); the run here is 51 um.
count = math.ceil(hv_width / 25.0)
width = (hv_width - DRAIN_SPACE * (count - 1)) / count
drain_strips = [(XH + index * (width + DRAIN_SPACE), XH + index * (width + DRAIN_SPACE) + width) for index in range(count)]
# The kit's deck, as signoff runs it, reports no TM2.bR space, so this stands in.
assert width <= 5.0 or YA + hv_finger - YB <= 50.0 or DRAIN_SPACE >= 5.0, "drain strips closer than TM2.bR"
hv_rows = []
vcaso_bars = []
for row, (bottom, flip) in enumerate([(YA, False), (YB, True)]):
    names = CASCODES[row * row_devices:(row + 1) * row_devices]
    placed = Placed(names[0], "nmosHV", {"w": quantity(hv_finger * hv_row_fingers), "l": quantity(hv_length),
                                          "ng": hv_row_fingers}, XH, bottom + (hv_finger if flip else 0), flip)
    drawn.update(names)
    assert abs(placed.left - XH) < 0.01 and abs(placed.right - XHR) < 0.01
    hv_rows.append(placed)
    row_top = bottom + hv_finger
    for index, centre in enumerate(placed.strips):
        if index % 2:
            strip(centre, bottom, row_top, "Metal4")
        elif flip:
            strip(centre, bottom, row_top + 0.65, "Metal2", bottom, row_top)
        else:
            strip(centre, bottom - 0.65, row_top, "Metal2", bottom, row_top)
    # gate straps on the outer side, one a device, each through its stopper
    side = row_top if not flip else bottom
    sign = 1 if not flip else -1
    edge = side + sign * 0.18
    near = side + sign * (1.2 + STOPPER_GAP)
    far = near + sign * STOPPER[1]
    for left, right in placed.polys:
        centre = (left + right) / 2
        box("Cont", centre - 0.08, side + sign * 0.32, centre + 0.08, side + sign * 0.48)
    for device, name in enumerate(names):
        polys = placed.polys[device * hv_fingers:(device + 1) * hv_fingers]
        box("GatPoly", polys[0][0], edge, polys[-1][1], side + sign * 0.62)
        box("Metal1", polys[0][0] - 0.05, side + sign * 0.25, polys[-1][1] + 0.05, side + sign * 1.2)
        middle = (polys[0][0] + polys[-1][1]) / 2
        stopper = STOPPERS[CASCODES.index(name)]
        Placed(stopper, "rsil", {"w": quantity(STOPPER[0]), "l": quantity(STOPPER[1]), "b": 0},
               middle - STOPPER[0] / 2, min(near, far))
        box("Metal1", middle - 0.5, side + sign * 1.0, middle + 0.5, near - sign * 0.07)
        box("Metal1", middle - STOPPER[0] / 2 + 0.02, far + sign * 0.07, middle + STOPPER[0] / 2 - 0.02, far + sign * 0.7)
        cuts("Via1", middle - STOPPER[0] / 2 + 0.02, min(far + sign * 0.2, far + sign * 0.7),
             middle + STOPPER[0] / 2 - 0.02, max(far + sign * 0.2, far + sign * 0.7))
    bar = (min(far + sign * 0.07, far + sign * 1.07), max(far + sign * 0.07, far + sign * 1.07))
    box("Metal2", VCASO_SPINE[0], bar[0], placed.polys[-1][1] + 0.5, bar[1])
    vcaso_bars.append(bar)
    box("ThickGateOx", XH - 0.6, bottom - (1.5 if flip else 0.52), XHR + 0.6, row_top + (0.52 if flip else 1.5))
    # drain plate: Metal4 to TopMetal1 over the row
    # A Metal3 plate lay just over the MID strips, and its 255 fF from DRAIN to
    # MID held K under 1 on the extracted core.
    stack(XH, bottom, XHR, row_top, "Metal4", "Metal5")
    box("TopMetal1", XH + 0.5, bottom, XHR, row_top)
    cuts("TopVia1", XH + 0.5, bottom, XHR, row_top)
    for left, right in drain_strips:
        cuts("TopVia2", max(left, XH + 0.5), bottom, right, row_top)
for left, right in drain_strips:
    box("TopMetal2", left, YB, right, YA + hv_finger)
label("TopMetal2", "DRAIN", sum(drain_strips[0]) / 2, (YB + YA + hv_finger) / 2)

# MID sheets between the rows, the upper one notched for the replica drain
box("Metal2", XH, lv_top + 3.3, XHR, YA - 0.65)
box("Metal2", XH, lv_top + 0.65, replica_drain - 0.5, lv_top + 3.3)
box("Metal2", replica_drain + 0.5, lv_top + 0.65, XHR, lv_top + 3.3)
box("Metal2", XH, YB + hv_finger + 0.65, XHR, YL - 0.65)
label("Metal2", "MID", XH + 1.0, (lv_top + YA) / 2)

# VCASO spine joining the two stopper bars
box("Metal2", VCASO_SPINE[0], vcaso_bars[1][0], VCASO_SPINE[1], vcaso_bars[0][1])

# VSSPA: substrate ties above and below, the column at the left, the sheets over the lv array
for y in (STACK_TOP - 1.0, STACK_BOTTOM):
    Placed("tie", "ptap1", {"w": quantity(XHR + 0.5 - COLUMN[0]), "l": "1u"}, COLUMN[0], y)
    box("Metal1", COLUMN[0], y, XHR + 0.5, y + 1.0)
Placed("tie", "ptap1", {"w": "1u", "l": quantity(STACK_TOP - STACK_BOTTOM - 3.2)}, COLUMN[0] + 0.5, STACK_BOTTOM + 1.6)
# ties in the gaps beside the lv array, which lies further than 20 um (LU.b) from the outer ones
for y in (lv_top + 2.0, YB + hv_finger + 1.2):
    Placed("tie", "ptap1", {"w": quantity(XHR + 0.5 - COLUMN[1] - 0.6), "l": "1u"}, COLUMN[1] + 0.6, y)
    box("Metal1", COLUMN[0], y, XHR + 0.5, y + 1.0)
stack(COLUMN[0], STACK_BOTTOM, COLUMN[1], STACK_TOP - 1.8, "Metal1", "Metal5")
box("Metal1", COLUMN[0], STACK_BOTTOM, COLUMN[1], STACK_TOP - 0.8)


# DAC and its channels
print("trim DAC", flush=True)
channels = {}      # (channel, side, net) -> [x list, y]
spine_points = {}  # net -> list of (x, y, layer) to reach on its spine
TRACKS = {}


def set_channel(name, upper_y, upper, lower):
    """Tracks from upper_y downwards: first those for the row above, then those for the row below."""
    for index, net in enumerate(upper):
        TRACKS[(name, "above", net)] = upper_y - index * TRACK
    for index, net in enumerate(lower):
        TRACKS[(name, "below", net)] = upper_y - (len(upper) + index) * TRACK
    return upper_y - (len(upper) + len(lower)) * TRACK


def reach(x, y, channel, side, net):
    """A Metal2 line from a Metal2 point to its net's track, with a Via2 there."""
    track = TRACKS[(channel, side, net)]
    box("Metal2", x - 0.105, min(y, track - 0.15), x + 0.105, max(y, track + 0.15))
    cut("Via2", x, track)
    channels.setdefault((channel, side, net), []).append(x)


def pad_via(x, y):
    """Metal1 pad with a Via1 to Metal2."""
    box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cut("Via1", x, y)
    box("Metal2", x - 0.105, y - 0.15, x + 0.105, y + 0.15)


DAC_NETS = ["VDD"] + ["IREF", "BASE", "REPLICA_TOP", "SHIFT_GATE"] + [f"DRAIN{bit}" for bit in range(BITS)]
SWITCH_NETS = [f"DRAIN{bit}" for bit in range(BITS)] + ["BASE", "REPLICA_TOP", "IREP"]
XD = COLUMN[0] + 1.0
unit_finger, unit_length, _ = DAC_UNIT
diode_finger, diode_length, diode_fingers = DAC_DIODE
base_finger, base_length, base_fingers = DAC_BASE
rows_height = max(unit_finger, diode_finger, base_finger)

C0 = STACK_BOTTOM - 1.2
set_channel("C0", C0, ["VCASO"], DAC_NETS)
Y0 = C0 - (1 + len(DAC_NETS)) * TRACK - 2.6 - rows_height           # source row 0, active bottom
Y1 = Y0 - 1.5                                                  # source row 1, active top

# Source rows: diode half, base half, the shift sources' halves, dummy, unit slots, dummy
source_rows = []
for row in range(2):
    flip = row == 1
    y = Y0 if not flip else Y1
    x = XD + 1.5
    parts = [("Xdac_diode", diode_finger, diode_length, diode_fingers // 2, ["VDD", "IREF"]),
             ("Xbase", base_finger, base_length, base_fingers // 2, ["VDD", "BASE"]),
             ("Xshift_source", unit_finger, unit_length, SHIFT_SOURCE[2] // 2, ["VDD", "REPLICA_TOP"]),
             ("Xshift_mirror_source", unit_finger, unit_length, SHIFT_SOURCE[2] // 2, ["VDD", "SHIFT_GATE"]),
             ("dummy", unit_finger, unit_length, 1, ["VDD", "VDD"])]
    parts += [(f"Xsource{bit}" if bit is not None else "dummy", unit_finger, unit_length, 1,
               ["VDD", f"DRAIN{bit}" if bit is not None else "VDD"]) for bit in UNIT_ROWS[row]]
    parts += [("dummy", unit_finger, unit_length, 1, ["VDD", "VDD"])]
    placed_row = []
    for name, width, length, fingers, nets in parts:
        placed = Placed(name, "pmosHV", {"w": quantity(width * fingers), "l": quantity(length), "ng": fingers},
                        x, y, flip)
        placed_row.append((placed, nets))
        x = placed.right + UNIT_GAP
    source_rows.append(placed_row)
rows_left = source_rows[0][0][0].left
rows_right = source_rows[0][-1][0].right
# one pSD over each row, so that the gaps between PCells hold no narrow notch
for placed_row in source_rows:
    box("pSD", rows_left - 0.18, min(placed.bottom for placed, _ in placed_row) - 0.4,
        rows_right + 0.18, max(placed.top for placed, _ in placed_row) + 0.4)

# Source gate strap between the rows; each dummy's gate is tied to its strips on the outer side
for placed_row in source_rows:
    for placed, nets in placed_row:
        upper = placed.bottom > Y1
        if nets == ["VDD", "VDD"]:
            edge, sign = (placed.top, 1) if upper else (placed.bottom, -1)
            (left, right), = placed.polys
            centre = (left + right) / 2
            box("GatPoly", left, edge + sign * 0.18, right, edge + sign * 0.36)
            box("GatPoly", left - 0.1, edge + sign * 0.36, right + 0.1, edge + sign * 0.76)
            box("Cont", centre - 0.08, edge + sign * 0.48, centre + 0.08, edge + sign * 0.64)
            box("Metal1", placed.strips[0] - 0.105, edge + sign * 0.38, right + 0.1, edge + sign * 0.76)
            box("Metal1", placed.strips[0] - 0.105, edge, placed.strips[0] + 0.105, edge + sign * 0.76)
            continue
        for left, right in placed.polys:
            if upper:
                box("GatPoly", left, Y0 - 0.38, right, Y0 - 0.18)
                centre = (left + right) / 2
                box("Cont", centre - 0.08, Y0 - 0.83, centre + 0.08, Y0 - 0.67)
            else:
                box("GatPoly", left, Y1 + 0.18, right, Y1 + 0.38)
box("GatPoly", rows_left, Y1 + 0.38, rows_right, Y0 - 0.38)
box("Metal1", rows_left, Y1 + 0.4, rows_right, Y0 - 0.4)
IREF_STRAP = (Y1 + 0.4, Y0 - 0.4)

# Source strips to the channels, row 0 up to C0 and row 1 down to C1
row1_bottom = min(placed.bottom for placed, _ in source_rows[1])
C1 = row1_bottom - 2.8
after = set_channel("C1", C1, DAC_NETS, SWITCH_NETS)
for row, placed_row in enumerate(source_rows):
    for placed, nets in placed_row:
        for index, centre in enumerate(placed.strips):
            net = nets[index % 2]
            if row == 0:
                strip(centre, placed.bottom, placed.top, "Metal2")
                reach(centre, placed.top, "C0", "below", net)
            else:
                strip(centre, placed.bottom, placed.top, "Metal2")
                reach(centre, placed.bottom, "C1", "above", net)

# Well ties of the source rows
row0_top = max(placed.top for placed, _ in source_rows[0])
for y, channel, side in ((row0_top + 1.2, "C0", "below"), (row1_bottom - 2.2, "C1", "above")):
    Placed("tie", "ntap1", {"w": quantity(rows_right - rows_left + 1.0), "l": "1u"}, rows_left - 1.0, y)
    box("Metal1", rows_left - 1.0, y + 0.1, rows_right, y + 0.9)
    pad_via(rows_left - 0.6, y + 0.5)
    reach(rows_left - 0.6, y + 0.5, channel, side, "VDD")
box("NWell", rows_left - 1.7, row1_bottom - 2.9, rows_right + 0.7, row0_top + 2.9)

# Switch row: base switch and the five switches, each in its own well
Y2 = after - 1.6                                               # switch row, active top
switches = [("Xbase_switch", finger("Xbase_switch"), "BASE", "ENB")] + [
    (f"Xswitch{bit}", finger(f"Xswitch{bit}"), f"DRAIN{bit}", f"SELECT{bit}") for bit in reversed(range(BITS))]
x = XD + 2.5
switch_bottom = Y2
switch_gates = []
for name, (width, length, fingers), source, gate in switches:
    Placed(f"{name}_tie", "ntap1", {"w": "1u", "l": quantity(width)}, x - 1.0, Y2 - width)
    box("Metal1", x - 0.9, Y2 - width, x - 0.1, Y2)
    pad_via(x - 0.5, Y2 - 0.3)
    reach(x - 0.5, Y2 - 0.3, "C1", "below", source)
    placed = Placed(name, "pmosHV", {"w": quantity(width * fingers), "l": quantity(length), "ng": fingers},
                    x + 0.7, Y2 - width)
    for index, centre in enumerate(placed.strips):
        strip(centre, placed.bottom, placed.top, "Metal2")
        reach(centre, placed.top, "C1", "below", source if index % 2 == 0 else "REPLICA_TOP")
    for left, right in placed.polys:
        centre = (left + right) / 2
        box("Cont", centre - 0.08, placed.bottom - 0.48, centre + 0.08, placed.bottom - 0.32)
    box("GatPoly", placed.polys[0][0], placed.bottom - 0.62, placed.polys[-1][1], placed.bottom - 0.18)
    box("Metal1", placed.polys[0][0] - 0.05, placed.bottom - 1.2, placed.polys[-1][1] + 0.05, placed.bottom - 0.25)
    switch_gates.append(((placed.polys[0][0] + placed.polys[-1][1]) / 2, placed.bottom - 0.9, gate))
    box("NWell", x - 1.62, placed.bottom - 0.62, placed.right + 0.62, Y2 + 0.62)
    switch_bottom = min(switch_bottom, placed.bottom - 1.2)
    x = placed.right + 0.62 + SWITCH_WELL_SPACE + 1.62
switch_right = x

# Logic: an inverter per bit, the enable inverter, and the two off switches
LOGIC_OUT = [f"SELECT{bit}" for bit in range(BITS)] + ["ENI"]
C2 = switch_bottom - 0.8
after = set_channel("C2", C2, [f"SELECT{bit}" for bit in range(BITS)] + ["ENB"],
                    ["VDD"] + LOGIC_OUT + ["IREF", "VCASO", "SHIFT_GATE"])
for x_gate, y_gate, gate in switch_gates:
    pad_via(x_gate, y_gate)
    reach(x_gate, y_gate, "C2", "above", gate)
Y3 = after - 2.6                                               # logic pmos row, active top
p_width = max(size[0] for name, size in LOGIC.items() if name.endswith("_p") or name == "Xdac_off")
Y4 = Y3 - p_width - 2.2                                        # logic nmos row, active top
columns = [(f"Xinvert{bit}_p", f"Xinvert{bit}_n", f"SELECT{bit}", f"SELECT{bit}", f"TRIM{bit}", None)
           for bit in range(BITS)]
columns += [("Xenable_p", "Xenable_n", "ENI", "ENI", "ENB", None), ("Xdac_off", "Xreplica_off", "IREF", "IREP", "ENI", "ENB")]
C3 = None
logic_inputs = []
x = XD + 3.0
n_bottom = Y4
for p_name, n_name, p_out, n_out, p_gate, n_gate in columns:
    width, length, fingers = LOGIC[p_name]
    p = Placed(p_name, "pmosHV", {"w": quantity(width), "l": quantity(length), "ng": 1}, x, Y3 - width)
    width, length, fingers = LOGIC[n_name]
    n = Placed(n_name, "nmosHV", {"w": quantity(width), "l": quantity(length), "ng": 1}, x, Y4 - width)
    n_bottom = min(n_bottom, n.bottom)
    for placed, nets, up in ((p, ["VDD", p_out], True), (n, ["VSSPA", n_out], False)):
        for index, centre in enumerate(placed.strips):
            strip(centre, placed.bottom, placed.top, "Metal2")
            if up:
                reach(centre, placed.top, "C2", "below", nets[index])
            else:
                logic_inputs.append((centre, placed.bottom, nets[index]))
    (p_left, p_right), (n_left, n_right) = p.polys[0], n.polys[0]
    if n_gate is None:
        middle = (p.bottom + n.top) / 2
        box("GatPoly", p_left, n.top + 0.18, p_right, p.bottom - 0.18)
        box("GatPoly", x - 1.0, middle - 0.25, p_right, middle + 0.25)
        box("Cont", x - 0.78, middle - 0.08, x - 0.62, middle + 0.08)
        pad_via(x - 0.7, middle)
        logic_inputs.append((x - 0.7, middle, p_gate))
    else:
        for poly, edge, sign, gate in ((p.polys[0], p.bottom, -1, p_gate), (n.polys[0], n.top, 1, n_gate)):
            middle = edge + sign * 0.6
            box("GatPoly", poly[0], edge + sign * 0.18, poly[1], middle + sign * 0.25)
            box("GatPoly", x - 1.0, middle - 0.25, poly[1], middle + 0.25)
            box("Cont", x - 0.78, middle - 0.08, x - 0.62, middle + 0.08)
            pad_via(x - 0.7, middle)
            if sign < 0:
                reach(x - 0.7, middle, "C2", "below", gate)
            else:
                logic_inputs.append((x - 0.7, middle, gate))
    x += LOGIC_PITCH
logic_right = x

# Replica cascode, bleed and shift mirror beside the logic, gates on top
x = logic_right + 2.0
for name, nets, gate in SIDE_DEVICES:
    width, length, fingers = finger(name)
    placed = Placed(name, "nmosHV", {"w": quantity(width * fingers), "l": quantity(length), "ng": fingers}, x, Y4 - width)
    n_bottom = min(n_bottom, placed.bottom)
    for index, centre in enumerate(placed.strips):
        strip(centre, placed.bottom, placed.top, "Metal2")
        logic_inputs.append((centre, placed.bottom, nets[index % 2]))
    for left, right in placed.polys:
        centre = (left + right) / 2
        box("Cont", centre - 0.08, placed.top + 0.32, centre + 0.08, placed.top + 0.48)
    box("GatPoly", placed.polys[0][0], placed.top + 0.18, placed.polys[-1][1], placed.top + 0.62)
    box("Metal1", placed.polys[0][0] - 0.05, placed.top + 0.25, placed.polys[-1][1] + 0.05, placed.top + 1.2)
    middle = (placed.polys[0][0] + placed.polys[-1][1]) / 2
    pad_via(middle, placed.top + 0.9)
    reach(middle, placed.top + 0.9, "C2", "below", gate)
    x = placed.right + SIDE_GAP
side_right = x
Placed("tie", "ntap1", {"w": quantity(logic_right - XD - 1.0), "l": "1u"}, XD + 1.0, Y3 + 0.8)
box("Metal1", XD + 1.0, Y3 + 0.9, logic_right, Y3 + 1.7)
pad_via(XD + 1.5, Y3 + 1.3)
reach(XD + 1.5, Y3 + 1.3, "C2", "below", "VDD")
box("NWell", XD + 0.3, Y3 - p_width - 1.1, logic_right + 0.7, Y3 + 2.5)
ptap_y = n_bottom - 2.0
Placed("tie", "ptap1", {"w": quantity(side_right - XD - 1.0), "l": "1u"}, XD + 1.0, ptap_y)
box("Metal1", XD + 1.0, ptap_y + 0.1, side_right, ptap_y + 0.9)
pad_via(XD + 1.5, ptap_y + 0.5)
logic_inputs.append((XD + 1.5, ptap_y + 0.5, "VSSPA"))
C3 = ptap_y - 0.8
bottom = set_channel("C3", C3, ["VSSPA"] + LOGIC_OUT + ["IREP", "ENB", "REPLICA_MID", "REPLICA_TOP", "SHIFT_GATE"], [])
trim_ports = []
for x_point, y_point, net in logic_inputs:
    if net.startswith("TRIM"):
        box("Metal2", x_point - 0.105, bottom - 1.0, x_point + 0.105, y_point + 0.15)
        trim_ports.append((net, x_point))
    else:
        reach(x_point, y_point, "C3", "above", net)
TGO_RIGHT = max(rows_right, switch_right, side_right) + 1.5
box("ThickGateOx", XD - 1.0, n_bottom - 0.6, TGO_RIGHT, C0 + 0.5)
CELL_BOTTOM = bottom - 1.0
for net, x_point in trim_ports:
    label("Metal2", net, x_point, CELL_BOTTOM + 0.3)

# Replica feed beside the source rows
feed_x = TGO_RIGHT + 1.0
feed_y = (Y0 + Y1) / 2 - FEED[1] / 2
Placed("Xreplica_feed", "rppd", {"w": quantity(FEED[0]), "l": quantity(FEED[1]), "b": 0}, feed_x, feed_y)

# Shift resistor beside the feed, its ends down and up to the channels
shift_x = feed_x + FEED[0] + 2.0
shift_y = (Y0 + Y1) / 2 - SHIFT[1] / 2
Placed("Xshift", "rppd", {"w": quantity(SHIFT[0]), "l": quantity(SHIFT[1]), "b": 0}, shift_x, shift_y)
for end_y, channel, net in ((shift_y + SHIFT[1] + 0.28, "C0", "REPLICA_TOP"), (shift_y - 0.28, "C1", "IREP")):
    pad_via(shift_x + SHIFT[0] / 2, end_y)
    box("Metal2", shift_x + SHIFT[0] / 2 - 0.105, end_y - 0.4, shift_x + SHIFT[0] / 2 + 0.105, end_y + 0.4)
    reach(shift_x + SHIFT[0] / 2, end_y, channel, "below", net)

# VCASO from the stack's spine down to channel C0
reach(sum(VCASO_SPINE) / 2, vcaso_bars[1][1], "C0", "above", "VCASO")

# Spines: one Metal4 line a net, right of everything
print("spines", flush=True)
SPINE_NETS = ["GATE", "IREP", "VSSPA", "IREF", "VDD", "ENB", "ENI", "BASE", "REPLICA_TOP", "REPLICA_MID",
              "SHIFT_GATE", "VCASO"] + \
    [f"DRAIN{bit}" for bit in range(BITS)] + [f"SELECT{bit}" for bit in range(BITS)]
XS = max(XHR, shift_x + SHIFT[0]) + 3.0
spine_x = {net: XS + index * SPINE for index, net in enumerate(SPINE_NETS)}
extent = {net: [] for net in SPINE_NETS}
for (channel, side, net), xs in channels.items():
    y = TRACKS[(channel, side, net)]
    box("Metal3", min(xs) - 0.2, y - 0.2, spine_x[net] + 0.25, y + 0.2)
    cut("Via3", spine_x[net], y)
    extent[net].append(y)


def to_spine(net, x1, y1, x2, y2, low):
    """A wire on low from a rectangle to the net's spine, then cuts up to Metal4."""
    xs = spine_x[net]
    box(low, x1, y1, xs + 0.25, y2)
    stack(xs - 0.25, y1, xs + 0.25, y2, low, "Metal4")
    extent[net] += [y1, y2]


# GATE strap and IREP route out of the stack
to_spine("GATE", gate_left, YL - 1.6, gate_right, YL - 0.38, "Metal1")
box("Metal1", replica_pad[0], lv_top + 0.38, replica_pad[1], lv_top + 1.52)
to_spine("IREP", replica_pad[0], lv_top + 1.12, replica_pad[1], lv_top + 1.52, "Metal1")
# VSSPA sheets over the lv array, from the column to the spine
stack(COLUMN[1], YL, XL + lv_width, lv_top, "Metal3", "Metal5")
for metal in ("Metal3", "Metal4", "Metal5"):
    box(metal, COLUMN[0], YL, COLUMN[1], lv_top)
box("Metal3", XL + lv_width, YL, spine_x["VSSPA"] + 0.25, lv_top)
cuts("Via3", spine_x["VSSPA"] - 0.25, YL, spine_x["VSSPA"] + 0.25, lv_top)
extent["VSSPA"] += [YL, lv_top]
box("TopMetal1", XL, YL, XL + lv_width, lv_top)
cuts("TopVia1", XL, YL, XL + lv_width, lv_top)
label("TopMetal1", "VSSPA", XL + lv_width / 2, (YL + lv_top) / 2)
# IREF strap, replica feed ends
stack(rows_right - 0.6, IREF_STRAP[0], rows_right, IREF_STRAP[1], "Metal1", "Metal3")
to_spine("IREF", rows_right - 0.6, IREF_STRAP[0], rows_right, IREF_STRAP[1], "Metal3")
end_x = feed_x + FEED[0] / 2
for end_y, net in ((feed_y - 0.28, "IREP"), (feed_y + FEED[1] + 0.28, "GATE")):
    stack(end_x - 0.3, end_y - 0.15, end_x + 0.3, end_y + 0.15, "Metal1", "Metal3")
    to_spine(net, end_x - 0.3, end_y - 0.2, end_x + 0.3, end_y + 0.2, "Metal3")

# Replica bypass left of the DAC, under the VCASO bypass, its top plate to the IREP spine on TopMetal1
cap_right = COLUMN[0] - 0.1                   # the Metal5 plates reach 0.6 um further, over the column
replica_route = STACK_BOTTOM - 4.0            # below every TopMetal1 of the stack
replica_bypass = (cap_right - REPLICA_BYPASS[0],
                  min(STACK_TOP - BYPASS[1] - 2 * CAP_SPACE - REPLICA_BYPASS[1], replica_route - 3.0))
Placed("Xreplica_bypass", "cmim", {"w": quantity(REPLICA_BYPASS[0]), "l": quantity(REPLICA_BYPASS[1])}, *replica_bypass)
box("TopMetal1", cap_right - 3.0, replica_route - 1.0, spine_x["IREP"] + 1.0, replica_route + 1.0)
box("Metal5", spine_x["IREP"] - 0.4, replica_route - 0.6, spine_x["IREP"] + 0.4, replica_route + 0.6)
cuts("TopVia1", spine_x["IREP"] - 0.4, replica_route - 0.6, spine_x["IREP"] + 0.4, replica_route + 0.6, margin=0.1)
cuts("Via4", spine_x["IREP"] - 0.25, replica_route - 0.6, spine_x["IREP"] + 0.25, replica_route + 0.6)
extent["IREP"] += [replica_route - 0.6, replica_route + 0.6]

# Replica drain from the stack
to_spine("REPLICA_MID", replica_drain - 0.15, lv_top + 2.4, replica_drain + 0.15, lv_top + 2.9, "Metal3")

# Spine lines and port labels
for net in SPINE_NETS:
    if extent[net]:
        y1, y2 = min(extent[net]) - 0.3, max(extent[net]) + 0.3
        if net in ("VDD", "IREF", "ENB"):
            y1 = CELL_BOTTOM
        box("Metal4", spine_x[net] - 0.25, y1, spine_x[net] + 0.25, y2)
        if net in ("VDD", "IREF", "ENB", "GATE"):
            label("Metal4", net, spine_x[net], y1 + 0.3)

# Bypass capacitor pieces left of the stack
print("bypass capacitor", flush=True)
cap_w, cap_l = BYPASS
assert cap_w * cap_l <= 5625, "one MIM may not exceed 5625 um2 (MIM.g): split the bypass into pieces"
plates = []
for piece, name in enumerate(BYPASSES):
    assert (micron(DEVICES[name]["w"]), micron(DEVICES[name]["l"])) == BYPASS, f"{name} differs from the other pieces"
    column, row = piece % CAP_COLUMNS, piece // CAP_COLUMNS
    x = cap_right - (column + 1) * cap_w - column * CAP_SPACE
    y = STACK_TOP - (row + 1) * cap_l - row * CAP_SPACE
    Placed(name, "cmim", {"w": quantity(cap_w), "l": quantity(cap_l)}, x, y)
    plates.append((x, y))
# top plates joined on TopMetal1 into one sheet, with a tab to the VCASO spine
plate_left = min(x for x, _ in plates) + 0.02
plate_bottom = min(y for _, y in plates) + 0.02
box("Metal5", min(x for x, _ in plates), min(y for _, y in plates), cap_right + 0.6, STACK_TOP)
# the replica bypass's bottom plate joins the same VSSPA sheet
box("Metal5", replica_bypass[0] - 0.6, replica_bypass[1] - 0.6, cap_right + 0.6, min(y for _, y in plates))
box("TopMetal1", plate_left, plate_bottom, cap_right - 0.02, STACK_TOP - 0.02)
tab_y = YA + hv_finger + 0.725
box("TopMetal1", cap_right - 0.41, tab_y - 1.0, VCASO_SPINE[1] + 0.5, tab_y + 1.0)
stack(VCASO_SPINE[0], tab_y - 0.475, VCASO_SPINE[1], tab_y + 0.475, "Metal2", "Metal5")
cuts("TopVia1", VCASO_SPINE[0], tab_y - 0.475, VCASO_SPINE[1], tab_y + 0.475, margin=0.1)
label("TopMetal1", "VCASO", cap_right - cap_w / 2, STACK_TOP - cap_l / 2)

# Drain snubber left of the bypass: its capacitor's top plate on the drain bus,
# its bottom plate through the resistor beside it to the bypass's VSSPA sheet
print("drain snubber", flush=True)
SNUBBER_CAP = micron(DEVICES["Xsnubber_cap"]["w"]), micron(DEVICES["Xsnubber_cap"]["l"])
SNUBBER_RES = micron(DEVICES["Xsnubber_res"]["w"]), micron(DEVICES["Xsnubber_res"]["l"])
assert DEVICES["Xsnubber_cap"]["nets"] == ["DRAIN", "SNUBBER"] and DEVICES["Xsnubber_res"]["nets"][:2] == ["SNUBBER", "VSSPA"]
sheet_left = min(x for x, _ in plates)
bus = (YA + hv_finger - 10.0, YA + hv_finger)
snubber_x = sheet_left - 3.0 - SNUBBER_CAP[0]
snubber_y = bus[1] - SNUBBER_CAP[1]
Placed("Xsnubber_cap", "cmim", {"w": quantity(SNUBBER_CAP[0]), "l": quantity(SNUBBER_CAP[1])}, snubber_x, snubber_y)
cuts("TopVia2", snubber_x + 0.41, max(snubber_y + 0.41, bus[0]), snubber_x + SNUBBER_CAP[0] - 0.41, snubber_y + SNUBBER_CAP[1] - 0.41)
box("TopMetal2", snubber_x + 0.41, bus[0], drain_strips[0][1], bus[1])
res_x = snubber_x - 3.0 - SNUBBER_RES[0]
near = snubber_y - 2.0
far = near + SNUBBER_RES[1]
assert far + 2.5 < STACK_TOP, "the snubber resistor's far end must meet the VSSPA sheet"
Placed("Xsnubber_res", "rsil", {"w": quantity(SNUBBER_RES[0]), "l": quantity(SNUBBER_RES[1]), "b": 0}, res_x, near)
inner = (res_x + 0.02, res_x + SNUBBER_RES[0] - 0.02)
# near end to the capacitor's bottom plate on Metal5
box("Metal1", inner[0], near - 2.5, inner[1], near - 0.07)
stack(inner[0], near - 2.5, inner[1], near - 1.0, "Metal1", "Metal5")
box("Metal5", inner[0], near - 2.5, snubber_x + 1.0, near - 1.0)
box("Metal5", snubber_x - 1.5, near - 2.5, snubber_x + 1.0, snubber_y)
# far end to the VSSPA sheet on Metal5
box("Metal1", inner[0], far + 0.07, inner[1], far + 2.5)
stack(inner[0], far + 1.0, inner[1], far + 2.5, "Metal1", "Metal5")
box("Metal5", inner[0], far + 1.0, sheet_left + 1.0, far + 2.5)

# Drain coupling under the snubber: its top plate on the drain bus, its bottom
# plate through a TopMetal1 tab below it to the bypass's VCASO sheet
print("drain coupling", flush=True)
COUPLING = micron(DEVICES["Xdrain_coupling"]["w"]), micron(DEVICES["Xdrain_coupling"]["l"])
assert DEVICES["Xdrain_coupling"]["nets"] == ["DRAIN", "VCASO"]
coupling_x = snubber_x
coupling_y = snubber_y - 6.5 - COUPLING[1]    # clear of the snubber's Metal5 route
Placed("Xdrain_coupling", "cmim", {"w": quantity(COUPLING[0]), "l": quantity(COUPLING[1])}, coupling_x, coupling_y)
cuts("TopVia2", coupling_x + 0.41, coupling_y + 0.41, coupling_x + COUPLING[0] - 0.41, coupling_y + COUPLING[1] - 0.41)
box("TopMetal2", coupling_x + 0.41, coupling_y + 0.41, coupling_x + COUPLING[0] - 0.41, bus[0])
# bottom plate to the tab
tab = (coupling_y - 4.0, coupling_y - 2.0)
assert tab[0] > plate_bottom, "the VCASO tab must meet the bypass's top plate sheet"
box("Metal5", coupling_x - 0.6, tab[0], coupling_x + COUPLING[0] + 0.6, coupling_y)
cuts("TopVia1", coupling_x, tab[0], coupling_x + COUPLING[0], tab[1])
box("TopMetal1", coupling_x, tab[0], plate_left + 1.0, tab[1])

# Every schematic device is drawn
missing = sorted(set(DEVICES) - drawn)
assert not missing, f"not drawn: {missing}"

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"wrote {os.path.relpath(OUTPUT, ROOT)}: {bbox.width():.1f} x {bbox.height():.1f} um", flush=True)
