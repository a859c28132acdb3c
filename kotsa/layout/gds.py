from pathlib import Path

import klayout.db as db
import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from kotsa.layout import tech

DBU_UM = 0.001  # one database unit is one laygo2 unit, 1 nm

_TRANSFORMS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
               "MX": db.Trans.M0, "MY": db.Trans.M90}


def _trans(transform, xy):
    if transform not in _TRANSFORMS:
        raise ValueError(f"transform {transform} is not written")
    return db.Trans(_TRANSFORMS[transform], int(xy[0]), int(xy[1]))


def box(shape):
    """The klayout Box of a laygo2 Rect or Pin, wire extensions included."""
    xy = np.sort(np.asarray(shape.xy), axis=0)
    hx = int(getattr(shape, "hextension", 0) or 0)
    vx = int(getattr(shape, "vextension", 0) or 0)
    return db.Box(int(xy[0][0]) - hx, int(xy[0][1]) - vx, int(xy[1][0]) + hx, int(xy[1][1]) + vx)


class Writer:
    def __init__(self, layers=tech.LAYERS):
        self.layout = db.Layout()
        self.layout.dbu = DBU_UM
        self.layers = layers

    def layer(self, name, purpose):
        key = (str(name), str(purpose))
        if key not in self.layers:
            raise ValueError(f"layer {key} has no GDS number")
        return self.layout.layer(*self.layers[key])

    def rect(self, cell, shape, trans=db.Trans()):
        shape_box = box(shape)
        if shape_box.empty() or shape_box.width() == 0 or shape_box.height() == 0:
            raise ValueError(f"a {list(shape.layer)} shape has no area: {shape_box}")
        cell.shapes(self.layer(*shape.layer)).insert(shape_box.transformed(trans))

    def pin(self, cell, pin, trans=db.Trans()):
        layer = str(pin.layer[0])
        pin_box = box(pin).transformed(trans)
        cell.shapes(self.layer(layer, "drawing")).insert(pin_box)
        cell.shapes(self.layer(layer, "pin")).insert(pin_box)
        cell.shapes(self.layer(layer, "label")).insert(db.Text(pin.netname, db.Trans(pin_box.center())))

    def elements(self, cell, elements, trans=db.Trans()):
        for element in elements.values():
            if isinstance(element, Rect):
                self.rect(cell, element, trans)
            elif isinstance(element, VirtualInstance):
                self.elements(cell, element.native_elements, trans * _trans(element.transform, element.xy))
            elif isinstance(element, Pin):
                pass  # a template's pins guide the router; they are not labels of the cell
            else:
                raise ValueError(f"cannot write {type(element).__name__}")

    def design(self, design):
        top = self.layout.create_cell(design.name)
        for name, instance in design.virtual_instances.items():
            trans = _trans(instance.transform, instance.xy)
            if (instance.params or {}).get("flatten"):
                self.elements(top, instance.native_elements, trans)
            else:
                cell = self.layout.create_cell(f"{design.name}__{name}")
                self.elements(cell, instance.native_elements)
                top.insert(db.CellInstArray(cell.cell_index(), trans))
        if design.instances:
            raise ValueError(f"{design.name}: instances of other libraries are not written")
        for shape in design.rects.values():
            self.rect(top, shape)
        for pin in design.pins.values():
            self.pin(top, pin)
        for text in design.texts.values():
            if not isinstance(text, Text):
                continue
            xy = np.asarray(text.xy).reshape(-1, 2)[0]
            top.shapes(self.layer(*text.layer)).insert(db.Text(text.text, db.Trans(int(xy[0]), int(xy[1]))))
        return top


def write(design, path):
    """Write design (a laygo2 Design) to path as GDS with design.name as its top cell; returns the path."""
    writer = Writer()
    writer.design(design)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False  # the same design point gives the same file
    writer.layout.write(str(path), options)
    return path
