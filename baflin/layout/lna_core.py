"""Floorplan and wiring of lna_core.

The signal devices sit in one row over two supply rails, the MIM capacitors in
a row above, and a channel of metal2 tracks between the rows joins them. Every
riser between a terminal and its track is metal3, so the only crossings are
metal3 over metal2. The input pair sits inside one closed substrate tap ring of
its own. Each switched Cn capacitor sits over its switch, and a wide metal3
strap joins its bottom plate straight to the switch's drains. The pair's bias
hangs below the rails in a row of its own, with its own channel of tracks
underneath, so none of its wiring comes near the signal path.
"""
from baflin import design
from baflin.layout import devices as devs
from baflin.layout.magic import MagicError, um

M3_HALF = 50            # riser half width
M3_SPACE = 70           # riser to riser, a little over the 0.3 um rule
RISER_END = 40          # riser metal past its two via centres
TRACK_HALF = 60
TRACK_PITCH = 220
TRACK_SPACE = TRACK_PITCH - 2 * TRACK_HALF
VIA_HALF = 30           # half of a via2 or via1 area
GATE_BUS = um(1.6)      # ML1's gate bus
TRUNK = um(3.0)         # the RFIN trunk that rises from the bus
POLY_AROUND = 16        # poly around a gate contact, as the generator draws it

# The Cn array's current runs on RFIN and VSS, and any resistance in series with it adds
# to the noise figure, so those two tracks and their risers are wide
TRACK_HALVES = {"RFIN": um(1.25), "VSS": um(1.0), "GP": um(0.5)}
RISER_HALVES = {"RFIN": um(1.5), "VSS": um(1.5), "GP": um(0.75)}
SWITCH_STRAP = um(4.0)  # metal3 from a switched Cn plate down to its switch's drains
VSS_DROP = um(1.7)      # metal2 from the VSS track down to the rail, left of the pair

# The row starts where it did beside the former one-finger mirror device, so the pair and the
# Cn array keep the wiring on which their extracted figures were measured
ROW_START = um(4.08)
ROW_ORDER = ["RB1", "RB2", "RF", "ML1", "ML2", "MS1", "MS2"]
CAP_ORDER = ["CF", "CN0", "CN1", "CN2", "CC"]
TRACKS = ["VSS", "LNAOUT", "RFIN", "GP", "FB"]
PAIR = ("ML1", "ML2")
INPUT = "ML1"

# bias row
SUPPLIES = ("VSS", "VDD")
BIAS_GAP = um(2.5)      # device to device, and from a drop of the row above
BIAS_CLEAR = um(0.6)    # bias VSS rail to the tops of the bias devices
BIAS_JOIN = um(2.0)     # metal2 from the bias VSS rail up to the VSS rail, at each end
DROP_HALF = 30          # metal1 drop from the row above to the bias channel
BIAS_TRACK_HALF = 38    # a bias track is as wide as a via2's metal2
BIAS_TRACK_SPACE = 30


class Plan:
    """Risers and the track each one lands on, checked for clashes before drawing."""

    def __init__(self, track_half=None):
        self.risers = []
        self.track_half = track_half

    def half_of(self, net):
        """Half width of a net's track, the plan's own where it has one."""
        return self.track_half or track_half(net)

    def riser(self, net, x, y_from, name, half=M3_HALF):
        self.risers.append({"net": net, "x": x, "y": y_from, "name": name, "half": half})

    def strap(self, net, x, y_from, y_to, name, half):
        """Metal3 between two fixed heights that lands on no track."""
        self.risers.append({"net": net, "x": x, "y": y_from, "name": name, "half": half, "span": (y_from, y_to)})

    def free_x(self, candidates, name, half=M3_HALF, below=None):
        """First candidate x that keeps clear of every riser planned so far. A riser that runs down
        from the height below needn't keep clear of straps that lie wholly above it."""
        def in_way(r):
            return below is None or "span" not in r or min(r["span"]) - RISER_END - M3_SPACE < below + RISER_END

        for x in candidates:
            if all(abs(x - r["x"]) >= clearance(r, {"half": half}) for r in self.risers if in_way(r)):
                return x
        raise MagicError(f"{name}: no free place for a riser")


def clearance(a, b):
    """Least distance between the centres of two risers."""
    return a.get("half", M3_HALF) + b.get("half", M3_HALF) + M3_SPACE


def track_half(net):
    return TRACK_HALVES.get(net, TRACK_HALF)


def channel(bottom):
    """Centre of each track, stacked up from bottom."""
    track_y = {}
    y = bottom - TRACK_SPACE - TRACK_HALF
    for net in TRACKS:
        y += TRACK_SPACE + track_half(net)
        track_y[net] = y
        y += track_half(net)
    return track_y, y


def switches(devices):
    """Each switched capacitor and the row device whose drain is its bottom plate."""
    found = {}
    for name in CAP_ORDER:
        bottom = devices[name]["bot"]
        drains = [row for row in ROW_ORDER if devices[row].get("d") == bottom]
        if len(drains) > 1:
            raise MagicError(f"{name}: bottom plate on {bottom} reaches {len(drains)} drains")
        if drains and int(devices[name].get("count", 1)) != 1:
            raise MagicError(f"{name}: a switched capacitor must be one unit")
        if drains:
            found[name] = drains[0]
    return found


def places(devices, geos):
    """x of every row device and capacitor unit, with each switch centred under its capacitor's plate."""
    pairs = switches(devices)
    least = {}
    for _ in range(len(pairs) + 2):
        row = {}
        x = ROW_START
        for name in ROW_ORDER:
            if name == "ML1":
                x += um(2.5)
            if name == "MS1":
                x += um(3.5)
            x = max(x, least.get(name, x))
            row[name] = x
            x += geos[devs.key(devices[name])].width + um(2.5)
        row_right = x

        caps = {}
        x = 0
        moved = False
        for name in CAP_ORDER:
            geo = geos[devs.key(devices[name])]
            plate_middle = (geo.bottom_plate[0] + geo.bottom_plate[2]) // 2
            if name in pairs:
                switch = pairs[name]
                switch_middle = row[switch] + geos[devs.key(devices[switch])].width // 2
                x = max(x, switch_middle - plate_middle)
                want = x + plate_middle - geos[devs.key(devices[switch])].width // 2
                if want > row[switch]:
                    least[switch] = want
                    moved = True
            count = int(devices[name].get("count", 1))
            for unit in range(count):
                caps[f"{name}_{unit}" if count > 1 else name] = x
                x += geo.width + um(3.0)
        if not moved:
            return row, row_right, caps
    raise MagicError("switches and capacitors found no common place")


def draw(script, cell, geos, plan=None, bias=None):
    devices = cell["devices"]
    plan = plan if plan is not None else Plan()
    bias = bias if bias is not None else Plan(BIAS_TRACK_HALF)

    # device row
    row_x, row_right, cap_places = places(devices, geos)
    place = {}
    for name in ROW_ORDER:
        model, params = devs.key(devices[name])
        place[name] = (row_x[name], 0)
        script.gencell(model, name, row_x[name], 0, dict(params))
    row_top = max(geos[devs.key(devices[n])].height for n in ROW_ORDER)

    # channel of tracks over the row, and the capacitor row over the channel
    channel_y = row_top + um(3.0)
    track_y, channel_top = channel(channel_y)
    cap_y = channel_top + TRACK_SPACE + um(3.0)
    straps = {}
    for name, switch in switches(devices).items():
        geo = geos[devs.key(devices[name])]
        straps[devices[name]["bot"]] = (switch, cap_y + geo.bottom_plate[1])

    # supply rails under the row, long enough for the bias row below them too
    vss_rail = (-um(4.5), -um(2.5))
    vdd_rail = (-um(6.5), -um(5.5))
    bias_x, bias_right = bias_places(devices, geos, bias_left(devices, geos, place))
    rail_right = max(row_right, bias_right)
    script.paint("metal2", -um(3), vss_rail[0], rail_right, vss_rail[1])
    script.paint("metal3", -um(3), vdd_rail[0], rail_right, vdd_rail[1])

    # The bias row's VSS has a metal2 rail of its own under the VDD rail, joined to the VSS rail
    # only at the ends. A bias strap that met the VSS rail from below close to the edge of ML1's
    # source sheet broke Magic's spacing rule for large metal2 (met2.3a).
    bias_vss = (vdd_rail[0] - um(0.4), vdd_rail[1] - um(0.2))
    script.paint("metal2", -um(3), bias_vss[0], rail_right, bias_vss[1])
    script.paint("metal2", -um(3), bias_vss[0], -um(3) + BIAS_JOIN, vss_rail[1])
    if rail_right - BIAS_JOIN >= row_right + um(1.0):
        script.paint("metal2", rail_right - BIAS_JOIN, bias_vss[0], rail_right, vss_rail[1])
    foot_y = bias_vss[0] - um(0.5)

    source_sheets = {}
    for name in ROW_ORDER:
        device = devices[name]
        geo = geos[devs.key(device)]
        x0, y0 = place[name]
        if device["kind"] in design.RES_KINDS:
            wire_resistor(script, plan, name, device, geo, x0, y0, vss_rail, bias, foot_y)
        else:
            source_sheets[name] = wire_mos(script, plan, name, device, geo, x0, y0, vss_rail, vdd_rail, straps)

    # closed substrate tap ring around the input pair, tied to ML1's source sheet all along its lower side
    pair_box = ring_box(place, geos, devices)
    tap_ring(script, pair_box)
    ring_x = pair_box[0] + um(1.0)
    sheet_right = source_sheets[INPUT][1]
    script.via("via1", ring_x - VIA_HALF, pair_box[1] - 26, sheet_right - um(0.3), pair_box[1] + 26)
    script.paint("metal2", ring_x - 40, vss_rail[0], ring_x + 40, pair_box[1] + 36)

    # VSS track down to the rail in the gap between RF and the pair's ring
    drop_left = place["RF"][0] + geos[devs.key(devices["RF"])].width + um(0.9)
    drop_right = min(drop_left + VSS_DROP, pair_box[0] - um(1.2))
    if drop_right - drop_left < um(1.0):
        raise MagicError("no room for the VSS drop between RF and the pair")
    script.paint("metal2", drop_left, vss_rail[0], drop_right, track_y["VSS"] + track_half("VSS"))

    # capacitor row over the channel
    for name in CAP_ORDER:
        device = devices[name]
        geo = geos[devs.key(device)]
        count = int(device.get("count", 1))
        for unit in range(count):
            instance = f"{name}_{unit}" if count > 1 else name
            cap_x = cap_places[instance]
            model, params = devs.key(device)
            script.gencell(model, instance, cap_x, cap_y, dict(params))
            wire_mim(script, plan, instance, device, geo, cap_x, cap_y, track_y)

    # VSS from the rail up to its track, at the left edge
    half = RISER_HALVES["VSS"]
    plan.riser("VSS", -um(2), (vss_rail[0] + vss_rail[1]) // 2, "rail", half)
    script.via("via2", -um(2) - half + 10, vss_rail[0] + 10, -um(2) + half - 10, vss_rail[1] - 10)

    draw_tracks(script, plan, track_y)

    # bias row under the rails, and its channel under the row
    bias_top = bias_vss[0] - BIAS_CLEAR
    rails = {"VSS": ("metal2", bias_vss), "VDD": ("metal3", vdd_rail)}
    for name, x0 in bias_x.items():
        device = devices[name]
        geo = geos[devs.key(device)]
        y0 = bias_top - geo.height
        model, params = devs.key(device)
        script.gencell(model, name, x0, y0, dict(params))
        place[name] = (x0, y0)
        if device["kind"] in design.RES_KINDS:
            wire_bias_resistor(script, bias, name, device, geo, x0, y0, rails)
        else:
            wire_bias_mos(script, bias, name, device, geo, x0, y0, rails)
    bias_bottom = min((place[name][1] for name in bias_x), default=foot_y)
    bias_tracks = pack_tracks(bias, bias_bottom - um(1.0))
    draw_tracks(script, bias, bias_tracks)

    # IREF on the bias channel. The supply labels cover the rails under the signal row only,
    # because Magic puts a port's node by its label and the pair's figures were measured there.
    ports = {}
    for net in bias_tracks:
        if net in cell["ports"]:
            ports[net] = ("metal3", trunk_foot(bias, first_riser(bias, net), bias_tracks))
    ports.update({
        "VSS": ("metal2", (-um(3), vss_rail[0], row_right, vss_rail[1])),
        "VDD": ("metal3", (-um(3), vdd_rail[0], row_right, vdd_rail[1])),
        "RFIN": ("metal3", trunk_foot(plan, f"{INPUT}.g", track_y)),
        "LNAOUT": ("metal2", track_span(plan, "LNAOUT", track_y)),
    })
    for switch, port in (("MS1", "SW1"), ("MS2", "SW2")):
        geo = geos[devs.key(devices[switch])]
        bar = mos_gate_bar(geo)
        x0, y0 = place[switch]
        ports[port] = ("metal1", (x0 + bar[0], y0 + bar[1], x0 + bar[2], y0 + bar[3]))
    for index, name in enumerate(cell["ports"], start=1):
        if name not in ports:
            raise MagicError(f"port {name} is on no drawn metal")
        layer, rect = ports[name]
        script.port(name, layer, *rect, index)
    return place


def ring_box(place, geos, devices):
    boxes = []
    for name in PAIR:
        geo = geos[devs.key(devices[name])]
        x0, y0 = place[name]
        boxes.append((x0, y0, x0 + geo.width + um(0.7), y0 + geo.height))
    margin = um(1.2)
    return (min(b[0] for b in boxes) - margin, min(b[1] for b in boxes) - margin,
            max(b[2] for b in boxes) + margin, max(b[3] for b in boxes) + margin)


def tap_ring(script, box):
    """A ring of substrate tap 0.6 um wide, contacted all round and strapped in metal1."""
    x1, y1, x2, y2 = box
    half = 60
    sides = [(x1 - half, y1 - half, x2 + half, y1 + half), (x1 - half, y2 - half, x2 + half, y2 + half),
             (x1 - half, y1 - half, x1 + half, y2 + half), (x2 - half, y1 - half, x2 + half, y2 + half)]
    for side in sides:
        script.paint("psubdiff", *side)
    for sx1, sy1, sx2, sy2 in sides:
        cx1, cy1, cx2, cy2 = sx1 + 43, sy1 + 43, sx2 - 43, sy2 - 43
        script.paint("psubdiffcont", cx1, cy1, cx2, cy2)
        script.paint("locali", cx1 - 16, cy1 - 16, cx2 + 16, cy2 + 16)
        script.paint("viali", cx1, cy1, cx2, cy2)
        script.paint("metal1", cx1 - 14, cy1 - 14, cx2 + 14, cy2 + 14)


def ring_strap(script, geo, x0, y0):
    """Contacts and metal1 over the left side of a device's own tap ring."""
    ring = geo.ring_left
    rx1, ry1, rx2, ry2 = ring[0] + x0, ring[1] + y0 + 16, ring[2] + x0, ring[3] + y0 - 16
    script.paint("viali", rx1, ry1, rx2, ry2)
    script.paint("metal1", rx1 - 14, ry1 - 14, rx2 + 14, ry2 + 14)
    return (rx1 + rx2) // 2, ry1, ry2


def mos_gate_bar(geo):
    """Metal1 bar right of the device that joins its top and bottom gate straps."""
    x = geo.width + um(0.25)
    top = max(r[3] for r in geo.gates_top) + 6
    bottom = min(r[1] for r in geo.gates_bottom) - 6 if geo.gates_bottom else min(r[1] for r in geo.gates_top) - 6
    return (x, bottom, x + 60, top)


def wire_mos(script, plan, name, device, geo, x0, y0, vss_rail, vdd_rail, straps):
    columns = [(c[0] + x0, c[1] + y0, c[2] + x0, c[3] + y0) for c in geo.columns]
    low = columns[0][1]
    high = columns[0][3]
    split = (low + high) // 2
    supply = device["s"]

    # gate straps
    if name == INPUT:
        input_gate(script, plan, device["g"], geo, x0, y0)
        bar = None
    else:
        bar = gate_straps(script, geo, x0, y0)

    ring_x, _, _ = ring_strap(script, geo, x0, y0)

    if high - low >= 200:
        source_strap = (ring_x - 40, low - 10, columns[-1][2] + 20, split - 30)
        drain_strap = (columns[0][0] - 20, split + 30, columns[-1][2] + 20, high + 10)
        for index, column in enumerate(columns):
            strap = source_strap if index % 2 == 0 else drain_strap
            cx = (column[0] + column[2]) // 2
            script.via("via1", cx - 26, strap[1] + 18, cx + 26, strap[3] - 18, grow_x=0)
        script.via("via1", ring_x - 30, source_strap[1] + 18, ring_x + 30, source_strap[3] - 18, grow_x=0)
    else:
        # one finger: the source column is joined to the ring in li, which leaves
        # the drain alone on metal2 because two via pads don't fit side by side
        middle = (low + high) // 2
        script.paint("locali", ring_x, low, columns[0][2], high)
        source_strap = (ring_x - 40, middle - 40, ring_x + 40, middle + 40)
        drain_strap = (columns[1][0] - 12, middle - 40, columns[1][2] + 12, middle + 40)
        cx = (columns[1][0] + columns[1][2]) // 2
        script.via("via1", cx - 26, middle - 28, cx + 26, middle + 28, grow_x=0)
        script.via("via1", ring_x - 30, middle - 28, ring_x + 30, middle + 28, grow_x=0)
    script.paint("metal2", *source_strap)
    script.paint("metal2", *drain_strap)

    # sources down to their rail, ML1's as one sheet of metal2 as wide as the device
    if name == INPUT:
        script.paint("metal2", source_strap[0], vss_rail[0], source_strap[2], source_strap[1] + 20)
        bars = []
    elif high - low >= 200:
        bars = [(c[0] + c[2]) // 2 for c in columns[::2]]
    else:
        bars = [ring_x]
    for cx in bars:
        if supply == "VSS":
            script.paint("metal2", cx - 34, vss_rail[0], cx + 34, source_strap[1] + 20)
        elif supply == "VDD":
            stop = vss_rail[1] + um(0.5)
            script.paint("metal2", cx - 34, stop - 40, cx + 34, source_strap[1] + 20)
            script.via_at("via2", cx, stop)
            script.paint("metal3", cx - M3_HALF, vdd_rail[0], cx + M3_HALF, stop + 40)
        else:
            raise MagicError(f"{name}: source on {supply}, not a supply rail")

    # drain and gate up to the channel, or a switch's drains straight up to its capacitor
    if device["d"] in straps:
        switch_strap(script, plan, name, device["d"], drain_strap, straps[device["d"]][1])
    else:
        middle_drain = columns[len(columns) // 2 if (len(columns) // 2) % 2 == 1 else len(columns) // 2 - 1]
        dx = (middle_drain[0] + middle_drain[2]) // 2
        dy = (drain_strap[1] + drain_strap[3]) // 2
        script.via_at("via2", dx, dy)
        plan.riser(device["d"], dx, dy, f"{name}.d")
    if bar and device["g"] not in ("SW1", "SW2"):
        gx = (bar[0] + bar[2]) // 2
        gy = bar[3] - 40
        script.via("via1", bar[0] - 4, gy - 30, bar[2] + 4, gy + 30)
        script.via_at("via2", gx, gy)
        plan.riser(device["g"], gx, gy, f"{name}.g")
    return source_strap[0], source_strap[2]


def switch_strap(script, plan, name, net, drain_strap, plate_bottom):
    """A metal3 strap as wide as SWITCH_STRAP from the drains' metal2 up into the bottom plate,
    with a via2 array over the whole drain strap."""
    half = SWITCH_STRAP // 2
    x = (drain_strap[0] + drain_strap[2]) // 2
    if drain_strap[2] - drain_strap[0] < SWITCH_STRAP:
        raise MagicError(f"{name}: drain strap narrower than the {net} strap")
    script.via("via2", x - half + 10, drain_strap[1] + 10, x + half - 10, drain_strap[3] - 10)
    script.paint("metal3", x - half, drain_strap[1], x + half, plate_bottom + um(1.0))
    plan.strap(net, x, drain_strap[1], plate_bottom, f"{name}.d", half)


def gate_straps(script, geo, x0, y0):
    """Metal1 over each row of gate contacts, and the bar on the right that joins them."""
    bar = mos_gate_bar(geo)
    bar = (bar[0] + x0, bar[1] + y0, bar[2] + x0, bar[3] + y0)
    for pads in (geo.gates_top, geo.gates_bottom):
        if not pads:
            continue
        y1 = min(r[1] for r in pads) + y0 - 6
        y2 = max(r[3] for r in pads) + y0 + 6
        script.paint("metal1", min(r[0] for r in pads) + x0 - 12, y1, bar[2], y2)
    script.paint("metal1", *bar)
    return bar


def input_gate(script, plan, net, geo, x0, y0):
    """ML1's gate, fed at both ends of every finger. Wide metal1 straps over both rows of gate
    contacts meet a bus on the right that stacks metal1 to metal3 and rises as the net's trunk."""

    # The generator contacts each finger at one end only, top and bottom in turn, when L is
    # under 0.26 um. We add a contact at every bare end and join each row with a bar of poly,
    # because the pads would break the poly spacing rule unless they merge.
    first = x0 + geo.fingers[0][0] - POLY_AROUND - 2
    last = x0 + geo.fingers[-1][2] + POLY_AROUND + 2
    pitch = geo.fingers[1][0] - geo.fingers[0][0]
    for row in (geo.gates_top, geo.gates_bottom):
        y1, y2 = y0 + row[0][1], y0 + row[0][3]
        half = (row[0][2] - row[0][0]) // 2
        script.paint("poly", first, y1 - POLY_AROUND, last, y2 + POLY_AROUND)
        script.paint("locali", first, y1, last, y2)
        taken = [(r[0] + r[2]) // 2 for r in row]
        for finger in geo.fingers:
            centre = (finger[0] + finger[2]) // 2
            if all(abs(centre - x) >= pitch // 2 for x in taken):
                script.paint("pc", x0 + centre - half, y1, x0 + centre + half, y2)
                script.paint("viali", x0 + centre - half, y1, x0 + centre + half, y2)

    # straps and bus
    bus_x = x0 + geo.width + um(0.2)
    bus = (bus_x, y0 - um(0.5), bus_x + GATE_BUS, y0 + geo.height + um(0.5))
    left = x0 + min(r[0] for r in geo.gates_top + geo.gates_bottom) - 12
    script.paint("metal1", left, y0 + min(r[1] for r in geo.gates_top) - 6, bus[0], bus[3])
    script.paint("metal1", left, bus[1], bus[0], y0 + max(r[3] for r in geo.gates_bottom) + 6)
    for metal in ("metal1", "metal2", "metal3"):
        script.paint(metal, *bus)
    inner = (bus[0] + 10, bus[1] + 10, bus[2] - 10, bus[3] - 10)
    script.via("via1", *inner)
    script.via("via2", *inner)
    # The trunk is wider than the bus and grows to the left over the gate straps. It starts above the
    # device so that it doesn't sit over the drain strap, whose capacitance to RFIN the gain multiplies.
    trunk_y = y0 + geo.height + RISER_END
    plan.riser(net, bus[2] - TRUNK // 2, trunk_y, f"{INPUT}.g", half=TRUNK // 2)


def wire_resistor(script, plan, name, device, geo, x0, y0, vss_rail, bias, foot_y):
    bottom, top = [(r[0] + x0, r[1] + y0, r[2] + x0, r[3] + y0) for r in geo.ends]

    # ring to VSS
    if device["b"] != "VSS":
        raise MagicError(f"{name}: body on {device['b']}, not VSS")
    ring_x, ring_y1, _ = ring_strap(script, geo, x0, y0)
    script.via("via1", ring_x - 30, ring_y1, ring_x + 30, ring_y1 + 60, grow_x=0)
    script.paint("metal2", ring_x - 40, vss_rail[0], ring_x + 40, ring_y1 + 68)

    # top head straight up
    tx = (top[0] + top[2]) // 2
    ty = (top[1] + top[3]) // 2
    script.via("via1", tx - 28, ty - 60, tx + 28, ty + 60, grow_x=0)
    script.via_at("via2", tx, ty)
    plan.riser(device["n"], tx, ty, f"{name}.n")

    # bottom head: a net of the channel jogs right and rises beside the body. A bias net drops
    # in metal1 under the rails, because they take metal2 and metal3.
    bx = (bottom[0] + bottom[2]) // 2
    by = (bottom[1] + bottom[3]) // 2
    if device["p"] in TRACKS:
        script.via("via1", bx - 28, by - 60, bx + 28, by + 60, grow_x=0)
        jog = bx + um(1.2)
        script.paint("metal2", bx - 40, by - 40, jog + 40, by + 40)
        script.via_at("via2", jog, by)
        plan.riser(device["p"], jog, by, f"{name}.p")
    else:
        script.paint("metal1", bx - DROP_HALF, foot_y - 40, bx + DROP_HALF, by)
        script.via_at("via1", bx, foot_y)
        script.via_at("via2", bx, foot_y)
        bias.riser(device["p"], bx, foot_y, f"{name}.p")


def wire_mim(script, plan, instance, device, geo, x0, y0, track_y):
    plate = (geo.bottom_plate[0] + x0, geo.bottom_plate[1] + y0, geo.bottom_plate[2] + x0, geo.bottom_plate[3] + y0)
    top = (geo.top_plate[0] + x0, geo.top_plate[1] + y0, geo.top_plate[2] + x0, geo.top_plate[3] + y0)

    # bottom plate: a metal3 tongue down from its lower edge, near the left, unless a switch strap holds it
    step = um(0.4)
    if device["bot"] in track_y:
        half = RISER_HALVES.get(device["bot"], M3_HALF)
        bx = plan.free_x(range(plate[0] + um(1.0), top[2], step), f"{instance}.bot", half)
        script.paint("metal3", bx - half, plate[1] - um(1.0), bx + half, plate[1] + 20)
        plan.riser(device["bot"], bx, plate[1] - um(0.2), f"{instance}.bot", half)
    elif not any(r.get("span") and r["net"] == device["bot"] for r in plan.risers):
        raise MagicError(f"{instance}: bottom plate on {device['bot']} has neither a track nor a switch strap")

    # top plate: metal4 down past the plate's edge, then via3 to a riser
    half = RISER_HALVES.get(device["top"], M3_HALF)
    centre = (top[0] + top[2]) // 2
    offsets = [k * step * sign for k in range(0, (top[2] - top[0]) // (2 * step)) for sign in (1, -1)]
    try:
        tx = plan.free_x([centre + offset for offset in offsets], f"{instance}.top", half)
    except MagicError:
        # a small plate has no room for a wide riser beside its bottom tongue, so it takes a narrow one,
        # which its small current can bear
        half = M3_HALF
        tx = plan.free_x([centre + offset for offset in offsets], f"{instance}.top", half)
    # a wide riser's via3 array sits lower, to keep its metal3 1.34 um from the capacitor
    via_y = plate[1] - um(2.0) - max(half - M3_HALF, 0)
    if half > M3_HALF:
        script.paint("metal4", tx - half, via_y - half, tx + half, top[1] + 100)
        script.via("via3", tx - half + 12, via_y - half + 12, tx + half - 12, via_y + half - 12)
    else:
        script.paint("metal4", tx - 60, via_y - 50, tx + 60, top[1] + 100)
        script.via_at("via3", tx, via_y)
    plan.riser(device["top"], tx, via_y, f"{instance}.top", half)


def riser_spans(risers, track_y, half=None):
    spans = []
    for riser in risers:
        if "span" in riser:
            spans.append((riser, min(riser["span"]), max(riser["span"])))
            continue
        if riser["net"] not in track_y:
            raise MagicError(f"{riser['name']}: no track for net {riser['net']}")
        # over a wide track the riser reaches across it for its via array
        target = track_y[riser["net"]]
        beyond = max((half or track_half(riser["net"])) - TRACK_HALF, 0)
        spans.append((riser, min(riser["y"], target - beyond), max(riser["y"], target + beyond)))
    return spans


def clashes(risers, track_y, half=None):
    """Pairs of risers on different nets whose metal3 would touch or break the spacing rule."""
    reach = RISER_END + M3_SPACE
    spans = riser_spans(risers, track_y, half)
    found = []
    for i, (a, a1, a2) in enumerate(spans):
        for b, b1, b2 in spans[i + 1:]:
            if a["net"] == b["net"]:
                continue
            if a1 - reach < b2 + RISER_END and b1 - reach < a2 + RISER_END and abs(a["x"] - b["x"]) < clearance(a, b):
                found.append((a["name"], b["name"]))
    return found


def draw_tracks(script, plan, track_y):
    """Check the risers for clashes, then draw them and the tracks."""
    found = clashes(plan.risers, track_y, plan.track_half)
    if found:
        raise MagicError("risers clash: " + ", ".join(f"{a} and {b}" for a, b in found))

    for riser, y1, y2 in riser_spans(plan.risers, track_y, plan.track_half):
        if "span" in riser:
            continue
        x, half, y = riser["x"], riser["half"], track_y[riser["net"]]
        script.paint("metal3", x - half, y1 - RISER_END, x + half, y2 + RISER_END)
        if half > M3_HALF:
            reach = track_half(riser["net"]) - TRACK_HALF + RISER_END - 10
            script.via("via2", x - half + 10, y - reach, x + half - 10, y + reach)
        else:
            script.via_at("via2", x, y)
    for net in track_y:
        if any(r["net"] == net and "span" not in r for r in plan.risers):
            script.paint("metal2", *track_span(plan, net, track_y))


def trunk_foot(plan, name, track_y):
    """Where a riser meets its track."""
    trunk = next(r for r in plan.risers if r["name"] == name)
    y, half = track_y[trunk["net"]], plan.half_of(trunk["net"])
    return (trunk["x"] - trunk["half"], y - half, trunk["x"] + trunk["half"], y + half)


def track_span(plan, net, track_y):
    risers = [r for r in plan.risers if r["net"] == net and "span" not in r]
    y, half = track_y[net], plan.half_of(net)
    return (min(r["x"] - r["half"] for r in risers) - 10, y - half,
            max(r["x"] + r["half"] for r in risers) + 10, y + half)


# Bias row

def bias_devices(devices):
    """Every device outside the row and the capacitor row, in the description's order."""
    names = [name for name in devices if name not in ROW_ORDER and name not in CAP_ORDER]
    for name in names:
        if devices[name]["kind"] not in design.MOS_KINDS + design.RES_KINDS:
            raise MagicError(f"{name}: a {devices[name]['kind']} has no place in the bias row")
    return names


def bias_left(devices, geos, place):
    """Left end of the bias row, one gap right of every drop from the row above."""
    drops = []
    for name in ROW_ORDER:
        device = devices[name]
        if device["kind"] in design.RES_KINDS and device["p"] not in TRACKS:
            head = geos[devs.key(device)].ends[0]
            drops.append(place[name][0] + (head[0] + head[2]) // 2)
    return max(drops) + BIAS_GAP if drops else ROW_START


def bias_places(devices, geos, left):
    """x of every bias device from left, and the row's right end."""
    places = {}
    x = left
    for name in bias_devices(devices):
        places[name] = x
        x += geos[devs.key(devices[name])].width + BIAS_GAP
    return places, (x - BIAS_GAP if places else left)


def to_rail(script, plan, net, x, y, name, rails):
    """From metal2 at (x, y) straight up to a rail: metal2 to VSS, or via2 and metal3 to VDD."""
    if net not in rails:
        raise MagicError(f"{name}: {net} is not a rail")
    layer, (low, high) = rails[net]
    middle = (low + high) // 2
    if layer == "metal2":
        script.paint("metal2", x - 34, y - 40, x + 34, middle)
        return
    script.via_at("via2", x, y)
    script.paint("metal3", x - M3_HALF, y - 40, x + M3_HALF, middle)
    plan.strap(net, x, y, low, name, M3_HALF)


def wire_bias_mos(script, plan, name, device, geo, x0, y0, rails):
    """A MOS hung under the rails: its supply terminal goes up to a rail, every other net down to
    the bias channel. A source off the supply keeps its own strap, and the ring goes to the body."""
    columns = [(c[0] + x0, c[1] + y0, c[2] + x0, c[3] + y0) for c in geo.columns]
    low, high = columns[0][1], columns[0][3]
    source, drain, body, gate = device["s"], device["d"], device["b"], device["g"]
    if gate in SUPPLIES:
        raise MagicError(f"{name}: gate on {gate}, which the bias channel doesn't carry")
    bar = gate_straps(script, geo, x0, y0)
    ring_x, _, ring_top = ring_strap(script, geo, x0, y0)
    middle_x = x0 + geo.width // 2

    if high - low >= 200:
        split = (low + high) // 2
        if source == drain:
            groups = [(source, columns, low - 10, high + 10)]
        elif source in SUPPLIES and drain in SUPPLIES:
            raise MagicError(f"{name}: source and drain on two supplies")
        else:
            upper, lower = (drain, source) if drain in SUPPLIES else (source, drain)
            own = {source: columns[0::2], drain: columns[1::2]}
            groups = [(upper, own[upper], split + 30, high + 10), (lower, own[lower], low - 10, split - 30)]
        joined = body if body in [group[0] for group in groups] else None

        # straps, the upper one on the rail side
        for net, own, y1, y2 in groups:
            left = ring_x - 40 if net == joined else columns[0][0] - 20
            script.paint("metal2", left, y1, columns[-1][2] + 20, y2)
            for column in own:
                cx = (column[0] + column[2]) // 2
                script.via("via1", cx - 26, y1 + 18, cx + 26, y2 - 18, grow_x=0)
            if net == joined:
                script.via("via1", ring_x - 30, y1 + 18, ring_x + 30, y2 - 18, grow_x=0)
            ym = (y1 + y2) // 2
            centres = sorted(((c[0] + c[2]) // 2 for c in own), key=lambda cx: abs(cx - middle_x))
            terminal = "d" if net == drain else "s"
            if net in SUPPLIES:
                for cx in centres:
                    to_rail(script, plan, net, cx, ym, f"{name}.{terminal}", rails)
            else:
                cx = plan.free_x(centres, f"{name}.{terminal}", below=ym)
                script.via_at("via2", cx, ym)
                plan.riser(net, cx, ym, f"{name}.{terminal}")

        # ring on its own to the body's rail
        if joined is None:
            script.via("via1", ring_x - 30, ring_top - 60, ring_x + 30, ring_top, grow_x=0)
            to_rail(script, plan, body, ring_x, ring_top - 30, f"{name}.b", rails)
    else:
        # one short finger: the source column is joined to the ring in li, as in the row
        if int(device["nf"]) != 1 or body != source:
            raise MagicError(f"{name}: short fingers need nf 1 and the body on the source")
        ym = (low + high) // 2
        script.paint("locali", ring_x, low, columns[0][2], high)
        script.paint("metal2", ring_x - 40, ym - 40, ring_x + 40, ym + 40)
        script.via("via1", ring_x - 30, ym - 28, ring_x + 30, ym + 28, grow_x=0)
        cx = (columns[1][0] + columns[1][2]) // 2
        script.paint("metal2", columns[1][0] - 12, ym - 40, columns[1][2] + 12, ym + 40)
        script.via("via1", cx - 26, ym - 28, cx + 26, ym + 28, grow_x=0)
        for net, x, terminal in ((source, ring_x, "s"), (drain, cx, "d")):
            if net in SUPPLIES:
                to_rail(script, plan, net, x, ym, f"{name}.{terminal}", rails)
            else:
                script.via_at("via2", x, ym)
                plan.riser(net, x, ym, f"{name}.{terminal}")

    # gate from the bottom of its bar, moved right until clear of the drain and source risers
    gy = bar[1] + 40
    bx = (bar[0] + bar[2]) // 2
    script.via("via1", bar[0] - 4, gy - 30, bar[2] + 4, gy + 30)
    gx = plan.free_x(range(bx, bx + um(1.5), 20), f"{name}.g", below=gy)
    script.paint("metal2", bx - 40, gy - 40, gx + 40, gy + 40)
    script.via_at("via2", gx, gy)
    plan.riser(gate, gx, gy, f"{name}.g")


def wire_bias_resistor(script, plan, name, device, geo, x0, y0, rails):
    """A resistor hung under the rails: a supply end at the top goes up to its rail, any other
    end down to the bias channel, the top one beside the body."""
    bottom, top = [(r[0] + x0, r[1] + y0, r[2] + x0, r[3] + y0) for r in geo.ends]
    if device["b"] != "VSS":
        raise MagicError(f"{name}: body on {device['b']}, not VSS")
    ring_x, _, ring_top = ring_strap(script, geo, x0, y0)
    script.via("via1", ring_x - 30, ring_top - 60, ring_x + 30, ring_top, grow_x=0)
    to_rail(script, plan, "VSS", ring_x, ring_top - 30, f"{name}.b", rails)

    # a resistor has no sense, so its supply end goes on top
    upper, lower = ("p", "n") if device["p"] in SUPPLIES else ("n", "p")
    if device[lower] in SUPPLIES:
        raise MagicError(f"{name}: both ends on supplies")
    for end, head in ((upper, top), (lower, bottom)):
        net = device[end]
        hx, hy = (head[0] + head[2]) // 2, (head[1] + head[3]) // 2
        script.via("via1", hx - 28, hy - 60, hx + 28, hy + 60, grow_x=0)
        if net in SUPPLIES:
            to_rail(script, plan, net, hx, hy, f"{name}.{end}", rails)
        elif end == upper:
            jog = hx + um(1.2)
            script.paint("metal2", hx - 40, hy - 40, jog + 40, hy + 40)
            script.via_at("via2", jog, hy)
            plan.riser(net, jog, hy, f"{name}.{end}")
        else:
            script.via_at("via2", hx, hy)
            plan.riser(net, hx, hy, f"{name}.{end}")


def pack_tracks(plan, top):
    """Centre of each net's track in a channel under top. Nets are taken by their left ends, and each
    goes into the highest row where it keeps clear of the tracks already there, so nets that don't
    overlap share a row."""
    spans = {}
    for riser in plan.risers:
        if "span" in riser:
            continue
        left, right = riser["x"] - riser["half"] - 10, riser["x"] + riser["half"] + 10
        old = spans.get(riser["net"], (left, right))
        spans[riser["net"]] = (min(old[0], left), max(old[1], right))
    ends = []
    track_y = {}
    half = plan.track_half or TRACK_HALF
    for net in sorted(spans, key=lambda net: (*spans[net], net)):
        left, right = spans[net]
        row = next((index for index, end in enumerate(ends) if end + BIAS_TRACK_SPACE <= left), len(ends))
        if row == len(ends):
            ends.append(right)
        else:
            ends[row] = right
        track_y[net] = top - half - row * (2 * half + BIAS_TRACK_SPACE)
    return track_y


def first_riser(plan, net):
    for riser in plan.risers:
        if riser["net"] == net and "span" not in riser:
            return riser["name"]
    raise MagicError(f"no riser on {net}")
