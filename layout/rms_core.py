#!/usr/bin/env python3
# =============================================================================
# rms_core.py : detector core layout for sky130A
# =============================================================================
import collections
import datetime
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
SCHEMATIC = os.path.join(ROOT, "spice", "rms_core.sp")


class LayoutError(Exception):
    pass


def fail(message):
    raise LayoutError(message)


# =============================================================================
# Placement plan
# =============================================================================
# Sizes, copies and nets come from the schematic, and only the order below is
# drawn by hand. Rows run from the bottom up. An entry is a device
# (block.name), one copy of a device with copies, "NAME*N" for N copies drawn
# as one array of fingers, "NAME*" for an equal share of the copies left over,
# "dummy:NAME" for a dummy of that size tied to its rail, or a tap. A tap
# written "ptap>" or "<ntap" also runs under the devices of its well on that
# side. A leading "~" mirrors the item, a trailing "?" places it only if the
# schematic has it.
# A resistor name also stands for a series string NAME1, NAME2, ... of
# identical segments.
def each(devices, name):
    return [name] * devices[name].count if name in devices else [name]


def spread(devices, name, middle):
    """Copies of a device in the gaps between and around the middle items."""
    count = devices[name].count if name in devices else 0
    slots = [count // (len(middle) + 1)] * (len(middle) + 1)
    rest = count - sum(slots)
    for k in range(rest // 2):
        slots[k % len(slots)] += 1
        slots[-1 - k % len(slots)] += 1
    if rest % 2:
        slots[len(slots) // 2] += 1
    row = [name] * slots[0]
    for item, copies in zip(middle, slots[1:]):
        row += [item] + [name] * copies
    return row


def centroid(devices, first, second, beside=()):
    """Copies of a mirror pair in one row, symmetric about its middle."""
    counts = {name: devices[name].count if name in devices else 0 for name in (first, second)}
    fewer, more = sorted((first, second), key=lambda name: (counts[name], name != second))
    if not counts[fewer]:
        fail(f"{fewer}: mirror device missing from the schematic")
    total = counts[first] + counts[second]
    if counts[fewer] % 2 and not total % 2:
        fail(f"{first} and {second}: {counts[first]} and {counts[second]} copies have no symmetric order")
    order = [more] * total
    pairs, half = counts[fewer] // 2, total // 2
    for k in range(pairs):
        index = half - 1 - (k * half) // pairs
        order[index] = order[total - 1 - index] = fewer
    if counts[fewer] % 2:
        order[half] = fewer
    return [f"dummy:{first}"] + order + [f"{name}?" for name in beside] + [f"dummy:{first}"]


def plan(devices):
    return [
        # tail array, replicas in the middle
        ["ptap", "dummy:vi.xm2", "vi.xm2*", "vi.xm2*", "vi.xm2*"] + each(devices, "vi.xmr")
        + ["vi.xm2*", "vi.xm2*", "vi.xm2*", "dummy:vi.xm2", "ptap"],
        # input, common-source and cascode arrays with their replicas, node X.
        # R_G and the coupling MIM sit against the common-source array's gate
        # pin, which is mirrored to face them, so that g is short. The taps of
        # the devices at X run under them, which keeps tap columns out of the
        # spans of x and n.
        ["ptap", "vi.xmcr*", "vi.xm1r*", "vi.xrg", "vi.xcc", "~vi.xm1*", "ptap>", "vi.xmc*",
         "rect.xnr", "rect.xmcgn", "rect.xmcgp", "rect.xpr", "vi.xpsc*", "vi.xpbc*", "vi.xpqc", "<ntap"],
        # DC source array, reference in the middle
        ["ntap", "dummy:vi.xps", "vi.xps*", "vi.xps*"]
        + spread(devices, "vi.xpb", ["vi.xpa", "vi.xp0", "vi.xpsd", "vi.xpq", "vi.xpc"])
        + ["vi.xpbx?", "vi.xps*", "vi.xps*", "dummy:vi.xps", "ntap"],
        # rectifier pfet mirrors, common centroid, servo sense beside its diode
        ["ntap"] + centroid(devices, "rect.xmpd", "rect.xmpo", ["rect.xsn"]) + ["rect.xmpoc", "ntap"]
        + centroid(devices, "rect.xmpz", "rect.xmpzo") + ["rect.xmpzoc", "ntap"],
        # rectifier nfet mirror, common centroid, servo sense beside its diode
        ["ptap"] + centroid(devices, "rect.xmnd", "rect.xmno", ["rect.xsp"]) + ["rect.xmnoc", "ptap"],
        # bias, servo trim and power down
        ["ptap", "vi.xmin", "vi.xmsgn", "vi.xmsvg", "vi.xmsgc", "vi.xm1g",
         "vi.xncp", "vi.xmcg", "vi.xmt?", "rect.xmin", "rect.xmsgn", "rect.xmsgp",
         "rect.xmsgr", "rect.xmsw", "rect.xmst?", "rect.xncr", "rect.xncn", "rect.xnpc",
         "rect.xngp", "rect.xnc", "vi.xmsnq", "vi.xnq*", "vi.xnq2*", "ptap", "ntap", "vi.xmip",
         "vi.xmsir", "vi.xmsrs", "vi.xmscp",
         "vi.xpcd", "rect.xmip", "rect.xmscp", "rect.xmsu",
         "rect.xmsz", "rect.xpxr", "rect.xpgn", "rect.xmpb", "rect.xmpc",
         "rect.xpcd", "ntap"],
        # poly resistors, R_f and R_R0 side by side with dummies
        ["ptap", "vi.xrs", "vi.xrsc", "vi.xrcp", "vi.xrq", "vi.xrt?", "rect.xrxr",
         "filt.xrf", "filt.xrr?", "ptap"],
        # large MIM capacitors
        ["vi.xcin", "rect.xcu", "rect.xcw", "filt.xcf", "rect.xctr?"],
        ["vi.xcvg", "rect.xcgn", "rect.xcgp", "vi.xcgn", "vi.xcvcp", "vi.xcvgc",
         "rect.xcxr"],
    ]


# Arrays of copies have their inner diffusions on the drain unless named here
# ("s"). The single devices at node X are drawn as two fingers with X on the
# shared middle diffusion, which halves its junction area, and their replicas
# are drawn in the same way.
INNER = {"rect.xnr": "s", "rect.xmcgn": "s", "rect.xmcgp": "s", "rect.xpr": "s"}
FOLDED = {"vi.xpsc", "rect.xnr", "rect.xmcgn", "rect.xmcgp", "rect.xpr"}

# Pin ends of a finger array, in its own frame before any mirroring: the inner
# strap's pin at the first, middle or last inner column, the outer pin at the
# first or last outer column, and the gate pin past the first or last finger
ARRAY_PINS = {"inner": "middle", "outer": "first", "gate": "last"}
ARRAYS = {
    "vi.xm1":  {"inner": "first", "outer": "last"},
    "vi.xmc":  {"inner": "last", "gate": "first"},
    "vi.xpsc": {"inner": "first", "outer": "last"},
}

# One resistor is split into equal straight segments in series, an even
# number so that both ends come out at the top of the row. A string keeps
# one segment per device. These get a dummy segment at each end.
SEGMENT_MAX = 12500
SEGMENTS = {"filt.xrf": 4}
RESISTOR_DUMMIES = {"filt.xrf", "filt.xrr"}

# Nets that take the lowest tracks of their channel, keeping their risers
# short, each with this many empty tracks above it
QUIET = {"x": 1, "vi.g": 0, "vi.n": 0}

# =============================================================================
# Layers and rules (nm)
# =============================================================================
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
RPM, POLYRES = (86, 20), (66, 13)
LABEL = {MET2: (69, 5), MET3: (70, 5)}
PIN = {MET2: (69, 16), MET3: (70, 16)}

STUB = 280           # metal2 riser and trunk width
STUB_PITCH = 420
TRACK = 340          # metal3 track width
TRACK_PITCH = 700
TRACK_GAP = 400      # end to end on one track
CHANNEL_MARGIN = 800
GAP = 500            # between items of one well type
RES_GAP = 900
CAP_GAP = 1500
TAP_REACH = 14000    # diffusion to the nearest tap of its well
WELL_GAP = 1400      # between an nwell group and nfet items
TRUNK_PITCH = 600
TRUNK_MARGIN = 1500

# =============================================================================
# Schematic
# =============================================================================
KIT = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p",
       "res_high_po": "r", "cap_mim_m3_1": "c"}
TERMINALS = {"n": 4, "p": 4, "r": 3, "c": 2}
BODY = {"n": "vss", "p": "vdd", "r": "vss"}

Device = collections.namedtuple("Device", "model w l count nets")


def um(value):
    try:
        return int(round(float(value) * 1000))
    except ValueError:
        fail(f"size {value!r} is not a number")


def read_schematic(path):
    """Lines of the netlist with its includes in line, and its subcircuits."""
    lines = []

    def load(name):
        try:
            with open(name) as handle:
                text = handle.read()
        except OSError as error:
            fail(f"cannot read {name}: {error.strerror}")
        for line in re.sub(r"\n\+", " ", text).splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                load(os.path.join(os.path.dirname(name), words[1].strip("\"'")))
            else:
                lines.append(line)

    load(path)
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = subckts[words[1].lower()] = {"ports": [w.lower() for w in words[2:]], "body": []}
        elif key == ".ends":
            current = None
        elif current is not None:
            current["body"].append([w.lower() for w in words])
    return lines, subckts


def kit_device(words, block, mapping):
    """One kit device line of a block as (name, Device)."""
    name = f"{block}.{words[0]}"
    params, plain = {}, []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        else:
            plain.append(word)
    model = plain[-1].replace("sky130_fd_pr__", "")
    sort = KIT.get(model)
    if sort is None:
        fail(f"{name}: {plain[-1]} is no device that this layout draws")
    nets = [mapping.get(net, f"{block}.{net}") for net in plain[:-1]]
    if len(nets) != TERMINALS[sort]:
        fail(f"{name}: {len(nets)} terminals on {model}")
    if sort in BODY and nets[-1] != BODY[sort]:
        fail(f"{name}: body on {nets[-1]}, but every {model} is drawn with its body on {BODY[sort]}")
    if "w" not in params or "l" not in params:
        fail(f"{name}: w or l missing")
    count, mult = params.get("m", "1"), params.get("mult", "1")
    if not count.isdigit() or count != mult:
        fail(f"{name}: m and mult differ or are not counts")
    count = int(count)
    if sort == "r" and count > 1:
        fail(f"{name}: parallel resistors are not drawn")
    if sort in "np" and not all(key in params for key in ("ad", "as", "pd", "ps")):
        fail(f"{name}: junction areas missing")
    w, l = um(params["w"]), um(params["l"])
    if w <= 0 or l <= 0 or w % 5 or l % 5:
        fail(f"{name}: w={params['w']} l={params['l']} is no size in um on the 5 nm grid")
    return name, Device(model, w, l, count, tuple(nets[:-1] if sort in BODY else nets))


def flatten(subckts, top="rms_core"):
    """Ports of the core and its kit devices as {block.name: Device}."""
    if top not in subckts:
        fail(f"no subcircuit {top} in the schematic")
    core, devices = subckts[top], {}
    for words in core["body"]:
        if words[0].startswith("cwire_"):
            continue
        if not words[0].startswith("x") or words[-1] not in subckts:
            fail(f"{top}: {words[0]} is not a block of the core")
        child = subckts[words[-1]]
        if len(words) - 2 != len(child["ports"]):
            fail(f"{top}: {words[0]} has {len(words) - 2} nets for {len(child['ports'])} ports")
        block = words[0][1:]
        mapping = dict(zip(child["ports"], words[1:-1]))
        for item in child["body"]:
            if item[0].startswith("cwire_"):
                continue
            if item[0].startswith("."):
                fail(f"{block}: line '{' '.join(item)}' is not read")
            if not item[0].startswith("x"):
                fail(f"{block}.{item[0]}: ideal element in the core")
            name, device = kit_device(item, block, mapping)
            devices[name] = device
    return core["ports"], devices


def write_lvs_netlist(lines, path):
    """The netlist with its includes in line and the estimated wire loads dropped."""
    with open(path, "w") as handle:
        for line in lines:
            words = line.split()
            if words and words[0].lower().startswith("cwire_"):
                continue
            handle.write(line + "\n")


# =============================================================================
# Plan against the schematic
# =============================================================================
Entry = collections.namedtuple("Entry", "mirrored sort name copies string")


def string_of(name, devices):
    """Joint nets of a resistor string, n0 ... nN for N segments in series."""
    if name in devices:
        device = devices[name]
        count = SEGMENTS.get(name) or next(
            (k for k in range(2, 40, 2) if device.l % (5 * k) == 0 and device.l // k <= SEGMENT_MAX), 0)
        if not count or device.l % (5 * count):
            fail(f"{name}: l={device.l} nm splits into no even count of segments")
        joints = [device.nets[0]] + [None] * (count - 1) + [device.nets[1]]
        return [name], joints, device.w, device.l // count

    members = sorted((n for n in devices if re.fullmatch(re.escape(name) + r"\d+", n)),
                     key=lambda n: int(n[len(name):]))
    if not members:
        return [], None, 0, 0
    if len({(devices[m].model, devices[m].w, devices[m].l) for m in members}) > 1:
        fail(f"{name}: segments of the string differ in size")
    ends = collections.Counter(net for m in members for net in devices[m].nets)
    outer = sorted(net for net, seen in ends.items() if seen == 1)
    if len(outer) != 2 or any(seen > 2 for seen in ends.values()):
        fail(f"{name}: {', '.join(members)} are not one series string")
    net = outer[1] if outer[0] == "vss" else outer[0]
    joints, left = [net], set(members)
    while left:
        step = next((m for m in sorted(left) if net in devices[m].nets), None)
        if step is None:
            fail(f"{name}: {', '.join(sorted(left))} are not in the string")
        left.remove(step)
        a, b = devices[step].nets
        net = b if a == net else a
        joints.append(net)
    for inner in joints[1:-1]:
        if any(inner in d.nets for n, d in devices.items() if n not in members):
            fail(f"{name}: joint {inner} is used outside the string")
    first = devices[members[0]]
    return members, joints[:1] + [None] * (len(joints) - 2) + joints[-1:], first.w, first.l


def resolve(rows, devices):
    """Plan rows as entries, with every device of the schematic placed exactly once."""
    shares = collections.Counter(e.lstrip("~")[:-1] for row in rows for e in row if e.endswith("*"))
    placed, entries, errors = collections.Counter(), [], []
    for row in rows:
        line = []
        for text in row:
            if text.strip("<>") in ("ptap", "ntap"):
                line.append(Entry(False, "tap", text, 0, None))
                continue
            mirrored, optional = text.startswith("~"), text.endswith("?")
            text = text.lstrip("~").rstrip("?")
            if text.startswith("dummy:"):
                base = text[6:]
                if base not in devices:
                    errors.append(f"{base}: dummy of a device that is not in the schematic")
                else:
                    line.append(Entry(mirrored, "dummy", base, 1, None))
                continue
            base, star, count = text.partition("*")
            members, joints, w, segment = string_of(base, devices) if (
                base not in devices or devices[base].model == "res_high_po") else ([], None, 0, 0)
            if joints:
                placed.update({m: devices[m].count for m in members})
                line.append(Entry(mirrored, "res", base, 1, (joints, w, segment)))
                continue
            if base not in devices:
                if not optional:
                    errors.append(f"{base}: in the placement plan, not in the schematic")
                continue
            total = devices[base].count
            if star and not count:
                if total % shares[base]:
                    errors.append(f"{base}: {total} copies do not split into {shares[base]} equal arrays")
                copies = total // shares[base]
            else:
                copies = int(count or 1)
            placed[base] += copies
            sort = "cap" if devices[base].model == "cap_mim_m3_1" else "mos"
            line.append(Entry(mirrored, sort, base, copies, None))
        entries.append(line)
    for name, device in sorted(devices.items()):
        if not placed[name]:
            errors.append(f"{name}: in the schematic, not in the placement plan")
        elif placed[name] != device.count:
            errors.append(f"{name}: {device.count} in the schematic, {placed[name]} placed")
    if errors:
        fail("placement plan and schematic differ\n  " + "\n  ".join(dict.fromkeys(errors)))
    return entries


# =============================================================================
# Items
# =============================================================================
class Item:
    """One placed piece: shapes and pins in local nm, top edge at y = 0."""

    def __init__(self, kind, sort):
        self.kind = kind      # "n", "p" or "" for the well it needs
        self.sort = sort      # mos, tap, res or cap
        self.shapes = []      # (layer, x0, y0, x1, y1)
        self.pins = []        # (x, y, net, layer) where a metal2 riser starts

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def extent(self, layers=None):
        chosen = [s for s in self.shapes if layers is None or s[0] in layers]
        return (min(s[1] for s in chosen), min(s[2] for s in chosen),
                max(s[3] for s in chosen), max(s[4] for s in chosen))

    def moved(self, dx, dy):
        self.shapes = [(s[0], s[1] + dx, s[2] + dy, s[3] + dx, s[4] + dy) for s in self.shapes]
        self.pins = [(p[0] + dx, p[1] + dy, p[2], p[3]) for p in self.pins]
        return self

    def mirrored(self):
        self.shapes = [(s[0], -s[3], s[2], -s[1], s[4]) for s in self.shapes]
        self.pins = [(-p[0], p[1], p[2], p[3]) for p in self.pins]
        return self


def column(start, stop, size, space, margin):
    """Centres of a row of cuts between start and stop."""
    room = stop - start - 2 * margin
    count = max(1, (room - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    first = (start + stop - span) // 10 * 5 + size // 2
    return [first + k * (size + space) for k in range(count)]


def via1_pad(item, x, y):
    item.box(MET1, x - 130, y - 170, x + 130, y + 170)
    item.cut(VIA1, x, y, 150)


def contact_column(item, x, half_w, below=0):
    """Source or drain contacts up to metal1, run `below` past the diffusion to a strap."""
    contacts = column(-half_w, half_w, 170, 170, 60)
    cuts = column(-half_w, half_w, 170, 190, 60)
    for y in contacts:
        item.cut(LICON, x, y, 170)
    for y in cuts:
        item.cut(MCON, x, y, 170)

    # li1 and metal1 end at their contacts, clear of the neighbouring columns
    item.box(LI, x - 85, min(contacts[0] - 170, cuts[0] - 85),
             x + 85, max(contacts[-1] + 170, cuts[-1] + 85))
    item.box(MET1, x - 115, -half_w - below if below else cuts[0] - 145, x + 115, cuts[-1] + 145)


def gate_contact(item, head_y, reach, gate_x, net, contact_x=0):
    """Poly contact carried on li1 to its pin at gate_x."""
    item.cut(LICON, contact_x, head_y, 170)
    item.box(LI, contact_x - reach, head_y - 85, max(contact_x + reach, gate_x + 165), head_y + 85)
    item.cut(MCON, gate_x, head_y, 170)
    via1_pad(item, gate_x, head_y)
    item.pins.append((gate_x, head_y, net, MET1))


def mos(model, w, l, drain, gate, source):
    """Single-finger MOS, gate vertical, source left, gate pin at the top."""
    item = Item(KIT[model], "mos")
    half_l, half_w = l // 2, w // 2
    contact_x = half_l + 60 + 85
    edge = half_l + 290
    head = max(330, l)
    head_y = half_w + 320

    item.box(DIFF, -edge, -half_w, edge, half_w)
    item.box(NSDM if item.kind == "n" else PSDM, -edge - 125, -half_w - 125, edge + 125, half_w + 125)
    item.box(POLY, -half_l, -half_w - 130, half_l, half_w + 155)
    item.box(POLY, -head // 2, half_w + 155, head // 2, half_w + 485)
    item.box(NPC, -185, half_w + 135, 185, half_w + 505)
    if model.endswith("_lvt"):
        item.box(LVTN, -half_l - 180, -half_w - 180, half_l + 180, half_w + 180)

    # source and drain columns
    for x, net in ((-contact_x, source), (contact_x, drain)):
        contact_column(item, x, half_w)
        via1_pad(item, x, half_w - 170)
        item.pins.append((x, half_w - 170, net, MET1))

    # gate pin, taken past the drain when the channel is short
    gate_contact(item, head_y, head // 2, 0 if contact_x >= 450 else contact_x + 450, gate)
    return item.moved(0, -(half_w + 505))


def mos_array(model, w, l, fingers, inner, gate, outer, ends=None):
    """Fingers sharing diffusions: outer columns joined below, inner ones above."""
    ends = dict(ARRAY_PINS, **(ends or {}))
    item = Item(KIT[model], "mos")
    half_l, half_w = l // 2, w // 2
    pitch = l + 290
    xs = [k * pitch for k in range(fingers + 1)]
    odd = xs[1::2]
    gates = [x + pitch // 2 for x in xs[:-1]]
    head_y = half_w + 320
    strap_y = half_w + 710

    item.box(DIFF, -145, -half_w, xs[-1] + 145, half_w)
    item.box(NSDM if item.kind == "n" else PSDM, -270, -half_w - 125, xs[-1] + 270, half_w + 125)
    for x in gates:
        item.box(POLY, x - half_l, -half_w - 130, x + half_l, half_w + 155)
    gate_x = xs[-1] + 450 if ends["gate"] == "last" else xs[0] - 450
    item.box(POLY, min(gates[0] - half_l, gate_x - 165), half_w + 155,
             max(gates[-1] + half_l, gate_x + 165), half_w + 485)
    item.box(NPC, gate_x - 185, half_w + 135, gate_x + 185, half_w + 505)
    if model.endswith("_lvt"):
        item.box(LVTN, gates[0] - half_l - 180, -half_w - 180, gates[-1] + half_l + 180, half_w + 180)

    # outer columns to a strap below, inner columns to a strap above
    for k, x in enumerate(xs):
        contact_column(item, x, half_w, 440 if k % 2 == 0 else 0)
        if k % 2:
            item.box(MET1, x - 115, half_w - 200, x + 115, strap_y)
    outer_x = xs[:-1:2] if fingers % 2 else xs[::2]
    item.box(MET1, outer_x[0] - 115, -half_w - 440, outer_x[-1] + 115, -half_w - 140)
    item.box(MET1, odd[0] - 115, strap_y - 150, odd[-1] + 115, strap_y + 150)
    outer_pin = outer_x[0] if ends["outer"] == "first" else outer_x[-1]
    via1_pad(item, outer_pin, half_w - 170)
    item.pins.append((outer_pin, half_w - 170, outer, MET1))
    inner_pin = {"first": odd[0], "middle": odd[(len(odd) - 1) // 2], "last": odd[-1]}[ends["inner"]]
    via1_pad(item, inner_pin, strap_y)
    item.pins.append((inner_pin, strap_y, inner, MET1))

    # gate pin at the end of the poly bar
    gate_contact(item, head_y, 165, gate_x, gate, gate_x)
    return item.moved(0, -(half_w + 900))


def tap(kind, height):
    """Substrate (ptap) or well (ntap) contact column with its pin at the top."""
    item = Item("p" if kind == "ntap" else "n", "tap")
    item.box(TAP, -205, -height, 205, 0)
    item.box(PSDM if kind == "ptap" else NSDM, -330, -height - 125, 330, 125)
    for y in column(-height, 0, 170, 170, 120):
        item.cut(LICON, 0, y, 170)
    item.box(LI, -85, -height + 30, 85, -30)
    for y in column(-height + 30, -30, 170, 190, 60):
        item.cut(MCON, 0, y, 170)
    item.box(MET1, -115, -height + 20, 115, -20)
    via1_pad(item, 0, -190)
    item.pins.append((0, -190, "vdd" if kind == "ntap" else "vss", MET1))
    return item.moved(0, -200)


def tap_strip(kind, x0, x1, y, column_x, column_bottom):
    """Tap run under a group of devices, joined to its tap column."""
    item = Item("p" if kind == "ntap" else "n", "tap")
    implant = PSDM if kind == "ptap" else NSDM
    left, right = min(x0, column_x - 205), max(x1, column_x + 205)
    item.box(TAP, left, y - 205, right, y + 205)
    item.box(implant, left - 125, y - 330, right + 125, y + 330)

    # contacts clear of the column's own
    low, high = (column_x + 375, right) if x1 > column_x else (left, column_x - 375)
    for x in column(low, high, 170, 170, 120):
        item.cut(LICON, x, y, 170)
    item.box(LI, left + 30, y - 85, right - 30, y + 85)
    for x in column(low + 30, high - 30, 170, 190, 60):
        item.cut(MCON, x, y, 170)
    item.box(MET1, left + 20, y - 115, right - 20, y + 115)
    if y - 205 < column_bottom:
        item.box(TAP, column_x - 205, y, column_x + 205, column_bottom + 200)
        item.box(implant, column_x - 330, y, column_x + 330, column_bottom + 200)
        item.box(LI, column_x - 85, y, column_x + 85, column_bottom + 200)
        item.box(MET1, column_x - 115, y, column_x + 115, column_bottom + 200)
    return item


def head_half(w):
    """Half width of a resistor head's metal1, enclosing its mcon slots."""
    return max(130, w // 2 - 50) if w < 700 else max(470, w // 2 - 50)


def poly_segment(item, x, w, length, top):
    """One res_high_po segment, body from top - 2280 - length to top - 2280."""
    body_hi = top - 2280
    body_lo = body_hi - length
    item.box(POLY, x - w // 2, body_lo - 2080, x + w // 2, body_hi + 2080)
    item.box(POLYRES, x - w // 2, body_lo, x + w // 2, body_hi)
    item.box(RPM, x - w // 2 - 460, body_lo - 2280, x + w // 2 + 460, body_hi + 2280)
    item.box(PSDM, x - w // 2 - 110, body_lo - 2190, x + w // 2 + 110, body_hi + 2190)
    item.box(NPC, x - w // 2 - 95, body_lo - 2175, x + w // 2 + 95, body_hi + 2175)
    slots = [0] if w < 700 else [-355, 355]
    ends = []
    for lo, hi in ((body_hi, body_hi + 2000), (body_lo - 2000, body_lo)):
        for dx in slots:
            item.box(LICON, x + dx - 95, lo, x + dx + 95, hi)
        item.box(LI, x - w // 2, lo - 80, x + w // 2, hi + 80)
        for y in column(lo, hi, 170, 190, 20):
            for dx in slots:
                item.cut(MCON, x + dx, y, 170)
        half = head_half(w)
        item.box(MET1, x - half, lo + 25, x + half, hi + 50)
        ends.append((lo + 25, hi + 50))
    return ends   # (top end, bottom end) metal1 spans


def resistor(joints, w, segment, dummies):
    """Segments in series, joined at alternate ends, net joints[k] above segment k."""
    item = Item("", "res")
    count = len(joints) - 1
    xs = [k * (w + 700) for k in range(count + 2 * dummies)]
    spans = [poly_segment(item, x, w, segment, 0) for x in xs]
    live = xs[dummies:dummies + count]
    half = head_half(w)
    for k in range(count - 1):
        top, bottom = spans[dummies + k]
        lo, hi = bottom if k % 2 == 0 else top
        item.box(MET1, live[k], hi - 300, live[k + 1], hi)

    # string ends, the last one at the bottom for an odd count
    (_, top_hi), (bottom_lo, bottom_hi) = spans[0]
    via1_pad(item, live[0], top_hi - 170)
    item.pins.append((live[0], top_hi - 170, joints[0], MET1))
    if count % 2 == 0:
        via1_pad(item, live[-1], top_hi - 170)
        item.pins.append((live[-1], top_hi - 170, joints[-1], MET1))
    elif dummies and joints[-1] == "vss":
        item.box(MET1, live[-1], bottom_lo, xs[dummies + count], bottom_lo + 300)
    else:
        y = (bottom_lo + bottom_hi) // 20 * 10
        item.box(MET1, live[-1], y - 170, live[-1] + 420, y + 170)
        via1_pad(item, live[-1] + 420, y)
        item.pins.append((live[-1] + 420, y, joints[-1], MET1))

    # dummy segments, shorted and tied to VSS
    for k in list(range(dummies)) + list(range(len(xs) - dummies, len(xs))):
        (_, top_hi), (bottom_lo, _) = spans[k]
        item.box(MET1, xs[k] - half, bottom_lo, xs[k] + half, top_hi)
        via1_pad(item, xs[k], top_hi - 170)
        item.pins.append((xs[k], top_hi - 170, "vss", MET1))
    return item


def capacitor(w, l, top, bottom):
    """MIM with metal3 bottom plate and metal4 top plate, both pins at the top."""
    item = Item("", "cap")
    x0, y1 = 500, -3000
    x1, y0 = x0 + w, y1 - l
    item.box(CAPM, x0, y0, x1, y1)
    item.box(MET3, x0 - 200, y0 - 200, x1 + 200, y1 + 200)
    item.box(MET4, x0 + 200, y0 + 200, x1 - 200, y1 - 200)
    for x in column(x0, x1, 200, 200, 400):
        for y in column(y0, y1, 200, 200, 400):
            item.cut(VIA3, x, y, 200)

    # bottom plate tab
    item.box(MET3, x0 - 200, y1, x0 + 400, -200)
    item.cut(VIA2, x0 + 100, -450, 200)
    item.pins.append((x0 + 100, -450, bottom, MET3))

    # top plate strap to a metal3 island
    item.box(MET4, x1 - 800, y1 - 200, x1 - 200, -200)
    item.box(MET3, x1 - 800, -1400, x1 - 200, -200)
    item.cut(VIA3, x1 - 500, -1100, 200)
    item.cut(VIA2, x1 - 500, -450, 200)
    item.pins.append((x1 - 500, -450, top, MET3))
    return item


def build_item(entry, devices):
    if entry.sort == "res":
        joints, w, segment = entry.string
        return resistor(joints, w, segment, 1 if entry.name in RESISTOR_DUMMIES else 0)
    device = devices[entry.name]
    if entry.sort == "cap":
        return capacitor(device.w, device.l, *device.nets)
    if entry.sort == "dummy":
        rail = BODY[KIT[device.model]]
        item = mos(device.model, device.w, device.l, rail, rail, rail)
        return item.mirrored() if entry.mirrored else item

    drain, gate, source = device.nets
    inner, outer = (source, drain) if INNER.get(entry.name) == "s" else (drain, source)
    if entry.name in FOLDED and entry.copies == 1:
        if device.w % 10:
            fail(f"{entry.name}: w={device.w} nm does not fold into two fingers on the 5 nm grid")
        item = mos_array(device.model, device.w // 2, device.l, 2, inner, gate, outer)
    elif entry.copies > 1:
        item = mos_array(device.model, device.w, device.l, entry.copies, inner, gate, outer,
                         ARRAYS.get(entry.name))
    else:
        item = mos(device.model, device.w, device.l, drain, gate, source)
    return item.mirrored() if entry.mirrored else item


# =============================================================================
# Rows and channels
# =============================================================================
def spacing(left, right):
    if "cap" in (left.sort, right.sort):
        return CAP_GAP
    if "res" in (left.sort, right.sort):
        return RES_GAP
    return WELL_GAP if (left.kind == "p") != (right.kind == "p") else GAP


def place_row(entries, devices):
    """Items left to right, tops at y = 0, with a tap added where latch-up needs one."""
    items = [e.name if e.sort == "tap" else build_item(e, devices) for e in entries]
    depth = max(-i.extent([DIFF, MET3, POLY])[1] for i in items if not isinstance(i, str))
    height = max(1000, min(depth - 800, 6000)) // 10 * 10
    runs = {}
    for k, name in enumerate(items):
        if isinstance(name, str):
            items[k] = tap(name.strip("<>"), height)
            runs[id(items[k])] = name
    while True:
        placed, x = [], 0
        for item in items:
            x = put(placed, item, x)
        placed += strips(placed, runs)
        short = next((k for k, item in enumerate(items)
                      if item.sort == "mos" and not reached(placed, k)), None)
        if short is None:
            return placed

        # a tap beside the item, on the side that has none yet
        kind = items[short].kind
        sides = [0 <= k < len(items) and items[k].sort == "tap" and items[k].kind == kind
                 for k in (short - 1, short + 1)]
        if all(sides):
            fail(f"a {'pfet' if kind == 'p' else 'nfet'} array is too wide for taps on both sides")
        items.insert(short + 1 if sides[0] else short, tap("ntap" if kind == "p" else "ptap", height))


def strips(placed, runs):
    """Tap runs under the devices of one well beside a "ptap>" or "<ntap" column."""
    extra = []
    for k, column_item in enumerate(placed):
        name = runs.get(id(column_item), "")
        step = 1 if name.endswith(">") else -1 if name.startswith("<") else 0
        group, j = [], k + step
        while step and 0 <= j < len(placed) and (placed[j].sort, placed[j].kind) == ("mos", column_item.kind):
            group.append(placed[j])
            j += step
        if not group:
            continue
        # implant 400 nm under the lowest shape of the group
        column_left, column_bottom, column_right, _ = column_item.extent([TAP])
        y = min(i.extent()[1] for i in group) - 730
        x0 = min(i.extent([DIFF])[0] for i in group)
        x1 = max(i.extent([DIFF])[2] for i in group)
        column_x = (column_left + column_right) // 2
        extra.append(tap_strip(name.strip("<>"), x0, x1, y, column_x, column_bottom))
    return extra


def reached(items, index):
    """Every point of an item's diffusion within TAP_REACH of a tap of its own well."""
    low, _, high, _ = items[index].extent([DIFF])
    covered = sorted((t[0] - TAP_REACH, t[2] + TAP_REACH) for t in (
        i.extent([TAP]) for i in items if i.sort == "tap" and i.kind == items[index].kind))
    for start, stop in covered:
        if start <= low <= stop:
            low = stop
    return low >= high


def put(placed, item, x):
    left, _, right, _ = item.extent()
    if placed:
        x += spacing(placed[-1], item)
    item.moved(x - left, 0)
    placed.append(item)
    return x + right - left


def wells(items):
    groups, current = [], []
    for item in items + [None]:
        if item is not None and item.kind == "p":
            current.append(item)
        elif current:
            groups.append(current)
            current = []
    boxes = []
    for group in groups:
        spans = [i.extent([DIFF, TAP]) for i in group]
        boxes.append((min(s[0] for s in spans) - 200, min(s[1] for s in spans) - 200,
                      max(s[2] for s in spans) + 200, max(s[3] for s in spans) + 200))
    return boxes


def assign_tracks(pins, global_nets, trunk_x):
    spans = {}
    for x, _, net, _ in pins:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    for net in spans:
        lo, hi = spans[net]
        if net in global_nets:
            lo = trunk_x[net]
        if hi - lo < 800:
            lo, hi = (lo + hi) // 2 - 400, (lo + hi) // 2 + 400
        spans[net] = (lo - 200, hi + 200)
    order = sorted(spans, key=lambda n: (n not in global_nets, spans[n][0], n))
    tracks, ends = {}, []
    for net in QUIET:
        if net in spans:
            tracks[net] = len(ends)
            ends += [sys.maxsize] * (1 + QUIET[net])
    for net in (n for n in order if n not in tracks):
        lo, hi = spans[net]
        for k, end in enumerate(ends):
            if net not in global_nets and end + TRACK_GAP <= lo:
                tracks[net] = k
                ends[k] = hi
                break
        else:
            tracks[net] = len(ends)
            ends.append(hi)
    return tracks, spans, len(ends)


def check_risers(pins, row):
    xs = sorted(p[0] for p in pins)
    for a, b in zip(xs, xs[1:]):
        if b - a < STUB_PITCH:
            fail(f"risers at x={a} and x={b} nm are too close in row {row}")


# =============================================================================
# Drawing
# =============================================================================
def draw(schematic=SCHEMATIC, build=BUILD):
    lines, subckts = read_schematic(schematic)
    ports, devices = flatten(subckts)
    rows = [place_row(entries, devices) for entries in resolve(plan(devices), devices)]

    rows_of = {}
    for index, items in enumerate(rows):
        for item in items:
            for pin in item.pins:
                rows_of.setdefault(pin[2], set()).add(index)
    global_nets = sorted(n for n, found in rows_of.items() if len(found) > 1)
    trunk_x = {net: -TRUNK_MARGIN - k * TRUNK_PITCH for k, net in enumerate(global_nets)}

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("rms_core")

    def rect(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                 layer=layer[0], datatype=layer[1]))

    def label(layer, net, x, y):
        cell.add(gdstk.Label(net.upper(), (x / 1000, y / 1000), layer=LABEL[layer][0],
                             texttype=LABEL[layer][1]))

    # rows bottom up, each with its channel above
    top, trunk_span, labelled = 0, {}, set()
    for index, items in enumerate(rows):
        depth = max(-i.extent()[1] for i in items)
        row_top = top + depth
        pins = []
        for item in items:
            item.moved(0, row_top)
            pins += item.pins
            for shape in item.shapes:
                rect(*shape)
        for box in wells(items):
            rect(NWELL, *box)
        check_risers(pins, index)

        tracks, spans, count = assign_tracks(pins, global_nets, trunk_x)
        track_y = {net: row_top + CHANNEL_MARGIN + TRACK_PITCH * k for net, k in tracks.items()}
        for net, (lo, hi) in spans.items():
            y = track_y[net]
            rect(MET3, lo, y - TRACK // 2, hi, y + TRACK // 2)
            if net in ports and net not in global_nets and net not in labelled:
                label(MET3, net, (lo + hi) // 2, y)
                rect(PIN[MET3], lo, y - TRACK // 2, hi, y + TRACK // 2)
                labelled.add(net)
            if net in global_nets:
                rect(VIA2, trunk_x[net] - 100, y - 100, trunk_x[net] + 100, y + 100)
                lo_y, hi_y = trunk_span.get(net, (y, y))
                trunk_span[net] = (min(lo_y, y), max(hi_y, y))
        for x, y, net, layer in pins:
            ty = track_y[net]
            rect(MET2, x - STUB // 2, y - (185 if layer == MET3 else 160), x + STUB // 2, ty + 185)
            rect(VIA2, x - 100, ty - 100, x + 100, ty + 100)
        top = row_top + CHANNEL_MARGIN + TRACK_PITCH * max(count - 1, 0) + CHANNEL_MARGIN + 1200

    # trunks
    for net, (lo, hi) in trunk_span.items():
        x = trunk_x[net]
        rect(MET2, x - STUB // 2, lo - 185, x + STUB // 2, hi + 185)
        if net in ports:
            label(MET2, net, x, (lo + hi) // 2)
            rect(PIN[MET2], x - STUB // 2, lo - 185, x + STUB // 2, hi + 185)
            labelled.add(net)
    missing = set(ports) - labelled
    if missing:
        fail(f"ports without a label: {sorted(missing)}")

    os.makedirs(build, exist_ok=True)
    library.write_gds(os.path.join(build, "rms_core.gds"), timestamp=datetime.datetime(2000, 1, 1))
    write_lvs_netlist(lines, os.path.join(build, "rms_core.sp"))
    box = cell.bounding_box()
    return devices, (box[1][0] - box[0][0], box[1][1] - box[0][1])


def main():
    try:
        devices, (width, height) = draw()
    except LayoutError as error:
        sys.exit(f"rms_core.py: {error}")
    if "--devices" in sys.argv:
        for name, device in sorted(devices.items()):
            print(f"{name:<14}{device.model:<16}w={device.w / 1000:<7g}l={device.l / 1000:<6g}"
                  f"m={device.count:<4}{' '.join(device.nets)}")
    print(f"rms_core: {len(devices)} devices, {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main()
