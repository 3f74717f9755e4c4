"""The enable synchroniser of classd_unit: columns of small devices, each pmos over the nmos that shares its gate, and
the nmos devices that hold inner nodes of the latches, each alone in its column."""

from canvas import DrawError, snap
from devices import PAD, RAIL_VIA

# columns from the left, each a pmos and the nmos on the same gate, or an nmos alone
COLUMNS = [("XM_PL", "XM_NL"), ("XM_PQ", "XM_NQ"), ("XM_IP", "XM_IN"), ("XM_PE", "XM_NE"), (None, "XM_NR"),
           ("XM_PI", "XM_NI"), ("XS_PI", "XS_NI"), ("XS_PQ", "XS_NQ"), ("XS_PB", "XS_NB"), (None, "XS_NS"),
           ("XS_IP", "XS_IN"), ("XS_OP", "XS_ON")]

# nets that cross the gap between the two rows on Metal1, from their strips
CROSSING = ("QMB", "QM", "SL", "SLB", "ENC")
# nets that leave the block, each on a Metal4 drop to its lane in the channel
EXTERNAL = ("IN", "EN", "ENLB", "ENL", "ENC")
# pairs that switch against each other and so never run on neighbouring tracks. QMB must fall while IN rises.
OPPOSED = [{"QM", "QMB"}, {"SL", "SLB"}, {"QMB", "SL"}, {"QMB", "IN"}, {"SLB", "ENC"}]

TRACK = 410
TRACK_WIDTH = 200
TRACK_SPACE = 210
TRACK_MIN = 720
TRACK_EDGE = 395
BRIDGE_CLEAR = 400
CONTACT_SHIFT = 140
PAD_METAL1 = (105, 215)
POLY_PAD = 150
METAL3_PAD = 190
METAL3_SPACE = 210
FINGER_OVERLAP = 10
WELL_ENCLOSURE = 310
WELL_SPACE = 320
TAP_SIZE = "0.5u"
TAP_CLEAR = 600


class Synchroniser:
    """The devices stand in two short rows facing each other across a gap, clear of the channel.

    Each column's gate runs as one poly line across the gap and is contacted there on the track of its net.
    Outputs cross the gap on Metal1 from their strips, and the tracks are Metal2. Inner nodes of the series
    stacks join on Metal2 bridges beyond the rows, and the supply strips run on Metal1 to the rails.
    """

    def __init__(self, pieces):
        self.columns = []
        for names in COLUMNS:
            upper, lower = (pieces[name] if name else None for name in names)
            if lower is None:
                raise DrawError(f"a column of the synchroniser needs its nmos: {names}")
            if upper is not None and upper.device.g != lower.device.g:
                raise DrawError(f"{names[0]} and {names[1]} share a column but not a gate")
            self.columns.append((upper, lower))
        self.devices = [device for column in self.columns for device in column if device is not None]
        self.strips = {}
        for device in self.devices:
            nets = (device.device.s, device.device.d)
            crossing = [net for net in nets if net in CROSSING]
            if len(crossing) > 1:
                raise DrawError(f"{device.device.name}: both strips cross the gap")
            if crossing:
                nets = tuple(net for net in nets if net != crossing[0]) + (crossing[0],)
            elif device.supply in nets:
                nets = (device.supply,) + tuple(net for net in nets if net != device.supply)
            self.strips[device.device.name] = nets

    def place_x(self, x, gap):
        """Place the columns from x, gap apart; returns the right edge of the last one."""
        self.gates = []
        for column in self.columns:
            present = [(device, toward) for device, toward in zip(column, (-1, 1)) if device is not None]
            finger = max(self.finger_centre(device) for device, _ in present)
            gate = x + finger
            for device, toward in present:
                device.place(gate - self.finger_centre(device) + device.left, 0, toward)
            self.gates.append(gate)
            right = max(device.x0 + device.shape.activ[2] for device, _ in present)
            x = right + gap
        self.right = x - gap
        self.plan_tracks()
        return self.right

    @staticmethod
    def finger_centre(device):
        left, _, right, _ = device.shape.fingers[0]
        return (left + right) // 2

    def strip_x(self, device, index):
        return device.x0 + device.centres[index]

    def plan_tracks(self):
        """Points of every net in the gap, packed into tracks, and the drops of the nets that leave."""
        points = {}
        for gate, column in zip(self.gates, self.columns):
            contact = gate - CONTACT_SHIFT
            present = [device for device in column if device is not None]
            for device in present:
                net = self.strips[device.device.name][1]
                if net in CROSSING and self.strip_x(device, 1) - contact < 2 * PAD_METAL1[0] + 180:
                    raise DrawError(f"{device.device.name}: its output strip is too close to the gate contact")
            points.setdefault(present[0].device.g, {})[contact] = "gate"
            for device in present:
                net = self.strips[device.device.name][1]
                if net in CROSSING:
                    points.setdefault(net, {})[self.strip_x(device, 1)] = "strip"
        self.points = points
        self.drops = {net: max(points[net]) for net in EXTERNAL if net in points}

        # a short run grows toward the middle of the block, away from its neighbours
        middle = self.right // 2
        segments = []
        for net, found in points.items():
            low, high = min(found) - PAD, max(found) + PAD
            if high - low < TRACK_MIN:
                if low < middle:
                    high = low + TRACK_MIN
                else:
                    low = high - TRACK_MIN
            segments.append((net, low, high))
        self.tracks = pack(segments, OPPOSED)

        bridges = {"P": [], "N": []}
        for key, row in (("P", 0), ("N", 1)):
            found = {}
            for column in self.columns:
                device = column[row]
                if device is None:
                    continue
                for index, net in enumerate(self.strips[device.device.name]):
                    if net != device.supply and net not in CROSSING:
                        found.setdefault(net, []).append(self.strip_x(device, index))
            runs = []
            for net, xs in found.items():
                low, high = min(xs) - PAD, max(xs) + PAD
                grow = max(0, snap((TRACK_MIN - high + low) / 2) + 5)
                runs.append((net, low - grow, high + grow))
            bridges[key] = pack(runs, [])
        self.bridges = bridges

    def terminals(self):
        """(net, x) of each drop, which the channel's lanes must reach."""
        return sorted(self.drops.items())

    def place_y(self, well_bottom, rails, lanes_top):
        """Stand the nmos row clear of the n-well above the channel and the pmos row above it; lanes_top is
        the upper edge of the channel's lanes."""
        self.lower_y = well_bottom - WELL_SPACE
        self.track_y = [self.lower_y + TRACK_EDGE + index * TRACK for index in range(len(self.tracks))]
        self.upper_y = self.track_y[-1] + TRACK_EDGE
        if any(self.track_of(net) - METAL3_PAD < lanes_top + METAL3_SPACE for net in self.drops):
            raise DrawError("a drop of the synchroniser starts too close to the lanes of the channel")
        self.rails = rails
        upper = max(device.height for device, _ in self.columns if device is not None)
        lower = max(device.height for _, device in self.columns)
        self.bridge_y = {"P": [self.upper_y + upper + BRIDGE_CLEAR + index * TRACK
                               for index in range(len(self.bridges["P"]))],
                         "N": [self.lower_y - lower - BRIDGE_CLEAR - index * TRACK
                               for index in range(len(self.bridges["N"]))]}
        if self.bridge_y["P"] and self.bridge_y["P"][-1] + PAD + 600 > rails["P"][0]:
            raise DrawError("the synchroniser does not fit under the VDD rail")

    def draw(self, canvas, lanes):
        """Draw the block; lanes(net, x) gives the y of the net's lane in the channel under its drop."""
        for upper, lower in self.columns:
            if upper is not None:
                self.draw_device(canvas, upper, self.upper_y, -1)
            self.draw_device(canvas, lower, self.lower_y, 1)
        self.draw_well(canvas)
        self.draw_tap(canvas)
        self.draw_gates(canvas)
        self.draw_tracks(canvas)
        self.draw_bridges(canvas)
        self.draw_drops(canvas, lanes)

    def draw_device(self, canvas, device, edge, toward):
        """Place the PCell with its gap-side activ edge on edge, and draw its strips out to the rail, bridge or
        track they belong to."""
        activ = device.shape.activ
        bottom = edge if toward < 0 else edge - device.height
        canvas.place(device.shape.variant, device.x0, bottom - activ[1])
        key = "P" if toward < 0 else "N"
        for index, net in enumerate(self.strips[device.device.name]):
            x = self.strip_x(device, index)
            _, low, _, high = device.shape.strips[index]
            low, high = bottom - activ[1] + low, bottom - activ[1] + high
            if net == device.supply:
                rail = self.rails[key]
                via = rail[0] + RAIL_VIA if toward < 0 else rail[1] - RAIL_VIA
                canvas.box("Metal1", x - 105, low if toward < 0 else high, x + 105, via - toward * PAD)
                canvas.via(1, x, via)
            elif net in CROSSING:
                ends = [self.track_of(net) - PAD, self.track_of(net) + PAD, low, high]
                other = self.partner(device)
                if other is not None and self.strips[other.device.name][1] == net:
                    if self.strip_x(other, 1) != x:
                        raise DrawError(f"{device.device.name}: its output strip misses the one across the gap")
                    ends.append(self.lower_y if toward < 0 else self.upper_y)
                canvas.box("Metal1", x - 105, min(ends), x + 105, max(ends))
                canvas.via(1, x, self.track_of(net))
            else:
                level = self.bridge_y[key][self.level_of(key, net)]
                canvas.box("Metal1", x - 105, min(low, level - PAD), x + 105, max(high, level + PAD))
                canvas.via(1, x, level)

    def draw_tap(self, canvas):
        """A substrate tap on the VSS strip of the nmos nearest the block's middle, below the row: the rail's tap
        lies more than the 20 um of LU.b from the top of the row."""
        middle = self.right // 2
        strips = [(abs(self.strip_x(device, index) - middle), device, index) for _, device in self.columns
                  for index, net in enumerate(self.strips[device.device.name]) if net == device.supply]
        _, device, index = min(strips, key=lambda item: item[0])
        variant = canvas.pcell("ptap1", {"w": TAP_SIZE, "l": TAP_SIZE})
        activ = canvas.shapes_of(variant, "Activ")
        left, top = min(box[0] for box in activ), max(box[3] for box in activ)
        right = max(box[2] for box in activ)
        x = self.strip_x(device, index) - (left + right) // 2
        y = self.lower_y - device.height - TAP_CLEAR - top
        canvas.place(variant, snap(x), snap(y))

    def partner(self, device):
        return next(other for column in self.columns for other in column if device in column and other is not device)

    def track_of(self, net):
        return next(self.track_y[index] for index, track in enumerate(self.tracks) if net in (item[0] for item in track))

    def level_of(self, key, net):
        return next(index for index, level in enumerate(self.bridges[key]) if net in (item[0] for item in level))

    def draw_well(self, canvas):
        uppers = [upper for upper, _ in self.columns if upper is not None]
        canvas.box("NWell", min(device.x0 + device.shape.well[0] for device in uppers), self.upper_y - WELL_ENCLOSURE,
                   max(device.x0 + device.shape.well[2] for device in uppers), self.rails["P"][1])
        # one implant over the row, as in the rows of the cell
        canvas.box("pSD", min(device.x0 + device.shape.implant[0] for device in uppers),
                   self.upper_y + min(device.shape.implant[1] - device.shape.activ[1] for device in uppers),
                   max(device.x0 + device.shape.implant[2] for device in uppers),
                   self.upper_y + max(device.shape.implant[3] - device.shape.activ[1] for device in uppers))

    def draw_gates(self, canvas):
        """One poly line across the gap in each column, with its contact on the track of its net."""
        for gate, (upper, lower) in zip(self.gates, self.columns):
            left, _, right, _ = lower.shape.fingers[0]
            half = (right - left) // 2
            x, y = gate - CONTACT_SHIFT, self.track_of(lower.device.g)
            # the fingers of the narrowest devices end nearer their activ, so the line starts at each finger's end;
            # a lone nmos takes its line up to its contact
            top = self.upper_y - upper.shape.activ[1] + upper.shape.fingers[0][1] if upper is not None \
                else y + POLY_PAD - FINGER_OVERLAP
            bottom = self.lower_y - lower.shape.activ[3] + lower.shape.fingers[0][3]
            canvas.box("GatPoly", gate - half, bottom - FINGER_OVERLAP, gate + half, top + FINGER_OVERLAP)
            canvas.box("GatPoly", x - POLY_PAD, y - POLY_PAD, x + POLY_PAD, y + POLY_PAD)
            canvas.box("Cont", x - 80, y - 80, x + 80, y + 80)
            canvas.box("Metal1", x - PAD_METAL1[0], y - PAD_METAL1[1], x + PAD_METAL1[0], y + PAD_METAL1[1])
            canvas.via(1, x, y)

    def draw_tracks(self, canvas):
        for y, track in zip(self.track_y, self.tracks):
            for _, low, high in track:
                canvas.box("Metal2", low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)

    def draw_bridges(self, canvas):
        for key in ("P", "N"):
            for y, level in zip(self.bridge_y[key], self.bridges[key]):
                for _, low, high in level:
                    canvas.box("Metal2", low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)

    def draw_drops(self, canvas, lanes):
        for net, x in self.drops.items():
            top = self.track_of(net)
            bottom = lanes(net, x)
            canvas.via(2, x, top)
            canvas.box("Metal3", x - METAL3_PAD, top - METAL3_PAD, x + METAL3_PAD, top + METAL3_PAD)
            canvas.via(3, x, top)
            canvas.box("Metal4", x - TRACK_WIDTH // 2, bottom - PAD, x + TRACK_WIDTH // 2, top + PAD)
            canvas.via(3, x, bottom)


def pack(segments, opposed):
    """First-fit packing of (net, low, high) runs into tracks, longest first; two runs of an opposed pair never
    lie side by side on neighbouring tracks."""
    tracks = []
    for net, low, high in sorted(segments, key=lambda item: (item[1] - item[2], item[1], item[0])):
        index = 0
        while True:
            if index == len(tracks):
                tracks.append([])
            beside = [item for near in (index - 1, index + 1) if 0 <= near < len(tracks) for item in tracks[near]]
            if not (any(low < end + TRACK_SPACE and high + TRACK_SPACE > start for _, start, end in tracks[index])
                    or any({net, other} in opposed and low < end and high > start for other, start, end in beside)):
                tracks[index].append((net, low, high))
                break
            index += 1
    return tracks
