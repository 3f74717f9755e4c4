"""Layout of classd_unit on IHP SG13G2, drawn from a sizing record with the SG13_dev PCells:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sg13g2/classd_unit.py \
        -rd record=designs/sg13g2/classd_unit.toml -rd gds=build/sg13g2/classd_unit.gds

With -rd place=1 in place of gds the cell is placed and drawn in memory and its report printed, and no file is
written; with -rd record=- the record is read from standard input.
"""

import importlib.util
import math
import os
import sys
import tempfile
import traceback
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))

from canvas import GRID, Canvas, DrawError, snap  # noqa: E402
from devices import (BAR_STRIPE, CONTACT_CURRENT, GATE_BAND, GATE_METAL1, GATE_VIA, LANE_START,  # noqa: E402
                     METAL1_DENSITY, METAL_DENSITY, PAD, PAD_STRIPE, STRIP_METAL1, STRIPE, TAP_GAP, TAP_SIDE,
                     VIA_CURRENT, Keeper, Transistor, ceil_grid, microns)
from synchroniser import Synchroniser  # noqa: E402

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
CELL = "classd_unit"

# channel
LANE = 200
WIDE_LANE = 1000
WIDE_NETS = ("GP", "GN")
LANE_SPACE = 500
END_SPACE = 300
MIN_LANE = 800
ZONE_GAP = 400
VERTICAL_SPACE = 500
CLUSTER = 4000
ROUTE = 600

# rows and rails
RAIL_GAP = 300
MIN_RAIL = 5750
DEVICE_GAP = 400
LOGIC_GAP = 220
POWER_GAP = 800
BAND_SPACE = 300
BAND_CLEAR = 700

# output bars and trunk
MIN_BAR = 2000
BAR_CLEAR = 1000
TRUNK_MIN = 600

# keeper columns
KEEPER_WELL_GAP = 2200
KEEPER_CLEAR = 500
TAP_CLEAR = 650
TAP_CLEAR_LONG = 690
RAIL_CLEAR = 360
SUPPLY_LINE = 400

# One pmos row stands over one nmos row with the channel between them. The input gate, the chain and the enable
# buffer stand in columns from the left, the final stages follow, and the power pair takes the right, with the
# keeper chain beside MN. The enable synchroniser is a block of its own left of the input gate, above the channel.
ZONES = ["P", "N"]
INPUT = [("XG_C", None), ("XG_PB", "XG_NB"), ("XG_PA", "XG_NA")]
# EN and IN keep their long runs in the N zone, which leaves the P zone's tracks to ENLB
HOMES = {"EN": "N", "IN": "N"}
ENABLE = [("XE1_P", "XE1_N"), ("XE1_C", None), ("XE2_P", "XE2_N"), ("XE3_P", "XE3_N")]
FINAL_P = ["XFN_C", "XFN_P", "XFP_H", "XFP_P"]
FINAL_N = ["XFP_R", "XFP_C", "XFP_N", "XFN_H", "XFN_N"]


def load_topology():
    spec = importlib.util.spec_from_file_location("topology", ROOT / "sicdsize" / "topology.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def nanometres(microns):
    return int(math.ceil(round(microns * 1000, 6) / GRID)) * GRID


def row_length(devices):
    return sum(device.width for device in devices) + DEVICE_GAP * max(0, len(devices) - 1)


class Row:
    def __init__(self, name, toward):
        self.name = name
        self.toward = toward
        self.devices = []
        self.y = None

    @property
    def active(self):
        return max((device.height for device in self.devices), default=0)

    @property
    def height(self):
        """The active's height, and for the row of a power device the gate band and its clearance to the rail."""
        return self.active + (GATE_BAND + BAND_CLEAR if any(device.power for device in self.devices) else 0)

    def band(self):
        """Near and far y of the gate band."""
        return tuple(self.y - self.toward * (self.active + depth) for depth in (GATE_METAL1[0], GATE_BAND))


class Lane:
    """A run of one net on Metal3 in one row's zone."""

    def __init__(self, net, xs):
        self.net = net
        self.xs = sorted(xs)
        self.low, self.high = self.xs[0], self.xs[-1]
        self.width = WIDE_LANE if net in WIDE_NETS else LANE
        self.y = None

    def widen(self, x, half):
        self.low, self.high = min(self.low, x - half + PAD), max(self.high, x + half - PAD)

    def ends(self):
        low, high = self.low - PAD, self.high + PAD
        if high - low < MIN_LANE:
            grow = snap((MIN_LANE - high + low) / 2) + GRID
            low, high = low - grow, high + grow
        return low, high


class Zone:
    """The lanes of one row, on Metal3 in the channel beside it."""

    def __init__(self, row):
        self.row = row
        self.terminals = {}
        self.lanes = []
        self.tracks = []
        self.fast = set()

    def add(self, net, x):
        self.terminals.setdefault(net, []).append(x)

    def assign(self):
        """Left-edge packing of the lanes into tracks, wide lanes first and then the chain's, so that they lie
        next to the row."""
        for lane in sorted(self.lanes, key=lambda lane: (lane.net not in WIDE_NETS, lane.net not in self.fast,
                                                          lane.ends()[0], lane.net)):
            low, high = lane.ends()
            for track in self.tracks:
                if all(high + END_SPACE <= start or low >= end + END_SPACE for start, end, _ in track["segments"]):
                    break
            else:
                track = {"width": 0, "segments": []}
                self.tracks.append(track)
            track["width"] = max(track["width"], lane.width)
            track["segments"].append((low, high, lane))

    @property
    def depth(self):
        return LANE_START + sum(track["width"] for track in self.tracks) + LANE_SPACE * max(0, len(self.tracks) - 1)

    def settle(self):
        u = LANE_START
        for track in self.tracks:
            track["u"] = u
            u += track["width"] + LANE_SPACE
        for track in self.tracks:
            centre = self.row.y + self.row.toward * (track["u"] + track["width"] // 2)
            for _, _, lane in track["segments"]:
                lane.y = centre

    def find(self, net, x):
        for lane in self.lanes:
            if lane.net == net and lane.low - PAD <= x <= lane.high + PAD:
                return lane
        raise DrawError(f"no lane of {net} at x = {x} in row {self.row.name}")

    def lookup(self, net, x):
        lane = self.find(net, x)
        return lane.y, lane.width


class Cell:
    def __init__(self, topology, record_path):
        try:
            self.record = topology.loads(sys.stdin.read(), "the record on standard input") if record_path == "-" \
                else topology.load(record_path)
            devices = {device.name: device for device in topology.devices(self.record)}
        except topology.RecordError as error:
            raise DrawError(str(error)) from None
        currents = self.record.get("currents")
        try:
            self.out_ma, self.supply_ma = float(currents["out_rms_ma"]), float(currents["supply_rms_ma"])
        except (TypeError, KeyError, ValueError):
            raise DrawError(f"{record_path}: [currents] needs out_rms_ma and supply_rms_ma") from None
        if not (self.out_ma > 0 and self.supply_ma > 0 and math.isfinite(self.out_ma + self.supply_ma)):
            raise DrawError(f"{record_path}: the RMS currents must be positive")

        # widths: the RMS current over 2 mA/um, so that one of Metal2 to Metal5 alone carries it (10 mA needs 5 um).
        # The rails are drawn at least MIN_RAIL wide all the same, which lowers the resistance from the supply
        # labels to the far ends of the power pair at the cost of area alone.
        self.out_width = nanometres(self.out_ma / METAL_DENSITY)
        self.rail = max(nanometres(self.supply_ma / METAL_DENSITY), MIN_RAIL)

        if not pya.Technology.has_technology(TECHNOLOGY):
            raise DrawError(f"KLayout has no technology {TECHNOLOGY}; set KLAYOUT_PATH to the kit's libs.tech/klayout")
        if pya.Library.library_by_name(LIBRARY) is None:
            raise DrawError(f"KLayout has no library {LIBRARY}; set KLAYOUT_PATH to the kit's libs.tech/klayout")
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = TECHNOLOGY
        self.top = self.layout.create_cell(CELL)
        self.canvas = Canvas(self.layout, self.top, LIBRARY)

        # the small logic takes its gates up over its first strips. The chain keeps its gates clear of its
        # outputs, and the final stages and the power pair keep the wiring that pout_ratio and drain_eff were
        # measured with.
        self.pieces = {}
        for name, device in devices.items():
            if not name.startswith(("MBP", "MBN")):
                supply = "VDD" if device.kind == "pmos" else "VSS"
                power = name in ("MP", "MN")
                current = self.supply_ma if power else None
                # XG_NA's first strip is G1, which XG_C takes across the channel, so its gate leaves beside the strip
                compact = not power and name not in FINAL_P + FINAL_N + ["XG_NA"] and not name.startswith("XD")
                self.pieces[name] = Transistor(self.canvas, device, supply, current, compact)
        chain = [device for device in devices.values() if device.name.startswith(("MBP", "MBN"))]
        chain.sort(key=lambda device: (device.name[:3] != "MBP", int(device.name[3:])))
        # the columns are drawn at the first diode's pitch; topology.devices holds the halves matched
        for device in chain:
            if (device.w, device.l, device.ng) != (chain[0].w, chain[0].l, chain[0].ng):
                raise DrawError(f"{device.name}: every keeper diode is drawn alike, and it is {device.w:g} by {device.l:g} um "
                                f"where {chain[0].name} is {chain[0].w:g} by {chain[0].l:g} um")
        self.keepers = [Keeper(self.canvas, device) for device in chain]
        self.stages = sorted({int(name[2:-2]) for name in devices if name.startswith("XD")})
        self.mp, self.mn = self.pieces["MP"], self.pieces["MN"]
        self.block = Synchroniser(self.pieces)

    def draw(self):
        self.place_x()
        self.route()
        self.place_y()
        self.draw_wells()
        self.draw_rails()
        self.draw_devices()
        self.draw_block()
        self.draw_lanes()
        self.draw_output()
        self.draw_gate_bars()
        self.draw_keepers()
        self.draw_labels()

    def place_x(self):
        pieces = self.pieces
        self.rows = {"P": Row("P", -1), "N": Row("N", 1)}
        columns = INPUT + [(f"XD{stage}_P", f"XD{stage}_N") for stage in self.stages] + ENABLE
        x = self.block.place_x(0, LOGIC_GAP) + LOGIC_GAP
        for pair in columns:
            for name, key in zip(pair, ZONES):
                if name:
                    pieces[name].place(x, 0, self.rows[key].toward)
                    self.rows[key].devices.append(pieces[name])
            x += max(pieces[name].width for name in pair if name) + LOGIC_GAP
        x += DEVICE_GAP - LOGIC_GAP

        # the final stages stand right against the power pair, whose gate bars they feed. MN sits under the
        # middle of MP, so that the output trunk meets the output bar of MP near its centre.
        finals = {"P": [pieces[name] for name in FINAL_P], "N": [pieces[name] for name in FINAL_N]}
        mp_x = x + max(row_length(devices) for devices in finals.values()) + POWER_GAP
        middle = mp_x - self.mp.left + sum(self.mp.shape.activ[0::2]) // 2
        mn_x = max(mp_x, snap(middle - sum(self.mn.shape.activ[0::2]) / 2) + self.mn.left)
        for key, power, start in (("P", self.mp, mp_x), ("N", self.mn, mn_x)):
            row = self.rows[key]
            x = mp_x - POWER_GAP - row_length(finals[key])
            for device in finals[key]:
                device.place(x, 0, row.toward)
                x += device.width + DEVICE_GAP
            power.place(start, 0, row.toward)
            row.devices += finals[key] + [power]
            for device in finals[key]:
                if power.device.g in device.nets:
                    device.to_bar = power.device.g
        unplaced = sorted(name for name, device in pieces.items() if device.x0 is None)
        if unplaced:
            raise DrawError(f"the devices {', '.join(unplaced)} of the record have no place in the layout")
        for device in pieces.values():
            device.gate_nets = {self.mp.device.g, self.mn.device.g}
        self.band_nets()
        for device in self.rows["P"].devices + self.rows["N"].devices:
            net = device.net_of(0)
            if device.compact and net not in device.band_nets | {device.supply}:
                raise DrawError(f"{device.device.name}: its gate goes up over its strip on {net}, "
                                "which has no bar in the gate band")
        self.power_x = min(mp_x, mn_x)
        self.power_end = max(mp_x + self.mp.width, mn_x + self.mn.width)
        centre = mn_x - self.mn.left + (self.mn.centres[0] + self.mn.centres[-1]) // 2
        self.trunk = (centre - snap(self.out_width / 2), centre - snap(self.out_width / 2) + self.out_width)
        self.place_keepers(beside=False)

    def keeper_columns(self):
        """Width of one column's activ, the well's reach beside it, the pitch down a column and the width of both."""
        first = self.keepers[0]
        width = first.shape.activ[2] - first.shape.activ[0]
        spill = -first.well_left
        step = first.well_top + KEEPER_WELL_GAP - first.well_bottom
        return width, spill, step, 2 * width + 4 * spill + KEEPER_WELL_GAP

    def place_keepers(self, beside):
        """The keeper columns stand right of MN under MP where they fit; otherwise they stand beside the power pair,
        clear of MP's well, and the cell grows to the right. Sets the cell's right end and the rails' reach."""
        self.beside = beside
        if not beside:
            self.right = self.power_end
        else:
            wells = max(device.x0 + device.shape.well[2] for device in self.rows["P"].devices)
            left = max(wells + KEEPER_WELL_GAP, self.power_end + KEEPER_CLEAR)
            self.right = left + self.keeper_columns()[3] - DEVICE_GAP
        self.rail_x = (-DEVICE_GAP, self.right + DEVICE_GAP)

    def keeper_fits(self):
        """None where the columns fit at the present place, else the reason."""
        width, spill, step, _ = self.keeper_columns()
        right_x = self.rail_x[1] - width - spill
        left_x = right_x - width - 2 * spill - KEEPER_WELL_GAP
        if left_x - spill < self.mn.x0 + self.mn.right + KEEPER_CLEAR:
            return "no room between MN and the right end of the cell"
        if self.keeper_top() > self.keeper_ceiling():
            return "the columns reach the n-well of the P row" if not self.beside else "the columns reach the VDD rail"
        return None

    def keeper_rows(self):
        """y of the lowest activ in the left and the right column: the lower half's last drain lands on the VSS rail,
        clear of its tap, and every other pad stays off it."""
        first = self.keepers[0]
        shape = first.shape
        source, drain = shape.height + TAP_GAP + TAP_SIDE // 2, -sum(GATE_VIA) // 2
        # a gate strap that runs beside the tap's Metal1 for more than 1 um keeps the wider spacing of M1.e
        clear = TAP_CLEAR if first.strap[1] - first.strap[0] <= 1000 else TAP_CLEAR_LONG
        right_y = max(snap(sum(self.vss) / 2) + 500 + clear, self.vss[1] + RAIL_CLEAR - source)
        left_y = max(right_y, self.vss[1] + RAIL_CLEAR - drain)
        return left_y, right_y

    def keeper_top(self):
        half = len(self.keepers) // 2
        return self.keeper_rows()[0] + (half - 1) * self.keeper_columns()[2] + self.keepers[0].well_top

    def keeper_ceiling(self):
        """The highest that a keeper's well may reach: below the P row's well under MP, below the VDD rail beside it."""
        if self.beside:
            return self.vdd[0] - RAIL_CLEAR
        lowest = min(device.y(device.u(y)) for device in self.rows["P"].devices for y in device.shape.well[1::2])
        return lowest - KEEPER_WELL_GAP

    def route(self):
        self.zones = {key: Zone(row) for key, row in self.rows.items()}
        for zone in self.zones.values():
            zone.fast = {f"N{stage}" for stage in self.stages} | {"C"}
        for key, row in self.rows.items():
            for device in row.devices:
                for net, x in device.terminals():
                    self.zones[key].add(net, x)
        # the synchroniser's outputs and inputs come down to their lanes in the zone that holds the net's long run
        for net, x in self.block.terminals():
            self.zones[HOMES.get(net, "P")].add(net, x)
        # Metal4 stays clear of the output bars and trunk, of the keeper's supply lines and of other nets' drops
        forbidden = [(self.power_x - ROUTE, 10 ** 9), (-10 ** 9, self.rail_x[0])]
        self.verticals = plan_lanes(self.zones, forbidden, self.block.terminals())
        for zone in self.zones.values():
            zone.assign()

    def band_nets(self):
        """Inner nodes of series pairs that lie in one row and drive no gate, which join on a bar in the gate band."""
        gates = {device.device.g for device in self.pieces.values()}
        self.bands = {}
        for key, row in self.rows.items():
            other = {net for device in self.rows[ZONES[1 - ZONES.index(key)]].devices for net in device.nets}
            power = next(device for device in row.devices if device.power)
            taken = [self.gate_bar_span(key, power)]
            spans = {}
            for device in row.devices:
                for index, x in enumerate(device.centres):
                    net = device.net_of(index)
                    if not device.power and net not in (device.supply, device.to_bar):
                        low, high = spans.get(net, (10 ** 9, -10 ** 9))
                        spans[net] = (min(low, device.x0 + x - STRIPE), max(high, device.x0 + x + STRIPE))
            for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
                if net in gates or net in other:
                    continue
                if any(low - BAND_SPACE < end and high + BAND_SPACE > start for start, end in taken):
                    continue
                taken.append((low, high))
                self.bands[net] = (key, low, high)
                for device in row.devices:
                    if net in device.nets:
                        device.band_nets.add(net)

    def gate_bar_span(self, key, power):
        feed = (power.x0 + power.feed[0], power.x0 + power.feed[1])
        found = [driver.x0 + x for driver in self.rows[key].devices if driver.to_bar
                 for index, x in enumerate(driver.centres) if driver.net_of(index) == driver.to_bar]
        return (min(found) - BAR_STRIPE if found else feed[0], feed[1])

    def place_y(self):
        self.bar_ma = {name: self.bar_current(device) for name, device in (("MP", self.mp), ("MN", self.mn))}
        self.bar_height = {name: max(MIN_BAR, 2 * ceil_grid(current / METAL_DENSITY * 500))
                           for name, current in self.bar_ma.items()}
        zones = self.zones
        channel = max(zones["P"].depth + ZONE_GAP + zones["N"].depth,
                      self.bar_height["MP"] + BAR_CLEAR + zones["N"].depth,
                      self.bar_height["MP"] + TRUNK_MIN + self.bar_height["MN"])
        self.stack_rows(channel)
        if self.keeper_fits() is None:
            return

        # beside the power pair the columns reach from rail to rail, and the channel grows where even that is short
        self.place_keepers(beside=True)
        self.stack_rows(channel + max(0, ceil_grid(self.keeper_top() - self.keeper_ceiling())))
        reason = self.keeper_fits()
        if reason:
            raise DrawError(f"{self.keepers[0].device.name}: {len(self.keepers)} keeper diodes of "
                            f"{self.keepers[0].device.w:g} by {self.keepers[0].device.l:g} um have no place; {reason}")

    def stack_rows(self, channel):
        rows, zones, rail = self.rows, self.zones, self.rail
        self.vss = (0, rail)
        rows["N"].y = rail + RAIL_GAP + rows["N"].height
        rows["P"].y = rows["N"].y + channel
        bottom = rows["P"].y + rows["P"].height + RAIL_GAP
        self.vdd = (bottom, bottom + rail)
        for row in rows.values():
            for device in row.devices:
                device.place(device.x0 + device.left, row.y, row.toward)
        for zone in zones.values():
            zone.settle()
        self.bars = {"MP": (rows["P"].y, rows["P"].y - self.bar_height["MP"]),
                     "MN": (rows["N"].y, rows["N"].y + self.bar_height["MN"])}

    def bar_current(self, device):
        """The current that the output bar of a power device carries to the trunk from its longer side."""
        left, right = device.drain_span()
        return max(self.trunk[0] - left, right - self.trunk[1], 0) / (right - left) * self.supply_ma

    def draw_wells(self):
        canvas, devices = self.canvas, self.rows["P"].devices
        # the well runs up over the VDD rail, whose tap it encloses
        self.well = (min(device.x0 + device.shape.well[0] for device in devices),
                     min(device.y(device.u(y)) for device in devices for y in device.shape.well[1::2]),
                     max(device.x0 + device.shape.well[2] for device in devices), self.vdd[1])
        canvas.box("NWell", *self.well)
        # one implant over the row, so that no gap between devices is left narrower than pSD.b
        edges = [device.y(device.u(y)) for device in devices for y in device.shape.implant[1::2]]
        canvas.box("pSD", min(device.x0 + device.shape.implant[0] for device in devices), min(edges),
                   max(device.x0 + device.shape.implant[2] for device in devices), max(edges))

    def draw_rails(self):
        canvas = self.canvas
        left, right = self.rail_x
        for tap, (bottom, top) in (("ptap1", self.vss), ("ntap1", self.vdd)):
            canvas.stack(2, 3, left, bottom, right, top)
            start, end = (self.well[0], self.well[2]) if tap == "ntap1" else (left, right)
            start, end, y = start + 500, end - 500, snap((bottom + top) / 2) - 500
            variant = canvas.pcell(tap, {"w": microns(end - start), "l": "1u"})
            canvas.place(variant, start, y)
            metal = canvas.shapes_of(variant, "Metal1")
            canvas.via_fill(1, start + max(box[0] for box in metal), y + max(box[1] for box in metal),
                            start + min(box[2] for box in metal), y + min(box[3] for box in metal))

    def draw_devices(self):
        rails = {"P": self.vdd, "N": self.vss}
        for key, row in self.rows.items():
            lanes = self.zones[key].lookup
            bottom, top = rails[key]
            tap = snap((bottom + top) / 2) - 500
            # near edges of the rail and of the Metal1 on its tap
            near = (top, tap + 970) if row.toward > 0 else (bottom, tap + 30)
            power = next((device for device in row.devices if device.power), None)
            band = row.band() if power else None
            for device in row.devices:
                out = self.bars[device.device.name][1] if device.power else None
                device.draw(self.canvas, lanes, *near, band, out)

    def draw_block(self):
        self.block.place_y(self.well[1], {"P": self.vdd, "N": self.vss}, self.rows["P"].y - LANE_START)

        def lanes(net, x):
            return self.zones[HOMES.get(net, "P")].lookup(net, x)[0]
        self.block.draw(self.canvas, lanes)

    def draw_lanes(self):
        canvas = self.canvas
        for zone in self.zones.values():
            for lane in zone.lanes:
                low, high = lane.ends()
                canvas.box("Metal3", low, lane.y - lane.width // 2, high, lane.y + lane.width // 2)
        for net, x, width, *lanes in self.verticals:
            half = width // 2
            lowest = min(min(lane.y - lane.width // 2, lane.y - PAD) for lane in lanes)
            highest = max(max(lane.y + lane.width // 2, lane.y + PAD) for lane in lanes)
            canvas.box("Metal4", x - half, lowest, x + half, highest)
            for lane in lanes:
                if min(width, lane.width) >= 290:
                    canvas.via_fill(3, x - half, lane.y - lane.width // 2, x + half, lane.y + lane.width // 2)
                else:
                    canvas.via(3, x, lane.y)

    def draw_output(self):
        """Output bars under MP and over MN on Metal2 and Metal3, joined by a trunk under the middle of MP."""
        canvas = self.canvas
        for name, device in (("MP", self.mp), ("MN", self.mn)):
            near, far = self.bars[name]
            left, right = device.drain_span()
            canvas.stack(2, 3, left, near, right, far)
        top, bottom = self.bars["MP"][1], self.bars["MN"][1]
        left, right = self.trunk
        for layer in ("Metal2", "Metal3"):
            canvas.box(layer, left, bottom, right, top)
        if top - bottom > 2 * BAR_CLEAR:
            canvas.via_fill(2, left, bottom + 200, right, top - 200)
        self.out_y = snap(sum(self.bars["MP"]) / 2)

    def draw_gate_bars(self):
        """Metal2 bars in the gate bands, from the final stages to the power gates and for the inner nodes."""
        canvas = self.canvas
        for key, device in (("P", self.mp), ("N", self.mn)):
            near, far = self.rows[key].band()
            low, high = self.gate_bar_span(key, device)
            canvas.box("Metal2", low, near, high, far)
            for where, low, high in self.bands.values():
                if where == key:
                    canvas.box("Metal2", low, near, high, far)

    def draw_keepers(self):
        """The keeper chain in two columns right of MN: the upper half on the left, from VDD down to OUT, and the
        lower half on the right, from OUT down to VSS."""
        canvas, keepers, mn = self.canvas, self.keepers, self.mn
        half = len(keepers) // 2
        width, spill, step, _ = self.keeper_columns()
        right_x = self.rail_x[1] - width - spill
        left_x = right_x - width - 2 * spill - KEEPER_WELL_GAP
        left_y, right_y = self.keeper_rows()
        pads = []
        for column, (x, y) in enumerate(((left_x, left_y), (right_x, right_y))):
            for index, keeper in enumerate(keepers[column * half:(column + 1) * half]):
                pads.append(keeper.draw(canvas, x, y + (half - 1 - index) * step))

        # links down each column, where the record chains the neighbours
        for (keeper, (_, drain)), (after, (source, _)) in zip(zip(keepers, pads), zip(keepers[1:], pads[1:])):
            if keeper.device.d == after.device.s and drain[0] == source[0]:
                canvas.box("Metal2", drain[0] - PAD_STRIPE, source[1] - PAD, drain[0] + PAD_STRIPE, drain[1] + PAD)

        # output: a Metal2 line in the gap between the columns, fed on Metal3 from the output bar of MN
        gap_x = left_x + width + spill + KEEPER_WELL_GAP // 2
        out_y = snap(sum(self.bars["MN"]) / 2)
        ends = [pad for keeper, (source, drain) in zip(keepers, pads)
                for net, pad in ((keeper.device.s, source), (keeper.device.d, drain)) if net == "OUT"]
        for x, y in ends:
            canvas.box("Metal2", min(x, gap_x) - PAD_STRIPE, y - PAD_STRIPE, max(x, gap_x) + PAD_STRIPE, y + PAD_STRIPE)
        # the via down from the feed keeps its end caps where it ends the line
        low = min([out_y - PAD + PAD_STRIPE] + [y for _, y in ends])
        high = max([out_y + PAD - PAD_STRIPE] + [y for _, y in ends])
        canvas.box("Metal2", gap_x - PAD_STRIPE, low - PAD_STRIPE, gap_x + PAD_STRIPE, high + PAD_STRIPE)
        canvas.box("Metal3", mn.drain_span()[1] - 1000, out_y - 150, gap_x + PAD, out_y + 150)
        canvas.via(2, gap_x, out_y)

        # supplies: the first source goes up to the VDD rail on Metal4, the last drain sits on the VSS rail
        for keeper, (source, drain) in zip(keepers, pads):
            for net, (x, y) in ((keeper.device.s, source), (keeper.device.d, drain)):
                if net == "VDD":
                    half_line = SUPPLY_LINE // 2
                    canvas.box("Metal2", x - PAD_STRIPE, y - 250, x + PAD_STRIPE, y + 400)
                    canvas.via(2, x, y)
                    canvas.box("Metal3", x - half_line, y - 250, x + half_line, y + 250)
                    canvas.via(3, x, y)
                    canvas.box("Metal4", x - half_line, y - 250, x + half_line, self.vdd[1])
                    canvas.via_fill(3, x - half_line, self.vdd[0], x + half_line, self.vdd[1])
                elif net == "VSS" and y - PAD >= self.vss[1]:
                    raise DrawError(f"{keeper.device.name}: its VSS pad misses the rail")

    def draw_labels(self):
        canvas, mp, mn = self.canvas, self.mp, self.mn
        mp_x = mp.x0 + mp.centres[len(mp.centres) // 2]
        mn_x = mn.x0 + mn.centres[len(mn.centres) // 2]
        # the output label lies on the trunk, halfway between the two bars
        out_x = snap(sum(self.trunk) / 2)
        out_y = snap((self.bars["MP"][1] + self.bars["MN"][1]) / 2)
        reach = min(500, snap(self.out_width / 2) - 100)
        canvas.label("Metal2", "OUT", out_x, out_y, (out_x - reach, out_y - 200, out_x + reach, out_y + 200))
        for name, x, (bottom, top) in (("VDD", mp_x, self.vdd), ("VSS", mn_x, self.vss)):
            canvas.label("Metal2", name, x, snap((bottom + top) / 2), (x - 500, bottom + 100, x + 500, top - 100))
        named = set()
        for zone in self.zones.values():
            for lane in sorted(zone.lanes, key=lambda lane: (lane.net, lane.low)):
                if lane.net not in named:
                    named.add(lane.net)
                    low, centre, half = lane.ends()[0], lane.y, lane.width // 2
                    pin = (low + 50, centre - half, low + 450, centre + half) if lane.net in ("IN", "EN") else None
                    canvas.label("Metal3", lane.net, low + 250, centre, pin)

    def report(self):
        box = self.top.bbox()
        width, height = box.width() / 1000, box.height() / 1000
        lines = [
            f"{CELL}: {width:.2f} um by {height:.2f} um, {width * height:.0f} um2",
            f"densities: Metal1 {METAL1_DENSITY:g} mA/um, Metal2 to Metal5 {METAL_DENSITY:g} mA/um, "
            f"{CONTACT_CURRENT:g} mA a contact, {VIA_CURRENT:g} mA a via",
            f"OUT {self.out_ma:g} mA rms: trunk {self.out_width / 1000:.2f} um wide on Metal2 and Metal3",
            f"VDD and VSS {self.supply_ma:g} mA rms: rails {self.rail / 1000:.2f} um wide on Metal2 and Metal3",
        ]
        for device in (self.mp, self.mn):
            lines += self.power_report(device)
        first = self.keepers[0].device
        lines.append(f"keeper: {len(self.keepers) // 2} diodes of {first.w:g} by {first.l:g} um a side, in two columns "
                     + ("beside the power pair" if self.beside else "right of MN under MP"))
        print("\n".join(lines))

    def power_report(self, device):
        """Densities of one power device: its strips, stripes and output bar."""
        plan, name = device.plan, device.device.name
        strip = plan["strip_ma"]
        metal1 = plan["metal1_ma"] / (STRIP_METAL1 / 1000)
        stripe = plan["stripe_ma"] / (plan["width"] / 1000)
        lines = [f"{name} {self.supply_ma:g} mA rms, {strip:.3f} mA a strip: Metal1 {metal1:.2f} mA/um past its vias, "
                 f"Metal2 stripes {plan['width'] / 1000:.2f} um wide at {stripe:.2f} mA/um"]
        warnings = []
        if plan["metal1_ma"] > STRIP_METAL1 / 1000 * METAL1_DENSITY * 1.001:
            warnings.append("Metal1")
        if plan["stripe_ma"] > plan["width"] / 1000 * METAL_DENSITY * 1.001:
            warnings.append("Metal2 stripes")
        limits = {"contacts": CONTACT_CURRENT, "Via1": VIA_CURRENT, "Via2": VIA_CURRENT}
        for side, strips in device.per_strip.items():
            fewest = [min(counts[index] for counts in strips) for index in range(3)]
            parts = [f"{count} {kind} ({count * limits[kind]:.1f} mA)" for count, kind in zip(fewest, limits) if count]
            lines.append(f"{name} {side}, fewest on a strip: " + ", ".join(parts))
            warnings += [f"{side} {kind}" for count, kind in zip(fewest, limits)
                         if count and count * limits[kind] < strip]
        height, carried = self.bar_height[name], self.bar_ma[name]
        lines.append(f"{name} output bar {height / 1000:.2f} um wide on Metal2 and Metal3, "
                     f"{carried:.2f} mA beside the trunk, {carried / (height / 1000):.2f} mA/um on one of them")
        if carried > height / 1000 * METAL_DENSITY * 1.001:
            warnings.append("output bar")
        if warnings:
            lines.append(f"{name}: over the density limit in " + ", ".join(warnings))
        return lines


def clusters(xs):
    """Terminals of one net in one zone, split where they lie far apart."""
    found = []
    for x in sorted(xs):
        if found and x - found[-1][-1] <= CLUSTER:
            found[-1].append(x)
        else:
            found.append([x])
    return found


def plan_lanes(zones, forbidden, drops=()):
    """Lanes in both zones and the Metal4 lines between them.

    A net with terminals in both rows keeps its long run in the zone where its terminals spread widest, and
    each cluster of its terminals in the other zone has a short lane and its own line down to that run.
    Returns the lines as (net, x, width, lane, lane).
    """
    upper, lower = (zones[key] for key in ZONES)
    wanted = []
    for net in sorted(set(upper.terminals) | set(lower.terminals)):
        found = {key: zones[key].terminals.get(net, []) for key in ZONES}
        if not all(found.values()):
            key = next(key for key in ZONES if found[key])
            zones[key].lanes.append(Lane(net, found[key]))
            continue
        home, other = sorted(ZONES, key=lambda key: (key != HOMES.get(net), -(max(found[key]) - min(found[key]))))
        run = Lane(net, found[home])
        zones[home].lanes.append(run)
        for group in clusters(found[other]):
            lane = Lane(net, group)
            zones[other].lanes.append(lane)
            wanted.append((net, lane, run))

    lines = []

    def free(x, width, net):
        reach = width // 2 + VERTICAL_SPACE
        if any(x + reach > start and x - reach < end for start, end in forbidden):
            return False
        if any(abs(x - other) < (width + LANE) // 2 + VERTICAL_SPACE for name, other in drops if name != net):
            return False
        return all(abs(x - other) >= (width + taken) // 2 + VERTICAL_SPACE for _, other, taken, _, _ in lines)

    # wide nets first, then the lines with the least room
    for net, lane, run in sorted(wanted, key=lambda item: (item[0] not in WIDE_NETS, item[1].high - item[1].low,
                                                            item[0])):
        width = lane.width

        def cost(x):
            return sum(max(0, one.low - x) + max(0, x - one.high) for one in (lane, run))

        centre = snap(sum(lane.xs) / len(lane.xs))
        candidates = sorted(set(lane.xs) | set(run.xs) | {centre}, key=lambda x: (cost(x), abs(x - centre)))
        candidates += [centre + sign * step * 100 for step in range(1, 600) for sign in (1, -1)]
        x = next((x for x in candidates if free(x, width, net)), None)
        if x is None:
            raise DrawError(f"no room for a Metal4 line of {net}")
        lines.append((net, x, width, lane, run))
        for one in (lane, run):
            one.widen(x, max(width // 2, PAD))
    return lines


def write(layout, top, path):
    """Write the cell, moved to the origin, through a temporary file so that a failed run leaves nothing behind."""
    target = Path(path)
    target.parent.mkdir(parents=True, exist_ok=True)
    box = top.bbox()
    top.transform(pya.Trans(-box.left, -box.bottom))
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=target.parent)
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise


def main():
    given = globals()
    placing = given.get("place") == "1"
    missing = [name for name in ("record", "gds") if not given.get(name) and not (name == "gds" and placing)]
    if missing:
        raise DrawError(f"give {' and '.join(missing)} with -rd record=RECORD -rd gds=GDS, or -rd place=1 in place of gds")
    cell = Cell(load_topology(), given["record"])
    cell.draw()
    cell.report()
    if not placing:
        write(cell.layout, cell.top, given["gds"])


try:
    main()
except Exception as error:
    # KLayout would carry on after an exception, so the run ends here with a non-zero status
    if not isinstance(error, DrawError):
        traceback.print_exc()
    sys.stdout.flush()
    sys.stderr.write(f"error: {error}\n")
    sys.stderr.flush()
    os._exit(1)
