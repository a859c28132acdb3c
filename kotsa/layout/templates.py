from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Pin, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from kotsa.layout import tech
from kotsa.layout.tech import rect


# Template coordinates put the ring's outer lower-left corner at (0, 0). Device coordinates inside put
# the centre of source/drain column 0 at x = 0 and the bottom of the diffusion at y = 0. Even columns
# are sources and odd columns drains, or the other way round with drain_first.
@dataclass(frozen=True)
class MosGeometry:
    model: str
    fingers: int
    width: int
    length: int
    pitch: int
    gate_after: int  # column centre to the left edge of the next gate
    gate_before: int  # column centre to the right edge of the previous gate
    inner: tuple  # ring interior in device coordinates (x0, y0, x1, y1)
    shift: tuple  # device coordinates + shift = template coordinates
    source_to_ring: bool
    drain_first: bool = False

    @property
    def outer(self):
        x0, y0, x1, y1 = self.inner
        t = tech.TAP_WIDTH
        return x0 - t, y0 - t, x1 + t, y1 + t

    @property
    def size(self):
        x0, y0, x1, y1 = self.outer
        return x1 - x0, y1 - y0

    @property
    def diff(self):
        return -self.gate_before, 0, self.fingers * self.pitch + self.gate_after, self.width

    def column_x(self, index):
        """Centre of a source/drain column: the columns sit on the poly grid of this length."""
        return int(tech.poly_grid(self.length)[index][0])

    @property
    def columns(self):
        return range(self.fingers + 1)

    def is_drain(self, index):
        return index % 2 == (0 if self.drain_first else 1)

    def routed(self, index):
        return self.is_drain(index) or not self.source_to_ring

    def gate_x(self, index):
        x0 = self.column_x(index) + self.gate_after
        return x0, x0 + self.length

    @property
    def column0_x(self):
        """Column 0's centre in template coordinates."""
        return self.shift[0]


def geometry(params):
    """The numbers that place everything in a row, from the template parameters:
    model, fingers, width and length (nm), source_to_ring, and optional drain_first, extra_left, extra_right (nm of
    interior added beside the row) and inner_top (nm, the least top of the ring's interior, device y)."""
    model = params["model"]
    if model not in tech.FAMILIES:
        raise ValueError(f"no template draws {model}")
    fingers, width, length = int(params["fingers"]), int(params["width"]), int(params["length"])
    if fingers < 1 or width < tech.DIFF_MV_WIDTH or length <= 0:
        raise ValueError(f"{model}: cannot draw {fingers} fingers of {width} x {length} nm")
    pitch = tech.gate_pitch(length)
    sd = pitch - length
    gate_after = tech.snap(sd / 2)
    gate_before = sd - gate_after
    x0 = -gate_before - tech.DIFF_TO_TAP - int(params.get("extra_left", 0))
    x1 = fingers * pitch + gate_after + tech.DIFF_TO_TAP + int(params.get("extra_right", 0))
    y0 = -tech.DIFF_TO_TAP
    y1 = max(width + tech.GATE_TO_RING, int(params.get("inner_top", 0)))
    shift = (-(x0 - tech.TAP_WIDTH), -(y0 - tech.TAP_WIDTH))
    return MosGeometry(model, fingers, width, length, pitch, gate_after, gate_before, (x0, y0, x1, y1), shift,
                       bool(params.get("source_to_ring", True)), bool(params.get("drain_first", False)))


def _draw(g):
    """(native elements, pins) of a row in device coordinates."""
    family = tech.FAMILIES[g.model]
    elements, pins = {}, {}
    n = [0]

    def add(shape, key=None):
        n[0] += 1
        elements[key or f"r{n[0]}"] = shape
        return shape

    w, length = g.width, g.length
    dx0, dy0, dx1, dy1 = g.diff
    add(rect(dx0, dy0, dx1, dy1, "diff"), "diff")

    # Source/drain columns: licons on the li1 y pitch, li1 over them, and mcon with a met1 pad where routed.
    licons = tech.contact_row(tech.LICON_DIFF_ENCLOSURE, w - tech.LICON_DIFF_ENCLOSURE, tech.LICON, tech.LICON_PITCH)
    li_y0 = licons[0] - tech.LI_LICON_ENCLOSURE_DIR
    li_y1 = licons[-1] + tech.LICON + tech.LI_LICON_ENCLOSURE_DIR
    if li_y1 - li_y0 < tech.LI_MIN_LENGTH:
        grow = tech.snap_up((tech.LI_MIN_LENGTH - (li_y1 - li_y0)) / 2)
        li_y0, li_y1 = li_y0 - grow, li_y1 + grow
    h = tech.LICON // 2
    for column in g.columns:
        x = g.column_x(column)
        for y in licons:
            add(rect(x - h, y, x + h, y + tech.LICON, "licon1"))
        kind = "D" if g.is_drain(column) else "S"
        if g.routed(column):
            add(rect(x - h, li_y0, x + h, li_y1, "li1"))
            mcons = tech.contact_row(li_y0, li_y1, tech.MCON, tech.MCON_PITCH)
            for y in mcons:
                add(rect(x - h, y, x + h, y + tech.MCON, "mcon"))
            pad = rect(x - 130, mcons[0] - tech.M1_MCON_ENCLOSURE_DIR, x + 130,
                       mcons[-1] + tech.MCON + tech.M1_MCON_ENCLOSURE_DIR, "met1")
            add(pad)
            pins[f"{kind}{column}"] = Pin(xy=pad.xy, layer=["met1", "pin"], netname=kind)
        else:
            # A source on the ring's net joins the ring's li1 below the row.
            add(rect(x - h, g.inner[1], x + h, li_y1, "li1"))
            pins[f"{kind}{column}"] = Pin(xy=np.array([[x - h, g.inner[1]], [x + h, li_y1]]), layer=["li1", "pin"], netname=kind)

    # Gates: poly fingers, contacts on their heads above the row, li1 strap, mcon and met1 pad over column 0.
    pc_y0 = w + tech.POLY_CONTACT_TO_DIFF
    pc_y1 = pc_y0 + tech.LICON
    head = pc_y1 + tech.POLY_LICON_ENCLOSURE
    pcs = []
    for finger in range(g.fingers):
        x0, x1 = g.gate_x(finger)
        add(rect(x0, -tech.POLY_END_CAP, x1, head, "poly"))
        for x in tech.contact_row(x0 + tech.POLY_LICON_ENCLOSURE_DIR, x1 - tech.POLY_LICON_ENCLOSURE_DIR, tech.LICON, tech.LICON_PITCH):
            add(rect(x, pc_y0, x + tech.LICON, pc_y1, "licon1"))
            pcs.append(x)
    add(rect(pcs[0] - tech.NPC_ENCLOSURE, pc_y0 - tech.NPC_ENCLOSURE, pcs[-1] + tech.LICON + tech.NPC_ENCLOSURE,
             pc_y1 + tech.NPC_ENCLOSURE, "npc"))
    add(rect(min(-h, pcs[0] - tech.LI_LICON_ENCLOSURE_DIR), pc_y0, pcs[-1] + tech.LICON + tech.LI_LICON_ENCLOSURE_DIR, pc_y1, "li1"))
    add(rect(-h, pc_y0, h, pc_y1, "mcon"))
    gate_pad = add(rect(-130, pc_y0 - tech.M1_MCON_ENCLOSURE_DIR, 130, pc_y1 + tech.M1_MCON_ENCLOSURE_DIR, "met1"))
    pins["G"] = Pin(xy=gate_pad.xy, layer=["met1", "pin"], netname="G")

    # Guard ring: a closed tap ring with licons and li1 over its whole width.
    ix0, iy0, ix1, iy1 = g.inner
    ox0, oy0, ox1, oy1 = g.outer
    t = tech.TAP_WIDTH
    walls = {
        "RB": (ox0, oy0, ox1, iy0),
        "RT": (ox0, iy1, ox1, oy1),
        "RL": (ox0, iy0, ix0, iy1),
        "RR": (ix1, iy0, ox1, iy1),
    }
    for key, (x0, y0, x1, y1) in walls.items():
        add(rect(x0, y0, x1, y1, "tap"))
        add(rect(x0, y0, x1, y1, "li1"))
        pins[key] = Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=["li1", "pin"], netname="B")
    enclosure = tech.LICON_TAP_ENCLOSURE
    # Side walls carry licons over the whole height; top and bottom walls between them, clear of the corners.
    for x0 in (ox0, ix1):
        for y in tech.contact_row(oy0 + enclosure, oy1 - enclosure, tech.LICON, tech.LICON_PITCH):
            add(rect(x0 + enclosure, y, x0 + enclosure + tech.LICON, y + tech.LICON, "licon1"))
    for y0 in (oy0, iy1):
        for x in tech.contact_row(ix0 + tech.LICON_SPACE - enclosure, ix1 - tech.LICON_SPACE + enclosure, tech.LICON, tech.LICON_PITCH):
            add(rect(x, y0 + enclosure, x + tech.LICON, y0 + enclosure + tech.LICON, "licon1"))

    # Implants: the row's implant fills the interior, the ring's covers the ring; they meet halfway.
    inside, ring = ("nsdm", "psdm") if family["type"] == "n" else ("psdm", "nsdm")
    s = tech.SDM_ENCLOSURE
    add(rect(ix0 + s, iy0 + s, ix1 - s, iy1 - s, inside))
    add(rect(ox0 - s, oy0 - s, ox1 + s, iy0 + s, ring))
    add(rect(ox0 - s, iy1 - s, ox1 + s, oy1 + s, ring))
    add(rect(ox0 - s, iy0 + s, ix0 + s, iy1 - s, ring))
    add(rect(ix1 - s, iy0 + s, ox1 + s, iy1 - s, ring))

    if family["type"] == "n":
        m = tech.HVNTM_ENCLOSURE
        add(rect(dx0 - m, dy0 - m, dx1 + m, dy1 + m, "hvntm"))
        hvi = tech.HVNTM_ENCLOSURE
        if family["native"]:
            m = tech.LVTN_ENCLOSURE
            add(rect(dx0 - m, dy0 - m, dx1 + m, dy1 + m, "lvtn"))
            m = tech.LVID_ENCLOSURE
            add(rect(dx0 - m, dy0 - m, dx1 + m, dy1 + m, "areaid_lvnative"))
    else:
        m = tech.NWELL_TAP_ENCLOSURE
        add(rect(ox0 - m, oy0 - m, ox1 + m, oy1 + m, "nwell"))
        hvi = tech.NWELL_TAP_ENCLOSURE
    add(rect(ox0 - hvi, oy0 - hvi, ox1 + hvi, oy1 + hvi, "hvi"))
    return elements, pins


def _shifted(shape, shift):
    shape.xy = np.asarray(shape.xy) + np.array(shift)
    return shape


def _bbox(params):
    g = geometry(params)
    return np.array([[0, 0], list(g.size)])


def _pins(params):
    g = geometry(params)
    return {key: _shifted(pin, g.shift) for key, pin in _draw(g)[1].items()}


def _generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    g = geometry(params)
    elements, pins = _draw(g)
    elements = {key: _shifted(shape_, g.shift) for key, shape_ in elements.items()}
    pins = {key: _shifted(pin, g.shift) for key, pin in pins.items()}
    return VirtualInstance(name=name, libname="kotsa", cellname=params.get("cellname", f"{params['model']}_row"),
                           xy=np.array([0, 0]), native_elements=elements, shape=shape, pitch=pitch,
                           transform=transform, unit_size=np.array(g.size), pins=pins, params=dict(params))


def template(model):
    """The UserDefinedTemplate that draws rows of one device family."""
    if model not in tech.FAMILIES:
        raise ValueError(f"no template draws {model}")

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _generate(name, shape, pitch, transform, dict(params or {}, model=model))

    return UserDefinedTemplate(
        bbox_func=lambda params: _bbox(dict(params or {}, model=model)),
        pins_func=lambda params: _pins(dict(params or {}, model=model)),
        generate_func=generate,
        name=f"{model}_ringed",
    )


TEMPLATES = {model: template(model) for model in tech.FAMILIES}
