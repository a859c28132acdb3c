from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from kotsa import design as design_module
from kotsa.design import DesignError
from kotsa.layout import gds, tech, templates
from kotsa.layout.tech import rect

M1_CLEARANCE = 200  # between a ring strap and another met1 wire on the same wall (m1.2 0.14)


@dataclass
class Row:
    device: object
    params: dict
    x: int = 0
    instance: object = None

    @property
    def geometry(self):
        return templates.geometry(self.params)

    def box(self):
        w, h = self.geometry.size
        return self.x, 0, self.x + w, h


@dataclass
class Ladder:
    kind: str  # "p" or "n"
    ring_net: str
    rows: list = field(default_factory=list)


def _ladders(point):
    """Runs of devices of one ring type and body in the order of the design point, each run in one ring net."""
    down = _down_nets(point)
    ladders = []
    for device in point.devices:
        kind = tech.FAMILIES[device.model]["type"]
        if not ladders or (ladders[-1].kind, ladders[-1].ring_net) != (kind, device.body):
            if any((ladder.kind, ladder.ring_net) == (kind, device.body) for ladder in ladders):
                raise DesignError(f"{point.cell}: the {kind}MOS devices on body {device.body} are not listed together")
            ladders.append(Ladder(kind, device.body))
        params = {
            "model": device.model,
            "fingers": device.fingers,
            "width": tech.nm(device.width_um),
            "length": tech.nm(device.length_um),
            "source_to_ring": device.source == device.body,
            # a falling drain joins a bus that starts at the rows on its left
            "drain_first": device.drain in down,
            "cellname": device.name,
        }
        ladders[-1].rows.append(Row(device, params))
    return ladders


def _down_nets(point):
    """Nets that run in met1 over the bottom ring walls: every source off its ring."""
    return {d.source for d in point.devices if d.source != d.body}


def _check(point):
    unknown = [d.name for d in point.devices if d.model not in tech.FAMILIES]
    if unknown:
        raise DesignError(f"{point.cell}: no layout template for the models of {unknown}; "
                          f"templates exist for {sorted(tech.FAMILIES)}")
    drains = {d.drain for d in point.devices} - _down_nets(point)
    if len(drains) != 1:
        raise DesignError(f"{point.cell}: the row generator joins the drains that rise in one bus, but they are on {sorted(drains)}")
    bodies = {d.body for d in point.devices}
    gates = [d.gate for d in point.devices if d.gate not in bodies]
    if len(set(gates)) != len(gates):
        raise DesignError(f"{point.cell}: the row generator draws one gate wire per device; gates {gates} repeat a net")
    routed_sources = [d.source for d in point.devices if d.source != d.body]
    if len(set(routed_sources)) != len(routed_sources):
        raise DesignError(f"{point.cell}: sources {routed_sources} repeat a net off the rings")
    for device in point.devices:
        if device.drain in bodies:
            raise DesignError(f"{point.cell}: device {device.name} has its drain on the ring net {device.drain}")
    try:
        for device in point.devices:
            tech.nm(device.width_um)
            tech.nm(device.length_um)
    except ValueError as error:
        raise DesignError(f"{point.cell}: {error}") from error


def _place(ladders, margin, row_y):
    """x of every row, for rows at row_y; returns the common interior top (device y) of the rings."""
    # Rings all get one height, with the top wall's centre on a met2 track.
    shift_y = tech.TAP_WIDTH + tech.DIFF_TO_TAP
    top = max(row.geometry.width + tech.GATE_TO_RING for ladder in ladders for row in ladder.rows)
    while (row_y + shift_y + top + tech.TAP_WIDTH // 2) % tech.PITCH["met2"]:
        top += tech.MANUFACTURING_GRID
    for ladder in ladders:
        for row in ladder.rows:
            row.params["inner_top"] = top

    x = margin
    previous = None
    for ladder in ladders:
        for index, row in enumerate(ladder.rows):
            if index == 0:
                if previous is not None:
                    x = previous.box()[2] + tech.NTAP_TO_PTAP
            else:
                x = previous.box()[2] - tech.TAP_WIDTH  # the rings share a wall
            # column 0 on a met1 track: widen the interior of the row on the left of this one
            column0 = x + row.geometry.column0_x
            short = (-column0) % tech.PITCH["met1"]
            if short:
                if index == 0:
                    x += short
                else:
                    previous.params["extra_right"] = short
                    x += short
            row.x = x
            previous = row
    return top


def _pin(xy, layer, net):
    return Pin(xy=np.asarray(xy), layer=[layer, "pin"], netname=net)


# The rows of one ring abut and share ring walls. Drains rise in met1 to a met2 bus over the top
# walls. Sources off the ring, and drains on the same nets, fall to one met1 bus per net over the
# bottom walls.
def _build(point):
    ladders = _ladders(point)
    margin_y = tech.NWELL_TAP_ENCLOSURE if any(l.kind == "p" for l in ladders) else tech.HVNTM_ENCLOSURE
    # the bottom ring walls' centre on a met1 track, for the ring straps
    while (margin_y + tech.TAP_WIDTH // 2) % tech.PITCH["met1"]:
        margin_y += tech.MANUFACTURING_GRID
    margin_x = tech.NWELL_TAP_ENCLOSURE if ladders[0].kind == "p" else tech.HVNTM_ENCLOSURE
    _place(ladders, margin_x, margin_y)

    drawing = Design(name=point.cell, libname="kotsa")
    placement = tech.placement_grid()
    m1m2 = tech.routing_grid_m1m2()
    rows = [row for ladder in ladders for row in ladder.rows]
    for row in rows:
        instance = templates.TEMPLATES[row.device.model].generate(name=row.device.name, params=row.params)
        row.instance = drawing.place(instance, placement, placement.mn([row.x, margin_y]))

    def absolute(row, key):
        return np.asarray(row.instance.pins[key].xy)

    # the top wall's centre, on a met2 track
    g0 = rows[0].geometry
    y_bus = margin_y + g0.size[1] - tech.TAP_WIDTH // 2
    n_bus = int(m1m2.mn([0, y_bus])[1])
    labels = {}

    down = _down_nets(point)
    rising = [row for row in rows if row.device.drain not in down]

    # drains: met1 up to the met2 bus, via1 at the bus
    drain_tracks = []
    for row in rising:
        for key in row.instance.pins:
            if key.startswith("D"):
                (x0, y0), (x1, _) = absolute(row, key)
                x = (x0 + x1) // 2
                drawing.append(rect(x - 130, y0, x + 130, y_bus + tech.VIA // 2 + tech.VIA_M_ENCLOSURE_DIR, "met1"))
                m = int(m1m2.mn([x, y_bus])[0])
                drawing.append(m1m2.via(mn=[m, n_bus]))
                drain_tracks.append(m)
    bus = m1m2.route(mn=[[min(drain_tracks), n_bus], [max(drain_tracks), n_bus]])
    bus = bus[0] if isinstance(bus, list) else bus
    drawing.append(bus)
    drain_net = rising[0].device.drain
    box = gds.box(bus)
    labels[drain_net] = _pin([[box.left, box.bottom], [box.right, box.top]], "met2", drain_net)

    # gates: met1 from the pad, under the bus, to a pin on the next met2 track; a gate on the ring net
    # of the ladder to its left runs across to that ladder's right wall instead
    y_pin = y_bus + tech.PITCH["met2"]
    for index, ladder in enumerate(ladders):
        for position, row in enumerate(ladder.rows):
            (x0, y0), (x1, y1) = absolute(row, "G")
            if row.device.gate in {l.ring_net for l in ladders}:
                left = ladders[index - 1] if index > 0 and position == 0 else None
                if left is None or left.ring_net != row.device.gate:
                    raise DesignError(f"{point.cell}: the gate of {row.device.name} is on the ring net "
                                      f"{row.device.gate}, which the generator reaches only from the first row "
                                      f"right of that ring")
                wall = left.rows[-1].box()[2] - tech.TAP_WIDTH // 2
                y = (y0 + y1) // 2
                drawing.append(rect(wall - tech.MCON // 2, y - tech.MCON // 2, wall + tech.MCON // 2,
                                    y + tech.MCON // 2, "mcon"))
                drawing.append(rect(wall - tech.MCON // 2 - tech.M1_MCON_ENCLOSURE_DIR, y0, x1, y1, "met1"))
                continue
            drawing.append(rect(x0, y0, x1, y_pin + 145, "met1"))
            labels[row.device.gate] = _pin([[x0, y_pin - 145], [x1, y_pin + 145]], "met1", row.device.gate)

    # sources off the ring, and drains on their nets: met1 down to one bus per net over the bottom walls
    y_wall = margin_y + tech.TAP_WIDTH // 2
    wall_half = 145  # met1 on the bottom walls, 0.29 wide
    spans = {}
    for row in rows:
        keys = [k for k in row.instance.pins
                if (k.startswith("S") and row.geometry.routed(int(k[1:])))
                or (k.startswith("D") and row.device.drain in down)]
        for key in keys:
            (x0, _), (x1, y1) = absolute(row, key)
            drawing.append(rect(x0, y_wall - wall_half, x1, y1, "met1"))
            net = row.device.source if key.startswith("S") else row.device.drain
            spans.setdefault(net, []).extend([x0, x1])
    busy = []
    for net, xs in spans.items():
        box = [[min(xs), y_wall - wall_half], [max(xs), y_wall + wall_half]]
        drawing.append(rect(*box[0], *box[1], "met1"))
        labels[net] = _pin(box, "met1", net)
        busy.append((min(xs) - M1_CLEARANCE, max(xs) + M1_CLEARANCE))
    busy.sort()

    # ring nets: a met1 strap on a met1 track over the free stretches of each ladder's bottom walls,
    # dropping to the ring's li1 through an mcon on every li1 track
    li1m1 = tech.routing_grid_li1m1()
    n_wall = int(li1m1.mn([0, y_wall])[1])
    pitch = tech.PITCH["li1_x"]
    for ladder in ladders:
        left = ladder.rows[0].x
        right = ladder.rows[-1].box()[2]
        stretches, start = [], left
        for x0, x1 in busy:
            if x1 > left and x0 < right:
                stretches.append((start, x0))
                start = max(start, x1)
        stretches.append((start, right))
        straps = []
        for x0, x1 in stretches:
            m0, m1 = -(-(x0 + 115) // pitch), (x1 - 115) // pitch
            if m1 > m0:
                straps.append((m0, m1))
        if not straps:
            raise DesignError(f"{point.cell}: no room for a {ladder.ring_net} strap on the rings")
        for m0, m1 in straps:
            drawing.append(li1m1.route(mn=[[m0, n_wall], [m1, n_wall]]))
            drawing.append(li1m1.via(mn=[[m, n_wall] for m in range(m0, m1 + 1)]))
        m0, m1 = max(straps, key=lambda s: s[1] - s[0])
        labels[ladder.ring_net] = _pin([[m0 * pitch - 115, y_wall - 145], [m1 * pitch + 115, y_wall + 145]],
                                       "met1", ladder.ring_net)

    # one thick-oxide marker over the whole cell
    x1 = y1 = 0
    for row in rows:
        for element in row.instance.native_elements.values():
            if list(element.layer) == ["hvi", "drawing"]:
                b = gds.box(element)
                x1 = max(x1, b.right + int(row.instance.xy[0]))
                y1 = max(y1, b.top + int(row.instance.xy[1]))
    drawing.append(rect(0, 0, x1, y1, "hvi"))

    missing = [port for port in point.ports if port not in labels]
    if missing:
        raise DesignError(f"{point.cell}: ports {missing} are on no wire that the row generator draws")
    for port in point.ports:
        drawing.append(labels[port])
    return drawing


def draw(point):
    """The laygo2 Design of a design point's cell, with its lower-left corner at (0, 0)."""
    if point.cell not in GENERATORS:
        raise DesignError(f"{point.cell}: no layout generator; there are generators for {sorted(GENERATORS)}")
    _check(point)
    return GENERATORS[point.cell](point)


GENERATORS = {"anode_stage": _build}


def write(design_path, output, cell=None):
    """Draw a cell of the design point at design_path and write it to output (GDS); returns the path."""
    point = design_module.load(design_path, cell)
    return gds.write(draw(point), output)
