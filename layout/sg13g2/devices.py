"""SG13_dev transistors with their gate straps, strip vias and Metal2 stripes."""

from canvas import GRID, VIA, VIA_SPACE, DrawError, snap, via_positions

# SG13G2 process specification, section 2.15 (Metal1 for w > 0.36 um)
METAL1_DENSITY = 1.0
METAL_DENSITY = 2.0
CONTACT_CURRENT = 0.3
VIA_CURRENT = 0.4

# gate strap, as distances from the channel-side edge of the activ
POLY_END = 190
POLY_BAR = (180, 560)
GATE_CONTACT = (280, 440)
GATE_METAL1 = (255, 465)
GATE_VIA = (265, 455)
STUB_START = 215
LANE_START = 670
DOUBLE_VIA_LANE = 700

STRIPE = 100
PAD_STRIPE = 120  # Metal2 pads in the keeper column
STRIP_METAL1 = 160  # the PCell's Metal1 on a strip
END_TAP = 510
TAP_STEP = 8000
PAD = 145  # half length of a Metal pad that holds one via with its end caps
PITCH = VIA + VIA_SPACE
METAL_AREA = 150000  # nm2, above the 0.144 um2 minimum of Metal2 to Metal5
TAP_GAP = 500
TAP_SIDE = 1000

# supply stubs of the drivers, and the via runs and stripes of the power pair
RAIL_VIA = 400
TAP_CLEAR = 300
RUN_GAP = 200
STRAP_GAP = 600
WIDE_STRIPE = 300
MAX_STRIPE = 300
BAR_STRIPE = 100
BAR_STUBS = 2
CROSSING = 300

# the power gates on the rail side, with two rows of contacts, each fed from the left by a Metal2 bar
CONTACT_STEP = 340
ROW_STEP = 410
GATE_BAND = 1255
FEED = 2400
FEED_CLEAR = 400
FEED_REACH = 2000


def microns(nanometres):
    return f"{round(nanometres / 1000, 4):g}u"


def finger_width(device):
    """The finger width in nm that the PCell draws: w / ng floored to the 5 nm grid."""
    finger = snap(round(device.w * 1000 / device.ng, 6))
    if finger < 150:
        raise DrawError(f"{device.name}: fingers of {device.w / device.ng:.4g} um are below the 0.15 um minimum")
    # the PCell leaves a narrow finger without contacts unless it is on the 10 nm grid
    if finger < 300 and finger % 10:
        raise DrawError(f"{device.name}: a {finger / 1000:g} um finger under 0.3 um must be a multiple of 10 nm")
    drawn = finger * device.ng / 1000
    if abs(drawn - device.w) > 0.005 * device.w:
        raise DrawError(f"{device.name}: w = {device.w:g} um over {device.ng} fingers draws as {drawn:g} um")
    if snap(round(device.l * 1000, 6)) != round(device.l * 1000, 6):
        raise DrawError(f"{device.name}: l = {device.l:g} um is off the 5 nm grid")
    return finger


class Geometry:
    """The shapes of one PCell variant that the wiring attaches to."""

    def __init__(self, canvas, device):
        finger_width(device)
        params = {"w": microns(device.w * 1000), "l": microns(device.l * 1000), "ng": str(device.ng)}
        self.variant = canvas.pcell(device.kind, params)
        self.strips = canvas.shapes_of(self.variant, "Metal1")
        self.fingers = canvas.shapes_of(self.variant, "GatPoly")
        self.contacts = canvas.shapes_of(self.variant, "Cont")
        activ = canvas.shapes_of(self.variant, "Activ")
        if len(self.strips) != device.ng + 1 or len(self.fingers) != device.ng or not activ:
            raise DrawError(f"{device.name}: the {device.kind} PCell drew {len(self.strips)} strips "
                            f"and {len(self.fingers)} gates for ng = {device.ng}")
        self.activ = _bbox(activ)
        self.well = _bbox(canvas.shapes_of(self.variant, "NWell")) if device.kind == "pmos" else None
        self.implant = _bbox(canvas.shapes_of(self.variant, "pSD")) if device.kind == "pmos" else None
        self.height = self.activ[3] - self.activ[1]

    def contacts_on(self, strip):
        return sum(1 for box in self.contacts if box[0] >= strip[0] and box[2] <= strip[2])

    def gate_contacts(self):
        """Contact columns on the gate strap: one per finger, or a row along a long gate."""
        found = []
        for left, _, right, _ in self.fingers:
            length = right - left
            if length >= 300:
                count = (length - 140 + 180) // 340
                start = left + 70 + snap((length - 140 - (count * 160 + (count - 1) * 180)) / 2)
                found += [start + index * 340 for index in range(count)]
            else:
                found.append(left + snap((length - 160) / 2))
        return found


def _bbox(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes), max(box[3] for box in boxes))


def strip_vias(low, high):
    """Via1 starts along a strip between low and high, or one via centred on a short strip."""
    starts = via_positions(low + 50, high - 50)
    return starts or [snap((low + high - VIA) / 2)]


def ceil_grid(value):
    return -(-int(round(value)) // GRID) * GRID


class Transistor:
    """One device in a row, its channel-side edge on the row line.

    A driver's gate strap faces the channel, its supply strips reach the rail on Metal1 and its other strips
    rise to Metal2 at the channel end. A driver of a power gate also carries its drains on Metal2 to the gate
    bar on the rail side. A power device has its gate strap on the rail side, so that its drains go straight
    into the channel; it is given its RMS current and collects each net on its own run of the strips.
    """

    def __init__(self, canvas, device, supply, current=None, compact=False):
        self.device = device
        self.supply = supply
        self.current = current
        self.power = current is not None
        self.shape = Geometry(canvas, device)
        first = device.s if device.d != supply else device.d
        second = device.d if first == device.s else device.s
        self.nets = (first, second)
        self.centres = [(left + right) // 2 for left, _, right, _ in self.shape.strips]
        self.contact_x = self.shape.gate_contacts()
        # a driver's gate leaves left of its first strip, the side its input comes from. A compact driver takes
        # it up over its first strip instead, which then must be the supply or an inner node on a band bar.
        self.compact = compact
        self.end_tap = self.centres[0] if compact else self.centres[0] - END_TAP
        self.poly = (min(self.shape.fingers[0][0], self.contact_x[0] - 70),
                     max(self.shape.fingers[-1][2], self.contact_x[-1] + 230))
        self.x0 = self.row_y = self.toward = None
        self.to_bar = None
        self.band_nets = set()
        self.gate_nets = set()
        if self.power:
            # the gate is fed from a Metal2 bar that ends left of the first strip
            self.feed = (self.shape.activ[0] - FEED_CLEAR - FEED, self.shape.activ[0] - FEED_CLEAR)
            self.left = self.feed[0] - 300
            self.right = max(self.shape.activ[2], self.contact_x[-1] + 260)
            self.plan = self.power_plan()
        else:
            self.left = min(self.shape.activ[0], self.end_tap - PAD)
            self.right = self.shape.activ[2]
            self.plan = None
        self.width = self.right - self.left

    @property
    def height(self):
        return self.shape.height

    def net_of(self, index):
        return self.nets[index % 2]

    def power_plan(self):
        """Via runs, stripe widths and straps of the power pair, from the current of its inner strips."""
        height, fingers = self.height, self.device.ng
        strip = self.current * (2 if fingers > 1 else 1) / fingers
        metal1 = STRIP_METAL1 / 1000 * METAL1_DENSITY
        need = max(VIA + 100, ceil_grid(max(0.0, 1 - metal1 / strip) * height))
        plan = {"strip_ma": strip}
        if 2 * need + RUN_GAP <= height and strip <= WIDE_STRIPE / 1000 * METAL_DENSITY:
            # each net keeps to its own half of the strips, so no two stripes run side by side
            run = snap((height - RUN_GAP) / 2)
            plan.update(source=(-height, -height + run), drain=(-run, 0), width=WIDE_STRIPE, stripe_ma=strip,
                        source_strap=None, drain_strap=None)
        else:
            # the runs overlap, so a Metal3 strap over each half takes the current off the stripes
            middle = snap(-height / 2)
            share = (height / 2 + STRAP_GAP / 2) / height * strip
            width = min(MAX_STRIPE, max(200, 2 * ceil_grid(share / METAL_DENSITY * 500)))
            plan.update(source=(-height, -height + need), drain=(-need, 0), width=width, stripe_ma=share,
                        source_strap=(-height, middle - STRAP_GAP // 2), drain_strap=(middle + STRAP_GAP // 2, 0))
        plan["metal1_ma"] = strip * max(0.0, 1 - (plan["source"][1] - plan["source"][0]) / height)
        return plan

    def gate_taps(self):
        """Where a driver's gate leaves on Metal2: before the first strip, and over supply strips on a long strap."""
        taps = [self.end_tap]
        for index, x in enumerate(self.centres):
            if self.net_of(index) == self.supply and x - taps[-1] >= TAP_STEP:
                taps.append(x)
        return taps

    def bar_stubs(self):
        """The first drain strips of a driver of a power gate, which also reach the channel."""
        return [index for index in range(len(self.centres)) if self.net_of(index) == self.to_bar][:BAR_STUBS]

    def place(self, x0, row_y, toward):
        self.x0, self.row_y, self.toward = x0 - self.left, row_y, toward

    def u(self, y_local):
        edge = self.shape.activ[1] if self.toward < 0 else self.shape.activ[3]
        return self.toward * (y_local - edge)

    def y(self, u):
        return self.row_y + self.toward * u

    def u_of(self, y):
        return self.toward * (y - self.row_y)

    def box(self, canvas, layer, x1, u1, x2, u2):
        return canvas.box(layer, self.x0 + x1, self.y(u1), self.x0 + x2, self.y(u2))

    def fill(self, canvas, level, x1, u1, x2, u2):
        canvas.via_fill(level, self.x0 + x1, self.y(u1), self.x0 + x2, self.y(u2))

    def via(self, canvas, level, x, u):
        half = VIA // 2
        canvas.box(f"Via{level}", self.x0 + x - half, self.y(u - half), self.x0 + x + half, self.y(u + half))

    def drain_span(self):
        """Outer edges of the drain stripes of a power device."""
        half = self.plan["width"] // 2
        drains = [x for index, x in enumerate(self.centres) if self.net_of(index) != self.supply]
        return self.x0 + drains[0] - half, self.x0 + drains[-1] + half

    def terminals(self):
        """(net, x) of every Metal2 stripe that ends in the channel: drains or sources off the supply, and gate taps."""
        if self.power:
            return []
        found = [(self.net_of(index), self.x0 + x) for index, x in enumerate(self.centres)
                 if self.net_of(index) not in self.band_nets | {self.supply}
                 and (self.net_of(index) != self.to_bar or index in self.bar_stubs())]
        return found + [(self.device.g, self.x0 + x) for x in self.gate_taps()]

    def draw(self, canvas, lanes, rail_y, tap_y, band=None, out_y=None):
        """Draw at the placed position.

        lanes(net, x) gives the (y, width) of the net's lane over x in this row's zone, rail_y the near edge of
        the supply rail, tap_y the near edge of the Metal1 on its tap, band the near and far edges of the row's
        gate band and out_y the far edge of the output bar that the drains of a power device reach.
        """
        shape = self.shape
        edge = shape.activ[1] if self.toward < 0 else shape.activ[3]
        canvas.place(shape.variant, self.x0, self.row_y - edge)
        if self.power:
            self.draw_power_gate(canvas, self.u_of(band[0]), self.u_of(band[1]))
            self.draw_power(canvas, self.u_of(rail_y), self.u_of(out_y))
            return
        self.draw_gate(canvas, lanes)
        band_u = None if band is None else self.u_of(band[1])
        self.draw_strips(canvas, lanes, self.u_of(rail_y), self.u_of(tap_y), band_u)

    def draw_gate(self, canvas, lanes):
        shape = self.shape
        for left, _, right, _ in shape.fingers:
            self.box(canvas, "GatPoly", left, 0, right, POLY_END)
        self.box(canvas, "GatPoly", self.poly[0], POLY_BAR[0], self.poly[1], POLY_BAR[1])
        for x in self.contact_x:
            self.box(canvas, "Cont", x, GATE_CONTACT[0], x + 160, GATE_CONTACT[1])
        taps = self.gate_taps()
        left = min(self.contact_x[0] - 50, taps[0] - PAD)
        right = max(self.contact_x[-1] + 210, taps[-1] + PAD)
        self.box(canvas, "Metal1", left, GATE_METAL1[0], right, GATE_METAL1[1])
        for x in taps:
            self.box(canvas, "Via1", x - 95, GATE_VIA[0], x + 95, GATE_VIA[1])
            self.stripe(canvas, x, STRIPE, STUB_START, lanes(self.device.g, self.x0 + x))

    def draw_power_gate(self, canvas, near_u, far_u):
        """Gate strap on the rail side, two rows of contacts, and Via1 to the gate bar over the feed."""
        shape = self.shape
        base = near_u + GATE_METAL1[0]
        for left, _, right, _ in shape.fingers:
            self.box(canvas, "GatPoly", left, -self.height, right, base - POLY_END)
        self.box(canvas, "GatPoly", self.poly[0], base - POLY_BAR[0], self.poly[1], base - POLY_BAR[1] - CONTACT_STEP)
        for row in range(2):
            for x in self.contact_x:
                self.box(canvas, "Cont", x, base - GATE_CONTACT[0] - CONTACT_STEP * row,
                         x + 160, base - GATE_CONTACT[1] - CONTACT_STEP * row)
        strap = (base - GATE_METAL1[1] - ROW_STEP, base - GATE_METAL1[0])
        self.box(canvas, "Metal1", self.feed[0], strap[0], self.contact_x[-1] + 210, strap[1])
        # the feed reaches into the row beside the active, so that it holds many Via1
        reach = min(-FEED_REACH, base + FEED_REACH)
        for layer in ("Metal1", "Metal2"):
            self.box(canvas, layer, self.feed[0], far_u, self.feed[1], reach)
        self.fill(canvas, 1, self.feed[0], far_u, self.feed[1], reach)

    def draw_strips(self, canvas, lanes, rail_u, tap_u, band_u):
        shape = self.shape
        for index, (left, bottom, right, top) in enumerate(shape.strips):
            x, net = self.centres[index], self.net_of(index)
            low, high = sorted((self.u(bottom), self.u(top)))
            if net == self.supply:
                # Metal1 into the rail with one Via1 to its Metal2, joined to the tap's Metal1 when that is close
                via = rail_u - RAIL_VIA
                end = via - PAD
                if end - tap_u < TAP_CLEAR:
                    end = min(end, tap_u + 100)
                self.box(canvas, "Metal1", x - 105, end, x + 105, low + 100)
                self.via(canvas, 1, x, via)
                continue
            if self.to_bar and band_u is not None and net == self.to_bar:
                # a drain of a power gate: Metal2 on to the bar, with Via1 over the rail-side half of the strip,
                # or all along a strip that also reaches the channel
                stub = index in self.bar_stubs()
                starts = strip_vias(low, high if stub else snap((low + high) / 2))
                first, last = starts[0] - 50, starts[-1] + VIA + 50
                self.box(canvas, "Metal1", x - 105, min(first, last - 430), x + 105, last)
                for start in starts:
                    self.box(canvas, "Via1", x - 95, start, x + 95, start + VIA)
                if stub:
                    self.box(canvas, "Metal2", x - BAR_STRIPE, band_u, x + BAR_STRIPE, first + 100)
                    self.stripe(canvas, x, BAR_STRIPE, first, lanes(net, self.x0 + x))
                else:
                    self.box(canvas, "Metal2", x - BAR_STRIPE, band_u, x + BAR_STRIPE, last)
                continue
            count = 2 if high - low >= 1200 else 1
            if high - low < VIA + 100:
                starts = [snap((low + high - VIA) / 2)]
            elif net in self.band_nets:
                starts = [low + 50 + step * PITCH for step in range(count)]
            elif net in self.gate_nets:
                # a power gate's current is large, so its strips take Via1 over their channel-side half
                starts = strip_vias(snap((low + high) / 2), high)
            else:
                starts = [high - 50 - VIA - step * PITCH for step in range(count)]
            first, last = min(starts) - 50, max(starts) + VIA + 50
            for start in starts:
                self.box(canvas, "Via1", x - 95, start, x + 95, start + VIA)
            if net in self.band_nets:
                # an inner node of a series pair stays on the rail side, on a bar of its own in the gate band
                self.box(canvas, "Metal1", x - 105, min(first, last - 430), x + 105, last)
                self.box(canvas, "Metal2", x - STRIPE, band_u, x + STRIPE, last)
                continue
            # a lone pad must still reach the Metal1 minimum area, so it grows away from the gate strap
            self.box(canvas, "Metal1", x - 105, min(first, last - 430), x + 105, last)
            self.stripe(canvas, x, STRIPE, first, lanes(net, self.x0 + x))

    def draw_power(self, canvas, rail_u, out_u):
        """Strips, stripes and straps of a power device, with its drain stripes down to out_u."""
        plan, shape = self.plan, self.shape
        half = plan["width"] // 2
        self.per_strip = {"drain": [], "source": []}
        for index, strip in enumerate(shape.strips):
            x, net = self.centres[index], self.net_of(index)
            side = "source" if net == self.supply else "drain"
            run = plan[side]
            starts = strip_vias(*run)
            first, last = starts[0] - 50, starts[-1] + VIA + 50
            contacts = shape.contacts_on(strip)
            self.box(canvas, "Metal1", x - 105, first, x + 105, last)
            for start in starts:
                self.box(canvas, "Via1", x - 95, start, x + 95, start + VIA)
            if side == "source":
                # wider where it crosses the gate band, since no drain stripe runs beside it there
                self.box(canvas, "Metal2", x - half, first, x + half, last)
                self.box(canvas, "Metal2", x - CROSSING, rail_u - 500, x + CROSSING, first + 100)
            else:
                self.box(canvas, "Metal2", x - half, first, x + half, out_u)
            strap = plan[f"{side}_strap"]
            vias2 = []
            if strap is not None:
                low, high = max(strap[0], first), min(strap[1], last)
                vias2 = via_positions(low + 50, high - 50)
                for start in vias2:
                    self.box(canvas, "Via2", x - 95, start, x + 95, start + VIA)
            self.per_strip[side].append((contacts, len(starts), len(vias2)))

        left = self.centres[0] - plan["width"] // 2 - 100
        right = self.centres[-1] + plan["width"] // 2 + 100
        if plan["source_strap"] is not None:
            # the sources' strap runs on into the rail, the drains' into the output bar
            self.box(canvas, "Metal3", left, rail_u - 500, right, plan["source_strap"][1])
            self.box(canvas, "Metal3", left, plan["drain_strap"][0], right, out_u)

    def stripe(self, canvas, x, width, start_u, lane):
        """Metal2 from start_u to the lane (its y and width), with one Via2 on the lane centre or two on a wide lane."""
        lane_u = self.u_of(lane[0])
        offsets = (-205, 205) if lane[1] >= DOUBLE_VIA_LANE else (0,)
        end = max(lane_u + offsets[-1] + PAD, start_u + ceil_grid(METAL_AREA / (2 * width)))
        self.box(canvas, "Metal2", x - width, start_u, x + width, end)
        for offset in offsets:
            self.box(canvas, "Via2", x - 95, lane_u + offset - 95, x + 95, lane_u + offset + 95)


class Keeper:
    """A diode-connected pmos in its own n-well with a tap on its source; the gate strap lies below."""

    def __init__(self, canvas, device):
        self.device = device
        self.shape = Geometry(canvas, device)
        activ = self.shape.activ
        self.tap_width = max(TAP_SIDE, activ[2] - activ[0] + 600)
        self.tap = canvas.pcell("ntap1", {"w": microns(self.tap_width), "l": microns(TAP_SIDE)})
        self.centres = [(left + right) // 2 for left, _, right, _ in self.shape.strips]
        self.contact_x = self.shape.gate_contacts()
        self.link_x = self.centres[1]
        height = self.shape.height
        well = self.shape.well
        self.well_top = height + TAP_GAP + TAP_SIDE + 240
        self.well_bottom = well[1] - activ[1]
        spill = (self.tap_width - (activ[2] - activ[0])) // 2
        self.well_left = min(well[0] - activ[0], -spill - 240)
        drains = self.shape.strips[1::2]
        self.strap = (min(self.contact_x[0] - 50, drains[0][0], self.link_x - PAD),
                      max(self.contact_x[-1] + 210, drains[-1][2], self.link_x + PAD))

    def draw(self, canvas, x0, y0):
        """Draw with the activ's lower left corner at (x0, y0); returns the Metal2 pads of the source (top) and drain (bottom)."""
        shape = self.shape
        activ = shape.activ
        dx, dy = x0 - activ[0], y0 - activ[1]
        height = shape.height
        canvas.place(shape.variant, dx, dy)
        tap_x, tap_y = x0 - (self.tap_width - (activ[2] - activ[0])) // 2, y0 + height + TAP_GAP
        canvas.place(self.tap, tap_x, tap_y)

        for index, (left, bottom, right, top) in enumerate(shape.strips):
            if index % 2 == 0:
                canvas.box("Metal1", dx + left, dy + top - 10, dx + right, tap_y + 130)
            else:
                canvas.box("Metal1", dx + left, y0 - GATE_METAL1[1] + 100, dx + right, dy + bottom + 10)

        # gate strap, joined to the drain strips
        bar_left = min(shape.fingers[0][0], self.contact_x[0] - 70)
        bar_right = max(shape.fingers[-1][2], self.contact_x[-1] + 230)
        for left, _, right, _ in shape.fingers:
            canvas.box("GatPoly", dx + left, y0, dx + right, y0 - POLY_END)
        canvas.box("GatPoly", dx + bar_left, y0 - POLY_BAR[0], dx + bar_right, y0 - POLY_BAR[1])
        for x in self.contact_x:
            canvas.box("Cont", dx + x, y0 - GATE_CONTACT[0], dx + x + 160, y0 - GATE_CONTACT[1])
        metal_left, metal_right = self.strap
        canvas.box("Metal1", dx + metal_left, y0 - GATE_METAL1[0], dx + metal_right, y0 - GATE_METAL1[1])

        # one pad each for the source and the drain net
        x = dx + self.link_x
        bar_y = y0 - (GATE_VIA[0] + GATE_VIA[1]) // 2
        tap_centre = tap_y + TAP_SIDE // 2
        for y in (bar_y, tap_centre):
            canvas.via(1, x, y)
            canvas.box("Metal2", x - PAD_STRIPE, y - PAD, x + PAD_STRIPE, y + PAD)

        well = shape.well
        canvas.box("NWell", min(dx + well[0], tap_x - 240), dy + well[1],
                   max(dx + well[2], tap_x + self.tap_width + 240), tap_y + TAP_SIDE + 240)
        return (x, tap_centre), (x, bar_y)
