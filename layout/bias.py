#-------------------------------------------------------------------------------
# bias.py   Layout of the bias block
#-------------------------------------------------------------------------------
import re
from pathlib import Path

import klayout.db as db

from kit import Kit

SCHEMATIC = Path(__file__).resolve().parent.parent / "circuits" / "bias.spice"
PORTS = ["vdd", "vss", "pd", "ready", "readyb", "nbias", "pbias", "vcm_in", "vcm_out", "bwrun", "bwrunb"]

#-------------------------------------------------------------------------------
# Placement
#-------------------------------------------------------------------------------

# core pair in common centroid, then the matched pgate mirrors
PMOS_ROW = [
    "dummy", "xm2a", "xm2b", "xm2c", "xm2d", "xm1", "xm2e", "xm2f", "xm2g", "xm2h", "dummy",
    "xmn1", "xmn2", "xma", "xmn3", "xmn4", "xmt",
    "xmq", "xmv", "xmr", "xmb", "xmd",
    "xsw1", "xsw2", "xswn", "xswa", "xswq", "xswv", "xswt", "xswr", "xswb", "xswd", "xkhd", "xkup",
    "xdp1", "xdp2", "xdp3", "xdp4", "xclp", "xclpg", "xpdbp", "xpdip",
    "xstp1", "xstp2", "xstp3", "xnrp1", "xnrp2", "xi1p", "xrbp", "xrdp",
    "xdup", "xbtp1", "xbtp2", "xbtp3", "xbnp1", "xbnp2", "xi2p", "xwbp", "xwrp",
]
NMOS_ROW = [
    "xsp1", "xsp2", "xm3", "xm4", "xsp3", "xsp4",
    "xmc3", "xmc4", "xspc",
    "xdn1", "xdn2", "xdn3", "xdn4", "xcln", "xclng",
    "xksn", "xkrst", "xms", "xhng", "xhfol", "xhramp",
    "xmgs", "xmfol", "xrrst", "xpdbn", "xpdin",
    "xstn1", "xstn2", "xstn3", "xnrn1", "xnrn2", "xi1n", "xrbn", "xrdn",
    "xbrst", "xdet", "xbtn1", "xbtn2", "xbtn3", "xbnn1", "xbnn2", "xi2n", "xwbn", "xwrn",
]
# series chains of upright resistors, each split into equal segments
CHAINS = [
    [("xrdeg", 1)],
    [(f"xrg{i}", 1) for i in range(1, 7)],
    [(f"xrv{i}", 1) for i in range(1, 10)],
    [("xrf1", 8), ("xrf2", 8)],
]
CAPACITORS = ["xcvi", "xcvo1", "xcvo2", "xcr", "xcb"]
LOGIC = {"pd", "pdb", "pd_buf", "kick", "kick_head", "late", "schmitt_p", "schmitt_n", "nor_mid",
         "done", "doneb", "ready", "readyb", "timer_p", "timer_n", "timer_trip", "timer_mid",
         "timer_doneb", "timer_done", "bwrun", "bwrunb"}
DUMMY = dict(model="sky130_fd_pr__pfet_01v8_lvt", w=32, l=4, nf=4, m=1, nodes=["vdd"] * 4)

# geometry, nm
RING          = 500
DEVICE_GAP    = 1000
RES_PITCH     = 1200
CHAIN_GAP     = 2400
CAP_GAP       = 2000
PLATE_MARGIN  = 1000
TRACK         = 400
TRACK_PITCH   = 800
STUB          = 300
STUB_PITCH    = 450
STRAP         = 3000


def read_schematic():
    """Instances of the bias subcircuit: {name: dict(model, nodes, w, l, nf, m)}."""
    text = re.sub(r"\n\+", " ", SCHEMATIC.read_text())
    inside, devices = False, {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt bias"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line[:1].lower() == "x":
            words = line.split()
            position = next(i for i, word in enumerate(words) if word.startswith("sky130_"))
            params = dict(word.split("=", 1) for word in words[position + 1:] if "=" in word)
            devices[words[0]] = dict(model=words[position], nodes=words[1:position],
                                     w=float(params.get("w", 0)), l=float(params.get("l", 0)),
                                     nf=int(params.get("nf", 1)), m=int(params.get("m", 1)))
    return devices


class Router:
    """Met2 stubs from device pins to met3 tracks of a horizontal bus."""

    def __init__(self, kit, cell):
        self.kit, self.cell = kit, cell
        self.stubs = []         # (x, low, high)
        self.pending = []       # (net, pin box)
        self.taps = {}          # net: list of x on its track
        self.tracks = {}

    def add(self, net, pin):
        self.pending.append((net, pin))

    def place_tracks(self, bottom, order):
        for i, net in enumerate(order):
            self.tracks[net] = bottom + TRACK // 2 + i * TRACK_PITCH
        return bottom + len(order) * TRACK_PITCH

    def free(self, x, low, high):
        return all(abs(x - other) >= STUB_PITCH or high + 200 < other_low or low - 200 > other_high
                   for other, other_low, other_high in self.stubs)

    def column(self, left, right, low, high):
        centre = (left + right) // 2 // 5 * 5
        for step in range(0, (right - left) // 2 + 10, 10):
            for x in (centre - step, centre + step):
                if left <= x <= right and self.free(x, low, high):
                    return x
        return None

    def route(self):
        kit, cell = self.kit, self.cell
        # Narrow pins go first, because they have the fewest columns.
        for net, pin in sorted(self.pending, key=lambda item: item[1].width()):
            y = pin.center().y // 5 * 5
            track = self.tracks[net]
            low, high = min(y, track) - 190, max(y, track) + 190
            x = self.column(pin.left + 130, pin.right - 130, low, high)
            if x is None:
                raise RuntimeError(f"no free met2 column for {net} at {pin}")
            self.stubs.append((x, low, high))
            kit.box(cell, "via1", x - 75, y - 75, x + 75, y + 75)
            kit.box(cell, "met2", x - STUB // 2, low, x + STUB // 2, high)
            kit.box(cell, "via2", x - 100, track - 100, x + 100, track + 100)
            self.taps.setdefault(net, []).append(x)

    def draw_tracks(self):
        """Each track spans its own taps only, and a port is labelled at its left end."""
        for net, y in self.tracks.items():
            xs = self.taps[net]
            left, right = min(xs) - 400, max(max(xs) + 400, min(xs) + 1100)
            self.kit.box(self.cell, "met3", left, y - TRACK // 2, right, y + TRACK // 2)
            if net in PORTS:
                self.kit.label(self.cell, "met3", net, db.Box(left, y - TRACK // 2, left + 1000, y + TRACK // 2))


def widen(kit, cell, pin, side, width):
    """Single-strip bars are too narrow for a via1 beside the gate's, so they are lengthened."""
    if pin.width() >= width:
        return pin
    wider = db.Box(pin.right - width, pin.bottom, pin.right, pin.top) if side == "left" else db.Box(pin.left, pin.bottom, pin.left + width, pin.top)
    kit.rect(cell, "met1", wider)
    return wider + pin


def draw_row(kit, cell, router, devices, names, x, y, rail, rail_y):
    """One row of MOSFETs, diffusions from y. Sources on rail drop to the rail's met1 at rail_y."""
    right = x
    for name in names:
        device = DUMMY if name == "dummy" else devices[name]
        width, fingers = device["w"] * device["m"], device["nf"] * device["m"]
        function = getattr(kit, device["model"].replace("sky130_fd_pr__", ""))
        shape = function(cell, x + 320, y, round(width, 3), device["l"], fingers, name)
        drain, gate, source = device["nodes"][:3]
        pins = {"d": widen(kit, cell, shape.pins["d"][0], "right", 500), "g": shape.pins["g"][0],
                "s": widen(kit, cell, shape.pins["s"][0], "left", 900)}
        for key, net in (("d", drain), ("g", gate), ("s", source)):
            pin = pins[key]
            if key == "s" and net == rail:
                kit.box(cell, "met1", pin.left, min(pin.bottom, rail_y), pin.right, max(pin.top, rail_y))
            else:
                router.add(net, pin)
        right = shape.box.right
        x = right + DEVICE_GAP
    return right


def draw_resistors(kit, cell, router, devices, x, top):
    """Chains of upright res_high_po, tops aligned, joined in a serpentine."""
    for chain in CHAINS:
        bodies = []
        for name, segments in chain:
            device = devices[name]
            length = round(device["l"] / segments, 3)
            for _ in range(segments):
                shape = kit.res_high_po(cell, x, top - round(length * 1000), length, device["w"], name)
                bodies.append((name, shape))
                x += RES_PITCH
        x += CHAIN_GAP - RES_PITCH

        # A chain starts at the top head of its first body, so the joints
        # alternate bottom, top, bottom between neighbours.
        for k in range(len(bodies) - 1):
            end = "a" if k % 2 == 0 else "b"
            first, second = bodies[k][1].pins[end][0], bodies[k + 1][1].pins[end][0]
            joint = db.Box(first.left, first.bottom, second.right, first.bottom + 500) if end == "b" else \
                db.Box(first.left, first.top - 500, second.right, first.top)
            kit.rect(cell, "met1", joint)
            name, following = bodies[k][0], bodies[k + 1][0]
            if following != name:
                net = (set(devices[name]["nodes"][:2]) & set(devices[following]["nodes"][:2])).pop()
                if net in PORTS or sum(net in device["nodes"] for device in devices.values()) > 2:
                    router.add(net, joint)

        # chain ends
        router.add(devices[bodies[0][0]]["nodes"][0], bodies[0][1].pins["b"][0])
        end = "b" if (len(bodies) - 1) % 2 else "a"
        pin = bodies[-1][1].pins[end][0]
        if len(bodies) == 1:
            # Both heads of a lone body share its column, so the lower one
            # leaves through a met1 tab to the left.
            pin = db.Box(pin.left - RES_PITCH, pin.bottom, pin.right, pin.bottom + 500)
            kit.rect(cell, "met1", pin)
        router.add(devices[bodies[-1][0]]["nodes"][1], pin)
    return x


def draw(layout):
    kit = Kit(layout)
    cell = layout.create_cell("bias")
    devices = read_schematic()
    router = Router(kit, cell)

    #---------------------------------------------------------------------------
    # Lower half: capacitors, NMOS row, resistors
    #---------------------------------------------------------------------------
    capm_bottom = RING + 1000 + PLATE_MARGIN
    x = RING + 1000 + PLATE_MARGIN
    caps = []
    for name in CAPACITORS:
        device = devices[name]
        caps.append((name, x, device))
        x += round(device["w"] * 1000) + CAP_GAP
    cap_right = x - CAP_GAP
    cap_top = capm_bottom + max(round(device["l"] * 1000) for _, _, device in caps)
    plate = db.Box(RING + 1000, capm_bottom - PLATE_MARGIN, cap_right + PLATE_MARGIN + 4000, cap_top + PLATE_MARGIN)
    kit.rect(cell, "met3", plate)
    shapes = {}
    for name, left, device in caps:
        shapes[name] = kit.cap_mim_m3_1(cell, left, capm_bottom, device["w"], device["l"], name, plate)

    strip_bottom = plate.top + 1000
    nmos_y = strip_bottom + RING + 1000 + 970
    nmos_right = draw_row(kit, cell, router, devices, NMOS_ROW, RING + 1000, nmos_y, "vss", strip_bottom + RING // 2)
    nmos_top = nmos_y + max(round(devices[n]["w"] * 1000) // devices[n]["nf"] for n in NMOS_ROW) + 970
    resistor_top = nmos_top - 2750
    resistor_left = nmos_right + 3000
    resistor_right = draw_resistors(kit, cell, router, devices, resistor_left, resistor_top)
    lower_right = max(resistor_right, plate.right) + 2000
    lower_top = nmos_top + 1000 + RING
    lower = db.Box(0, 0, lower_right, lower_top)
    kit.guard_ring(cell, lower, "p")

    # tap strip between the capacitors and the NMOS row
    strip = kit.tap(cell, db.Box(lower.left + RING, strip_bottom, resistor_left - 3000, strip_bottom + RING), "p")
    kit.box(cell, "met1", lower.left + RING // 2, strip.bottom, strip.left + 300, strip.top)

    #---------------------------------------------------------------------------
    # Bus
    #---------------------------------------------------------------------------
    bus_bottom = lower_top + 2000
    pmos_nets = {net for name in PMOS_ROW if name != "dummy" for net in devices[name]["nodes"][:3]}
    lower_nets = {net for net, _ in router.pending}
    nets = pmos_nets | lower_nets | set(PORTS)
    # Logic nets take the lower tracks and the bias nets the upper ones, with
    # a vss track between them, because a ready edge coupled into nbias or
    # pbias over the length of the bus moved the bias current by 5%.
    logic = sorted(nets & LOGIC)
    order = logic + ["vss"] + sorted(nets - LOGIC - {"vss", "vdd"}) + ["vdd"]
    bus_top = router.place_tracks(bus_bottom, order)

    #---------------------------------------------------------------------------
    # Upper half: PMOS row in an n ring
    #---------------------------------------------------------------------------
    upper_bottom = bus_top + 2000
    pmos_y = upper_bottom + RING + 1000 + 970
    pmos_right = draw_row(kit, cell, router, devices, PMOS_ROW, RING + 1000, pmos_y, "vdd", upper_bottom + RING // 2)
    pmos_top = pmos_y + max(round(devices[n]["w"] * 1000) // devices[n]["nf"] for n in PMOS_ROW if n != "dummy") + 970
    upper = db.Box(0, upper_bottom, pmos_right + 2000, pmos_top + 1000 + RING)
    kit.guard_ring(cell, upper, "n")

    #---------------------------------------------------------------------------
    # Rings, capacitor straps and routing
    #---------------------------------------------------------------------------
    width = max(lower.right, upper.right)
    for k in range(1, 9):
        x = lower.right * k // 9 // 5 * 5
        router.add("vss", db.Box(x - 3000, lower_top - RING // 2 - 150, x + 3000, lower_top - RING // 2 + 150))
        x = upper.right * k // 9 // 5 * 5
        router.add("vdd", db.Box(x - 3000, upper_bottom + RING // 2 - 150, x + 3000, upper_bottom + RING // 2 + 150))
    router.route()

    for name, left, device in caps:
        net = device["nodes"][0]
        top = shapes[name].pins["top"][0]
        centre = top.center().x
        track = router.tracks[net]
        kit.box(cell, "met4", centre - STRAP // 2, top.top - 2000, centre + STRAP // 2, track + 200)
        router.taps.setdefault(net, []).extend([centre - STRAP // 2, centre + STRAP // 2])
        for i in range(-3, 4):
            kit.box(cell, "via3", centre + i * 400 - 100, track - 100, centre + i * 400 + 100, track + 100)
    ground_x = cap_right + PLATE_MARGIN + 2000
    kit.cut_array(cell, "via3", db.Box(ground_x - 1200, plate.bottom + 1000, ground_x + 1200, plate.top - 1000), pitch=400)
    kit.box(cell, "met4", ground_x - 1500, plate.bottom + 800, ground_x + 1500, router.tracks["vss"] + 200)
    for i in range(-3, 4):
        kit.box(cell, "via3", ground_x + i * 400 - 100, router.tracks["vss"] - 100, ground_x + i * 400 + 100, router.tracks["vss"] + 100)
    router.taps["vss"].extend([ground_x - 1500, ground_x + 1500])
    router.draw_tracks()

    kit.box(cell, "boundary", 0, lower.bottom, width, upper.top)
    return cell
