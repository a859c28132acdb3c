import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

NM_PER_UM = 1000
MANUFACTURING_GRID = 5

# (layer name, purpose) -> (GDS layer, GDS datatype), as in the kit's sky130A.lyp and Magic's gds section.
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("hvi", "drawing"): (75, 20),  # thick-oxide marker
    ("hvntm", "drawing"): (125, 20),  # tip implant of thick-oxide NMOS
    ("lvtn", "drawing"): (125, 44),
    ("areaid_lvnative", "drawing"): (81, 60),  # LVID: with lvtn and hvi, a native 3.3 V NMOS
    ("li1", "drawing"): (67, 20),
    ("li1", "label"): (67, 5),
    ("li1", "pin"): (67, 16),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "label"): (69, 5),
    ("met2", "pin"): (69, 16),
}

# Routing pitches of sky130 (tracks.info of the kit): li1 0.46 x 0.34, met1 0.34, met2 0.46.
PITCH = {"li1_x": 460, "li1_y": 340, "met1": 340, "met2": 460}

# Rule values in nm.
DIFF_MV_WIDTH = 290  # diff/tap.14
TAP_WIDTH = 410  # licon 0.17 with 0.12 of tap on both sides (licon.7)
LICON = 170  # licon.1
LICON_SPACE = 170  # licon.2
LICON_PITCH = PITCH["li1_y"]  # contacts on the li1 y pitch, LICON + LICON_SPACE
LICON_DIFF_ENCLOSURE = 60  # licon.5a 0.04, licon.5c 0.06 in one direction
LICON_TAP_ENCLOSURE = 120  # licon.7
LICON_GATE_SPACE = 55  # licon.11
POLY_LICON_ENCLOSURE = 50  # licon.8
POLY_LICON_ENCLOSURE_DIR = 80  # licon.8a
POLY_CONTACT_TO_DIFF = 250  # licon.14 0.19, and 0.235 to p diffusion (licon.9 + psdm.5a)
POLY_END_CAP = 150  # poly.8 0.13
NPC_ENCLOSURE = 100  # npc around poly contacts, as Magic writes it
LI_WIDTH = 170  # li.1
LI_SPACE = 170  # li.3
LI_LICON_ENCLOSURE_DIR = 80  # li.5
LI_MIN_LENGTH = 380  # li.6 area 0.0561 um2 at width 0.17
MCON = 170  # ct.1
MCON_PITCH = 360  # ct.2 spacing 0.19
M1_MCON_ENCLOSURE = 30  # m1.4
M1_MCON_ENCLOSURE_DIR = 60  # m1.5
M1_WIDTH = 140  # m1.1
M1_SPACE = 140  # m1.2
VIA = 150  # via.1a
VIA_M_ENCLOSURE = 55  # via.4a, m2.4
VIA_M_ENCLOSURE_DIR = 85  # via.5a, m2.5
DIFF_TO_TAP = 400  # diff/tap.15b 0.37 (n diffusion to p tap), 0.38 as the kit's generator draws
GATE_TO_RING = 650  # from the top of the diffusion, past the poly contacts and their npc, to the ring
SDM_ENCLOSURE = 125  # nsdm/psdm enclosure of diffusion and tap
HVNTM_ENCLOSURE = 185  # hvntm around thick-oxide n diffusion, and as far from p taps
LVTN_ENCLOSURE = 180  # lvtn around a native gate
LVID_ENCLOSURE = 100  # areaid.lvNative around a native gate
NWELL_TAP_ENCLOSURE = 330  # diff/tap.19: n-well around a thick-oxide n tap
NTAP_TO_PTAP = 760  # diff/tap.20: thick-oxide diffusion in n-well to p tap
SD_MIN = 2 * LICON_GATE_SPACE + LICON  # a source/drain column between two gates

# The layer combination of each device family (Magic's cifinput of sky130A.tech):
# pfet_g5v0d10v5 is diff and poly under hvi, without nsdm, in n-well;
# nfet_g5v0d10v5 is diff and poly under nsdm and hvi, without lvtn;
# nfet_03v3_nvt is diff and poly under nsdm, hvi, lvtn and areaid.lvNative (81/60).
FAMILIES = {
    "pfet_g5v0d10v5": {"type": "p", "native": False},
    "nfet_g5v0d10v5": {"type": "n", "native": False},
    "nfet_03v3_nvt": {"type": "n", "native": True},
}


def snap(value, grid=MANUFACTURING_GRID):
    """value rounded down to the manufacturing grid."""
    return int(value // grid * grid)


def snap_up(value, grid=MANUFACTURING_GRID):
    return int(-(-value // grid) * grid)


def nm(um):
    """um as whole nm on the manufacturing grid; raises if it is off the grid."""
    value = round(um * NM_PER_UM)
    if value % MANUFACTURING_GRID:
        raise ValueError(f"{um} um is off the {MANUFACTURING_GRID} nm grid")
    return value


def gate_pitch(length):
    """Gate pitch (nm) of a row of gates of this length: a whole number of met1 tracks, so that every
    source/drain column of a device lies on a met1 track."""
    return snap_up(length + SD_MIN, PITCH["met1"])


def poly_grid(length):
    """The poly grid of one channel length: a gate every gate_pitch(length)."""
    pitch = gate_pitch(length)
    return OneDimGrid(name=f"poly_l{length}", scope=[0, pitch], elements=[0])


def contact_row(start, stop, size, pitch):
    """Lower edges of as many cuts of size at pitch as fit in [start, stop], centred (at least one)."""
    count = max(1, (stop - start - size) // pitch + 1)
    span = count * pitch - (pitch - size)
    first = start + snap((stop - start - span) / 2)
    return [first + i * pitch for i in range(count)]


def rect(x0, y0, x1, y1, layer, purpose="drawing", netname=None):
    xs, ys = sorted((int(x0), int(x1))), sorted((int(y0), int(y1)))
    for value in xs + ys:
        if value % MANUFACTURING_GRID:
            raise ValueError(f"{layer} edge at {value} nm is off the manufacturing grid")
    return Rect(xy=np.array([[xs[0], ys[0]], [xs[1], ys[1]]]), layer=[layer, purpose], netname=netname)


# Via templates (UserDefinedTemplate): a cut with the metal on both sides.

def _via_template(name, cut_layer, cut, lower, upper):
    """lower and upper: (layer, half width, half height) of the metal drawn around the cut."""

    def bbox(params=None):
        half = max(lower[1], upper[1]), max(lower[2], upper[2])
        return np.array([[-half[0], -half[1]], [half[0], half[1]]])

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        h = cut // 2
        elements = {"cut": rect(-h, -h, h, h, cut_layer)}
        for key, (layer, hx, hy) in (("lower", lower), ("upper", upper)):
            elements[key] = rect(-hx, -hy, hx, hy, layer)
        return VirtualInstance(name=name, libname="kotsa", cellname=template_name, xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch, transform=transform,
                               unit_size=bbox()[1] * 2, pins={}, params={"flatten": True})

    template_name = name
    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=name)


# via1: 0.15 cut; met1 0.26 x 0.32 and met2 0.32 x 0.32 around it (via.4a/5a, m2.4/5).
VIA1 = _via_template("via1", "via", VIA, ("met1", 130, 160), ("met2", 160, 160))
# mcon: 0.17 cut on li1; met1 0.23 x 0.29 (m1.4, m1.5).
MCON_VIA = _via_template("mcon", "mcon", MCON, ("li1", 85, 85), ("met1", 115, 145))


def placement_grid():
    """Instances are placed on the manufacturing grid."""
    return PlacementGrid(
        name="placement",
        vgrid=OneDimGrid(name="placement_x", scope=[0, MANUFACTURING_GRID], elements=[0]),
        hgrid=OneDimGrid(name="placement_y", scope=[0, MANUFACTURING_GRID], elements=[0]),
    )


def _routing_grid(name, vertical, horizontal, via):
    """vertical and horizontal: (layer, pitch, wire width, wire extension), all in nm."""
    (vlayer, vpitch, vwidth, vextension), (hlayer, hpitch, hwidth, hextension) = vertical, horizontal
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{vlayer}_x", scope=[0, vpitch], elements=[0]),
        hgrid=OneDimGrid(name=f"{hlayer}_y", scope=[0, hpitch], elements=[0]),
        vwidth=CM([vwidth]),
        hwidth=CM([hwidth]),
        vextension=CM([vextension]),
        hextension=CM([hextension]),
        vlayer=CM([[vlayer, "drawing"]], dtype=object),
        hlayer=CM([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CM([[hlayer, "pin"]], dtype=object),
        viamap=CMA(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="horizontal",
    )


def routing_grid_m1m2():
    """Vertical met1 on the met1 pitch, horizontal met2 on the met2 pitch, via1 where they meet.
    Vertical wires are 0.26 wide (room for via1), horizontal ones 0.32 (via1 with 0.085 of met2)."""
    return _routing_grid("routing_m1m2", ("met1", PITCH["met1"], 260, 160), ("met2", PITCH["met2"], 320, 160), VIA1)


def routing_grid_li1m1():
    """Vertical li1 on the li1 x pitch, horizontal met1 on the met1 pitch, mcon where they meet."""
    return _routing_grid("routing_li1m1", ("li1", PITCH["li1_x"], LI_WIDTH, 85), ("met1", PITCH["met1"], 290, 115), MCON_VIA)
