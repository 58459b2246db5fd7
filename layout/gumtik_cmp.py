# Gumtik comparator layout
import argparse
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices

ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, M4, VIA4, M5, TOPVIA1, TM1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
NWELL, PSD = (31, 0), (14, 0)
TEXT = {M2: (10, 25), M3: (30, 25)}
PIN = {M2: (10, 2), M3: (30, 2)}

TRACK = 0.45         # pitch of M2 tracks in units and channels
SLOT = 0.5           # M3 drop grid, every other position in a row
WIRE = 0.2           # M2 and M3 signal width
SPINE = 0.7          # pitch of the side spines
SUPPLY = 1.0         # width of the supply spines
MARGIN = 0.6         # space between a unit's diffusion and its column edge
GAP = 8.0            # width of an empty column
TALL_ROW = 16.0      # NMOS row height that takes a second tap rail
SD_FIRST = 0.35      # first source and drain track below the diffusion
GATE_FIRST = 0.35    # first gate track, over the gate contacts

TABLE = {row[0]: row for row in devices.DEVICES}
CAPS = {row[0]: row for row in devices.CAPACITORS}


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell("gumtik_cmp")

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y, size=0.19):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        self.box(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def polygon_ranges(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(boxes))


class Unit:
    """One kit device cell with its gate contacts, strips and local M2 tracks."""

    def __init__(self, name, pcell):
        self.name = name
        self.pcell = pcell
        if name in devices.ARRAYS:
            array = devices.ARRAYS[name]
            self.strip_nets = list(array["strips"])
            self.gate_nets = [net for _, net in array["gates"]]
            last = len(array["gates"]) - 1
            self.tied = {index for index, (owner, _) in enumerate(array["gates"])
                         if owner == "dummy" and index in (0, last)}
        else:
            _, _, _, _, fingers, drain, gate, source = TABLE[name]
            fingers = devices.FOLDS.get(name, fingers)
            self.strip_nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
            self.gate_nets = [gate] * fingers
            self.tied = set()

        # Read diffusion, gate fingers and strips from the kit cell
        activ = polygon_ranges(pcell, ACTIV)
        metal = polygon_ranges(pcell, M1)
        self.x0 = min(box[0] for box in activ)
        self.x1 = max(box[2] for box in activ)
        self.bottom = min([box[1] for box in activ] + [box[1] for box in metal])
        self.top = max([box[3] for box in activ] + [box[3] for box in metal])
        self.gates = [box for box in polygon_ranges(pcell, POLY) if box[1] < self.top and box[3] > self.bottom]
        self.strips = sorted({(box[0], box[2]) for box in metal})
        if len(self.gates) != len(self.gate_nets) or len(self.strips) != len(self.strip_nets):
            sys.exit(f"{name}: kit cell has {len(self.gates)} gates and {len(self.strips)} strips, "
                     f"the table {len(self.gate_nets)} and {len(self.strip_nets)}")

        # Stack source and drain tracks below the diffusion, gate tracks above
        # An array may give its own track order, with None for an empty track
        array = devices.ARRAYS.get(name, {})
        sd_slots = array.get("sd_order") or list(dict.fromkeys(self.strip_nets))
        gate_slots = array.get("gate_order") or list(dict.fromkeys(
            net for index, net in enumerate(self.gate_nets) if index not in self.tied))
        self.sd_tracks = [net for net in sd_slots if net]
        self.gate_tracks = [net for net in gate_slots if net]
        if set(self.sd_tracks) != set(self.strip_nets):
            sys.exit(f"{name}: source and drain track order {sd_slots} misses a net")
        self.track_y = {}
        for index, net in enumerate(sd_slots):
            if net:
                self.track_y[("sd", net)] = self.bottom - SD_FIRST - TRACK * index
        for index, net in enumerate(gate_slots):
            if net:
                self.track_y[("gate", net)] = self.top + GATE_FIRST + TRACK * index
        self.low = self.bottom - SD_FIRST - TRACK * (len(sd_slots) - 1) - 0.35
        self.high = self.top + max(GATE_FIRST + TRACK * (len(gate_slots) - 1) + 0.35, 0.72)

    def width(self):
        return self.x1 - self.x0 + 2 * MARGIN

    def height(self):
        return self.high - self.low

    def nets(self):
        return list(dict.fromkeys(self.sd_tracks + self.gate_tracks))

    def tracks_of(self, net):
        return [key for key in self.track_y if key[1] == net]

    def draw(self, drawing, origin_x, origin_y, mirror):
        """Place the unit with its local y = 0 at origin_y, mirrored about it when asked, and
        about its local x = 0 when it is listed in HMIRROR."""
        sign = -1 if mirror else 1
        side = -1 if self.name in devices.HMIRROR else 1
        self.place = (origin_x, origin_y, sign)
        self.span = {}

        def box(layer, x0, y0, x1, y1):
            drawing.box(layer, origin_x + side * x0, origin_y + sign * y0, origin_x + side * x1, origin_y + sign * y1)

        if side > 0:
            drawing.cell.add(gdstk.Reference(self.pcell, (origin_x, origin_y), x_reflection=mirror))
        else:
            drawing.cell.add(gdstk.Reference(self.pcell, (origin_x, origin_y), rotation=math.pi,
                                             x_reflection=not mirror))

        # Run each strip down to its own track
        for (sx0, sx1), net in zip(self.strips, self.strip_nets):
            center = (sx0 + sx1) / 2
            y = self.track_y[("sd", net)]
            box(M1, center - 0.105, y - 0.145, center + 0.105, self.bottom + 0.1)
            box(VIA1, center - 0.095, y - 0.095, center + 0.095, y + 0.095)
            self.reach(("sd", net), origin_x + side * center)

        # Contact each gate and climb to its track
        for index, ((gx0, gy0, gx1, gy1), net) in enumerate(zip(self.gates, self.gate_nets)):
            center = (gx0 + gx1) / 2
            pad = max(gx1 - gx0, 0.30) / 2
            base = self.top + 0.18
            box(POLY, gx0, gy1 - 0.01, gx1, base + 0.01)
            box(POLY, center - pad, base, center + pad, base + 0.32)
            box(CONT, center - 0.08, base + 0.07, center + 0.08, base + 0.23)

            # Tie an end dummy to its outer strip in Metal1, which saves the output a gate track
            if index in self.tied:
                sx0, sx1 = self.strips[0] if index == 0 else self.strips[-1]
                outer = (sx0 + sx1) / 2
                box(M1, min(center, outer) - 0.105, base + 0.02, max(center, outer) + 0.105, base + 0.28)
                box(M1, outer - 0.105, self.top - 0.1, outer + 0.105, base + 0.28)
                continue
            y = self.track_y[("gate", net)]
            box(M1, center - 0.105, base + 0.02, center + 0.105, max(y + 0.145, base + 0.45))
            box(VIA1, center - 0.095, y - 0.095, center + 0.095, y + 0.095)
            self.reach(("gate", net), origin_x + side * center)

    def reach(self, key, x):
        low, high = self.span.get(key, (x, x))
        self.span[key] = (min(low, x), max(high, x))

    def draw_tracks(self, drawing):
        """Draw each track from its first to its last via, once the drops are placed."""
        _, origin_y, sign = self.place
        for key, (low, high) in self.span.items():
            if key[1] in devices.BALANCED.get(self.name, ()):
                low, high = min(low, -high), max(high, -low)
            y = origin_y + sign * self.track_y[key]
            middle, half = (low + high) / 2, max((high - low) / 2 + 0.2, 0.4)
            drawing.box(M2, middle - half, y - WIRE / 2, middle + half, y + WIRE / 2)

    def track_at(self, net):
        origin_x, origin_y, sign = self.place
        return [origin_y + sign * self.track_y[key] for key in self.tracks_of(net)]


class Capacitor:
    """A MIM capacitor over the row below its channel, with both plates stacked up into it."""

    def __init__(self, name, pcell):
        self.name = name
        self.pcell = pcell
        _, self.w, self.l, self.top_net, self.bottom_net = CAPS[name]
        self.x0, self.x1 = -0.6, self.w + 0.6
        self.low, self.high = -0.6, self.l + 0.6

    def width(self):
        return self.x1 - self.x0 + 2 * MARGIN

    def height(self):
        return 0.0

    def nets(self):
        return [self.top_net, self.bottom_net]


class Layout:
    def __init__(self, pcells):
        self.drawing = Drawing()
        self.units = {}
        library = gdstk.read_gds(pcells)
        cells = {cell.name: cell for cell in library.cells}
        for _, columns, _, _ in devices.ROWS:
            for column in columns:
                for name in column:
                    pcell = cells["pc_" + name.replace(".", "_")]
                    if name in CAPS:
                        self.units[name] = Capacitor(name, pcell)
                    else:
                        self.units[name] = Unit(name, pcell)
        self.routes = []
        self.spines = []
        self.shares = {}
        self.mirrors = {}
        self.balanced = set()

    # Declare routes
    def net(self, net, channel, names, at=None, share=None, mirror=None, balance=False):
        """Join the units' tracks of net in a channel. at places some units' drops by hand,
        share puts the net on another net's track where the two do not overlap, mirror
        places every drop opposite the drop of the named net on the twin unit, and balance
        extends the channel track as far to one side of the axis as to the other."""
        self.routes.append((net, channel, names, at or {}))
        if balance:
            self.balanced.add((channel, net))
        if share:
            self.shares[(channel, net)] = share
        if mirror:
            self.mirrors[(channel, net)] = mirror

    def space(self, channel):
        """Leave one track of the channel empty."""
        self.routes.append((("space", len(self.routes)), channel, [], {}))

    def rail(self, names):
        rows = {}
        for name in names:
            rows.setdefault(self.row_of[name], []).append(name)
        for row, members in rows.items():
            net = "vss" if devices.ROWS[row][0] == "nmos" else "vdda"
            self.routes.append((net, ("rail", row), members, {}))

    def spine(self, net, side):
        self.spines.append((net, side))

    # Place and draw
    def plan(self):
        self.row_of = {}
        self.column_of = {}
        for row, (_, columns, _, _) in enumerate(devices.ROWS):
            for index, column in enumerate(columns):
                for name in column:
                    self.row_of[name] = row
                    self.column_of[name] = (row, index)

    def place(self):
        # Count the drops of each column, one per net and target
        drops = {}
        for net, target, names, at in self.routes:
            for name in names:
                spots = at.get(name)
                for index in range(len(spots) if isinstance(spots, tuple) else 1):
                    drops.setdefault(self.column_of[name], set()).add((net, target, index))

        # Order channel tracks by first use
        self.channel_tracks = {}
        self.track_index = {}
        for net, target, names, _ in self.routes:
            if isinstance(target, tuple) or (target, net) in self.track_index:
                continue
            tracks = self.channel_tracks.setdefault(target, [])
            if (target, net) in self.shares:
                self.track_index[(target, net)] = self.track_index[(target, self.shares[(target, net)])]
            else:
                self.track_index[(target, net)] = len(tracks)
                tracks.append(net)

        # Size columns and centre each row's axis column on x = 0
        widths = {}
        starts = []
        for row, (kind, columns, axis, _) in enumerate(devices.ROWS):
            for index, column in enumerate(columns):
                width = max([self.units[name].width() for name in column], default=GAP)
                count = len(drops.get((row, index), ()))
                widths[(row, index)] = math.ceil(max(width, 2 * SLOT * (count + 1)) / 0.01) * 0.01
            row_widths = [widths[(row, index)] for index in range(len(columns))]
            if axis is None:
                starts.append(-sum(row_widths) / 2)
            else:
                starts.append(-sum(row_widths[:axis]) - row_widths[axis] / 2)
        self.block_x0 = min(starts)
        self.block_x1 = max(start + sum(widths[(row, index)] for index in range(len(devices.ROWS[row][1])))
                            for row, start in enumerate(starts))

        # Stack rows from the bottom, each over its channel and tap rail
        self.column_box = {}
        self.rail_y = {}
        self.top_rail_y = {}
        self.channel_y = {}
        self.row_box = {}
        self.slots = {}
        y = 0.0
        for row, (kind, columns, axis, _) in enumerate(devices.ROWS):
            if row > 0:
                count = len(self.channel_tracks.get(row, []))
                self.channel_y[row] = y + 0.5
                y += 0.5 + TRACK * max(count - 1, 0) + 0.5
            if kind != "mim" and row not in devices.TOP_RAIL:
                self.rail_y[row] = y + 0.4
                y += 1.4
            x = starts[row]
            height = 0.0
            for index, column in enumerate(columns):
                width = widths[(row, index)]
                self.column_box[(row, index)] = (x, x + width)
                height = max(height, sum(self.units[name].height() for name in column))
                parity = 0 if set(column) & devices.ALIGNED else row % 2
                positions = [SLOT * (2 * k + parity)
                             for k in range(math.floor(x / (2 * SLOT)) - 1, math.ceil((x + width) / (2 * SLOT)) + 1)]
                self.slots[(row, index)] = [p for p in positions if x + 0.4 < p < x + width - 0.4]
                x += width
            self.row_box[row] = (y, y + height)
            y += height
            if row in devices.TOP_RAIL:
                self.rail_y[row] = y + 1.0
                y += 1.4

            # Give a tall NMOS row a second ptap rail along its top to keep every N+ within LU.b
            if kind == "nmos" and height > TALL_ROW:
                self.top_rail_y[row] = y + 0.6
                y += 1.2
        self.block_height = y

    def tap_rails(self):
        rails = list(self.rail_y.items()) + list(self.top_rail_y.items())
        return [(row, devices.ROWS[row][0], y) for row, y in rails]

    def draw_units(self):
        d = self.drawing
        for row, (kind, columns, _, edge) in enumerate(devices.ROWS):
            base, top = self.row_box[row]
            for index, column in enumerate(columns):
                x0, x1 = self.column_box[(row, index)]
                y = base
                if edge == "top":
                    y = top - sum(self.units[name].height() for name in column)
                for position, name in enumerate(column):
                    unit = self.units[name]
                    center = (x0 + x1) / 2 - (unit.x0 + unit.x1) / 2
                    if name in devices.HMIRROR:
                        center = (x0 + x1) / 2 + (unit.x0 + unit.x1) / 2
                    if isinstance(unit, Capacitor):
                        unit.origin = (snap(center), snap(self.channel_y[row] - 1.5 - unit.l))
                        d.cell.add(gdstk.Reference(unit.pcell, unit.origin))
                        continue
                    if (position > 0) == (name in devices.FLIPPED):
                        origin = y - unit.low
                        unit.draw(d, snap(center), snap(origin), False)
                        y = origin + unit.high
                    else:
                        origin = y + unit.high
                        unit.draw(d, snap(center), snap(origin), True)
                        y = origin - unit.low

    def draw_rails(self):
        d = self.drawing
        for row, kind, y in self.tap_rails():
            x0, x1 = self.block_x0, self.block_x1
            d.box(ACTIV, x0, y - 0.3, x1, y + 0.3)
            count = int((x1 - x0 - 0.3) / 0.36)
            start = x0 + (x1 - x0 - (count - 1) * 0.36) / 2
            for index in range(count):
                d.via(CONT, start + 0.36 * index, y, 0.16)
            d.box(M1, x0 + 0.02, y - 0.2, x1 - 0.02, y + 0.2)
            if kind == "nmos":
                d.box(PSD, x0 - 0.03, y - 0.33, x1 + 0.03, y + 0.33)
            elif row in devices.TOP_RAIL:
                base, _ = self.row_box[row]
                d.box(NWELL, x0 - 0.4, base - 0.1, x1 + 0.4, y + 0.7)
            else:
                _, top = self.row_box[row]
                d.box(NWELL, x0 - 0.4, y - 0.7, x1 + 0.4, top + 0.1)

    def draw_routes(self):
        d = self.drawing
        self.extent = {}
        # Reserve the drops placed by hand first. A net may use one position for two
        # channels, since those drops overlap only each other, and a tuple of positions
        # gives a unit several drops.
        chosen = {}
        owner = {}
        for net, target, names, at in self.routes:
            for name, spots in at.items():
                column = self.column_of[name]
                spots = spots if isinstance(spots, tuple) else (spots,)
                free = self.slots[column] + [p for (c, p), n in owner.items() if c == column and n == net]
                for x in spots:
                    if x not in free:
                        sys.exit(f"{net}: {x} is no free drop position in column {column}")
                    owner[(column, x)] = net
                chosen[(net, target, column)] = spots
                self.slots[column] = [p for p in self.slots[column] if p not in spots]

        # Place mirrored nets and their twins before the rest, so both sides find the
        # same free positions
        paired = set(self.mirrors) | {(channel, net) for (channel, _), net in self.mirrors.items()}
        ordered = sorted(self.routes, key=lambda route: (route[1], route[0]) not in paired)
        for net, target, names, _ in ordered:
            by_column = {}
            for name in names:
                by_column.setdefault(self.column_of[name], []).append(name)
            for column, members in by_column.items():
                if (target, net) in self.mirrors and (net, target, column) not in chosen:
                    twin = self.column_of[devices.twin(members[0])]
                    spots = tuple(-x for x in chosen[(self.mirrors[(target, net)], target, twin)])
                    if set(spots) - set(self.slots[column]):
                        sys.exit(f"{net}: mirrored drop {spots} is taken in column {column}")
                    self.slots[column] = [p for p in self.slots[column] if p not in spots]
                    chosen[(net, target, column)] = spots
                if (net, target, column) not in chosen:
                    if not self.slots[column]:
                        sys.exit(f"{net}: no free slot in column {column}")
                    # Take the free position nearest the net's own strips and gates
                    spots = [x for name in members for key, span in getattr(self.units[name], "span", {}).items()
                             if key[1] == net for x in span]
                    middle = sum(spots) / len(spots) if spots else self.slots[column][0]
                    best = min(self.slots[column], key=lambda x: abs(x - middle))
                    self.slots[column].remove(best)
                    chosen[(net, target, column)] = (best,)
                for x in chosen[(net, target, column)]:
                    self.drop(net, target, members, x)

        for unit in self.units.values():
            if isinstance(unit, Unit):
                unit.draw_tracks(d)

    def drop(self, net, target, members, x):
        """Draw one Metal3 drop at x from the members' tracks to the channel track or rail."""
        d = self.drawing
        ys = []
        for name in members:
            unit = self.units[name]
            if isinstance(unit, Capacitor):
                ys.append(self.cap_stack(unit, net, target, x))
                continue
            points = unit.track_at(net)
            if not points:
                sys.exit(f"{name} has no track for {net}")
            for y in points:
                d.via(VIA2, x, y)
            for key in unit.tracks_of(net):
                unit.reach(key, x)
            ys.extend(points)
        if isinstance(target, tuple):
            end = self.rail_y[target[1]]
            d.via(VIA2, x, end)
            d.box(M2, x - 0.15, end - 0.25, x + 0.15, end + 0.25)
            d.via(VIA1, x, end)
        else:
            end = self.track_y(target, net)
            d.via(VIA2, x, end)
            low, high = self.extent.get((target, net), (x, x))
            self.extent[(target, net)] = (min(low, x), max(high, x))
        ys.append(end)
        d.box(M3, x - WIRE / 2, min(ys) - 0.15, x + WIRE / 2, max(ys) + 0.15)

    def track_y(self, channel, net):
        return self.channel_y[channel] + TRACK * self.track_index[(channel, net)]

    def cap_stack(self, cap, net, target, x):
        """Stack vias from a plate up to the channel track at x and return the track's y."""
        d = self.drawing
        ox, oy = cap.origin
        y = self.track_y(target, net)
        d.box(M3, x - WIRE / 2, y - 0.4, x + WIRE / 2, y + 0.4)
        d.box(M4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        d.via(VIA3, x, y)
        d.via(VIA4, x, y)
        if net == cap.bottom_net:
            d.box(M5, x - 0.3, oy + cap.l + 0.3, x + 0.3, y + 0.3)
        else:
            d.box(M5, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            d.via(TOPVIA1, x, y, 0.42)
            d.box(TM1, min(x - 0.9, ox + 0.36), oy + cap.l - 1.0, max(x + 0.9, ox + cap.w - 0.36), y + 0.9)
        return y

    def draw_channels(self):
        d = self.drawing
        # Put the first spine of each side nearest the rows
        sides = {"left": [], "right": []}
        for net, side in self.spines:
            sides[side].append(net)
        spine_x = {}
        half = max(-self.block_x0, self.block_x1)
        for index, net in enumerate(sides["left"]):
            spine_x[net] = -half - 1.5 - SPINE * index
        for index, net in enumerate(sides["right"]):
            spine_x[net] = half + 1.5 + SPINE * index
        self.spine_x = spine_x
        self.spine_y = {}

        # Check that nets sharing a track stay apart
        for (channel, net), other in self.shares.items():
            low, high = self.extent[(channel, net)]
            other_low, other_high = self.extent[(channel, other)]
            if low - 1.1 < other_high and other_low - 1.1 < high:
                sys.exit(f"{net} and {other} overlap on their shared track")

        for (channel, net), (low, high) in self.extent.items():
            if (channel, net) in self.balanced:
                low, high = min(low, -high), max(high, -low)
            if net in spine_x:
                low, high = min(low, spine_x[net]), max(high, spine_x[net])
            y = self.track_y(channel, net)
            d.box(M2, low - 0.4, y - WIRE / 2, high + 0.4, y + WIRE / 2)

        for net, x in spine_x.items():
            ys = [self.track_y(channel, name) for (channel, name) in self.extent if name == net]
            for row, kind, y in self.tap_rails():
                if kind == "nmos" and net == "vss" or kind == "pmos" and net == "vdda":
                    ys.append(y)
                    d.box(M1, min(x - 0.2, self.block_x0), y - 0.2, max(x + 0.2, self.block_x1), y + 0.2)
                    d.box(M2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
                    d.via(VIA1, x, y)
            for y in ys:
                d.via(VIA2, x, y)
            width = SUPPLY if net in ("vss", "vdda") else WIRE
            d.box(M3, x - width / 2, min(ys) - 0.15, x + width / 2, max(ys) + 0.15)
            self.spine_y[net] = min(ys)

    def draw_labels(self):
        d = self.drawing
        for port in devices.PORTS:
            if port in self.spine_x:
                d.label(M3, port, self.spine_x[port], self.spine_y[port])
                continue
            spots = [(c, n) for (c, n) in self.extent if n == port]
            if not spots:
                sys.exit(f"port {port} is not routed")
            channel, _ = spots[0]
            low, _ = self.extent[spots[0]]
            d.label(M2, port, low, self.track_y(channel, port))

    def check(self):
        # Compare arrays and drawn widths with the device table
        drawn = {}
        for name in self.units:
            if name in devices.ARRAYS:
                array = devices.ARRAYS[name]
                for owner, _ in array["gates"]:
                    drawn[owner] = drawn.get(owner, 0) + array["finger_w"]
            elif name in TABLE:
                drawn[name] = drawn.get(name, 0) + TABLE[name][2]
        drawn.pop("dummy", None)
        for name, array in devices.ARRAYS.items():
            for index, ((owner, gate), (left, right)) in enumerate(zip(array["gates"], devices.finger_ends(array))):
                ends = {array["strips"][left], array["strips"][right]}
                if owner == "dummy":
                    if ends != {gate}:
                        sys.exit(f"{name}: dummy finger {index} is not shorted")
                    continue
                _, _, _, _, _, drain, gate_net, source = TABLE[owner]
                if gate != gate_net or ends != {drain, source}:
                    sys.exit(f"{name}: finger {index} does not match {owner}")
        wrong = [name for name in TABLE if abs(drawn.get(name, 0) - TABLE[name][2]) > 1e-6]
        wrong += [name for name in drawn if name not in TABLE]
        if wrong:
            sys.exit("drawn width differs from the table: " + ", ".join(wrong))

        # Check every track of every unit is routed
        routed = {(name, net) for net, _, names, _ in self.routes for name in names}
        missing = [(name, net) for name, unit in self.units.items() for net in unit.nets()
                   if (name, net) not in routed]
        if missing:
            sys.exit("unrouted: " + ", ".join(f"{name}.{net}" for name, net in missing))

    def write(self, path):
        library = gdstk.Library("gumtik", unit=1e-6, precision=1e-9)
        library.add(self.drawing.cell, *self.drawing.cell.dependencies(True))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        library.write_gds(path)


def route(layout):
    net, rail, spine, space = layout.net, layout.rail, layout.spine, layout.space
    units = layout.units

    def having(name_net, rows):
        """Units of the given rows that carry a net."""
        return [name for name, unit in units.items()
                if layout.row_of[name] in rows and name_net in unit.nets()]

    # Run the middle nodes from each output device down to its step array and its reset.
    # Their tracks lie nearest the arrays, so that only the output device's drop crosses
    # the channel, over tracks that reach both sides alike. Both drops of a middle node
    # take the array's end nearest the axis, clear of the step nodes' drops.
    space(2)
    net("mid_n", 2, ["xtrim.xout_n", "steps_n", "xtrim.xsteph_n", "xtrim.xstep3_n"], at={"steps_n": -7.5})
    net("mid_p", 2, ["xtrim.xout_p", "steps_p", "xtrim.xsteph_p", "xtrim.xstep3_p"], share="mid_n", mirror="mid_n", at={"steps_p": 7.5})
    space(2)

    # Bring ev to the local ns copy on the axis. Its track runs as far right as left, so that it
    # crosses both middle node drops, and lies away from tap, which it would kick.
    net("ev", 2, ["xevbn", "xtrim.xevb_n"], at={"xtrim.xevb_n": (-2.0, 2.0)}, balance=True)

    # Join the input switches, the two sides on one track with empty tracks around it
    net("pd", 2, ["xd1", "xd2"])
    net("az", 2, ["xz1", "xz2", "xtrim.xazb_n"])
    net("trk", 2, ["xs1", "xs2"])
    space(2)
    net("vsel", 2, ["xmuxv", "xmuxt", "xs1"])
    net("vref", 2, ["xmuxr", "xs2"], share="vsel")
    space(2)

    # Wire the input mux
    net("calb", 1, ["xcalp", "xcaln", "xmuxv"])
    net("cal", 1, ["xcalp", "xcaln", "xmuxt"])
    net("vin", 2, ["xmuxv"])
    net("tap", 2, ["xmuxt", "xmuxr"])
    net("vdda", 1, ["xmuxr"])

    # Wire the local ns copy on the axis. Every chain net drops on the axis or twice, mirrored, so
    # that both middle nodes see the chain alike.
    def both(spot, *names):
        return {name: spot for name in names}

    net("ev", 1, having("ev", (0, 1)), at=both((-2.0, 2.0), "xtrim.xevb_n", "xtrim.xevb_p"))
    net("trim_evb", 1, having("trim_evb", (0, 1)), at=both((-1.0, 1.0), "xtrim.xevb_n", "xtrim.xevb_p"))
    net("trim_evd", 1, having("trim_evd", (0, 1)), at=both((-3.0, 3.0), "xtrim.xevd_n", "xtrim.xevd_p"))
    net("ns_copy", 1, having("ns_copy", (0, 1)), at=both(0.0, "xtrim.xns_n", "xtrim.xns_p"))
    net("az", 1, having("az", (0, 1)), share="ev")
    space(1)
    net("az_b", 1, having("az_b", (0, 1)))

    # Wire the step nodes, each between two static trim controls. The half unit's step drops at the
    # array's far end, because beside the middle node's drop it added 0.3 fF to the node,
    # twice the half unit's own overlap.
    net("trim3_b", 1, having("trim3_b", (0, 1)))
    for bit in ["3", "2", "1", "0", "h"]:
        control = "half" if bit == "h" else f"trim{bit}"
        net(f"step_{bit}n", 1, having(f"step_{bit}n", (0, 1)), at={"xtrim.xsteph_n": -14.5} if bit == "h" else None)
        net(f"step_{bit}p", 1, having(f"step_{bit}p", (0, 1)), share=f"step_{bit}n", mirror=f"step_{bit}n")
        net(control, 1, having(control, (0, 1)))
    for control in ["trim2_b", "trim1_b", "trim0_b", "half_b"]:
        net(control, 1, having(control, (0, 1)))

    net("mid_n", 1, ["steps_n", "xtrim.xsteph_n", "xtrim.xstep3_n", "xtrim.xreset_n"], at={"steps_n": -7.5})
    net("mid_p", 1, ["steps_p", "xtrim.xsteph_p", "xtrim.xstep3_p", "xtrim.xreset_p"], share="mid_n", mirror="mid_n", at={"steps_p": 7.5})

    # Route the core nets in the channel over the latch row. Each output runs straight from the NMOS
    # latch to the input pair, and its track only reaches its output device. outp and outn
    # share one track and g1 and g2 another, with empty tracks around them, so that each
    # side sees the same neighbours.
    latch = ["latch", "split"]
    pmos_latch = ["pmos_latch"]
    pair = ["pair_low", "pair_high"]

    # split_b falls only after the decision, but it drops on both sides onto the lowest
    # track, which runs as far right as left, so that it meets both outputs alike.
    net("split_b", 3, ["split", "xsplp", "xcutp", "xcutn"], at={"split": (-2.0, 2.0)}, balance=True)
    space(3)
    net("g1", 3, ["xs1", "xz1"] + pair, at={"pair_low": -2.0})
    net("g2", 3, ["xs2", "xz2"] + pair, at={"pair_low": 2.0}, share="g1", mirror="g1")
    space(3)
    net("outn", 3, latch + pmos_latch + pair + ["xtrim.xout_n"], at={"latch": -1.0, "pair_low": -1.0})
    net("outp", 3, latch + pmos_latch + pair + ["xtrim.xout_p"], at={"latch": 1.0, "pair_low": 1.0},
        share="outn", mirror="outn")
    space(3)
    # ns runs as far left as right, so that it crosses both outputs' device drops
    net("ns", 3, ["latch", "xnsn", "xnsp"], at={"latch": 0.0}, balance=True)
    space(3)
    space(3)
    net("t", 3, ["xcb", "xcut", "xmt"])

    # Wire the cut switch, its drive and its node to the evaluate switch, beside t
    net("tc", 3, ["xcut", "xe"])
    net("cut", 3, ["xcut", "xcutp", "xcutn"])

    # Wire the PMOS latch source and release. xreln discharges rel_b weakly, so its three devices
    # are placed together to keep the wire short.
    net("xq", 3, pmos_latch + ["xqs"], at={"pmos_latch": (-3.0, 3.0)}, balance=True)
    net("rel_b", 3, ["xrelp", "xreln", "xqs"], share="t")

    # Wire the evaluate drivers beside the devices on evd
    net("ev", 3, ["xevbn", "xevbp"])
    net("evb", 3, ["xevbn", "xevdn", "xevbp", "xevdp", "xe"])
    net("evd", 3, ["xevdn", "xnsn", "xevdp", "xnsp", "xrelp", "xreln", "xsplp"])

    # Put x near the channel's upper edge, nearest most of its devices, with empty tracks
    # beside it
    space(3)
    net("x", 3, ["xd1", "xd2", "xh1", "xh2", "xe", "xqs"] + pair, at={"pair_low": 0.0})
    space(3)
    net("vbp", 3, ["xmt"])
    net("hdr_b", 3, ["xh1", "xh2"], share="vbp")

    # Tie the supplies
    for row in range(len(devices.ROWS)):
        supply = "vss" if devices.ROWS[row][0] == "nmos" else "vdda"
        rail([name for name, unit in units.items()
              if layout.row_of[name] == row and supply in getattr(unit, "sd_tracks", [])])
    spine("vss", "left")
    spine("vdda", "right")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pcells", default="build/layout/pcells.gds")
    parser.add_argument("--out", default="build/gds/gumtik_cmp.gds")
    args = parser.parse_args()

    layout = Layout(args.pcells)
    layout.plan()
    route(layout)
    layout.check()
    print(f"{len(layout.units)} units, {len(layout.routes)} routes")

    layout.place()
    layout.draw_units()
    layout.draw_rails()
    layout.draw_routes()
    layout.draw_channels()
    layout.draw_labels()
    layout.write(args.out)
    print(f"wrote {args.out}: {layout.block_x1 - layout.block_x0:.1f} x {layout.block_height:.1f} um")


if __name__ == "__main__":
    main()
