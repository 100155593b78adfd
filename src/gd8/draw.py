"""GDS of a cell through klayout.db: template layers, devices, routed metal, pins and labels."""

import klayout.db as kdb

from gd8.netlist import SUPPLIES
from gd8.tech import UNIT_NM

DBU_UM = 0.001
SCALE = UNIT_NM

LAYERS = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "NWell": "NWell.drawing",
    "pSD": "pSD.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "boundary": "prBoundary.boundary",
}


def box(rect):
    return kdb.Box(rect[0] * SCALE, rect[1] * SCALE, rect[2] * SCALE, rect[3] * SCALE)


class Canvas:
    def __init__(self, name, tech):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self.cell = self.layout.create_cell(name)
        self.tech = tech
        self.index = {}
        self.nets = {}

    def layer(self, name):
        if name not in self.index:
            number, datatype = self.tech.layer(LAYERS[name])
            self.index[name] = self.layout.layer(number, datatype)
        return self.index[name]

    def rect(self, layer, rect, net=None):
        self.cell.shapes(self.layer(layer)).insert(box(rect))
        if net is not None and layer == "Metal1":
            self.nets.setdefault(net, []).append(rect)

    def label(self, net, x, y):
        text = kdb.Text(net, kdb.Trans(x * SCALE, y * SCALE))
        self.cell.shapes(self.layer("Metal1.text")).insert(text)

    def save(self, path):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def row_layers(canvas, template, width, psd_bottom=None):
    canvas.rect("boundary", (0, 0, width, template.row_height))
    canvas.rect("NWell", (-template.nwell_overhang, template.well_edge, width + template.nwell_overhang, template.nwell_top))
    psd_bottom = template.well_edge if psd_bottom is None else psd_bottom
    canvas.rect("pSD", (0, psd_bottom, width, template.psd_top))
    rail = template.rail_width // 2
    canvas.rect("Metal1", (0, -rail, width, rail), "VSS")
    canvas.rect("Metal1", (0, template.row_height - rail, width, template.row_height + rail), "VDD")


def pins(canvas, ports, template, width, anchors):
    for net in ports:
        for rect in canvas.nets.get(net, []):
            canvas.rect("Metal1.pin", rect)
        if net == "VSS":
            canvas.label(net, width // 2, 0)
        elif net == "VDD":
            canvas.label(net, width // 2, template.row_height)
        else:
            x, y = anchors[net]
            canvas.label(net, x, y)


def logic_cell(name, tech, template, geometry, routing, ports, path):
    canvas = Canvas(name, tech)
    width = geometry.width
    row_layers(canvas, template, width)

    # devices
    for _, rect in geometry.activ:
        canvas.rect("Activ", rect)
    for element in routing.fixed:
        for layer, rects in element.shapes.items():
            for rect in rects:
                if layer != "Metal1" or element.kind != "rail":
                    canvas.rect(layer, rect, element.net)

    # routed elements
    anchors = {}
    for element, net in sorted(routing.used, key=lambda item: (item[1], item[0].key)):
        for layer, rects in element.shapes.items():
            for rect in rects:
                canvas.rect(layer, rect, net)
        if element.kind == "node" and element.key[0] == "n1" and net not in anchors:
            anchors[net] = (element.key[1], template.tracks[element.key[2]])
    for net in ports:
        if net not in SUPPLIES and net not in anchors:
            raise ValueError(f"{name}: port {net} has no Metal1 for its label")
    pins(canvas, ports, template, width, anchors)
    canvas.save(path)
    return canvas


def tap_cell(name, tech, template, path):
    """Substrate tie under the VSS rail side and NWell tie under the VDD side, strapped to the rails."""
    canvas = Canvas(name, tech)
    width = template.tap_sites * template.site_width
    row_layers(canvas, template, width, psd_bottom=template.tap_psd_bottom)
    contact = template.contact
    pitch = contact + tech.rule("Cnt.b")
    endcap = tech.rule("M1.c1")
    wire = tech.rule("M1.a") // 2
    rail = template.rail_width // 2

    # The substrate tie's pSD keeps half of pSD.b from each side so that taps abut, and
    # both ties keep the same diffusion so that the two rows of a flipped pair match.
    inset = template.tie_psd_inset
    activ_x = (inset + tech.rule("pSD.c1"), width - inset - tech.rule("pSD.c1"))
    count = (activ_x[1] - activ_x[0] - 2 * template.contact_activ + tech.rule("Cnt.b")) // pitch
    if count < 1:
        raise ValueError(f"{name}: no room for a tie contact")
    span = count * pitch - tech.rule("Cnt.b")
    left = (width - span) // 2
    xs = [left + i * pitch for i in range(count)]
    for net, (low, high, y) in (("VSS", template.ptie), ("VDD", template.ntie)):
        canvas.rect("Activ", (activ_x[0], low, activ_x[1], high))
        for x in xs:
            canvas.rect("Cont", (x, y - contact // 2, x + contact, y + contact // 2))
        m1 = (xs[0] - endcap, y - contact // 2, xs[-1] + contact + endcap, y + contact // 2)
        canvas.rect("Metal1", m1, net)
        strap_x = (width // 2 - wire, width // 2 + wire)
        if net == "VSS":
            canvas.rect("Metal1", (strap_x[0], rail, strap_x[1], m1[1]), net)
        else:
            canvas.rect("Metal1", (strap_x[0], m1[3], strap_x[1], template.row_height - rail), net)
    enclosure = max(tech.rule("pSD.c1"), tech.rule("Cnt.g2") - template.contact_activ)
    psd_low = template.nmos_bottom - enclosure
    psd_high = template.nmos_bottom + template.tie_height + enclosure
    psd_width = width - 2 * inset
    short = -(-tech.area("pSD.k") // psd_width) - (psd_high - psd_low)
    if short > 0:
        psd_low -= (short + 1) // 2
        psd_high += (short + 1) // 2
    canvas.rect("pSD", (inset, psd_low, width - inset, psd_high))
    pins(canvas, ["VDD", "VSS"], template, width, {})
    canvas.save(path)
    return canvas


def fill_cell(name, tech, template, sites, path):
    canvas = Canvas(name, tech)
    width = sites * template.site_width
    row_layers(canvas, template, width)
    pins(canvas, ["VDD", "VSS"], template, width, {})
    canvas.save(path)
    return canvas
