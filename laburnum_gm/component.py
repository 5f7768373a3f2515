from dataclasses import dataclass, field

import klayout.db as db

from laburnum_gm import tech


@dataclass
class Port:
    name: str
    layer: str
    box: db.DBox

    def moved(self, transform):
        return Port(self.name, self.layer, transform * self.box)


@dataclass
class Component:
    cell: db.Cell
    ports: dict = field(default_factory=dict)
    layout: db.Layout = None       # held so that a layout made for one component is not collected

    def __post_init__(self):
        if self.layout is None:
            self.layout = self.cell.layout()

    def draw(self, layer_name, shape):
        self.cell.shapes(tech.layer(self.layout, layer_name)).insert(shape)
        return shape

    def add_port(self, name, layer_name, shape):
        self.ports[name] = Port(name, layer_name, shape)

    def add_pin(self, name, layer_name, shape):
        """A port that is also labelled in this cell."""
        self.add_port(name, layer_name, shape)
        self.label(self.ports[name])

    def place(self, child, x=0.0, y=0.0, mirror=False, flip=False):
        """Instantiate child at (x, y), mirrored left to right or top to bottom if asked, and return its ports here."""
        transform = db.DCplxTrans(1.0, 180 if mirror else 0, mirror != flip, x, y)
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), transform))
        return {name: port.moved(transform) for name, port in child.ports.items()}

    def bbox(self):
        return self.cell.dbbox()

    def label(self, port, text=None):
        """Label a metal port in this cell, as text and as a pin shape."""
        text = text or port.name
        metal = port.layer
        centre = port.box.center()
        self.cell.shapes(tech.layer(self.layout, f"{metal}_label")).insert(db.DText(text, centre.x, centre.y))
        self.cell.shapes(tech.layer(self.layout, f"{metal}_pin")).insert(port.box)


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def unique_name(layout, name):
    if not layout.has_cell(name):
        return name
    index = 1
    while layout.has_cell(f"{name}_{index}"):
        index += 1
    return f"{name}_{index}"


def new_component(layout, name):
    return Component(layout.create_cell(unique_name(layout, name)), layout=layout)
