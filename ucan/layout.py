"""Row-cell layout on the SG13G2 row template: devices, contacts, poly, Metal1, pins.

Lengths are integers in database units (1 nm) inside this module; rules and template
values arrive in um and are converted once.
"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import ROOT
from .cdl import CdlError
from .rules import Rules

TEMPLATE_FILE = ROOT / "tech" / "row_template.toml"
DBU = 0.001


class LayoutError(Exception):
    pass


def nm(um):
    return int(round(um / DBU))


def load_template(path=TEMPLATE_FILE):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutError(f"row template {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"row template {path} cannot be read: {error}") from None


@dataclass
class Slot:
    """A diffusion region between gates, or at a row end, in both rows."""
    n: str
    p: str
    contact_n: bool = True
    contact_p: bool = True
    extra: float = 0.0  # um of space added to the minimum
    x0: int = 0
    x1: int = 0

    @property
    def contacted(self):
        return self.contact_n or self.contact_p

    @property
    def middle(self):
        return (self.x0 + self.x1) // 2


@dataclass
class Gate:
    """One poly column: an NMOS device below and a PMOS device above."""
    n: str
    p: str
    x0: int = 0
    x1: int = 0
    net: str = ""
    length: int = 0
    widths: dict = field(default_factory=dict)

    @property
    def middle(self):
        return (self.x0 + self.x1) // 2


class Cell:
    def __init__(self, name, subckt, sites, rules=None, template=None):
        self.rules = rules or Rules()
        self.t = template or load_template()
        self.name = name
        self.subckt = subckt
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.site_width = nm(self.t["site"]["width"])
        self.height = nm(self.t["site"]["height"])
        self.width = sites * self.site_width
        self.sites = sites
        self._layers = {}
        self.pins = {}
        self.columns = []

    # BASICS

    def r(self, rule):
        return nm(self.rules(rule))

    def layer(self, name):
        if name not in self._layers:
            number, datatype = self.rules.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} box {x0},{y0},{x1},{y1}")
        self.top.shapes(self.layer(layer)).insert(db.Box(x0, y0, x1, y1))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layer(layer))).merged()

    # ROW TEMPLATE

    def draw_template(self):
        t, w = self.t, self.width
        half_rail = nm(t["rails"]["width"]) // 2
        for y in (nm(t["rails"]["vss_y"]), nm(t["rails"]["vdd_y"])):
            self.box("Metal1", 0, y - half_rail, w, y + half_rail)

        size, pitch, first = nm(t["ties"]["cont_size"]), nm(t["ties"]["cont_pitch"]), nm(t["ties"]["cont_first_x"])
        for key in ("vss", "vdd"):
            y0, y1 = (nm(v) for v in t["ties"][f"{key}_activ_y"])
            self.box("Activ", 0, y0, w, y1)
            c0, c1 = (nm(v) for v in t["ties"][f"{key}_cont_y"])
            for x in range(first, w - size - first + 1, pitch):
                self.box("Cont", x, c0, x + size, c1)

        over = nm(t["psd"]["overhang"])
        for key in ("tie_y", "pmos_y"):
            y0, y1 = (nm(v) for v in t["psd"][key])
            self.box("pSD", -over, y0, w + over, y1)
        over = nm(t["nwell"]["overhang"])
        y0, y1 = (nm(v) for v in t["nwell"]["y"])
        self.box("NWell", -over, y0, w + over, y1)
        self.top.shapes(self.layout.layer(*t["boundary"]["layer"])).insert(db.Box(0, 0, w, self.height))

        vss_top = nm(t["rails"]["vss_y"]) + half_rail
        vdd_bottom = nm(t["rails"]["vdd_y"]) - half_rail
        self.pin("VSS", (0, -half_rail, w, vss_top))
        self.pin("VDD", (0, vdd_bottom, w, vdd_bottom + 2 * half_rail))

    # DEVICE ROWS

    def row_limits(self):
        """Lowest and highest Activ edges that the template leaves for each row."""
        t = self.t
        vss_tie_top = nm(t["ties"]["vss_activ_y"][1])
        vdd_tie_bottom = nm(t["ties"]["vdd_activ_y"][0])
        psd_tie_top = nm(t["psd"]["tie_y"][1])
        psd_p_bottom, psd_p_top = (nm(v) for v in t["psd"]["pmos_y"])
        nwell_bottom = nm(t["nwell"]["y"][0])
        n_low = max(vss_tie_top + self.r("Act.b"), psd_tie_top + self.r("pSD.d"),
                    psd_tie_top + self.r("pSD.j"), vss_tie_top + self.r("Gat.d") + self.r("Gat.c"))
        n_high = min(nwell_bottom - self.r("NW.d"), psd_p_bottom - self.r("pSD.j"))
        p_low = max(nwell_bottom + self.r("NW.c"), psd_p_bottom + self.r("pSD.i"), psd_p_bottom + self.r("pSD.c"))
        p_high = min(psd_p_top - self.r("pSD.c"), vdd_tie_bottom - self.r("Act.b"),
                     vdd_tie_bottom - self.r("Gat.d") - self.r("Gat.c"))
        return {"n": (n_low, n_high), "p": (p_low, p_high)}

    def place(self, columns, activ_left):
        """Set x of every slot and gate from the rules, left to right, from the Activ's left edge."""
        if not columns or not isinstance(columns[0], Slot) or not isinstance(columns[-1], Slot):
            raise LayoutError(f"{self.name}: a device row must start and end with a diffusion slot")
        for left, right in zip(columns, columns[1:]):
            if type(left) is type(right):
                raise LayoutError(f"{self.name}: slots and gates must alternate")
        devices = self.subckt.devices
        limits = self.row_limits()
        grid = nm(self.rules.grid)
        used = set()
        for index, item in enumerate(columns):
            if isinstance(item, Gate):
                self._check_gate(item, columns[index - 1], columns[index + 1], devices, limits, grid)
                used.update((item.n, item.p))
        missing = set(devices) - used
        if missing:
            raise LayoutError(f"{self.name}: devices {sorted(missing)} of the CDL are not placed")

        x = activ_left
        last = len(columns) - 1
        for index, item in enumerate(columns):
            if isinstance(item, Gate):
                item.x0, item.x1 = x, x + item.length
                x = item.x1
                continue
            if not item.contacted and index in (0, last):
                raise LayoutError(f"{self.name}: end slot {index} must be contacted")
            extra = nm(item.extra)
            if index == 0:
                span = self.r("Cnt.c") + self.r("Cnt.a") + self.r("Cnt.f")
            elif index == last:
                span = self.r("Cnt.f") + self.r("Cnt.a") + self.r("Cnt.c")
            elif item.contacted:
                span = 2 * self.r("Cnt.f") + self.r("Cnt.a")
            else:
                span = self.r("Gat.b")
            item.x0, item.x1 = x, x + span + extra
            x = item.x1
        if x > self.width - (self.r("Act.b") + 1) // 2:
            raise LayoutError(f"{self.name}: devices need {x * DBU:.3f} um and the cell is "
                              f"{self.width * DBU:.3f} um wide")
        if activ_left < (self.r("Act.b") + 1) // 2:
            raise LayoutError(f"{self.name}: Activ starts closer than half of Act.b to the cell edge")
        self.columns = columns
        return columns

    def _check_gate(self, gate, left, right, devices, limits, grid):
        for kind in ("n", "p"):
            name = getattr(gate, kind)
            if name not in devices:
                raise LayoutError(f"{self.name}: device {name} is not in the CDL")
            device = devices[name]
            if device.kind != kind:
                raise LayoutError(f"{self.name}: device {name} is not a {'NMOS' if kind == 'n' else 'PMOS'}")
            if device.m != 1 or device.ng != 1:
                raise LayoutError(f"{self.name}: device {name} has m or ng other than 1")
            width, length = nm(device.w), nm(device.l)
            if width < self.r("Act.a"):
                raise LayoutError(f"{self.name}: device {name} is {device.w} um wide, below Act.a "
                                  f"{self.rules('Act.a')} um")
            if length < self.r("Gat.a"):
                raise LayoutError(f"{self.name}: device {name} is {device.l} um long, below Gat.a "
                                  f"{self.rules('Gat.a')} um")
            if width % grid or length % grid:
                raise LayoutError(f"{self.name}: device {name} is off the {self.rules.grid} um grid")
            low, high = limits[kind]
            if low + width > high:
                raise LayoutError(f"{self.name}: device {name} ({device.w} um) does not fit in its row "
                                  f"({(high - low) * DBU:.3f} um)")
            ends = {device.drain, device.source}
            nets = {getattr(left, kind), getattr(right, kind)}
            if ends != nets:
                raise LayoutError(f"{self.name}: device {name} joins {sorted(ends)} but sits between "
                                  f"slots {sorted(nets)}")
            gate.widths[kind] = width
            if gate.length and gate.length != length:
                raise LayoutError(f"{self.name}: devices {gate.n} and {gate.p} differ in length")
            gate.length = length
        if devices[gate.n].gate != devices[gate.p].gate:
            raise LayoutError(f"{self.name}: devices {gate.n} and {gate.p} share a poly column "
                              f"but have different gates")
        gate.net = devices[gate.n].gate

    def activ_extent(self, index, kind):
        """Bottom and top of the Activ at a column; a slot takes the lower of its neighbours."""
        low = self.row_limits()["n"][0] if kind == "n" else self.row_limits()["p"][0]
        item = self.columns[index]
        if isinstance(item, Gate):
            return low, low + item.widths[kind]
        widths = [self.columns[i].widths[kind] for i in (index - 1, index + 1) if 0 <= i < len(self.columns)]
        return low, low + min(widths)

    def draw_rows(self):
        columns = self.columns
        for kind in ("n", "p"):
            low = self.row_limits()[kind][0]
            region = db.Region()
            for index, item in enumerate(columns):
                if not isinstance(item, Gate):
                    continue
                left = columns[index - 1]
                right = columns[index + 1]
                x0 = left.x0 if index - 1 == 0 else left.middle
                x1 = right.x1 if index + 1 == len(columns) - 1 else right.middle
                region.insert(db.Box(x0, low, x1, low + item.widths[kind]))
            for polygon in region.merged().each():
                self.top.shapes(self.layer("Activ")).insert(polygon)

        for item in columns:
            if isinstance(item, Gate):
                n_low = self.row_limits()["n"][0]
                p_low = self.row_limits()["p"][0]
                self.box("GatPoly", item.x0, n_low - self.r("Gat.c"), item.x1,
                         p_low + item.widths["p"] + self.r("Gat.c"))

    def slot_contacts(self, index, kind, where, count=None):
        """Contacts in a slot: 'low' and 'high' stack from that edge, 'all' fills; returns their boxes."""
        slot = self.columns[index]
        bottom, top = self.activ_extent(index, kind)
        size, space, enclosure = self.r("Cnt.a"), self.r("Cnt.b"), self.r("Cnt.c")
        room = top - bottom - 2 * enclosure
        most = (room + space) // (size + space)
        count = most if count is None else count
        if count < 1 or count > most:
            raise LayoutError(f"{self.name}: slot {index} ({getattr(slot, kind)}) holds {most} contacts, "
                              f"not {count}")
        x0 = slot.middle - size // 2
        if index == 0:
            x0 = slot.x0 + enclosure
        elif index == len(self.columns) - 1:
            x0 = slot.x1 - enclosure - size
        boxes = []
        for number in range(count):
            if where == "high":
                y1 = top - enclosure - number * (size + space)
                y0 = y1 - size
            else:
                y0 = bottom + enclosure + number * (size + space)
                y1 = y0 + size
            boxes.append((x0, y0, x0 + size, y1))
        if where == "all":
            spread = (room - count * size - (count - 1) * space) // 2
            boxes = [(a, b + spread, c, d + spread) for a, b, c, d in boxes]
        for box in boxes:
            self.box("Cont", *box)
        return boxes

    def poly_contact(self, x, y):
        """A gate contact centred on (x, y) with its poly pad; returns the contact box."""
        half = self.r("Cnt.a") // 2
        pad = half + self.r("Cnt.d")
        self.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
        self.box("Cont", x - half, y - half, x + half, y + half)
        return (x - half, y - half, x + half, y + half)

    def antenna_areas(self):
        """Gate area (um2) on each input port and diffusion area on each output, from the rows."""
        areas = {}
        for port, direction in self.subckt.directions.items():
            if direction == "INPUT":
                total = sum(d.w * d.l for d in self.subckt.devices.values() if d.gate == port)
                areas[port] = ("gate", total)
            elif direction == "OUTPUT":
                total = 0
                for index, item in enumerate(self.columns):
                    if isinstance(item, Gate):
                        continue
                    for kind in ("n", "p"):
                        if getattr(item, kind) != port:
                            continue
                        bottom, top = self.activ_extent(index, kind)
                        total += (item.x1 - item.x0) * (top - bottom)
                areas[port] = ("diff", total * DBU * DBU)
        return areas

    # METAL1 AND PINS

    def metal(self, x0, y0, x1, y1):
        self.box("Metal1", x0, y0, x1, y1)

    def pin(self, net, box):
        """A Metal1 pin shape with its label; the pin must cover a point of the routing grid."""
        x0, y0, x1, y1 = box
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Metal1_pin", x0, y0, x1, y1)
        if net not in ("VDD", "VSS") and not self.on_grid(box):
            raise LayoutError(f"{self.name}: pin {net} covers no point of the routing grid")
        text = db.Text(net, db.Trans((x0 + x1) // 2, (y0 + y1) // 2))
        self.top.shapes(self.layer("Metal1_text")).insert(text)
        self.pins[net] = box

    def pad(self, box, left_limit=None, right_limit=None):
        """Widen a Metal1 pad sideways to M1.d's area and until it covers a routing grid column."""
        x0, y0, x1, y1 = box
        grid = nm(self.rules.grid)
        area = round(self.rules("M1.d") / DBU / DBU)
        short = max(0, -(-area // (y1 - y0)) - (x1 - x0))
        short = -(-short // (2 * grid)) * grid
        box = (x0 - short, y0, x1 + short, y1)
        if self.on_grid(box):
            return box
        x0, x1 = box[0], box[2]
        best = None
        for x in self.grid_points("x"):
            new = (min(x0, x), y0, max(x1, x), y1)
            if left_limit is not None and new[0] < left_limit:
                continue
            if right_limit is not None and new[2] > right_limit:
                continue
            if new[0] < self.r("M1.b") // 2 or new[2] > self.width - self.r("M1.b") // 2:
                continue
            grown = (new[2] - new[0]) - (x1 - x0)
            if best is None or grown < best[0]:
                best = (grown, new)
        if best is None:
            raise LayoutError(f"{self.name}: a pad at {box} cannot reach the routing grid")
        return best[1]

    def on_grid(self, box):
        pins = self.t["pins"]
        gx, gy = nm(pins["grid_x"]), nm(pins["grid_y"])
        ox, oy = nm(pins["offset_x"]), nm(pins["offset_y"])
        x0, y0, x1, y1 = box
        xs = [x for x in range(x0, x1 + 1) if (x - ox) % gx == 0]
        ys = [y for y in range(y0, y1 + 1) if (y - oy) % gy == 0]
        return bool(xs and ys)

    def grid_points(self, axis):
        pins = self.t["pins"]
        pitch, offset = nm(pins[f"grid_{axis}"]), nm(pins[f"offset_{axis}"])
        limit = self.width if axis == "x" else self.height
        return list(range(offset, limit + 1, pitch))

    # OUTPUT

    def check_nets(self):
        """Every Metal1 piece carries at most one label (no short) and every pin is labelled once."""
        labels = {}
        for shape in self.top.shapes(self.layer("Metal1_text")).each():
            labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)
        for net, places in labels.items():
            if len(places) != 1:
                raise LayoutError(f"{self.name}: net {net} is labelled {len(places)} times")
        for polygon in self.region("Metal1").each():
            inside = {net for net, places in labels.items()
                      if polygon.inside(db.Point(places[0].x, places[0].y))}
            if len(inside) > 1:
                raise LayoutError(f"{self.name}: Metal1 shorts {sorted(inside)}")
        expected = set(self.subckt.ports)
        if set(labels) != expected:
            raise LayoutError(f"{self.name}: labels {sorted(labels)} differ from ports {sorted(expected)}")

    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".partial.gds")
        self.layout.write(str(partial))
        partial.replace(path)


def read_subckt(cdl_path, name):
    from . import cdl
    try:
        return cdl.read(cdl_path, name)
    except CdlError as error:
        raise LayoutError(str(error)) from None
