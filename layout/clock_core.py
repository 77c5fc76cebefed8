# Clock core layout
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
BLOCKS = {"xdiv": "divider", "xsel": "phase_selector", "xbuf": "lo_buffer"}

# Layers as (layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)

# Pitches and clearances, um
TRACK_PITCH = 1.4
TRACK_WIDTH = 0.3
TRUNK_PITCH = 1.6
TRUNK_WIDTH = 0.3
DEVICE_GAP = 1.0
TAP_EVERY = 24.0
BAND_MARGIN = 0.9
ROW_MARGIN = 1.2
GATE_PAD_LOW = 0.25
GATE_PAD_HIGH = 0.55

# Rows from the bottom: kind, block, left-half devices from the axis outwards.
# The right half holds each device's partner, found by mirror_name.
ROWS = [
    ("n", "xdiv", ["XMNDMP", "XMNDMN", "XMNKMP", "XMNKMN", "XMN1LO180", "XMN1LO0",
                   "XMNCMP", "XMNCMN", "XMNAP", "XMNIP"]),
    ("p", "xdiv", ["XMPDMP", "XMPDMN", "XMPKMP", "XMPKMN", "XMP1LO180", "XMP1LO0",
                   "XMPCMP", "XMPCMN", "XMPAP", "XMPIP"]),
    ("n", "xdiv", ["XMN2LO0", "XMN2LO180", "XMN3LO0", "XMN3LO180"]),
    ("p", "xdiv", ["XMP2LO0", "XMP2LO180", "XMP3LO0", "XMP3LO180"]),
    ("n", "xsel", ["XMNSI", "XMNDA1", "XMNDB1", "XMNDC1",
                   "XMNDA3", "XMNDB3", "XMNDC3"]),
    ("p", "xsel", ["XMPSI", "XMPDA1", "XMPDB1", "XMPDC1",
                   "XMPDA3", "XMPDB3", "XMPDC3"]),
]


def multiplexer_rows(line, extra=()):
    return [("n", "xsel", [f"XMN{kind}{line}{index}" for index in "1234" for kind in "PS"]
             + [f"XMN4{line}{stack}{position}" for stack in "0123" for position in "0123"]
             + [f"XMN{name}" for name in extra]),
            ("p", "xsel", [f"XMP{kind}{line}{index}" for index in "1234" for kind in "PS"]
             + [f"XMP4{line}{stack}" for stack in "0123"]
             + [f"XMP{name}" for name in extra])]


# The LO buffers sit between the two multiplexer stripes, so ip_sel and in_sel run alike.
# The selector's back-to-back pairs stand beside the first buffer stages that their nets drive.
ROWS += multiplexer_rows("IP")
ROWS += [
    ("n", "xbuf", ["XMNIP4", "XMNIP3", "XMNIP2", "XMNIP1", "xsel:XMNXIP", "XMNXIP",
                   "XMNIN4", "XMNIN3", "XMNIN2", "XMNIN1", "xsel:XMNXIN", "XMNXIN"]),
    ("p", "xbuf", ["XMPIP4", "XMPIP3", "XMPIP2", "XMPIP1", "xsel:XMPXIP", "XMPXIP",
                   "XMPIN4", "XMPIN3", "XMPIN2", "XMPIN1", "xsel:XMPXIN", "XMPXIN"]),
]
ROWS += multiplexer_rows("IN")

LO_LINES = [("ip", "qp"), ("in", "qn")]
TAPS = {"n": "ptap", "p": "ntap"}
SHIELD = "shield"
RAILS = {"n": "vss", "p": "vdd"}

# Nets whose tracks span the same stretch in every band, so their loads match
MATCHED = [("lo0", "lo90", "lo180", "lo270"), ("xdiv_ckp", "xdiv_ckn"), ("ip_sel", "qp_sel", "in_sel", "qn_sel"),
           ("xdiv_lo0_a", "xdiv_lo90_a", "xdiv_lo180_a", "xdiv_lo270_a")]
MATCHED += [tuple(f"xbuf_{line}_{stage}" for line in ("ip", "qp", "in", "qn")) for stage in "123"]
MATCHED += [tuple(f"xsel_{line}_y{index}" for line in ("ip", "qp", "in", "qn")) for index in "1234"]
GROUP_OF = {net: group for group in MATCHED for net in group}


def mirror_name(block, name):
    """Partner of a device in the Q half."""
    if block == "xdiv":
        if re.fullmatch(r"XM[NP][CDYK]M[PN]", name):
            return name[:4] + "S" + name[5:]
        if name[3:] in ("IP", "AP"):
            return name[:4] + "N"
        return name.replace("LO180", "LO270").replace("LO0", "LO90")
    if re.fullmatch(r"XM[NP](DA|DB|DC)[13]", name):
        return name[:-1] + str(int(name[-1]) + 1)
    if name in ("XMNSI", "XMPSI"):
        return name[:-1] + "Q"
    return name.replace("IP", "QP").replace("IN", "QN")


# Netlists
def value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subcircuit(path, name):
    devices = {}
    ports = None
    inside = False
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt") and line.split()[1] == name:
            ports = line.split()[2:]
            inside = True
            continue
        if not inside:
            continue
        if line.lower().startswith(".ends"):
            break
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        params = dict(field.split("=") for field in fields[6:] if "=" in field)
        model = fields[5]
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise SystemExit(f"layout: {path.name}: {fields[0]} has model {model}")
        devices[fields[0].upper()] = {
            "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "kind": "n" if model.endswith("nmos") else "p",
            "w": value(params["w"]), "l": value(params["l"]), "ng": int(params.get("ng", "1")),
        }
    if ports is None:
        raise SystemExit(f"layout: no subcircuit {name} in {path}")
    return ports, devices


def read_core():
    core_ports = None
    instances = {}
    for raw in (ROOT / "spice" / "clock_core.spice").read_text().splitlines():
        fields = raw.split()
        if fields and fields[0].lower() == ".subckt":
            core_ports = fields[2:]
        elif fields and fields[0].lower() in BLOCKS:
            instances[fields[0].lower()] = fields[1:-1]
    devices = {}
    for instance, block in BLOCKS.items():
        ports, block_devices = read_subcircuit(ROOT / "spice" / f"{block}.spice", block)
        nets = dict(zip(ports, instances[instance]))
        for name, device in block_devices.items():
            for terminal in "dgsb":
                local = device[terminal]
                device[terminal] = nets.get(local, f"{instance}_{local}")
            devices[(instance, name)] = device
    return core_ports, devices


# Kit cells
def cell_name(kind, w, l, ng):
    return f"{kind}mos_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def make_device_cells(wanted):
    spec = {}
    for name, (pcell, params) in wanted.items():
        spec[name] = [pcell, params]
    BUILD.mkdir(parents=True, exist_ok=True)
    spec_path = BUILD / "devices.json"
    out_path = BUILD / "devices.gds"
    spec_path.write_text(json.dumps(spec, indent=1))
    env = dict(os.environ, KLAYOUT_PATH=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"))
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "devices.py"),
               "-rd", f"spec={spec_path}", "-rd", f"out={out_path}"]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not out_path.exists():
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit("layout: KLayout could not make the device cells")
    return {cell.name: cell for cell in gdstk.read_gds(str(out_path)).cells}


def shapes_on(cell, layer):
    boxes = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(boxes)


class Footprint:
    """Active box, source/drain strips and gate fingers of one kit cell."""

    def __init__(self, cell, tap=False):
        self.cell = cell
        active = shapes_on(cell, ACTIV)
        self.x0 = min(box[0] for box in active)
        self.x1 = max(box[2] for box in active)
        self.height = max(box[3] for box in active) - min(box[1] for box in active)
        self.tap = tap
        if tap:
            self.strips = [((self.x0 + self.x1) / 2, 0.3)]
            self.fingers = []
            return
        fingers = shapes_on(cell, POLY)
        self.fingers = sorted({(box[0], box[2]) for box in fingers})
        strips = [box for box in shapes_on(cell, METAL1) if box[3] - box[1] > 0.2]
        centres = sorted({round((box[0] + box[2]) / 2, 3) for box in strips})
        self.strips = [(centre, 0.16) for centre in centres]
        if len(self.strips) != len(self.fingers) + 1:
            raise SystemExit(f"layout: {cell.name}: {len(self.strips)} strips for {len(self.fingers)} fingers")

    @property
    def width(self):
        return self.x1 - self.x0


# Drawing helpers
def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def main():
    core_ports, devices = read_core()

    # Pair every device with its mirror partner
    placed = set()
    rows = []
    for kind, row_block, left_names in ROWS:
        pairs = []
        for entry in left_names:
            block, name = entry.split(":") if ":" in entry else (row_block, entry)
            partner = mirror_name(block, name)
            for key in ((block, name), (block, partner)):
                if key not in devices:
                    raise SystemExit(f"layout: no device {key[1]} in {BLOCKS[block]}")
                if key in placed:
                    raise SystemExit(f"layout: {key[1]} of {BLOCKS[block]} is placed twice")
                if devices[key]["kind"] != kind:
                    raise SystemExit(f"layout: {key[1]} does not belong in a {kind} row")
                placed.add(key)
            pairs.append(((block, name), (block, partner)))
        rows.append((kind, pairs))
    missing = sorted(set(devices) - placed)
    if missing:
        raise SystemExit(f"layout: devices not placed: {missing}")

    # Dummies take the gate length and finger width of the outermost device
    def dummy(kind, neighbour):
        rail = "vss" if kind == "n" else "vdd"
        return {"d": rail, "g": rail, "s": rail, "b": rail, "kind": kind,
                "w": 2 * neighbour["w"] / neighbour["ng"], "l": neighbour["l"], "ng": 2}

    # Collect kit cells
    wanted = {"ptap": ("ptap1", {"w": "1u", "l": "2u"}), "ntap": ("ntap1", {"w": "1u", "l": "2u"})}
    def register(device):
        # The kit's PCell draws a finger under 0.3 um off the 10 nm grid without contacts
        finger = device["w"] / device["ng"]
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise SystemExit(f"layout: a finger of {finger:g} um gets no contacts from the kit's PCell")
        name = cell_name(device["kind"], device["w"], device["l"], device["ng"])
        params = {"w": f"{device['w']:.4g}u", "l": f"{device['l']:.4g}u", "ng": str(device["ng"])}
        wanted[name] = (f"{device['kind']}mos", params)
        device["cell"] = name

    row_items = []
    for kind, pairs in rows:
        first = devices[pairs[0][0]]
        last = devices[pairs[-1][0]]
        left = [("tap", None), ("device", dummy(kind, first))]
        right = [("tap", None), ("device", dummy(kind, devices[pairs[0][1]]))]
        for left_key, right_key in pairs:
            left.append(("device", devices[left_key]))
            right.append(("device", devices[right_key]))
        left += [("device", dummy(kind, last)), ("tap", None)]
        right += [("device", dummy(kind, devices[pairs[-1][1]])), ("tap", None)]
        for _, device in left + right:
            if device is not None:
                register(device)
        row_items.append((kind, left, right))

    cells = make_device_cells(wanted)
    footprints = {name: Footprint(cells[name], tap=name.endswith("tap")) for name in wanted}

    # Place each half outwards from the centre, with taps no farther apart than TAP_EVERY.
    # A stripe is an NMOS row with the PMOS row above it. Where both rows list partners one for one,
    # the devices share columns, so the gates of an inverter meet on one straight Metal1 line.
    def lay_out_stripe(n_items, p_items):
        aligned = len(n_items) == len(p_items)
        lists = [n_items, p_items] if aligned else [n_items]
        placed_rows = [[] for _ in lists]
        x = 0.0
        since_tap = 0.0
        for index in range(len(lists[0])):
            column = [items[index] for items in lists]
            if column[0][0] == "device":
                width = max(footprints[device["cell"]].width for _, device in column)
                if since_tap + width > TAP_EVERY and index < len(lists[0]) - 2:
                    for row, kind in zip(placed_rows, "np"):
                        row.append((x, TAPS[kind], {"s": RAILS[kind]}))
                    x += footprints["ptap"].width + DEVICE_GAP
                    since_tap = 0.0
                for row, (_, device) in zip(placed_rows, column):
                    row.append((x + (width - footprints[device["cell"]].width) / 2, device["cell"], device))
                since_tap += width + DEVICE_GAP
            else:
                for row, kind in zip(placed_rows, "np"):
                    row.append((x, TAPS[kind], {"s": RAILS[kind]}))
                width = footprints["ptap"].width
                since_tap = 0.0
            x += width + DEVICE_GAP
        if not aligned:
            placed_rows.append(lay_out_stripe(p_items, p_items)[0])
            placed_rows[1] = [(offset, "ntap" if name == "ptap" else name, device)
                              for offset, name, device in placed_rows[1]]
            placed_rows[1] = [(offset, name, {"s": "vdd"} if name == "ntap" else device)
                              for offset, name, device in placed_rows[1]]
        return placed_rows

    # Horizontal positions, um from the centre zone
    halves = []
    for stripe in range(0, len(row_items), 2):
        (n_kind, n_left, n_right), (p_kind, p_left, p_right) = row_items[stripe], row_items[stripe + 1]
        if (n_kind, p_kind) != ("n", "p"):
            raise SystemExit("layout: rows must alternate NMOS and PMOS")
        left = lay_out_stripe(n_left, p_left)
        right = lay_out_stripe(n_right, p_right)
        halves.append(("n", [left[0], right[0]]))
        halves.append(("p", [left[1], right[1]]))

    # Bands: below an NMOS row its sources and drains, above it its gates, then the PMOS gates,
    # the PMOS row and above it its sources and drains
    def band_of(row_index, terminal):
        stripe, upper = divmod(row_index, 2)
        if upper:
            return 4 * stripe + (2 if terminal == "g" else 3)
        return 4 * stripe + (1 if terminal == "g" else 0)

    def gate_centre(footprint):
        return (footprint.fingers[0][0] + footprint.fingers[-1][1]) / 2

    # Connections, before the centre zone is known: (net, x, side, row)
    connections = {}
    joined = set()
    for row_index, (kind, row) in enumerate(halves):
        for side, half in enumerate(row):
            sign = -1 if side == 0 else 1
            below = {}
            if kind == "p":
                for offset, name, device in halves[row_index - 1][1][side]:
                    footprint = footprints[name]
                    if footprint.fingers:
                        below[round(offset + gate_centre(footprint) - footprint.x0, 4)] = device["g"]
            for offset, name, device in half:
                footprint = footprints[name]
                for strip_index, (centre, _) in enumerate(footprint.strips):
                    x = sign * (offset + centre - footprint.x0)
                    net = device["s"] if strip_index % 2 == 0 else device["d"]
                    connections.setdefault(band_of(row_index, "s"), []).append((net, x, side, row_index))
                if footprint.fingers:
                    local = offset + gate_centre(footprint) - footprint.x0
                    if below.get(round(local, 4)) == device["g"]:
                        joined.add((row_index, side, round(local, 4)))
                        continue
                    connections.setdefault(band_of(row_index, "g"), []).append(
                        (device["g"], sign * local, side, row_index))

    bands = range(2 * len(halves))
    nets_in_band = {band: {net for net, _, _, _ in connections.get(band, [])} for band in bands}

    # Which side each net lives on
    sides = {}
    for band in bands:
        for net, _, side, _ in connections.get(band, []):
            sides.setdefault(net, set()).add(side)
    lo_nets = {net for pair in LO_LINES for net in pair}
    trunked = {net for net in sides
               if net in core_ports or sum(net in nets_in_band[band] for band in bands) > 1}

    # Move the rows that the LO bundle crosses apart, so the bundle runs between the halves
    shield_slots = [0, 2, 4]
    lo_band = min(band for band in bands if nets_in_band[band] & lo_nets)
    bundle_half = 2.0 + len(shield_slots + LO_LINES) * TRUNK_PITCH
    centre_of_row = [bundle_half if band_of(row_index, "g" if row_index % 2 == 0 else "d") >= lo_band else 1.2
                     for row_index in range(len(halves))]

    def shift(x, side, row_index):
        centre = centre_of_row[row_index]
        return x - centre if side == 0 else x + centre

    for band in bands:
        connections[band] = [(net, shift(x, side, row_index), side)
                             for net, x, side, row_index in connections.get(band, [])]

    # Mirror partners, from the pairs of devices
    partner = {}
    for row_index, (kind, row) in enumerate(halves):
        for (_, _, left), (_, _, right) in zip(row[0], row[1]):
            if "g" not in left or "g" not in right:
                continue
            for terminal in "dgs":
                partner.setdefault(left[terminal], right[terminal])

    # Trunks: the LO lines between shields on the axis, every other net above its own devices.
    # Each trunk reserves its mirror image too, so the Q half stays the mirror of the I half.
    trunk_x = {}
    for index, (left, right) in enumerate(LO_LINES):
        x = 1.0 + (2 * index + 1) * TRUNK_PITCH
        trunk_x[left] = [-x]
        trunk_x[right] = [x]
    reach = {}
    where = {}
    for band in bands:
        for net, x, side in connections[band]:
            reach.setdefault(net, set()).add(band)
            where.setdefault(net, {}).setdefault(side, []).append(x)
    occupied = [(-(1.0 + slot * TRUNK_PITCH), lo_band, len(bands)) for slot in range(len(shield_slots + LO_LINES))]

    def place(desired, nets):
        nets = [member for net in nets for member in GROUP_OF.get(net, (net,)) if member in reach]
        low = min(min(reach[net]) for net in nets)
        high = max(max(reach[net]) for net in nets)
        desired = min(desired, -TRUNK_PITCH / 2)
        for step in range(2000):
            for candidate in {desired - step * TRUNK_PITCH / 2, min(desired + step * TRUNK_PITCH / 2, -TRUNK_PITCH / 2)}:
                if all(abs(candidate - x) > TRUNK_PITCH - 1e-6 or high < band_low or low > band_high
                       for x, band_low, band_high in occupied):
                    occupied.append((candidate, low, high))
                    return candidate
        raise SystemExit(f"layout: no room for the trunk of {nets}")

    def median(values):
        values = sorted(values)
        return values[len(values) // 2]

    done = set(lo_nets)
    for net in sorted(trunked - done, key=lambda item: (-len(reach[item]), item)):
        if net in done:
            continue
        if sides[net] == {0, 1}:
            mate = partner.get(net)
            if mate not in (None, net) and mate in trunked and mate not in done and sides.get(mate) == {0, 1}:
                # One trunk each for a net and its mirror image, the net's on the left
                x = place(median(where[net][0] + [-abs(value) for value in where[net][1]]), [net, mate])
                trunk_x[net] = [x]
                trunk_x[mate] = [-x]
                done |= {net, mate}
                continue
            x = place(median(where[net][0]), [net])
            trunk_x[net] = [x, -x]
            done.add(net)
            continue
        side = next(iter(sides[net]))
        mate = partner.get(net) if side == 0 else None
        if mate in trunked and mate not in done and sides.get(mate) == {1}:
            x = place(median(where[net][0]), [net, mate])
            trunk_x[net] = [x]
            trunk_x[mate] = [-x]
            done |= {net, mate}
            continue
        x = place(median([-value for value in where[net][side]]), [net])
        trunk_x[net] = [x if side == 0 else -x]
        done.add(net)

    # Tracks: each net of a band gets its own track, the LO lines between vss tracks
    tracks = {}
    for band in bands:
        spans = {}
        for net, x, side in connections[band]:
            spans.setdefault(net, []).append(x)
        for net in spans:
            if net in trunked:
                spans[net] += trunk_x[net]
        for group in MATCHED:
            present = [net for net in group if net in spans]
            if not present:
                continue
            union = [x for net in present for x in spans[net]]
            if all(max(spans[net]) < 0 or min(spans[net]) > 0 for net in present):
                # One-sided nets match their distance from the axis
                near, far = min(abs(x) for x in union), max(abs(x) for x in union)
                for net in present:
                    sign = 1 if min(spans[net]) > 0 else -1
                    spans[net] = [sign * near, sign * far]
                continue
            for net in present:
                spans[net] = [min(union), max(union)]
        order = []
        present_lo = [pair for pair in LO_LINES if any(net in spans for net in pair)]
        if present_lo:
            # Give both LO tracks of a half the same span, so the four lines match
            left_span = [x for pair in present_lo for x in spans.get(pair[0], [])]
            right_span = [x for pair in present_lo for x in spans.get(pair[1], [])]
            for left, right in present_lo:
                spans[left] = [min(left_span), max(left_span)]
                spans[right] = [min(right_span), max(right_span)]
            order.append(SHIELD)
            for left, right in present_lo:
                order += [left, right, SHIELD]

        # Ground tracks between the LO phases, so each phase has the same neighbours
        present_phases = [net for net in MATCHED[0] if net in spans]
        if present_phases:
            if not order:
                order.append(SHIELD)
            for net in present_phases:
                order += [net, SHIELD]
        for net in sorted(spans, key=lambda item: (min(spans[item]), item)):
            if net not in order:
                order.append(net)
        spans.setdefault("vss", [])
        extent = [x for xs in spans.values() for x in xs]
        full = [min(extent) - 0.3, max(extent) + 0.3]

        # Greedy packing in the plane folded about the axis, so that a net and its mirror image
        # share one track; a net may share a track with nets whose spans do not come near
        mirror = {}
        for left, right in partner.items():
            if left != right and left in spans and right in spans and not {left, right} & set(mirror):
                mirror[left], mirror[right] = right, left

        def folded(nets):
            xs = [x for net in nets for x in spans[net]]
            if min(xs) < 0 < max(xs):
                return 0.0, max(abs(x) for x in xs) + 0.3
            return min(abs(x) for x in xs) - 0.3, max(abs(x) for x in xs) + 0.3

        rows_used = []
        folds = []
        placement = {}

        groups = []

        def new_track(items, fold):
            rows_used.append(items)
            folds.append(fold)
            return len(rows_used) - 1

        for net in order:
            if net in placement and net != SHIELD:
                continue
            if net == SHIELD:
                placement.setdefault("vss", []).append(new_track([("vss", full[0], full[1])], None))
                continue
            if net in present_phases:
                placement[net] = [new_track([(net, min(spans[net]) - 0.3, max(spans[net]) + 0.3)], None)]
                continue
            if net in lo_nets:
                mate = [pair for pair in LO_LINES if net in pair][0]
                members = [member for member in mate if member in spans]
                track = new_track([], None)
                for member in members:
                    rows_used[track].append((member, min(spans[member]) - 0.3, max(spans[member]) + 0.3))
                    placement[member] = [track]
                continue
            group = [net]
            mate = mirror.get(net)
            if mate and mate not in placement and max(spans[net]) < 0 < min(spans[mate]) or \
                    mate and mate not in placement and max(spans[mate]) < 0 < min(spans[net]):
                group.append(mate)
            for member in group:
                placement[member] = []
            groups.append(group)

        for group in sorted(groups, key=lambda members: (min(spans[members[0]]), members)):
            intervals = [(member, min(spans[member]) - 0.3, max(spans[member]) + 0.3) for member in group]
            for track, used in enumerate(rows_used):
                if folds[track] is None:
                    continue
                if all(high + 0.6 < item[1] or low - 0.6 > item[2]
                       for _, low, high in intervals for item in used):
                    break
            else:
                track = new_track([], None)
                folds[track] = []
            for item in intervals:
                rows_used[track].append(item)
                placement[item[0]] = [track]

        tracks[band] = (rows_used, placement, spans)

    # Vertical positions
    library = gdstk.Library("clock_core_lib", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("clock_core")
    library.add(top)
    for name in wanted:
        library.add(cells[name])

    def stack_band(band, y):
        count = len(tracks[band][0])
        band_y[band] = [y + BAND_MARGIN + index * TRACK_PITCH for index in range(count)]
        return y + 2 * BAND_MARGIN + max(count - 1, 0) * TRACK_PITCH

    y = 0.0
    band_y = {}
    row_y = []
    for row_index, (kind, row) in enumerate(halves):
        tallest = max(footprints[name].height for half in row for _, name, _ in half)
        if kind == "n":
            y = stack_band(band_of(row_index, "s"), y) + ROW_MARGIN
            row_y.append(y)
            y = stack_band(band_of(row_index, "g"), y + tallest + GATE_PAD_HIGH + ROW_MARGIN)
        else:
            y = stack_band(band_of(row_index, "g"), y) + ROW_MARGIN + GATE_PAD_HIGH
            row_y.append(y)
            y = stack_band(band_of(row_index, "s"), y + tallest + ROW_MARGIN)
    height = y + 1.0

    # Devices, wells, gate straps and stubs
    def track_y(band, net):
        rows_used, placement, _ = tracks[band]
        return [band_y[band][index] for index in placement[net]]

    def stub(x, half_width, start, level):
        box(top, METAL1, x - half_width, start, x + half_width, level)
        box(top, METAL1, x - 0.105, level - 0.145, x + 0.105, level + 0.145)
        via(top, VIA1, x, level)

    pad_tops = {}
    for row_index, (kind, row) in enumerate(halves):
        base = row_y[row_index]
        for side, half in enumerate(row):
            sign = -1 if side == 0 else 1
            for offset, name, device in half:
                footprint = footprints[name]
                anchor = shift(sign * (offset - footprint.x0), side, row_index)
                top.add(gdstk.Reference(cells[name], (anchor, base), rotation=math.pi if side == 0 else 0,
                                        x_reflection=side == 0))

                def to_global(x):
                    return shift(sign * (offset + x - footprint.x0), side, row_index)

                # Source and drain stubs away from the gates, to their tracks
                for strip_index, (centre, width) in enumerate(footprint.strips):
                    net = device["s"] if strip_index % 2 == 0 else device["d"]
                    x = to_global(centre)
                    if kind == "n":
                        start = base + (0.2 if footprint.tap else 0.0)
                    else:
                        start = base + footprint.height - (0.2 if footprint.tap else 0.0)
                    for level in track_y(band_of(row_index, "s"), net):
                        stub(x, width / 2, start, level)
                if not footprint.fingers:
                    continue

                # Gate strap on the side of the other row, one contact in the middle
                if kind == "n":
                    edge, outward = base + footprint.height, 1
                else:
                    edge, outward = base, -1
                lefts = [to_global(finger[0]) for finger in footprint.fingers]
                rights = [to_global(finger[1]) for finger in footprint.fingers]
                for low, high in zip(lefts, rights):
                    box(top, POLY, low, edge, high, edge + outward * GATE_PAD_HIGH)
                centre = (min(lefts + rights) + max(lefts + rights)) / 2
                near, far = edge + outward * GATE_PAD_LOW, edge + outward * GATE_PAD_HIGH
                box(top, POLY, min(min(lefts + rights), centre - 0.15), near,
                    max(max(lefts + rights), centre + 0.15), far)
                pad_centre = (near + far) / 2
                box(top, CONT, centre - 0.08, pad_centre - 0.08, centre + 0.08, pad_centre + 0.08)
                box(top, METAL1, centre - 0.15, near, centre + 0.15, far)
                local = round(offset + gate_centre(footprint) - footprint.x0, 4)
                if kind == "n":
                    pad_tops[(row_index, side, local)] = far
                if (row_index, side, local) in joined:
                    box(top, METAL1, centre - 0.1, pad_tops[(row_index - 1, side, local)], centre + 0.1, far)
                    continue
                for level in track_y(band_of(row_index, "g"), device["g"]):
                    stub(centre, 0.1, near, level)

            # One well over each half row of PMOS and its taps
            if kind == "p":
                xs = []
                for offset, name, _ in half:
                    xs += [shift(sign * offset, side, row_index), shift(sign * (offset + footprints[name].width), side, row_index)]
                tallest = max(footprints[name].height for _, name, _ in half)
                box(top, NWELL, min(xs) - 0.6, base - 0.6, max(xs) + 0.6, base + tallest + 0.6)

    # Tracks and their vias to the trunks
    trunk_levels = {}
    vss_tracks = []
    for band in bands:
        rows_used, placement, spans = tracks[band]
        for index, used in enumerate(rows_used):
            level = band_y[band][index]
            for net, low, high in used:
                if net == "vss" and low == high:
                    continue
                box(top, METAL2, low, level - TRACK_WIDTH / 2, high, level + TRACK_WIDTH / 2)
                if net == "vss":
                    vss_tracks.append((level, low, high))
                for x in trunk_x.get(net, []):
                    if low < x < high:
                        via(top, VIA2, x, level)
                        trunk_levels.setdefault((net, x), []).append(level)

    # Trunks, the LO lines up to the top edge
    # Matched nets get trunks of one length, each as long as the longest of its group
    for (net, x), levels in trunk_levels.items():
        group = [levels for (member, _), levels in trunk_levels.items() if member in GROUP_OF.get(net, (net,))]
        longest = max(max(member) - min(member) for member in group)
        low, high = min(levels) - 0.25, max(levels) + 0.25
        if net in GROUP_OF and not net in lo_nets:
            low = max(min(min(member) for member in group) - 0.25, high - longest - 0.5)
            high = low + longest + 0.5
        if net in lo_nets:
            high = height
        box(top, METAL3, x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)

    # Ground shields beside the LO lines, as long as the lines
    lo_low = min(min(levels) for (net, _), levels in trunk_levels.items() if net in lo_nets) - 0.25
    for slot in shield_slots:
        for x in (-(1.0 + slot * TRUNK_PITCH), 1.0 + slot * TRUNK_PITCH):
            box(top, METAL3, x - TRUNK_WIDTH / 2, lo_low, x + TRUNK_WIDTH / 2, height)
            for level, low, high in vss_tracks:
                if low < x < high and lo_low < level < height:
                    via(top, VIA2, x, level)

    # Port labels on each port's trunk, the LO lines at the top edge
    for net in core_ports:
        places = [(x, levels) for (name, x), levels in trunk_levels.items() if name == net]
        if not places:
            raise SystemExit(f"layout: port {net} has no trunk")
        x, levels = sorted(places)[0]
        level = height - 0.5 if net in lo_nets else min(levels)
        box(top, METAL3_PIN, x - TRUNK_WIDTH / 2, level - 0.15, x + TRUNK_WIDTH / 2, level + 0.15)
        top.add(gdstk.Label(net, (x, level), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    return library, top, height


def report(top, height):
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: clock_core {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    library, top, height = main()
    out = BUILD / "clock_core.gds"
    library.write_gds(str(out))
    report(top, height)
    print(f"layout: wrote {out.relative_to(ROOT)}")
