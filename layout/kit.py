#-------------------------------------------------------------------------------
# kit.py   SKY130 devices drawn from kit layers
#-------------------------------------------------------------------------------
import klayout.db as db

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "polyres":  (66, 13),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via1":     (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "rpm":      (86, 20),
    "capm":     (89, 44),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "lvtn":     (125, 44),
    "boundary": (235, 4),
}
PIN_PURPOSE = 16

# Conductor stack, bottom up, and the cut above each conductor
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}

# Cut size, spacing and the enclosures (all round, one direction) of the
# conductors below and above it, in nm
CUTS = {
    "mcon": dict(size=170, space=190, below=(0, 0),    above=(30, 60)),
    "via1": dict(size=150, space=170, below=(55, 85),  above=(55, 85)),
    "via2": dict(size=200, space=200, below=(40, 85),  above=(65, 65)),
    "via3": dict(size=200, space=200, below=(60, 90),  above=(65, 65)),
}
MIN_WIDTH = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}

# MOSFET geometry, nm
SD       = 290      # source or drain strip between gates, as in the ad/as convention
ENDCAP   = 130
LICON    = 170
GATE_BAR = (160, 490)   # poly bar above the diffusion
DRAIN_BAR = (650, 970)  # met1 above the diffusion
SOURCE_BAR = (-970, -650)
PAD_LEFT = 300      # gate pad reaches this far left of the diffusion


def nm(value):
    return int(round(value * 1000))


def grid(value, step=5):
    return int(value // step) * step


class Shape:
    """A drawn device: its outline and its terminals as met1 boxes, nm."""

    def __init__(self, name, box, pins):
        self.name = name
        self.box = box
        self.pins = pins

    def moved(self, dx, dy):
        return Shape(self.name, self.box.moved(dx, dy), {key: [pin.moved(dx, dy) for pin in value] for key, value in self.pins.items()})


class Kit:
    """Layer handles of one layout, in nm (dbu 1 nm)."""

    def __init__(self, layout):
        layout.dbu = 0.001
        self.layout = layout
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def rect(self, cell, layer, box):
        cell.shapes(self.index[layer]).insert(box)

    # --------------------------------------------------------------------------
    # Cuts and vias
    # --------------------------------------------------------------------------

    def cut_array(self, cell, cut, box, pitch=None):
        """Cuts of one kind filling box (the cut area, without enclosure)."""
        rule = CUTS[cut] if cut in CUTS else dict(size=170, space=170)
        size = rule["size"]
        pitch = pitch or size + rule["space"]
        count_x = max(1, (box.width() - size) // pitch + 1)
        count_y = max(1, (box.height() - size) // pitch + 1)
        start_x = box.left + grid((box.width() - (count_x - 1) * pitch - size) // 2)
        start_y = box.bottom + grid((box.height() - (count_y - 1) * pitch - size) // 2)
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.box(cell, cut, x, y, x + size, y + size)

    def via(self, cell, x, y, bottom, top, columns=1, rows=1):
        """Stacked cuts centred on (x, y) from conductor bottom to top, with pads."""
        layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
        pads = {}
        for lower, upper in zip(layers, layers[1:]):
            cut = CUT_ABOVE[lower]
            rule = CUTS[cut]
            size, pitch = rule["size"], rule["size"] + rule["space"]
            width, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
            left, bottom_edge = x - grid(width // 2), y - grid(height // 2)
            for i in range(columns):
                for j in range(rows):
                    self.box(cell, cut, left + i * pitch, bottom_edge + j * pitch, left + i * pitch + size, bottom_edge + j * pitch + size)
            cut_box = db.Box(left, bottom_edge, left + width, bottom_edge + height)
            for layer, (round_, one_way) in ((lower, rule["below"]), (upper, rule["above"])):
                pad = cut_box.enlarged(round_, one_way)
                pads[layer] = pads[layer] + pad if layer in pads else pad
        for layer, pad in pads.items():
            pad = self._min_area(layer, pad)
            self.rect(cell, layer, pad)
        return pads

    def _min_area(self, layer, box):
        area = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}[layer]
        if box.width() * box.height() >= area:
            return box
        grow = grid(-(-(area // box.width() - box.height()) // 2) + 5)
        return box.enlarged(0, grow)

    # --------------------------------------------------------------------------
    # Labels
    # --------------------------------------------------------------------------

    def label(self, cell, layer, text, box):
        """A port: pin shape and text on a metal's pin purpose."""
        number = LAYERS[layer][0]
        pin = self.layout.layer(number, PIN_PURPOSE)
        cell.shapes(pin).insert(box)
        cell.shapes(pin).insert(db.Text(text, db.Trans(box.center().x, box.center().y)))

    # --------------------------------------------------------------------------
    # MOSFETs
    # --------------------------------------------------------------------------

    def mosfet(self, cell, x, y, w, l, nf=1, kind="n", lvt=False, name=""):
        """Fingers along x sharing diffusion, sources on even strips.

        (x, y) is the lower left corner of the diffusion. Every strip is
        contacted and strapped in met1, the sources to a bar below, the drains
        to a bar above. All gates join a poly bar above the diffusion, which
        is contacted along its length and ends in a met1 pad at the left.
        """
        finger, length = nm(w) // nf, nm(l)
        if finger * nf != nm(w) or finger % 5:
            raise ValueError(f"{name}: w={w} does not split into {nf} fingers on the grid")
        width = nf * length + (nf + 1) * SD
        diff = db.Box(0, 0, width, finger)

        # diffusion and gates
        self.rect(cell, "diff", diff.moved(x, y))
        gate_left = [SD + i * (length + SD) for i in range(nf)]
        for left in gate_left:
            self.box(cell, "poly", x + left, y - ENDCAP, x + left + length, y + finger + GATE_BAR[1])
        offsets = self._gate_licons(length)
        centres = [left + length // 2 for left in gate_left]
        bar_right = max(gate_left[-1] + length, centres[-1] + offsets[-1] + 85 + 80)
        self.box(cell, "poly", x - PAD_LEFT, y + finger + GATE_BAR[0], x + bar_right, y + finger + GATE_BAR[1])

        # gate contacts
        contact_y = y + finger + GATE_BAR[0] + 80
        for centre in centres:
            for offset in offsets:
                self.box(cell, "licon", x + centre + offset - 85, contact_y, x + centre + offset + 85, contact_y + LICON)
        self.box(cell, "licon", x - PAD_LEFT + 80, contact_y, x - PAD_LEFT + 80 + LICON, contact_y + LICON)
        li_right = x + centres[-1] + offsets[-1] + 85 + 80
        self.box(cell, "li", x - PAD_LEFT, contact_y, li_right, contact_y + LICON)
        self.box(cell, "npc", x - PAD_LEFT - 20, contact_y - 100, li_right + 20, contact_y + LICON + 100)

        # The pad stops 140 nm short of the first drain strap.
        pad_right = SD + length + SD // 2 - 115 - 140
        pad_x = grid((pad_right - PAD_LEFT) // 2)
        self.box(cell, "mcon", x + pad_x - 85, contact_y, x + pad_x + 85, contact_y + LICON)
        gate_pad = db.Box(x - PAD_LEFT, y + finger + GATE_BAR[0] + 5, x + pad_right, y + finger + GATE_BAR[1] - 5)
        self.rect(cell, "met1", gate_pad)

        # source and drain strips
        count = max(1, (finger - 120 - LICON) // 340 + 1)
        span = count * 340 - 170
        start = grid((finger - span) // 2)
        li_bottom, li_top = start - 80, start + span + 80
        if li_top - li_bottom < 340:
            extra = grid((340 - (li_top - li_bottom)) // 2 + 4)
            li_bottom, li_top = li_bottom - extra, li_top + extra
        # The straps stay 80 nm inside the diffusion to clear the gate pad.
        mcon_bottom, mcon_top = max(li_bottom, 80), min(li_top, finger - 80)
        if mcon_top - mcon_bottom < LICON:
            mcon_bottom, mcon_top = li_bottom, li_top
        mcons = max(1, (mcon_top - mcon_bottom - LICON) // 360 + 1)
        mcon_start = mcon_bottom + grid((mcon_top - mcon_bottom - ((mcons - 1) * 360 + LICON)) // 2)
        drains, sources = [], []
        for strip in range(nf + 1):
            left = strip * (length + SD)
            centre = left + SD // 2
            for j in range(count):
                self.box(cell, "licon", x + centre - 85, y + start + j * 340, x + centre + 85, y + start + j * 340 + LICON)
            self.box(cell, "li", x + centre - 85, y + li_bottom, x + centre + 85, y + li_top)
            for j in range(mcons):
                self.box(cell, "mcon", x + centre - 85, y + mcon_start + j * 360, x + centre + 85, y + mcon_start + j * 360 + LICON)
            metal_bottom, metal_top = mcon_start - 60, mcon_start + (mcons - 1) * 360 + LICON + 60
            if strip % 2:
                metal_top = finger + DRAIN_BAR[0]
                drains.append(centre)
            else:
                metal_bottom = SOURCE_BAR[1]
                sources.append(centre)
            self.box(cell, "met1", x + centre - 115, y + metal_bottom, x + centre + 115, y + metal_top)
        drain_bar = db.Box(x + drains[0] - 115, y + finger + DRAIN_BAR[0], x + drains[-1] + 115, y + finger + DRAIN_BAR[1])
        source_bar = db.Box(x + sources[0] - 115, y + SOURCE_BAR[0], x + sources[-1] + 115, y + SOURCE_BAR[1])
        self.rect(cell, "met1", drain_bar)
        self.rect(cell, "met1", source_bar)

        # implants and well
        implant = "nsdm" if kind == "n" else "psdm"
        self.rect(cell, implant, diff.enlarged(125, 125).moved(x, y))
        if lvt:
            self.rect(cell, "lvtn", diff.enlarged(180, 180).moved(x, y))
        if kind == "p":
            self.rect(cell, "nwell", diff.enlarged(400, 400).moved(x, y))
        outline = db.Box(x - PAD_LEFT - 20, y + SOURCE_BAR[0], x + width + 180, y + finger + DRAIN_BAR[1])
        return Shape(name, outline, {"d": [drain_bar], "g": [gate_pad], "s": [source_bar]})

    @staticmethod
    def _gate_licons(length):
        """Offsets of the contacts along one gate on the poly bar."""
        usable = length - 100
        if usable < LICON:
            return [0]
        count = (usable - LICON) // 340 + 1
        span = (count - 1) * 340
        return [grid(-span // 2) + i * 340 for i in range(count)]

    def nfet_01v8(self, cell, x, y, w, l, nf=1, name=""):
        return self.mosfet(cell, x, y, w, l, nf, "n", False, name)

    def nfet_01v8_lvt(self, cell, x, y, w, l, nf=1, name=""):
        return self.mosfet(cell, x, y, w, l, nf, "n", True, name)

    def pfet_01v8(self, cell, x, y, w, l, nf=1, name=""):
        return self.mosfet(cell, x, y, w, l, nf, "p", False, name)

    def pfet_01v8_lvt(self, cell, x, y, w, l, nf=1, name=""):
        return self.mosfet(cell, x, y, w, l, nf, "p", True, name)

    # --------------------------------------------------------------------------
    # Taps and guard rings
    # --------------------------------------------------------------------------

    def tap(self, cell, box, kind="p"):
        """A tap strip (box is the tap diffusion, nm) strapped in li and met1."""
        self.rect(cell, "tap", box)
        self.rect(cell, "psdm" if kind == "p" else "nsdm", box.enlarged(125, 125))
        if kind == "n":
            self.rect(cell, "nwell", box.enlarged(180, 180))
        inner = box.enlarged(-120, -120) if min(box.width(), box.height()) >= 410 else box.enlarged(-60, -60)
        along_x = box.width() >= box.height()
        core = db.Box(inner.left, box.center().y - 85, inner.right, box.center().y + 85) if along_x \
            else db.Box(box.center().x - 85, inner.bottom, box.center().x + 85, inner.top)
        self.cut_array(cell, "licon", core)
        li = core.enlarged(80, 0) if along_x else core.enlarged(0, 80)
        self.rect(cell, "li", li)
        self.cut_array(cell, "mcon", core.enlarged(-80, 0) if along_x else core.enlarged(0, -80))
        metal = core.enlarged(60, 65) if along_x else core.enlarged(65, 60)
        self.rect(cell, "met1", metal)
        return metal

    def guard_ring(self, cell, box, kind="p", width=500):
        """A tap ring whose outer edge is box, nm. Returns the centre line of its met1."""
        inner = box.enlarged(-width, -width)
        self._ring(cell, "tap", box, inner)
        self._ring(cell, "psdm" if kind == "p" else "nsdm", box.enlarged(125, 125), inner.enlarged(-125, -125))
        if kind == "n":
            self.rect(cell, "nwell", box.enlarged(180, 180))
        centre = box.enlarged(-width // 2, -width // 2)
        self._ring(cell, "li", centre.enlarged(85, 85), centre.enlarged(-85, -85))
        self._ring(cell, "met1", centre.enlarged(150, 150), centre.enlarged(-150, -150))
        for cut, pitch, skip in (("licon", 340, 340), ("mcon", 360, 360)):
            for edge_y in (centre.bottom, centre.top):
                self.cut_array(cell, cut, db.Box(centre.left - 5, edge_y - 85, centre.right + 5, edge_y + 85), pitch)
            for edge_x in (centre.left, centre.right):
                self.cut_array(cell, cut, db.Box(edge_x - 85, centre.bottom + skip - 85, edge_x + 85, centre.top - skip + 85), pitch)
        return centre

    def _ring(self, cell, layer, outer, inner):
        cell.shapes(self.index[layer]).insert(db.Region(outer) - db.Region(inner))

    # --------------------------------------------------------------------------
    # Passives
    # --------------------------------------------------------------------------

    def res_high_po(self, cell, x, y, l, w=0.35, name=""):
        """Upright P+ poly resistor, body from (x, y) upwards, centred on x.

        The heads are 0.19 x 2.0 um contacts as the kit's own resistors use.
        Returns the two heads' met1 as pins "a" (bottom) and "b" (top).
        """
        length, width = nm(l), nm(w)
        half = width // 2
        top = y + length
        self.box(cell, "poly", x - half, y - 2080, x + half, top + 2080)
        self.box(cell, "polyres", x - half, y, x + half, top)
        self.box(cell, "npc", x - half - 95, y - 2175, x + half + 95, top + 2175)
        self.box(cell, "psdm", x - half - 110, y - 2190, x + half + 110, top + 2190)
        self.box(cell, "rpm", x - half - 460, y - 2280, x + half + 460, top + 2280)
        pins = []
        for sign, edge in ((-1, y), (1, top)):
            near, far = edge, edge + sign * 2000
            low, high = min(near, far), max(near, far)
            self.box(cell, "licon", x - 95, low, x + 95, high)
            self.box(cell, "li", x - half, low - 80, x + half, high + 80)
            for j in range(6):
                position = low + 10 + j * 360 if sign > 0 else high - 10 - LICON - j * 360
                self.box(cell, "mcon", x - 85, position, x + 85, position + LICON)
            metal = db.Box(x - 150, low - 55, x + 150, high + 50)
            self.rect(cell, "met1", metal)
            pins.append(metal)
        outline = db.Box(x - half - 460, y - 2280, x + half + 460, top + 2280)
        return Shape(name, outline, {"a": [pins[0]], "b": [pins[1]]})

    def cap_mim_m3_1(self, cell, x, y, w, l, name="", plate=None):
        """MIM capacitor with its lower left corner of capm at (x, y).

        The top plate is met4 over capm, joined through a via3 grid. The met3
        bottom plate encloses capm by 1 um unless plate (nm box) is given,
        where several capacitors share one plate.
        """
        width, length = nm(w), nm(l)
        capm = db.Box(x, y, x + width, y + length)
        self.rect(cell, "capm", capm)
        if plate is None:
            plate = capm.enlarged(1000, 1000)
            self.rect(cell, "met3", plate)
        top = capm.enlarged(-195, -195)
        self.rect(cell, "met4", top)
        inner = capm.enlarged(-400, -400)
        self.cut_array(cell, "via3", inner, pitch=2000)
        return Shape(name, plate, {"top": [top], "bottom": [plate]})
