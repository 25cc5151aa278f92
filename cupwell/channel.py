"""Row cell placer and channel router."""

import math
from dataclasses import dataclass

from cupwell import template as template_module
from cupwell.layout import (CONTACT, STRIP_PAD_LEFT, STRIP_PAD_RIGHT, VIA, Cell, LayoutError,
                            grid_line, snap)

# Contact rows of the two device rows
NMOS_CONTACT_Y = 1.62
PMOS_CONTACT_Y = 4.32

# Channel tracks, bottom to top
TRACKS = [2.39, 2.76, 3.13, 3.50, 3.87]

GATE_TO_CONTACT = 0.34
CONTACT_TO_GATE_EDGE = 0.19
DOGBONE_TO_GATE_EDGE = 0.22
ACTIVE_END = 0.15
CONTACT_ACTIVE = 0.30
POLY_ENDCAP = 0.18
POLY_PAD = 0.30
PAD_TO_ACTIVE = 0.22
CONTACT_PAD_END = 0.13
VIA_PAD_HALF_WIDTH = 0.145
VIA_PAD_HALF_HEIGHT = 0.105
LANDING_HEIGHT = 0.32
METAL1_SPACE = 0.18
METAL2_SPACE = 0.21
SUPPLIES = {"VSS", "VDD"}

# Least Metal1 area of a track wire (M1.d), um2
METAL1_AREA = 0.09

# Magic's GDS reader takes PMOS diffusion in NWell over nBuLay narrower than 2.28 um for a
# PNP, so a cell with a PMOS is at least this wide to extract on its own
LEAST_PMOS_CELL_WIDTH = 2.28

# Least distance from a supply strap to a strip contact
STRIP_CLEARANCE = STRIP_PAD_LEFT + METAL1_SPACE + CONTACT / 2
GRID_STEP = 0.005


@dataclass
class Column:
    nmos: tuple = None
    pmos: tuple = None


def contact(net):
    return ("contact", net)


def gate(device):
    return ("gate", device)


class ChannelCell:
    """Place a row of NMOS and PMOS columns and route their nets on channel tracks."""

    def __init__(self, name, ports, devices, columns, tracks, pins, template=None):
        self.name = name
        self.ports = ports
        self.template = template or template_module.load()
        self.cell = None
        self.devices = devices
        self.columns = columns
        self.tracks = tracks
        self.pins = pins
        self.wires = {}
        self.x = []

        # Count the fingers of each device, one for each gate column that names it
        self.fingers = {}
        for column in columns:
            for item in (column.nmos, column.pmos):
                if item and item[0] == "gate":
                    if item[1] not in devices:
                        raise LayoutError(f"{name}: device {item[1]} is not in the schematic")
                    self.fingers[item[1]] = self.fingers.get(item[1], 0) + 1
        missing = sorted(set(devices) - set(self.fingers))
        if missing:
            raise LayoutError(f"{name}: devices {missing} have no gate column")

    def finger_width(self, name):
        return snap(self.devices[name].width / self.fingers[name])

    # Place columns

    def gate_length(self, column):
        lengths = [self.devices[item[1]].length for item in (column.nmos, column.pmos)
                   if item and item[0] == "gate"]
        return max(lengths) if lengths else None

    def gate_reach(self, column):
        """Return the least distance from this gate column to a contact column beside it."""
        reach = GATE_TO_CONTACT
        for item in (column.nmos, column.pmos):
            if item and item[0] == "gate":
                # A narrow device has wider diffusion under its contacts, which must clear the
                # gate poly (Gat.d), where a wide one needs only Cnt.f
                width = self.finger_width(item[1])
                edge = DOGBONE_TO_GATE_EDGE if width < CONTACT_ACTIVE else CONTACT_TO_GATE_EDGE
                reach = max(reach, edge + self.devices[item[1]].length / 2)
        return reach

    def place(self, first_x):
        x = first_x
        for index, column in enumerate(self.columns):
            if index:
                previous = self.columns[index - 1]
                if (self.gate_length(column) is None) == (self.gate_length(previous) is None):
                    raise LayoutError(f"{self.name}: columns {index - 1} and {index} "
                                      "are both gate columns or both contact columns")
                gate_column = column if self.gate_length(column) is not None else previous
                x += self.gate_reach(gate_column)
            self.x.append(snap(x))
        return self.x[-1]

    # Draw one device row

    def row(self, kind):
        is_nmos = kind == "nmos"
        contact_y = NMOS_CONTACT_Y if is_nmos else PMOS_CONTACT_Y
        rail_edge = self.cell.template.band(kind)[0 if is_nmos else 1]
        sign = 1 if is_nmos else -1
        diffusion = "ndiff" if is_nmos else "pdiff"
        contact_layer = "ndc" if is_nmos else "pdc"

        def span(height):
            low, high = sorted((rail_edge, rail_edge + sign * height))
            return snap(low), snap(high)

        items = [getattr(column, kind) for column in self.columns]
        for index, item in enumerate(items):
            if item is None:
                continue
            x = self.x[index]
            if item[0] == "gate":
                sides = [items[i] if 0 <= i < len(items) else None for i in (index - 1, index + 1)]
                if not all(side and side[0] == "contact" for side in sides):
                    raise LayoutError(f"{self.name}: gate {item[1]} lacks a contact on a side")
                low, high = span(self.finger_width(item[1]))
                self.cell.add(diffusion, (self.x[index - 1], low, self.x[index + 1], high))
            else:
                low, high = span(CONTACT_ACTIVE)
                self.cell.add(diffusion, (x - ACTIVE_END, low, x + ACTIVE_END, high))
                self.cell.add(contact_layer, (x - CONTACT / 2, contact_y - CONTACT / 2,
                                              x + CONTACT / 2, contact_y + CONTACT / 2))

    def active_edge(self, kind, index):
        """Return the channel-side edge of the device rows beside a gate column."""
        item = getattr(self.columns[index], kind)
        width = CONTACT_ACTIVE
        if item and item[0] == "gate":
            width = max(width, self.finger_width(item[1]))
        if kind == "nmos":
            return self.cell.template.band("nmos")[0] + width
        return self.cell.template.band("pmos")[1] - width

    # Route nets

    def connect_contacts(self):
        """Strap supplies to the rails and take every other contact up to its track."""
        band = self.cell.template.band
        for index, column in enumerate(self.columns):
            x = self.x[index]
            nets = {kind: item[1] for kind in ("nmos", "pmos")
                    for item in [getattr(column, kind)] if item and item[0] == "contact"}
            if nets.get("nmos") == "VSS":
                self.cell.add("m1", (x - CONTACT / 2, band("vss_rail")[0],
                                     x + CONTACT / 2, NMOS_CONTACT_Y + CONTACT / 2 + 0.05))
            if nets.get("pmos") == "VDD":
                self.cell.add("m1", (x - CONTACT / 2, PMOS_CONTACT_Y - CONTACT / 2 - 0.05,
                                     x + CONTACT / 2, band("vdd_rail")[1]))
            signal = {kind: net for kind, net in nets.items() if net not in SUPPLIES}
            groups = {}
            for kind, net in signal.items():
                groups.setdefault(net, []).append(NMOS_CONTACT_Y if kind == "nmos"
                                                  else PMOS_CONTACT_Y)
            spans = [self.contact_net(x, net, ys) for net, ys in groups.items()]

            # Keep two Metal2 runs of one column apart (M2.b)
            spans.sort()
            for (_, first_top), (second_bottom, _) in zip(spans, spans[1:]):
                if second_bottom - first_top < METAL2_SPACE - 1e-6:
                    raise LayoutError(f"{self.name}: the Metal2 runs of column {index} are "
                                      f"{second_bottom - first_top:.3f} um apart")

    def contact_net(self, x, net, contacts):
        """Join one net's contacts of a column to each other and to its track on Metal2."""
        ends = list(contacts)
        if net in self.tracks:
            y = TRACKS[self.tracks[net]]
            ends.append(y)
            self.via(x, y)
            self.wires.setdefault(net, []).append((x - VIA_PAD_HALF_WIDTH, x + VIA_PAD_HALF_WIDTH))
        stacked = len(ends) > 1
        for y in contacts:
            self.landing(x, y, stacked)
        if not stacked:
            return (0.0, 0.0)
        bottom, top = min(ends) - VIA / 2 - 0.045, max(ends) + VIA / 2 + 0.045
        self.cell.add("m2", (x - VIA / 2, bottom, x + VIA / 2, top))
        return (bottom, top)

    def landing(self, x, y, stacked):
        """Give a diffusion contact a Metal1 pad of legal area, and stack a via on it."""
        self.cell.add("m1", (x - VIA_PAD_HALF_WIDTH, y - LANDING_HEIGHT / 2,
                             x + VIA_PAD_HALF_WIDTH, y + LANDING_HEIGHT / 2))
        if stacked:
            self.cell.add("via1", (x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))

    def via(self, x, y):
        self.cell.add("via1", (x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
        self.cell.add("m1", (x - VIA_PAD_HALF_WIDTH, y - VIA_PAD_HALF_HEIGHT,
                             x + VIA_PAD_HALF_WIDTH, y + VIA_PAD_HALF_HEIGHT))

    def connect_gates(self):
        """Run each gate's poly to its net's track and contact it there."""
        for index, column in enumerate(self.columns):
            gates = {kind: self.devices[item[1]] for kind in ("nmos", "pmos")
                     for item in [getattr(column, kind)] if item and item[0] == "gate"}
            if not gates:
                continue
            nets = {device.gate for device in gates.values()}
            lengths = {device.length for device in gates.values()}
            if len(nets) == 1 and len(lengths) == 1:
                self.gate_poly(index, nets.pop(), set(gates))
                continue

            # Draw each gate of one net at its own length, both ending on one pad
            if len(nets) == 1:
                net = nets.pop()
                for kind, device in gates.items():
                    self.gate_poly(index, net, {kind}, device.length)
                continue

            # Stack an NMOS gate and a PMOS gate of two nets, with their pads two tracks apart
            low, high = gates["nmos"].gate, gates["pmos"].gate
            if self.track(high) - self.track(low) < 2:
                raise LayoutError(f"{self.name}: on column {index}, the {low} track must lie two "
                                  f"tracks below the {high} track")
            self.gate_poly(index, low, {"nmos"}, gates["nmos"].length)
            self.gate_poly(index, high, {"pmos"}, gates["pmos"].length)

    def track(self, net):
        if net not in self.tracks:
            raise LayoutError(f"{self.name}: net {net} has no track")
        return self.tracks[net]

    def gate_poly(self, index, net, kinds, length=None):
        """Draw one gate's poly from its diffusion to a pad and contact on its net's track."""
        x = self.x[index]
        y = TRACKS[self.track(net)]
        length = length or self.gate_length(self.columns[index])

        # Keep the poly contact clear of the diffusion on both sides (Cnt.e, Gat.d)
        low_edge = self.active_edge("nmos", index) + PAD_TO_ACTIVE
        high_edge = self.active_edge("pmos", index) - PAD_TO_ACTIVE
        if y < low_edge - 1e-6 or y > high_edge + 1e-6:
            raise LayoutError(f"{self.name}: the {net} contact at y {y} on column "
                              f"{index} is outside {low_edge:.3f} to {high_edge:.3f}")
        band = self.cell.template.band
        low = band("nmos")[0] - POLY_ENDCAP if "nmos" in kinds else y - POLY_PAD / 2
        high = band("pmos")[1] + POLY_ENDCAP if "pmos" in kinds else y + POLY_PAD / 2
        self.cell.add("poly", (x - length / 2, low, x + length / 2, high))
        self.cell.add("poly", (x - POLY_PAD / 2, y - POLY_PAD / 2,
                               x + POLY_PAD / 2, y + POLY_PAD / 2))
        self.cell.add("pc", (x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2))
        self.wires.setdefault(net, []).append((x - CONTACT_PAD_END, x + CONTACT_PAD_END))

    def reach_grid(self):
        """Stretch the track wire of each pin to the nearest routing grid line."""
        for net in self.pins:
            if net not in self.tracks:
                continue
            pieces = self.wires.get(net)
            if not pieces:
                raise LayoutError(f"{self.name}: pin {net} has no wire")
            left = min(piece[0] for piece in pieces)
            right = max(piece[1] for piece in pieces)
            line = grid_line(self.template, (left + right) / 2)
            pieces.append((snap(line - CONTACT / 2), snap(line + CONTACT / 2)))

    def draw_wires(self):
        """Draw each net's track wire and check it against its neighbours on the track."""
        self.reach_grid()
        spans = {}
        for net, pieces in self.wires.items():
            left = min(piece[0] for piece in pieces)
            right = max(piece[1] for piece in pieces)

            # Lengthen a short wire about its middle to the least area
            shortfall = METAL1_AREA / CONTACT - (right - left)
            if shortfall > 0:
                left = snap(left - shortfall / 2 - GRID_STEP / 2)
                right = snap(right + shortfall / 2 + GRID_STEP / 2)
            spans[net] = (left, right)
            y = TRACKS[self.tracks[net]]
            self.cell.add("m1", (left, y - CONTACT / 2, right, y + CONTACT / 2))
        for track in range(len(TRACKS)):
            row = sorted((span, net) for net, span in spans.items() if self.tracks[net] == track)
            for (first, first_net), (second, second_net) in zip(row, row[1:]):
                if second[0] - first[1] < METAL1_SPACE - 1e-6:
                    raise LayoutError(f"{self.name}: {first_net} and {second_net} are "
                                      f"{second[0] - first[1]:.3f} um apart on track {track}")
        return spans

    def draw_pins(self, spans):
        for net, direction in self.pins.items():
            if net in spans:
                y = TRACKS[self.tracks[net]]
                left, right = spans[net]
                self.cell.pin(net, (left, y - CONTACT / 2, right, y + CONTACT / 2), direction)
                continue

            # Give a net without a track a pad on its one diffusion contact
            index = next(i for i, column in enumerate(self.columns)
                         if column.nmos == contact(net) or column.pmos == contact(net))
            x = self.x[index]
            y = NMOS_CONTACT_Y if self.columns[index].nmos == contact(net) else PMOS_CONTACT_Y
            line = grid_line(self.template, x)
            left = snap(min(x - VIA_PAD_HALF_WIDTH, line - CONTACT / 2))
            right = snap(max(x + VIA_PAD_HALF_WIDTH, line + CONTACT / 2))
            low, high = (y - 0.13, y + 0.23) if y == NMOS_CONTACT_Y else (y - 0.23, y + 0.13)
            self.cell.pin(net, (left, low, right, high), direction)

    def strip_x(self, net, width):
        """Return the x nearest the middle where a strip contact clears every strap of net."""
        straps = [self.x[index] for index, column in enumerate(self.columns)
                  if contact(net) in (column.nmos, column.pmos)]
        inset = self.template.edge_inset
        steps = round(width / 2 / GRID_STEP)
        for step in range(steps):
            for x in (width / 2 - step * GRID_STEP, width / 2 + step * GRID_STEP):
                inside = inset + STRIP_PAD_LEFT <= x <= width - inset - STRIP_PAD_RIGHT
                if inside and all(abs(strap - x) >= STRIP_CLEARANCE for strap in straps):
                    return snap(x)
        raise LayoutError(f"{self.name}: no place leaves room for a strip contact beside {net}")

    def build(self, margin):
        """Place the columns margin from each side edge, in as few sites as fit, and route."""
        last = self.place(margin)
        sites = math.ceil((last + margin) / self.template.site_width - 1e-6)
        if any(column.pmos for column in self.columns):
            sites = max(sites, math.ceil(LEAST_PMOS_CELL_WIDTH / self.template.site_width))
        self.cell = Cell(self.name, sites, self.ports, self.template)
        self.cell.rails_and_wells()
        self.cell.guard_strips()
        self.cell.strip_contact("pwell", self.strip_x("VSS", self.cell.width))
        self.cell.strip_contact("nwell", self.strip_x("VDD", self.cell.width))
        self.row("nmos")
        self.row("pmos")
        self.connect_contacts()
        self.connect_gates()
        self.draw_pins(self.draw_wires())
        return self.cell
