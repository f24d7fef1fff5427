# sg13g2 drawing layers and grid, shared by the drawn blocks
import pya

# name: (GDS layer, datatype)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Substrate": (40, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
          "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25)}
GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


def new_layout(top):
    """A layout in the kit's technology with its top cell, and the layer index of each name."""
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    return layout, cell, {name: layout.layer(*spec) for name, spec in LAYERS.items()}
