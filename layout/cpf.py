# Pump and loop filter (cpf) drawn from the kit's PCells and standard cells

import os
import sys

import pya

ROOT = os.getcwd()
STDCELL_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# klayout -rd pump=no -rd output=FILE -rd top_name=NAME draws the block without cp, to check the
# array, filter and hold switch alone
try:
    pump
except NameError:
    pump = "yes"
try:
    output
except NameError:
    output = "build/gds/cpf.gds"
try:
    top_name
except NameError:
    top_name = "cpf"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Metal1.pin": (8, 2),
}

PUMP_PORTS = ["vdd", "vss", "up", "upb", "dn", "dnb", "bw1", "bw2", "bw3", "bw4", "bw5", "bw6",
              "en_cp", "icp", "out"]
PUMP_NETS = {"out": "vtune"}

TRACK_PITCH = 0.8
SPINE_ROOM = 40.0
TRACK_WIDTH = 0.3
VIA_PAD = 0.31
SHIELDED = ("vtune", "cz")


def dbu(value):
    # every edge on the 5 nm grid
    return int(round(value * 200)) * 5


def snap(value):
    return round(value * 200) / 200


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(top_name)
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(name, x0, y0, x1, y1, cell=None):
    (cell or top).shapes(layer[name]).insert(
        pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))


def square(name, x, y, size, cell=None):
    x, y = snap(x), snap(y)
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)


def pad(level, x, y, cell=None):
    # Metal2 pads lie along the tracks and Metal3 pads along the lines, to leave no notch
    x, y = snap(x), snap(y)
    half_x, half_y = {1: (0.155, 0.155), 2: (0.25, 0.15), 3: (0.15, 0.25)}.get(level, (0.2, 0.2))
    box("Metal%d" % level, x - half_x, y - half_y, x + half_x, y + half_y, cell)


def via(lower, upper, x, y, bare_bottom=False, cell=None):
    for level in range(lower, upper):
        if not (bare_bottom and level == lower):
            pad(level, x, y, cell)
        square("Via%d" % level, x, y, 0.19, cell)
        pad(level + 1, x, y, cell)


def label(net, x0, y0, x1, y1):
    box("Metal3.pin", x0, y0, x1, y1)
    text = pya.Text(net, pya.Trans(dbu((x0 + x1) / 2), dbu((y0 + y1) / 2)))
    top.shapes(layer["Metal3.text"]).insert(text)


def shapes_of(cell, name):
    index = layer[name]
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return sorted(set(found), key=lambda b: (b.left, b.bottom))


def um(box_dbu):
    return [box_dbu.left * layout.dbu, box_dbu.bottom * layout.dbu,
            box_dbu.right * layout.dbu, box_dbu.top * layout.dbu]


# Devices

class Device:
    def __init__(self, cell, pins, width, height):
        self.cell = cell
        self.pins = pins  # (net, side, x, y, metal) relative to the origin
        self.width = width
        self.height = height
        self.origin_shift = 0.0
        self.nwell = None


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("the kit has no PCell %s" % name)
    return cell


def mos(kind, w, drain, gate, source):
    cell = pcell(kind, {"w": "%gu" % w, "l": "0.13u", "ng": "1", "model": "sg13_lv_" + kind})
    strips = [um(b) for b in shapes_of(cell, "Metal1")]
    poly = um(shapes_of(cell, "GatPoly")[0])
    left, right = strips[0], strips[-1]
    outline = um(cell.bbox())
    gate_x = (poly[0] + poly[2]) / 2
    device = Device(cell, [
        (drain, "up", (left[0] + left[2]) / 2, left[3], "Metal1"),
        (source, "up", (right[0] + right[2]) / 2, right[3], "Metal1"),
        (gate, "down", gate_x, -0.6, "Metal1"),
    ], outline[2] - outline[0], outline[3])
    device.origin_shift = -outline[0]
    device.gate = (poly, gate_x)
    if kind == "pmos":
        device.nwell = um(shapes_of(cell, "NWell")[0])
    return device


def gate_contact(device, x, y):
    # poly brought below the channel to one contact, so the gate leaves downward on Metal1
    poly, gate_x = device.gate
    gx = snap(x + gate_x)
    box("GatPoly", x + poly[0], y - 0.47, x + poly[2], y + poly[1] + 0.01)
    box("GatPoly", gx - 0.15, y - 0.62, gx + 0.15, y - 0.32)
    box("Cont", gx - 0.08, y - 0.55, gx + 0.08, y - 0.39)
    box("Metal1", gx - 0.155, y - 0.625, gx + 0.155, y - 0.315)


def well_tie_cell():
    # own n+ tie: the kit's ntap1 brings nBuLay, which the row's NWell turns into a notch
    cell = layout.cell("well_tie")
    if cell is not None:
        return cell
    cell = layout.create_cell("well_tie")
    box("Activ", 0, 0, 1.0, 1.0, cell)
    box("Metal1", 0.08, 0.03, 0.92, 0.97, cell)
    box("NWell", -0.31, -0.31, 1.31, 1.31, cell)
    for i in range(3):
        for k in range(3):
            box("Cont", 0.08 + 0.34 * i, 0.08 + 0.34 * k, 0.24 + 0.34 * i, 0.24 + 0.34 * k, cell)
    return cell


def tap(kind, net):
    cell = pcell(kind, {"w": "1u", "l": "1u"}) if kind == "ptap1" else well_tie_cell()
    device = Device(cell, [(net, "up", 0.5, 0.97, "Metal1")], 1.7, 1.0)
    device.origin_shift = 0.35
    if kind == "ntap1":
        device.nwell = [-0.31, -0.31, 1.31, 1.31]
    return device


def rhigh(length, bottom_net, top_net):
    cell = pcell("rhigh", {"w": "1u", "l": "%gu" % length, "b": "0", "Calculate": "R"})
    heads = sorted((um(b) for b in shapes_of(cell, "Metal1")), key=lambda b: b[1])
    device = Device(cell, [
        (bottom_net, "down", 0.5, heads[0][1], "Metal1"),
        (top_net, "up", 0.5, heads[-1][3], "Metal1"),
    ], 1.4, heads[-1][3])
    device.origin_shift = 0.2
    device.length = length
    return device


def mim(width, length, top_net, bottom_net):
    # both plates leave downward on Metal3: the bottom plate by a Metal5 tab at its left, the
    # top plate by a TopMetal1 tab and a Metal5 island at its right
    cap = pcell("cmim", {"w": "%gu" % width, "l": "%gu" % length, "Calculate": "C"})
    plate = um(cap.bbox())
    cell = layout.create_cell("mim_%s" % top_net)
    shift_x, shift_y = 1.5 - plate[0], 2.5 - plate[1]
    cell.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(dbu(shift_x), dbu(shift_y))))
    bottom = [b + shift for b, shift in zip(um(shapes_of(cap, "Metal5")[0]), (shift_x, shift_y) * 2)]
    upper = [b + shift for b, shift in zip(um(shapes_of(cap, "TopMetal1")[0]), (shift_x, shift_y) * 2)]

    box("Metal5", bottom[0] - 1.0, 0.5, bottom[0] + 0.5, bottom[1] + 0.5, cell)
    bottom_x = bottom[0] - 0.5
    via(3, 5, bottom_x, 1.0, cell=cell)
    box("Metal3", bottom_x - 0.15, 0.0, bottom_x + 0.15, 1.2, cell)

    island_x = bottom[2] + 2.0
    box("TopMetal1", upper[0], upper[1], island_x + 1.5, max(upper[3], upper[1] + 3.0), cell)
    island_y = upper[1] + 1.5
    box("Metal5", island_x - 1.0, island_y - 1.0, island_x + 1.0, island_y + 1.0, cell)
    square("TopVia1", island_x, island_y, 0.42, cell)
    via(3, 5, island_x, island_y, cell=cell)
    box("Metal3", island_x - 0.15, 0.0, island_x + 0.15, island_y + 0.25, cell)

    device = Device(cell, [
        (bottom_net, "down", bottom_x, 0.0, "Metal3"),
        (top_net, "down", island_x, 0.0, "Metal3"),
    ], island_x + 1.5, max(bottom[3], upper[3], island_y + 1.0))
    return device


layout.read(STDCELL_GDS)
inverter_cell = layout.cell("sg13g2_inv_1")


def inverter(output_net, input_net):
    # input leaves downward and output upward, both on Metal3 over the rails
    device = Device(inverter_cell, [
        (input_net, "down", 0.4675, 1.685, "Metal3"),
        (output_net, "up", 0.97, 2.80, "Metal3"),
    ], 1.44, 4.0)
    return device


# Channels

class Channel:
    def __init__(self, name):
        self.name = name
        self.pins = []
        self.tracks = []
        self.y0 = None

    def order(self):
        nets = []
        for pin in self.pins:
            if pin[0] not in nets:
                nets.append(pin[0])
        plain = sorted(n for n in nets if n not in SHIELDED and n != "vss")
        shielded = [n for n in SHIELDED if n in nets]
        if shielded:
            # vss on both sides of the tune and cz tracks
            self.tracks = [(n, False) for n in plain] + [("vss", "vss" not in nets)]
            for n in shielded:
                self.tracks += [(n, False), ("vss", True)]
        else:
            self.tracks = [(n, False) for n in plain] + ([("vss", False)] if "vss" in nets else [])
        return len(self.tracks) * TRACK_PITCH

    def track_y(self, index):
        return snap(self.y0 + TRACK_PITCH / 2 + index * TRACK_PITCH)

    def main_track(self, net):
        for index, (n, shield) in enumerate(self.tracks):
            if n == net and not shield:
                return index
        for index, (n, shield) in enumerate(self.tracks):
            if n == net:
                return index
        raise RuntimeError("net %s has no track in %s" % (net, self.name))


channels = []


def place_row(name, devices, y, x0, gap):
    x = x0
    for device in devices:
        origin_x = x + device.origin_shift
        device.origin = (origin_x, y)
        top.insert(pya.CellInstArray(device.cell.cell_index(), pya.Trans(dbu(origin_x), dbu(y))))
        if hasattr(device, "gate"):
            gate_contact(device, origin_x, y)
        x += device.width + gap
    return x - gap


def row_pins(devices, y, side):
    found = []
    for device in devices:
        ox, oy = device.origin
        for net, pin_side, px, py, metal in device.pins:
            if pin_side == side:
                found.append((net, ox + px, oy + py, metal))
    return found


def mos_row(name, devices, y_bottom, x0, gap=0.6, well_net=None):
    # gates leave downward, drains and sources upward
    below = Channel(name + "_gates")
    above = Channel(name + "_drains")
    below.pins = [(p[0],) for p in (pin for d in devices for pin in d.pins if pin[1] == "down")]
    below_height = below.order()
    below.y0 = y_bottom
    y_row = y_bottom + below_height + 1.2
    place_row(name, devices, y_row, x0, gap)
    below.pins = row_pins(devices, y_row, "down")
    above.pins = row_pins(devices, y_row, "up")
    height = max(d.height for d in devices)
    above.order()
    above.y0 = y_row + height + 0.8
    channels.extend([below, above])
    if well_net:
        wells = []
        for d in devices:
            if d.nwell:
                ox, oy = d.origin
                wells.append([ox + d.nwell[0], oy + d.nwell[1], ox + d.nwell[2], oy + d.nwell[3]])
        box("NWell", min(w[0] for w in wells), min(w[1] for w in wells),
            max(w[2] for w in wells), max(w[3] for w in wells))
    return above.y0 + len(above.tracks) * TRACK_PITCH + 1.5


def draw_channel(channel, spine):
    for net, x, y, metal in channel.pins:
        x = snap(x)
        index = channel.main_track(net)
        ty = channel.track_y(index)
        if metal == "Metal1":
            box("Metal1", x - 0.08, y, x + 0.08, ty)
            via(1, 2, x, ty)
        elif channel.name == "pump":
            # from inside the pump's own pin, at the pin's width
            level = int(metal[-1])
            box(metal, x - 0.1, y - 0.5, x + 0.1, ty)
            via(2, level, x, ty)
        else:
            box("Metal3", x - 0.15, y, x + 0.15, ty)
            via(2, 3, x, ty)
            if channel.name.startswith("inverter"):
                via(1, 3, x, y, bare_bottom=True)
    for index, (net, shield) in enumerate(channel.tracks):
        ty = channel.track_y(index)
        xs = [p[1] for p in channel.pins if p[0] == net and channel.main_track(net) == index]
        if shield:
            xs = [p[1] for p in channel.pins]
        lines = spine.get(net, [])
        ends = xs + lines
        if not ends:
            continue
        box("Metal2", min(ends) - 0.15, ty - TRACK_WIDTH / 2, max(ends) + 0.15, ty + TRACK_WIDTH / 2)
        for line_x in lines:
            via(2, 3, line_x, ty)
            spine_reach.setdefault((net, line_x), []).append(ty)


spine_reach = {}


# Circuit

def read_subckt(path, name, rename):
    # instance name to nets, model and parameters, with nets renamed to the top's
    found = {}
    inside = False
    for line in open(os.path.join(ROOT, path)):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nets = [w for w in words[1:] if "=" not in w]
            parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            found[words[0]] = ([rename.get(n, n) for n in nets[:-1]], nets[-1], parameters)
    if not found:
        raise RuntimeError("no subcircuit %s in %s" % (name, path))
    return found


def microns(text):
    if not text.endswith("u"):
        raise RuntimeError("size %s is not in um" % text)
    return float(text[:-1])


schematic = read_subckt("blocks/rzarray.spice", "rzarray", {"tune": "vtune"})
schematic.update((k, v) for k, v in read_subckt("blocks/cpf.spice", "cpf", {}).items() if k.startswith("Xhold"))
placed = set()


def from_schematic(name):
    nets, model, parameters = schematic[name]
    placed.add(name)
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        if parameters.get("ng", "1") != "1" or microns(parameters["l"]) != 0.13:
            raise RuntimeError("%s: only single 0.13 um gates are drawn" % name)
        return mos(model[-4:], microns(parameters["w"]), nets[0], nets[1], nets[2])
    if model == "rhigh":
        if microns(parameters["w"]) != 1.0:
            raise RuntimeError("%s: only 1 um rhigh is drawn" % name)
        return rhigh(microns(parameters["l"]), nets[0], nets[1])
    if model == "sg13g2_inv_1":
        return inverter(nets[0], nets[1])
    if model == "cap_cmim":
        return mim(microns(parameters["w"]), microns(parameters["l"]), nets[0], nets[1])
    raise RuntimeError("%s: no drawing for %s" % (name, model))


# switches of each branch with their dummies, ties between groups
nmos_devices = [tap("ptap1", "vss"), from_schematic("Xn0")]
pmos_cz_devices = [tap("ntap1", "cz"), from_schematic("Xp0")]
for j in range(1, 7):
    nmos_devices += [from_schematic("Xn%d%s" % (j, suffix)) for suffix in ("", "t", "c")]
    pmos_cz_devices += [from_schematic("Xp%d%s" % (j, suffix)) for suffix in ("", "t", "c")]
    if j == 3:
        nmos_devices.append(tap("ptap1", "vss"))
        pmos_cz_devices.append(tap("ntap1", "cz"))
nmos_devices.append(tap("ptap1", "vss"))
pmos_cz_devices.append(tap("ntap1", "cz"))

nmos_drive_devices = ([tap("ptap1", "vss")] + [from_schematic("Xpassn%d" % j) for j in range(1, 7)]
                      + [tap("ptap1", "vss"), from_schematic("Xholdn"), from_schematic("Xholdnd"),
                         tap("ptap1", "vss")])
pmos_vdd_devices = ([tap("ntap1", "vdd")] + [from_schematic("Xpassp%d" % j) for j in range(1, 7)]
                    + [from_schematic("Xholdp"), from_schematic("Xholdpd"), tap("ntap1", "vdd")])

inverters = []
for j in range(1, 7):
    inverters += [from_schematic("Xdrive%d" % j), from_schematic("Xbuffer%d" % j)]
inverters.append(from_schematic("Xholdinv"))

# longest first, a dummy of its neighbour's length at each end
resistors = sorted((from_schematic("Xr%d" % j) for j in range(7)), key=lambda d: -d.length)
resistors = ([rhigh(resistors[0].length, "vss", "vss")] + resistors
             + [rhigh(resistors[-1].length, "vss", "vss")])

# tap capacitors in one row, smallest first
tap_caps = [from_schematic("Xct%d" % j) for j in range(1, 7)]

left_out = sorted(set(schematic) - placed)
if left_out:
    raise RuntimeError("devices of the schematic not drawn: %s" % " ".join(left_out))


# Floorplan, bottom to top

y = 2.0
pump_cell = None
if pump == "yes":
    sys.dont_write_bytecode = True
    sys.path.insert(0, os.path.join(ROOT, "layout"))
    from cp import draw_cp
    pump_cell = draw_cp(layout)
    if pump_cell is None or pump_cell.name != "cp":
        raise RuntimeError("draw_cp did not return the cell cp")
    outline = um(pump_cell.bbox())
    ring = 1.0
    clearance = 3.0
    pump_x = 2.0 + ring + clearance - outline[0]
    pump_y = y + ring + clearance - outline[1]
    top.insert(pya.CellInstArray(pump_cell.cell_index(), pya.Trans(dbu(pump_x), dbu(pump_y))))
    inner = [pump_x + outline[0] - clearance, pump_y + outline[1] - clearance,
             pump_x + outline[2] + clearance, pump_y + outline[3] + clearance]

    # guard ring, ptap on vss
    outer = [inner[0] - ring, inner[1] - ring, inner[2] + ring, inner[3] + ring]
    for name, grow in (("Activ", 0.0), ("Metal1", 0.0), ("pSD", 0.1)):
        box(name, outer[0] - grow, outer[1] - grow, outer[2] + grow, inner[1] + grow)
        box(name, outer[0] - grow, inner[3] - grow, outer[2] + grow, outer[3] + grow)
        box(name, outer[0] - grow, inner[1] - grow, inner[0] + grow, inner[3] + grow)
        box(name, inner[2] - grow, inner[1] - grow, outer[2] + grow, inner[3] + grow)
    for side in range(4):
        if side < 2:
            cy = (outer[1] + inner[1]) / 2 if side == 0 else (outer[3] + inner[3]) / 2
            n = int((outer[2] - outer[0] - 0.4) / 0.5)
            for k in range(n):
                square("Cont", outer[0] + 0.3 + k * 0.5, cy, 0.16)
        else:
            cx = (outer[0] + inner[0]) / 2 if side == 2 else (outer[2] + inner[2]) / 2
            n = int((inner[3] - inner[1] - 0.6) / 0.5)
            for k in range(n):
                square("Cont", cx, inner[1] + 0.5 + k * 0.5, 0.16)

    # pump ports at the top edge on Metal3 or Metal4, vss on the bottom rail
    pump_channel = Channel("pump")
    pump_channel.pins.append(("vss", outer[0] + 0.5, outer[3], "Metal1"))
    for level in (3, 4):
        pins = shapes_of(pump_cell, "Metal%d.pin" % level)
        iterator = pump_cell.begin_shapes_rec(layer["Metal%d.text" % level])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * shape.text.trans.disp
                net = PUMP_NETS.get(shape.text.string, shape.text.string)
                for pin in pins:
                    if pin.contains(point) and um(pin)[3] >= outline[3] - 2.0:
                        x = pump_x + point.x * layout.dbu
                        pump_channel.pins.append((net, x, pump_y + um(pin)[3], "Metal%d" % level))
            iterator.next()
    found = set(p[0] for p in pump_channel.pins)
    absent = [n for n in PUMP_PORTS if n != "vss" and PUMP_NETS.get(n, n) not in found]
    if absent:
        raise RuntimeError("cp has no top pin for %s" % " ".join(absent))

    # guard ring to the pump's bottom vss rail, Metal3 bridges across the clearance
    for k in range(8):
        bx = pump_x + outline[0] + (k + 0.5) * (outline[2] - outline[0]) / 8
        for dy in (0.25, 0.75):
            via(1, 3, bx, outer[1] + dy)
        box("Metal2", bx - 0.25, outer[1] + 0.15, bx + 0.25, outer[1] + 0.85)
        box("Metal3", bx - 0.5, outer[1] + 0.1, bx + 0.5, pump_y + outline[1] + 1.0)
    pump_channel.order()
    pump_channel.y0 = outer[3] + 1.5
    channels.append(pump_channel)
    y = pump_channel.y0 + len(pump_channel.tracks) * TRACK_PITCH + 2.0

y_array = y

# The spine goes as near the pump's output as the pump's pins allow, and the array just left
# of it. A pump pin under the spine would short its via stack to a line.
X0 = 2.0
spine_slot = None
if pump_cell is not None:
    rows_width = max([sum(d.width for d in devices) + 0.6 * len(devices)
                      for devices in (nmos_devices, nmos_drive_devices, pmos_cz_devices, pmos_vdd_devices)]
                     + [1.44 * len(inverters) + 1.0, 2.0 * len(resistors),
                        sum(d.width for d in tap_caps) + 2.0 * len(tap_caps)])
    pump_pin_x = [p[1] for p in pump_channel.pins if p[3] != "Metal1"]
    output_x = min(p[1] for p in pump_channel.pins if p[0] == "vtune")
    candidate = output_x - 1.5 - SPINE_ROOM
    while any(candidate - 1.5 < x < candidate + SPINE_ROOM + 1.0 for x in pump_pin_x):
        candidate -= 0.4
    spine_slot = max(candidate, rows_width + 4.0)
    X0 = spine_slot - 2.0 - rows_width
    pump_channel.pins[0] = ("vss", X0 + 0.5, pump_channel.pins[0][2], "Metal1")

# zero resistors right over the pump's output, tune ends on one line
res_below = Channel("resistor_tune")
res_below.pins = [(p[0],) for d in resistors for p in d.pins if p[1] == "down"]
res_below.order()
res_below.y0 = y
y_res = y + len(res_below.tracks) * TRACK_PITCH + 1.0 + 0.41
x = X0
for device in resistors:
    device.origin = (x + device.origin_shift, y_res)
    top.insert(pya.CellInstArray(device.cell.cell_index(), pya.Trans(dbu(x + device.origin_shift), dbu(y_res))))
    x += 2.0
res_below.pins = [(n, device.origin[0] + px, device.origin[1] + py, m)
                  for device in resistors for n, s, px, py, m in device.pins if s == "down"]
res_above = Channel("resistor_taps")
res_above.pins = [(n, device.origin[0] + px, device.origin[1] + py, m)
                  for device in resistors for n, s, px, py, m in device.pins if s == "up"]
res_above.order()
res_above.y0 = y_res + max(d.length for d in resistors) + 0.41 + 1.0
channels.extend([res_below, res_above])
y = res_above.y0 + len(res_above.tracks) * TRACK_PITCH + 1.5

# the array's switches right over their resistors, then the pass gates and the hold switch
y = mos_row("pmos_cz", pmos_cz_devices, y, X0, gap=0.4, well_net="cz")
y = mos_row("nmos", nmos_devices, y, X0)
y = mos_row("nmos_drive", nmos_drive_devices, y, X0)
y = mos_row("pmos_vdd", pmos_vdd_devices, y, X0, gap=0.4, well_net="vdd")

# inverters abutted, rails tied at the right end
inv_below = Channel("inverter_inputs")
inv_below.pins = [(p[0],) for d in inverters for p in d.pins if p[1] == "down"] + [("vss",)]
inv_below.order()
inv_below.y0 = y
y_inv = y + len(inv_below.tracks) * TRACK_PITCH + 1.5
x = X0
for device in inverters:
    device.origin = (x, y_inv)
    top.insert(pya.CellInstArray(device.cell.cell_index(), pya.Trans(dbu(x), dbu(y_inv))))
    x += 1.44
x_inv = x
box("Metal1", x_inv - 0.2, y_inv - 0.22, x_inv + 0.8, y_inv + 0.22)
box("Metal1", x_inv - 0.2, y_inv + 3.56, x_inv + 0.8, y_inv + 4.0)
inv_below.pins = row_pins(inverters, y_inv, "down") + [("vss", x_inv + 0.5, y_inv - 0.22, "Metal1")]
inv_above = Channel("inverter_outputs")
inv_above.pins = row_pins(inverters, y_inv, "up") + [("vdd", x_inv + 0.5, y_inv + 4.0, "Metal1")]
inv_above.order()
inv_above.y0 = y_inv + 4.0 + 1.0
channels.extend([inv_below, inv_above])
y_top = inv_above.y0 + len(inv_above.tracks) * TRACK_PITCH + 1.0

# tap capacitors over the inverters, plates down to one channel
cap_below = Channel("tap_capacitors")
cap_below.pins = [(p[0],) for d in tap_caps for p in d.pins]
cap_below.order()
cap_below.y0 = y_top
y_caps = y_top + len(cap_below.tracks) * TRACK_PITCH + 1.0
place_row("tap_capacitors", tap_caps, y_caps, X0, 2.0)
cap_below.pins = row_pins(tap_caps, y_caps, "down")
channels.append(cap_below)
y_top = y_caps + max(d.height for d in tap_caps) + 1.0


# Spine: one Metal3 line a net that leaves its channel, vss lines around vtune and cz

PORTS = ["vdd", "vss", "up", "upb", "dn", "dnb", "bw1", "bw2", "bw3", "bw4", "bw5", "bw6",
         "en_cp", "hold", "vmid", "icp", "vtune"]
count = {}
for channel in channels:
    for net, _ in channel.tracks:
        count.setdefault(net, set()).add(channel.name)
spine_nets = ["vdd", "vss", "vtune", "vss", "cz", "vss"]
for net in sorted(count):
    if net in spine_nets:
        continue
    if len(count[net]) > 1 or net in PORTS:
        spine_nets.append(net)
for net in PORTS:
    if net not in spine_nets:
        spine_nets.append(net)
# The steering inputs side by side as up, dn, en_cp, upb, dnb: neighbours that swing together,
# and the one pair that swings apart (dn and upb) kept apart by a line that holds still.
# Beside its complement each carried about 39 fF of coupling, which a pulse sees twice.
steering = ["up", "dn", "en_cp", "upb", "dnb"]
at = min(spine_nets.index(net) for net in steering)
spine_nets = [net for net in spine_nets if net not in steering]
spine_nets[at:at] = steering

x_spine = max(p[1] for c in channels if c.name != "pump" for p in c.pins) + 2.0
if spine_slot is not None:
    if len(spine_nets) * TRACK_PITCH > SPINE_ROOM or spine_slot < x_spine:
        raise RuntimeError("the spine's %d lines don't fit its slot" % len(spine_nets))
    x_spine = spine_slot
    spine_end = x_spine + len(spine_nets) * TRACK_PITCH
    if any(x_spine - 1.5 < x < spine_end + 1.0 for x in pump_pin_x):
        raise RuntimeError("a pump pin lies under the spine")
spine = {}
spine_x = []
for index, net in enumerate(spine_nets):
    line_x = x_spine + index * TRACK_PITCH
    spine.setdefault(net, []).append(line_x)
    spine_x.append((net, line_x))

for channel in channels:
    draw_channel(channel, spine)

# Cz, four cap_cmim units in a square, bottom plates on vss
cz_side = 64.5
cz_pitch = cz_side + 5.0
cz_x = x_spine + len(spine_nets) * TRACK_PITCH + 8.0
cz_y = y_array + 2.0
unit = pcell("cmim", {"w": "%gu" % cz_side, "l": "%gu" % cz_side, "Calculate": "C"})
for k in range(4):
    ux = cz_x + (k % 2) * cz_pitch
    uy = cz_y + (k // 2) * cz_pitch
    top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(dbu(ux), dbu(uy))))
plate = [cz_x - 0.6, cz_y - 0.6, cz_x + cz_pitch + cz_side + 0.6, cz_y + cz_pitch + cz_side + 0.6]
box("Metal5", plate[0] - 4.0, plate[1], plate[2], plate[3])
for k in range(2):
    box("TopMetal1", cz_x + cz_side - 1.0, cz_y + k * cz_pitch + 20, cz_x + cz_pitch + 1.0, cz_y + k * cz_pitch + 40)
    box("TopMetal1", cz_x + k * cz_pitch + 20, cz_y + cz_side - 1.0, cz_x + k * cz_pitch + 40, cz_y + cz_pitch + 1.0)

# cz leaves the top plates at the lower left, over the plate's own vss margin
lead_y = cz_y + 10.0
box("TopMetal1", cz_x - 9.0, lead_y - 1.5, cz_x + 1.0, lead_y + 1.5)
box("Metal5", cz_x - 9.0, lead_y - 1.5, cz_x - 6.0, lead_y + 1.5)
for k in range(2):
    square("TopVia1", cz_x - 8.0 + k * 1.0, lead_y, 0.42)

# both reach the spine on Metal4
cz_line = spine["cz"][0]
vss_line = spine["vss"][-1]
via(4, 5, cz_x - 7.5, lead_y)
via(4, 5, cz_x - 7.5, lead_y + 0.8)
box("Metal4", cz_line - 0.15, lead_y - 0.15, cz_x - 7.3, lead_y + 0.95)
via(3, 4, cz_line, lead_y)
spine_reach.setdefault(("cz", cz_line), []).append(lead_y)
vss_y = cz_y + cz_pitch + cz_side - 10.0
for k in range(3):
    via(4, 5, plate[0] - 3.0 + k * 0.8, vss_y)
box("Metal4", vss_line - 0.15, vss_y - 0.15, plate[0] - 1.2, vss_y + 0.15)
via(3, 4, vss_line, vss_y)
spine_reach.setdefault(("vss", vss_line), []).append(vss_y)

# spine lines, ports labelled at the top
y_top = max(y_top, plate[3] + 2.0)
spine_top = {}
for net, line_x in spine_x:
    reach = spine_reach.get((net, line_x), [])
    if not reach:
        continue
    upper = y_top if net in PORTS and net != "vtune" else max(reach) + 0.15
    box("Metal3", line_x - 0.15, min(reach) - 0.15, line_x + 0.15, upper)
    spine_top[net] = upper

# vtune keeps its short line and is labelled at its upper end
labelled = set()
for net, line_x in spine_x:
    if net in PORTS and net not in labelled and spine_reach.get((net, line_x)):
        label(net, line_x - 0.15, spine_top[net] - 1.0, line_x + 0.15, spine_top[net])
        labelled.add(net)
missing = [n for n in PORTS if n not in labelled and (pump == "yes" or n not in
           ("up", "upb", "dn", "dnb", "en_cp", "icp"))]
if missing:
    raise RuntimeError("ports with no wire: %s" % " ".join(missing))

# Output

for cell_index in list(layout.each_top_cell()):
    if cell_index != top.cell_index():
        layout.delete_cell_rec(cell_index)
os.makedirs(os.path.dirname(os.path.join(ROOT, output)), exist_ok=True)
layout.write(os.path.join(ROOT, output))
bbox = um(top.bbox())
print("%s: %.1f x %.1f um, %s" % (top_name, bbox[2] - bbox[0], bbox[3] - bbox[1], output))
