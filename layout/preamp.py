#-------------------------------------------------------------------------------
# preamp.py   Preamplifier layout with a common-centroid input pair
#-------------------------------------------------------------------------------
import klayout.db as db

from kit import Kit, grid, nm

SD        = 290     # contacted strip between two gates
BAR       = (160, 490)
PAD_HALF  = 160     # met1 gate pads and strip straps are 0.32 um wide
TRACK     = 600     # met2 tracks over the rows
RISER     = 600     # met3 risers across the rows

#-------------------------------------------------------------------------------
# Finger rows
#-------------------------------------------------------------------------------


class Row:
    """One diffusion of contacted strips and gates, nm."""

    def __init__(self, diff, strips, centres, pads):
        self.diff = diff
        self.strips = strips
        self.centres = centres
        self.pads = pads


def finger_row(kit, cell, x, y, finger, length, strips, gates, lvt=False):
    """Gates along x on one diffusion, each strip contacted and strapped.

    strips holds the net of every strip, gates a (net, side) pair for every
    gate with side "top" or "bottom". Neighbouring gates of one net and side
    share a poly bar, contacted over the strips between them. A gate whose
    net is None is a dummy tied to its outer strip.
    """
    count = len(gates)
    pitch = length + SD
    width = count * length + (count + 1) * SD
    diff = db.Box(x, y, x + width, y + finger)
    kit.rect(cell, "diff", diff)
    kit.rect(cell, "psdm", diff.enlarged(125, 125))
    if lvt:
        kit.rect(cell, "lvtn", diff.enlarged(180, 180))
    centres = [x + i * pitch + SD // 2 for i in range(count + 1)]

    # strip contacts and straps
    licons = max(1, (finger - 120 - 170) // 340 + 1)
    span = licons * 340 - 170
    start = grid((finger - span) // 2)
    li_bottom, li_top = start - 80, start + span + 80
    mcon_bottom, mcon_top = max(li_bottom, 80), min(li_top, finger - 80)
    mcons = max(1, (mcon_top - mcon_bottom - 170) // 360 + 1)
    mcon_start = mcon_bottom + grid((mcon_top - mcon_bottom - ((mcons - 1) * 360 + 170)) // 2)
    strap_bottom, strap_top = mcon_start - 60, mcon_start + (mcons - 1) * 360 + 170 + 60
    straps = []
    for centre in centres:
        for j in range(licons):
            kit.box(cell, "licon", centre - 85, y + start + j * 340, centre + 85, y + start + j * 340 + 170)
        kit.box(cell, "li", centre - 85, y + li_bottom, centre + 85, y + li_top)
        for j in range(mcons):
            kit.box(cell, "mcon", centre - 85, y + mcon_start + j * 360, centre + 85, y + mcon_start + j * 360 + 170)
        straps.append(db.Box(centre - PAD_HALF, y + strap_bottom, centre + PAD_HALF, y + strap_top))

    # gate groups
    groups = []
    for index, (net, side) in enumerate(gates):
        if net is not None and groups and groups[-1][0] == (net, side) and groups[-1][2] == index - 1:
            groups[-1][2] = index
        else:
            groups.append([(net, side), index, index])

    def bar(side):
        return (y + finger + BAR[0], y + finger + BAR[1]) if side == "top" else (y - BAR[1], y - BAR[0])

    pads = []
    for (net, side), first, last in groups:
        low, high = bar(side)
        if net is None:
            outer = first if first == 0 else first + 1
            left = min(x + SD + first * pitch, centres[outer] - 165)
            right = max(x + SD + first * pitch + length, centres[outer] + 165)
            contacts = [centres[outer]]
            straps[outer] = straps[outer] + db.Box(centres[outer] - PAD_HALF, low + 5, centres[outer] + PAD_HALF, high - 5)
        else:
            left, right = x + SD + first * pitch, x + SD + last * pitch + length
            contacts = centres[first + 1:last + 1]
        kit.box(cell, "poly", left, low, right, high)
        for centre in contacts:
            kit.box(cell, "licon", centre - 85, low + 80, centre + 85, low + 250)
            kit.box(cell, "li", centre - 165, low, centre + 165, high)
            kit.box(cell, "mcon", centre - 85, low + 80, centre + 85, low + 250)
            if net is not None:
                pad = db.Box(centre - PAD_HALF, low + 5, centre + PAD_HALF, high - 5)
                kit.rect(cell, "met1", pad)
                pads.append((net, side, pad))
        kit.box(cell, "npc", contacts[0] - 185, low - 20, contacts[-1] + 185, high + 20)

    # gate fingers
    for index, (net, side) in enumerate(gates):
        left = x + SD + index * pitch
        low, high = y - 130, y + finger + 130
        if side == "top":
            high = bar("top")[0]
        else:
            low = bar("bottom")[1]
        kit.box(cell, "poly", left, low, left + length, high)

    for strap in straps:
        kit.rect(cell, "met1", strap)
    return Row(diff, strips, centres, pads)


def strip_vias(kit, cell, row, tracks):
    """Via1 from every strip to the met2 track of its net."""
    for net, centre in zip(row.strips, row.centres):
        kit.via(cell, centre, tracks[net], "met1", "met2")


def track(kit, cell, left, right, y, width=TRACK):
    kit.box(cell, "met2", left, y - width // 2, right, y + width // 2)


def riser(kit, cell, x, bottom, top, width=RISER):
    kit.box(cell, "met3", x - width // 2, bottom, x + width // 2, top)


def wire(kit, cell, layer, points, width):
    """Manhattan path through points, nm."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        half = width // 2
        kit.box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


#-------------------------------------------------------------------------------
# PMOS block
#-------------------------------------------------------------------------------
TAIL_W, TAIL_L   = 8000, 1000
PAIR_W, PAIR_L   = 10000, 500
CASC_W, CASC_L   = 10000, 500
ROW_GAP          = 2200
ISLAND_GAP       = 300
N_INNER          = (-2000, 57000)    # n-ring inner edges in x
PAIR_PATTERN     = ("ABBA" * 8, "BAAB" * 8)
CASC_PATTERN     = "ABBA" * 6


def tail_row(kit, cell, x, y):
    gates = [(None, "bottom")] + [("pbias", "top")] * 40 + [(None, "bottom")]
    strips = ["vdd"] + ["vdd" if k % 2 else "tail" for k in range(1, 42)] + ["vdd"]
    return finger_row(kit, cell, x, y, TAIL_W, TAIL_L, strips, gates)


def pair_row(kit, cell, x, y, pattern):
    sides = {"A": ("in", "top"), "B": ("in_ref", "bottom")}
    gates = []
    for unit in pattern:
        gates += [sides[unit]] * 2
    first, last = gates[0][1], gates[-1][1]
    gates = [(None, "top" if first == "bottom" else "bottom")] + gates + [(None, "top" if last == "bottom" else "bottom")]
    strips = ["tail", "tail"]
    for unit in pattern:
        strips += ["drain_n" if unit == "A" else "drain_p", "tail"]
    strips.append("tail")
    return finger_row(kit, cell, x, y, PAIR_W, PAIR_L, strips, gates, lvt=True)


def cascode_row(kit, cell, x, y):
    """Two-finger islands of xm_cn (A) and xm_cp (B)."""
    nets = {"A": ("drain_n", "outn"), "B": ("drain_p", "outp")}
    island = 2 * CASC_L + 3 * SD
    rows = []
    for index, unit in enumerate(CASC_PATTERN):
        source, drain = nets[unit]
        rows.append(finger_row(kit, cell, x + index * (island + ISLAND_GAP), y, CASC_W, CASC_L,
                               [source, drain, source], [("vcasc", "top")] * 2, lvt=True))

    # one implant over the islands, which are closer than the implant spacing
    kit.rect(cell, "psdm", (rows[0].diff + rows[-1].diff).enlarged(125, 125))
    return rows


def pmos_block(kit, cell, base):
    """Tail, pair and cascode rows over the bias row, in one n-well. Returns net anchors."""
    tail_width = 42 * TAIL_L + 43 * SD
    pair_width = 66 * PAIR_L + 67 * SD
    island = 2 * CASC_L + 3 * SD
    casc_width = 24 * island + 23 * ISLAND_GAP
    centre = tail_width // 2
    anchors = {"centre": centre}

    # bias row: cascode bias and replica chain
    y_bias = base
    bias = kit.pfet_01v8(cell, 2000, y_bias, 8, 1, name="xm_cb")
    replica = []
    x = bias.box.right + 1000 + 320
    for index in range(4):
        replica.append(kit.pfet_01v8(cell, x, y_bias, 0.42, 10, name=f"xm_rs{4 - index}"))
        x += 10000 + 2 * SD + 320 + 180 + 1000
    for left, right in zip(replica, replica[1:]):
        drain, source = left.pins["d"][0], right.pins["s"][0]
        jog = left.box.right + 500
        wire(kit, cell, "met1", [(drain.left, drain.center().y), (jog, drain.center().y),
                                 (jog, source.center().y), (source.right, source.center().y)], 320)

    # amplifier rows
    y_casc = y_bias + TAIL_W + 970 + 1600
    y_pair2 = y_casc + CASC_W + ROW_GAP
    y_pair1 = y_pair2 + PAIR_W + ROW_GAP
    y_tail = y_pair1 + PAIR_W + ROW_GAP
    casc = cascode_row(kit, cell, centre - casc_width // 2, y_casc)
    pair2 = pair_row(kit, cell, centre - pair_width // 2, y_pair2, PAIR_PATTERN[1])
    pair1 = pair_row(kit, cell, centre - pair_width // 2, y_pair1, PAIR_PATTERN[0])
    tail = tail_row(kit, cell, 0, y_tail)

    # well taps between the rows, to hold every p-diffusion within 15 um of one
    for y in (y_casc - 1100, y_pair2 - ROW_GAP // 2, y_pair1 - ROW_GAP // 2, y_tail - ROW_GAP // 2):
        kit.tap(cell, db.Box(N_INNER[0], y - 210, N_INNER[1], y + 210), "n")
        kit.box(cell, "met1", N_INNER[0] - 250, y - 150, N_INNER[0] + 300, y + 150)
        kit.box(cell, "met1", N_INNER[1] - 300, y - 150, N_INNER[1] + 250, y + 150)

    # met2 tracks over the rows
    tail_tracks = {"vdd": y_tail + 2000, "tail": y_tail + 6000}
    for net, y in tail_tracks.items():
        track(kit, cell, tail.centres[0] - 300, tail.centres[-1] + 300, y, 800)
    strip_vias(kit, cell, tail, tail_tracks)
    pair_tracks = []
    for row in (pair1, pair2):
        y0 = row.diff.bottom
        tracks = {"drain_n": y0 + 2000, "tail": y0 + 5000, "drain_p": y0 + 8000}
        for net, y in tracks.items():
            track(kit, cell, row.centres[0] - 300, row.centres[-1] + 300, y)
        strip_vias(kit, cell, row, tracks)
        pair_tracks.append(tracks)
    casc_tracks = {"outn": y_casc + 1500, "drain_n": y_casc + 3800, "drain_p": y_casc + 6200, "outp": y_casc + 8500}
    for net, y in casc_tracks.items():
        track(kit, cell, casc[0].centres[0] - 300, casc[-1].centres[-1] + 300, y)
    for island_row in casc:
        strip_vias(kit, cell, island_row, casc_tracks)

    # gate lines of the tail and the cascodes
    tail_pads = [pad for _, _, pad in tail.pads]
    kit.rect(cell, "met1", db.Box(tail_pads[0].left, tail_pads[0].bottom, tail_pads[-1].right, tail_pads[0].top))
    casc_pads = [pad for row in casc for _, _, pad in row.pads]
    kit.rect(cell, "met1", db.Box(casc_pads[0].left, casc_pads[0].bottom, casc_pads[-1].right, casc_pads[0].top))

    # pair gate buses, in to the left and in_ref to the right
    x_in = pair1.diff.left - 1500
    x_ref = pair1.diff.right + 1500
    for row in (pair1, pair2):
        for net, side, pad in row.pads:
            kit.via(cell, pad.center().x, pad.center().y, "met1", "met2")
        top = row.diff.top + (BAR[0] + BAR[1]) // 2
        bottom = row.diff.bottom - (BAR[0] + BAR[1]) // 2
        kit.box(cell, "met2", x_in - 300, top - 200, row.centres[-1], top + 200)
        kit.box(cell, "met2", row.centres[0], bottom - 200, x_ref + 300, bottom + 200)
        kit.via(cell, x_in, top, "met2", "met3")
        kit.via(cell, x_ref, bottom, "met2", "met3")
    anchors["in"] = (x_in, pair1.diff.top + 325)
    anchors["in_ref"] = (x_ref, pair1.diff.bottom - 325)

    # risers between the rows
    for offset in (-18000, 0, 18000):
        x = centre + offset
        riser(kit, cell, x, pair_tracks[1]["tail"] - 400, tail_tracks["tail"] + 400)
        for y in (pair_tracks[1]["tail"], pair_tracks[0]["tail"], tail_tracks["tail"]):
            kit.via(cell, x, y, "met2", "met3")
    for net, offsets in (("drain_n", (-12000, 4000)), ("drain_p", (12000, -4000))):
        for offset in offsets:
            x = centre + offset
            ys = [casc_tracks[net], pair_tracks[1][net], pair_tracks[0][net]]
            riser(kit, cell, x, min(ys) - 400, max(ys) + 400)
            for y in ys:
                kit.via(cell, x, y, "met2", "met3")
    for net, offset in (("outn", -8000), ("outp", 8000)):
        x = centre + offset
        kit.via(cell, x, casc_tracks[net], "met2", "met3")
        anchors[net] = (x, casc_tracks[net])

    # bias row nets
    pads = [bias.pins["g"][0]] + [device.pins["g"][0] for device in replica]
    y_line = pads[1].center().y
    for pad in pads:
        kit.via(cell, pad.center().x, pad.center().y, "met1", "met2")
    wire(kit, cell, "met2", [(pads[0].center().x, pads[0].center().y), (pads[0].center().x, y_line), (pads[-1].center().x, y_line)], 400)
    x_pbias = centre - 22000
    kit.via(cell, x_pbias, y_line, "met2", "met3")
    kit.via(cell, x_pbias, tail_pads[0].center().y, "met1", "met3")
    riser(kit, cell, x_pbias, y_line - 400, tail_pads[0].center().y + 400)
    anchors["pbias"] = (x_pbias, y_line)

    for source in (bias.pins["s"][0], replica[0].pins["s"][0]):
        kit.box(cell, "met1", source.left, -2400, source.right, source.top)
    drain = bias.pins["d"][0]
    x_vcasc = drain.center().x
    kit.via(cell, x_vcasc, drain.center().y, "met1", "met3")
    kit.via(cell, x_vcasc, casc_pads[0].center().y, "met1", "met3")
    riser(kit, cell, x_vcasc, drain.center().y - 400, casc_pads[0].center().y + 400)
    anchors["vcasc"] = (x_vcasc, drain.center().y)
    drain = replica[-1].pins["d"][0]
    kit.via(cell, drain.center().x, drain.center().y, "met1", "met3")
    anchors["ret_gate"] = (drain.center().x, drain.center().y)

    # vdd track into the ring
    y = tail_tracks["vdd"]
    kit.box(cell, "met2", N_INNER[0] - 250, y - 400, N_INNER[1] + 250, y + 400)
    for x in (N_INNER[0] - 250, N_INNER[1] + 250):
        kit.via(cell, x, y, "met1", "met2")

    anchors["tail_line_y"] = tail_pads[0].center().y
    return anchors


#-------------------------------------------------------------------------------
# Resistors
#-------------------------------------------------------------------------------
TIE_L, TIE_BODIES = 43, 7
LOAD_L, LOAD_PITCH = 21, 1900
CASC_BIAS_L       = 25
TIE_PITCH         = 1200


def serpentine(kit, cell, xs, y, length):
    """Series bodies joined alternately at the bottom and the top. Returns the two free heads."""
    bodies = [kit.res_high_po(cell, x, y, length) for x in xs]
    for index, (left, right) in enumerate(zip(bodies, bodies[1:])):
        head = "a" if index % 2 == 0 else "b"
        near, far = left.pins[head][0], right.pins[head][0]
        edge = near.bottom if head == "a" else near.top - 500
        kit.box(cell, "met1", min(near.left, far.left), edge, max(near.right, far.right), edge + 500)
    last = "a" if len(bodies) % 2 else "b"
    return bodies[0].pins["b"][0], bodies[-1].pins[last][0]


def resistor_band(kit, cell, centre, y_top, anchors):
    """Loads, cascode bias resistor and reset ties, bodies ending at y_top."""
    length = nm(TIE_L)
    tie_in_x = [1000 + TIE_PITCH * k for k in range(TIE_BODIES)]
    tie_ref_x = [2 * centre - x for x in tie_in_x]
    in_head, tie_in = serpentine(kit, cell, tie_in_x, y_top - length, TIE_L)
    ref_head, tie_ref = serpentine(kit, cell, tie_ref_x, y_top - length, TIE_L)

    load_nets = ("outn", "outp", "outp", "outn")
    loads = [kit.res_high_po(cell, centre + offset, y_top - nm(LOAD_L), LOAD_L, 1.41, name=f"xr_load{index}")
             for index, offset in enumerate((-3 * LOAD_PITCH // 2, -LOAD_PITCH // 2, LOAD_PITCH // 2, 3 * LOAD_PITCH // 2))]
    # one implant over the loads, which are closer than the implant spacing
    spread = 3 * LOAD_PITCH // 2 + 705 + 110
    kit.box(cell, "psdm", centre - spread, y_top - nm(LOAD_L) - 2190, centre + spread, y_top + 2190)
    x_bias = 12000
    bias = kit.res_high_po(cell, x_bias, y_top - nm(CASC_BIAS_L), CASC_BIAS_L, name="xr_cb")

    # loads to the cascode outputs
    tops = [load.pins["b"][0] for load in loads]
    kit.box(cell, "met1", tops[1].left, tops[1].top - 500, tops[2].right, tops[2].top)
    y_outp, y_outn = y_top + 400, y_top + 1800
    for head, net in zip(tops, load_nets):
        kit.via(cell, head.center().x, y_outp if net == "outp" else y_outn, "met1", "met2")
    x_outn, x_outp = anchors["outn"][0], anchors["outp"][0]
    kit.box(cell, "met2", x_outn - 300, y_outn - 200, tops[3].center().x + 200, y_outn + 200)
    kit.box(cell, "met2", tops[1].center().x - 200, y_outp - 200, x_outp + 300, y_outp + 200)
    for x, y, net in ((x_outn, y_outn, "outn"), (x_outp, y_outp, "outp")):
        kit.via(cell, x, y, "met2", "met3")
        riser(kit, cell, x, y - 400, anchors[net][1] + 400)

    # cascode bias resistor
    x_vcasc, y_vcasc = anchors["vcasc"]
    y_line = y_top + 1100
    kit.via(cell, x_vcasc, y_line, "met2", "met3")
    riser(kit, cell, x_vcasc, y_line - 400, y_vcasc + 400)
    kit.box(cell, "met2", x_vcasc - 300, y_line - 200, x_bias + 200, y_line + 200)
    kit.via(cell, x_bias, y_line, "met1", "met2")

    # ties to the gate risers
    y_tie = y_top + 1000
    for head, (x, _) in ((in_head, anchors["in"]), (ref_head, anchors["in_ref"])):
        kit.box(cell, "met2", min(x, head.center().x) - 300, y_tie - 200, max(x, head.center().x) + 300, y_tie + 200)
        kit.via(cell, head.center().x, y_tie, "met1", "met2")
        kit.via(cell, x, y_tie, "met2", "met3")

    bottoms = [load.pins["a"][0] for load in loads]
    kit.box(cell, "met1", bottoms[0].left, bottoms[0].bottom, bottoms[-1].right, bottoms[0].bottom + 500)
    return dict(tie_in=tie_in, tie_ref=tie_ref, load_bottom=bottoms, bias_bottom=bias.pins["a"][0])


#-------------------------------------------------------------------------------
# NMOS rows
#-------------------------------------------------------------------------------
CHAIN_PITCH = 12080
REPLICA_NF  = 25


def chain(kit, cell, x, y, names):
    """Four long nfets in series, joined drain to source. Returns the devices."""
    devices = [kit.nfet_01v8(cell, x + k * CHAIN_PITCH, y, 0.42, 10, name=name) for k, name in enumerate(names)]
    for left, right in zip(devices, devices[1:]):
        drain, source = left.pins["d"][0], right.pins["s"][0]
        jog = left.box.right + 500
        wire(kit, cell, "met1", [(drain.left, drain.center().y), (jog, drain.center().y),
                                 (jog, source.center().y), (source.right, source.center().y)], 320)
    return devices


def nmos_rows(kit, cell, y_top, y_strip, anchors, band):
    """Reset ties and leakage dummy, the two returns and the replica, from y_top down."""
    x_in, x_ref = anchors["in"][0], anchors["in_ref"][0]
    x_gate = anchors["ret_gate"][0]
    x_vcm = 58000

    # switch row
    y1 = y_top - 1390
    tie_in, tie_ref = band["tie_in"], band["tie_ref"]
    switch_in = kit.nfet_01v8(cell, tie_in.center().x - 935, y1, 0.42, 0.5, name="xm_ti")
    switch_ref = kit.nfet_01v8(cell, tie_ref.center().x - 935, y1, 0.42, 0.5, name="xm_tr")
    y_dummy = y_top - 2970
    dummy = kit.nfet_01v8(cell, x_ref - 585, y_dummy, 2, 0.15, name="xm_dum")
    for head, device in ((tie_in, switch_in), (tie_ref, switch_ref)):
        drain = device.pins["d"][0]
        x = head.center().x
        kit.via(cell, x, head.bottom + 300, "met1", "met2")
        kit.via(cell, x, drain.center().y, "met1", "met2")
        kit.box(cell, "met2", x - 200, drain.center().y, x + 200, head.bottom + 300)
    gates = [switch_in.pins["g"][0], switch_ref.pins["g"][0]]
    y_readyb = gates[0].center().y
    for pad in gates:
        kit.via(cell, pad.center().x, y_readyb, "met1", "met2")
    kit.box(cell, "met2", gates[0].center().x, y_readyb - 150, gates[1].center().x, y_readyb + 150)
    pad = dummy.pins["g"][0]
    kit.box(cell, "met1", pad.left, pad.bottom, pad.left + 300, y_strip)
    drain = dummy.pins["d"][0]
    kit.via(cell, x_ref, drain.center().y, "met1", "met3")
    y_source = switch_in.pins["s"][0].center().y
    for device in (switch_in, switch_ref):
        kit.via(cell, device.pins["s"][0].center().x, y_source, "met1", "met2")
    source = dummy.pins["s"][0]
    kit.via(cell, source.center().x, source.center().y, "met1", "met2")
    kit.box(cell, "met2", source.center().x - 150, source.center().y, source.center().x + 150, y_source)
    kit.box(cell, "met2", switch_in.pins["s"][0].center().x, y_source - 150, x_vcm + 300, y_source + 150)
    kit.via(cell, x_vcm, y_source, "met2", "met3")
    anchors["readyb"] = (gates[0].center().x, y_readyb)

    # returns on in and in_ref
    y2 = y_dummy - 970 - 1000 - 1390
    returns_in = chain(kit, cell, 1000, y2, ["xm_ri1", "xm_ri2", "xm_ri3", "xm_ri4"])
    returns_ref = chain(kit, cell, x_ref - 855, y2, ["xm_rr1", "xm_rr2", "xm_rr3", "xm_rr4"])
    for x, device in ((x_in, returns_in[0]), (x_ref, returns_ref[0])):
        source = device.pins["s"][0]
        kit.box(cell, "met1", min(x, source.left) - 150, source.bottom, max(x, source.right), source.top)
        kit.via(cell, x, source.center().y, "met1", "met3")
    pads = [device.pins["g"][0] for device in returns_in + returns_ref]
    y_gate = pads[0].center().y
    for pad in pads:
        kit.via(cell, pad.center().x, y_gate, "met1", "met2")
    kit.box(cell, "met2", pads[0].center().x, y_gate - 150, pads[-1].center().x, y_gate + 150)
    kit.via(cell, x_gate, y_gate, "met2", "met3")
    ends = [returns_in[-1].pins["d"][0], returns_ref[-1].pins["d"][0]]
    y_end = ends[0].center().y
    for end in ends:
        kit.via(cell, end.center().x, y_end, "met1", "met2")
    kit.box(cell, "met2", ends[0].center().x, y_end - 150, ends[1].center().x, y_end + 150)
    kit.via(cell, x_vcm, y_end, "met2", "met3")

    # replica, four devices of 25 fingers
    width = REPLICA_NF * 2000 + (REPLICA_NF + 1) * SD
    y = y2 - 970 - 1000 - 1390
    bottom = y
    replica_rows = []
    for row in range(2):
        devices = [kit.nfet_01v8(cell, x, y, 0.42 * REPLICA_NF, 2, nf=REPLICA_NF, name="xm_rep")
                   for x in (1000, 1000 + width + 1500)]
        for device in devices:
            pad, drain = device.pins["g"][0], device.pins["d"][0]
            kit.box(cell, "met1", pad.left, pad.bottom, drain.left + 230, drain.top)
        y_drain = devices[0].pins["d"][0].center().y
        y_low = devices[0].pins["s"][0].center().y
        for device in devices:
            for x in (device.pins["d"][0].left + 400, device.pins["d"][0].right - 400):
                kit.via(cell, x, y_drain, "met1", "met2")
            for x in (device.pins["s"][0].left + 400, device.pins["s"][0].right - 400):
                kit.via(cell, x, y_low, "met1", "met2")
        left, right = devices[0].box.left, devices[-1].box.right
        kit.box(cell, "met2", left, y_drain - 150, right, y_drain + 150)
        kit.box(cell, "met2", left, y_low - 150, right, y_low + 150)
        kit.via(cell, x_gate, y_drain, "met2", "met3")
        kit.via(cell, x_vcm, y_low, "met2", "met3")
        replica_rows.append(devices)
        bottom = y - 970
        y = y - 970 - 1000 - 1390

    riser(kit, cell, x_gate, bottom, anchors["ret_gate"][1] + 400)
    riser(kit, cell, x_vcm, bottom, y_source + 400)
    riser(kit, cell, x_in, returns_in[0].pins["s"][0].bottom - 200, anchors["in"][1] + 400)
    riser(kit, cell, x_ref, returns_ref[0].pins["s"][0].bottom - 200, anchors["in_ref"][1] + 400)
    anchors["vcm_in"] = (x_vcm, y_source)
    return bottom, max(device.box.right for device in replica_rows[0])


#-------------------------------------------------------------------------------
# Second gate decoupling
#-------------------------------------------------------------------------------
MIM_SIDE  = 30
MIM_PITCH = 32500
MIM_SLOTS = ((0, 0), (1, 0), (0, 1), (1, 1), (0, 2))


def decoupling(kit, cell, x, y, anchors, ring_x):
    """Five MIMs on one met3 plate at vss, tops joined in met4 to in_ref."""
    side = nm(MIM_SIDE)
    plate = db.Box(x - 1000, y - 1000, x + MIM_PITCH + side + 1000, y + MIM_PITCH + side + 1000)
    kit.rect(cell, "met3", plate)
    kit.box(cell, "met3", x - 1000, plate.top - 100, x + side + 1000, y + 2 * MIM_PITCH + side + 1000)
    tops = {}
    for column, row in MIM_SLOTS:
        shape = kit.cap_mim_m3_1(cell, x + column * MIM_PITCH, y + row * MIM_PITCH, MIM_SIDE, MIM_SIDE,
                                 name=f"xc_r{len(tops) + 1}", plate=plate)
        tops[column, row] = shape.pins["top"][0]
    for (column, row), top in tops.items():
        if (column + 1, row) in tops:
            right = tops[column + 1, row]
            kit.box(cell, "met4", top.right - 100, top.center().y - 1000, right.left + 100, top.center().y + 1000)
        if (column, row + 1) in tops:
            upper = tops[column, row + 1]
            kit.box(cell, "met4", top.center().x - 1000, top.top - 100, top.center().x + 1000, upper.bottom + 100)

    # in_ref from its riser, bottom plate to the ring
    x_ref = anchors["in_ref"][0]
    target = tops[0, 1]
    y_link = target.center().y
    kit.via(cell, x_ref, y_link, "met3", "met4")
    kit.box(cell, "met4", x_ref - 300, y_link - 1000, target.left + 100, y_link + 1000)
    kit.box(cell, "met3", plate.right - 100, plate.bottom, ring_x + 400, plate.bottom + 3000)
    for k in range(3):
        kit.via(cell, ring_x, plate.bottom + 600 + 900 * k, "met1", "met3")
    return plate


#-------------------------------------------------------------------------------
# Cell
#-------------------------------------------------------------------------------


def draw(layout):
    kit = Kit(layout)
    cell = layout.create_cell("preamp")

    # PMOS well and its ring
    anchors = pmos_block(kit, cell, 0)
    centre = anchors["centre"]
    n_ring = db.Box(N_INNER[0] - 500, -2500, N_INNER[1] + 500, anchors["tail_line_y"] + 160 + 1500)
    kit.rect(cell, "nwell", n_ring)
    n_line = kit.guard_ring(cell, n_ring, "n")

    # resistors, substrate tap and NMOS rows
    y_band = n_ring.bottom - 180 - 1500 - 2280
    band = resistor_band(kit, cell, centre, y_band, anchors)
    y_strip = y_band - nm(TIE_L) - 2280 - 1200
    bottom, right = nmos_rows(kit, cell, y_strip - 210 - 1000, y_strip, anchors, band)

    # substrate ring
    p_ring = db.Box(n_ring.left - 180 - 1300 - 500, bottom - 1500, right + 8000, n_ring.top + 180 + 1300 + 500)
    p_line = kit.guard_ring(cell, p_ring, "p")
    kit.tap(cell, db.Box(p_ring.left + 500, y_strip - 210, p_ring.right - 500, y_strip + 210), "p")
    for x in (p_ring.left + 500, p_ring.right - 500):
        kit.box(cell, "met1", x - 400, y_strip - 150, x + 400, y_strip + 150)
    for head in band["load_bottom"][:1] + [band["bias_bottom"]]:
        kit.box(cell, "met1", head.center().x - 150, y_strip, head.center().x + 150, head.bottom + 250)

    # decoupling of the second gate
    decoupling(kit, cell, anchors["in_ref"][0] + 5000, y_band - 40000, anchors, p_line.right)

    # ports
    labels = {
        "vdd": ("met1", db.Box(n_line.left - 150, n_line.bottom + 5000, n_line.left + 150, n_line.bottom + 6000)),
        "vss": ("met1", db.Box(p_line.left - 150, p_line.bottom + 5000, p_line.left + 150, p_line.bottom + 6000)),
    }
    for net in ("in", "outp", "outn", "pbias", "vcm_in"):
        x, y = anchors[net]
        labels[net] = ("met3", db.Box(x - 300, y - 300, x + 300, y + 300))
    x, y = anchors["readyb"]
    labels["readyb"] = ("met2", db.Box(x + 1000, y - 150, x + 1600, y + 150))
    for index, net in enumerate(("nbias", "ready")):
        x = 10000 + 4000 * index
        spare = db.Box(x, n_ring.top + 400, x + 1000, n_ring.top + 1400)
        kit.rect(cell, "met3", spare)
        labels[net] = ("met3", spare)
    for net, (layer, box) in labels.items():
        kit.label(cell, layer, net, box)
    return cell
