import klayout.db as db

# gds layer and datatype of the sg13g2 layers used here
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 0),
}

PIN_DATATYPE = 2

# metal stack, bottom up, with the via above each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIA_ABOVE = {
    "Metal1": "Via1",
    "Metal2": "Via2",
    "Metal3": "Via3",
    "Metal4": "Via4",
    "Metal5": "TopVia1",
    "TopMetal1": "TopVia2",
}

# sg13g2 design rules in um
RULES = {
    "act_width": 0.15,
    "act_space": 0.21,
    "act_over_gate": 0.23,
    "gate_length": 0.13,
    "gate_space": 0.18,
    "gate_endcap": 0.18,
    "gate_to_act": 0.07,
    "cont": 0.16,
    "cont_space": 0.18,
    "cont_in_act": 0.07,
    "cont_in_poly": 0.07,
    "polycont_to_act": 0.14,
    "cont_to_gate": 0.11,
    "psd_over_act": 0.18,
    "psd_to_nact": 0.18,
    "nwell_over_pact": 0.31,
    "nwell_over_nact": 0.24,
    "nwell_to_nact": 0.31,
    "nwell_to_pact": 0.24,
    "m1_width": 0.16,
    "m1_space": 0.18,
    "m1_cont_end": 0.05,
    "via": 0.19,
    "via_space": 0.22,
    "via_side": 0.01,
    "via_end": 0.05,
    "mx_width": 0.20,
    "mx_space": 0.21,
    "topvia1": 0.42,
    "topvia1_space": 0.42,
    "topvia1_in_m5": 0.10,
    "topvia1_in_tm1": 0.42,
    "tm1_width": 1.64,
    "tm1_space": 1.64,
    "topvia2": 0.90,
    "topvia2_space": 1.06,
    "topvia2_in_tm": 0.50,
    "tm2_width": 2.00,
    "tm2_space": 2.00,
}

# sheet resistance in ohm per square and ohm per cut, typical, from the kit's extraction deck
SHEET = {
    "Metal1": 0.135,
    "Metal2": 0.103,
    "Metal3": 0.103,
    "Metal4": 0.103,
    "Metal5": 0.103,
    "TopMetal1": 0.021,
    "TopMetal2": 0.015,
}
CUT = {
    "Via1": 20.0,
    "Via2": 20.0,
    "Via3": 20.0,
    "Via4": 20.0,
    "TopVia1": 4.0,
    "TopVia2": 2.2,
}


def nm(value_um):
    return int(round(value_um * 1000))


class Canvas:
    """A cell with shorthand for rectangles in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, name, x0, y0, x1, y1, datatype=None):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        shape = db.Box(nm(left), nm(bottom), nm(right), nm(top))
        self.cell.shapes(self.layer(name, datatype)).insert(shape)
        return shape

    def pin(self, name, net, x0, y0, x1, y1):
        self.box(name, x0, y0, x1, y1, PIN_DATATYPE)
        text = db.Text(net, db.Trans(nm((x0 + x1) / 2), nm((y0 + y1) / 2)))
        self.cell.shapes(self.layer(name, PIN_DATATYPE)).insert(text)

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))


def fit(span, size, space, margin):
    """Centres of as many cuts of size and space as fit in span, keeping margin at both ends."""
    room = span - 2 * margin
    if room < size - 1e-9:
        return []
    count = int((room - size + 1e-9) // (size + space)) + 1
    used = count * size + (count - 1) * space
    start = margin + (room - used) / 2 + size / 2
    return [round(start + k * (size + space), 3) for k in range(count)]


def snap(value_um, grid=0.005):
    return round(round(value_um / grid) * grid, 3)
