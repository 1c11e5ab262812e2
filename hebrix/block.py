# Generated cells

import dataclasses

import klayout.db as db

from .draw import Canvas


@dataclasses.dataclass
class Instance:
    name: str
    block: "Block"
    nets: list


@dataclasses.dataclass
class Block:
    """A drawn cell with the ports labelled in its top cell, and what its netlist holds."""

    kit: object
    name: str
    canvas: Canvas
    ports: list = dataclasses.field(default_factory=list)
    devices: list = dataclasses.field(default_factory=list)
    instances: list = dataclasses.field(default_factory=list)
    values: dict = dataclasses.field(default_factory=dict)
    substrate: set = dataclasses.field(default_factory=set)
    shapes: dict = dataclasses.field(default_factory=dict)

    @property
    def cell(self):
        return self.canvas.cell

    @property
    def layout(self):
        return self.canvas.layout

    def port(self, name, metal, shape):
        if name in self.ports:
            raise ValueError(f"{self.name}: port {name} is labelled twice")
        self.canvas.port(name, metal, shape)
        self.ports.append(name)
        self.shapes[name] = metal, shape


def new_block(kit, name, layout=None):
    layout = layout or new_layout()
    if layout.has_cell(name):
        raise ValueError(f"cell {name} is drawn twice")
    return Block(kit, name, Canvas(kit, layout, name))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
