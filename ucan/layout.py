"""Row-cell layout on the SG13G2 row template: devices, contacts, poly, Metal1, pins.

Lengths are integers in database units (1 nm) inside this module; rules and template
values arrive in um and are converted once.
"""

import argparse
import sys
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


def middle(span):
    """The middle of a (low, high) span, such as a track."""
    return (span[0] + span[1]) // 2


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
    """One poly column: an NMOS device below and a PMOS device above, or one of them alone (the
    other None), whose poly stops in the channel and leaves a gap in the other row. A split
    column holds devices of two gate nets on two poly pieces, each of which the generator
    contacts."""
    n: str | None
    p: str | None
    split: bool = False
    x0: int = 0
    x1: int = 0
    net: str = ""
    length: int = 0
    widths: dict = field(default_factory=dict)

    @property
    def middle(self):
        return (self.x0 + self.x1) // 2


@dataclass
class Break:
    """A gap in both diffusion rows between two strips, each ending in a contacted slot."""
    extra: float = 0.0  # um of space added to Act.b
    x0: int = 0
    x1: int = 0


ALIGNMENTS = ("low", "high")


class Cell:
    def __init__(self, name, subckt, sites, rules=None, template=None, align=None):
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
        self.align = {"n": "low", "p": "low", **(align or {})}
        for kind, side in self.align.items():
            if kind not in ("n", "p") or side not in ALIGNMENTS:
                raise LayoutError(f"{name}: row alignment {kind}={side} is not one of n or p = low or high")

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
        p_high = min(psd_p_top - self.r("pSD.c"), psd_p_top - self.r("pSD.i"), vdd_tie_bottom - self.r("Act.b"),
                     vdd_tie_bottom - self.r("Gat.d") - self.r("Gat.c"))
        return {"n": (n_low, n_high), "p": (p_low, p_high)}

    def place(self, columns, activ_left):
        """Set x of every slot, gate and break from the rules, left to right, from the Activ's left edge."""
        if not columns or not isinstance(columns[0], Slot) or not isinstance(columns[-1], Slot):
            raise LayoutError(f"{self.name}: a device row must start and end with a diffusion slot")
        for left, right in zip(columns, columns[1:]):
            if isinstance(left, Break) and isinstance(right, Break):
                raise LayoutError(f"{self.name}: two breaks follow each other")
            if isinstance(left, Break) or isinstance(right, Break):
                if not isinstance(right if isinstance(left, Break) else left, Slot):
                    raise LayoutError(f"{self.name}: a break must sit between two slots")
            elif type(left) is type(right):
                raise LayoutError(f"{self.name}: slots and gates must alternate")
        self.columns = columns
        for index, item in enumerate(columns):
            if isinstance(item, Slot) and self.strip_end(index) == "both":
                raise LayoutError(f"{self.name}: slot {index} ({item.n}) is a strip without a gate")

        devices = self.subckt.devices
        limits = self.row_limits()
        grid = nm(self.rules.grid)
        used = set()
        for index, item in enumerate(columns):
            if isinstance(item, Gate):
                self._check_gate(item, columns[index - 1], columns[index + 1], devices, limits, grid)
                used.update(name for name in (item.n, item.p) if name)
        missing = set(devices) - used
        if missing:
            raise LayoutError(f"{self.name}: devices {sorted(missing)} of the CDL are not placed")

        x = activ_left
        for index, item in enumerate(columns):
            if isinstance(item, Gate):
                item.x0, item.x1 = x, x + item.length
                x = item.x1
                continue
            extra = nm(item.extra)
            if isinstance(item, Break):
                item.x0, item.x1 = x, x + self.r("Act.b") + extra
                x = item.x1
                continue
            end = self.strip_end(index)
            if end and not item.contacted:
                raise LayoutError(f"{self.name}: end slot {index} must be contacted")
            if end == "start":
                span = self.r("Cnt.c") + self.r("Cnt.a") + self.r("Cnt.f")
            elif end == "end":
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
        return columns

    def strip_end(self, index):
        """'start' or 'end' for a slot that opens or closes a diffusion strip, 'both' for a lone slot."""
        columns = self.columns
        first = index == 0 or isinstance(columns[index - 1], Break)
        last = index == len(columns) - 1 or isinstance(columns[index + 1], Break)
        if first and last:
            return "both"
        return "start" if first else "end" if last else None

    def _check_gate(self, gate, left, right, devices, limits, grid):
        if not gate.n and not gate.p:
            raise LayoutError(f"{self.name}: every poly column holds a device")
        for kind in (kind for kind in ("n", "p") if getattr(gate, kind)):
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
        if gate.split and not (gate.n and gate.p):
            raise LayoutError(f"{self.name}: split column {gate.n or gate.p} has one device")
        if gate.n and gate.p and not gate.split and devices[gate.n].gate != devices[gate.p].gate:
            raise LayoutError(f"{self.name}: devices {gate.n} and {gate.p} share a poly column "
                              f"but have different gates")
        gate.net = None if gate.split else devices[gate.n or gate.p].gate

    def device_extent(self, kind, width):
        """Bottom and top of a device of this width in its row, as the row is aligned."""
        low, high = self.row_limits()[kind]
        if self.align[kind] == "low":
            return low, low + width
        return high - width, high

    def has_device(self, index, kind):
        """Whether the column at `index` is a gate with a device in that row."""
        if not 0 <= index < len(self.columns):
            return False
        item = self.columns[index]
        return isinstance(item, Gate) and kind in item.widths

    def half_end(self, index, kind):
        """-1 or +1 for a slot whose row ends at its contact because the gate on that side has no
        device in the row (the gap beside a column with one device), else 0."""
        if self.strip_end(index):
            return 0
        for side in (-1, +1):
            if not self.has_device(index + side, kind):
                if not self.has_device(index - side, kind):
                    raise LayoutError(f"{self.name}: slot {index} has no {kind.upper()} device on either side")
                return side
        return 0

    def contact_room(self):
        return self.r("Cnt.a") + 2 * self.r("Cnt.c")

    def activ_extent(self, index, kind):
        """Bottom and top of the Activ at a column; a slot takes the narrower of its gates, or the
        wider where the narrower cannot hold a contact (the wider one's Activ then runs past it)."""
        item = self.columns[index]
        if isinstance(item, Gate):
            return self.device_extent(kind, item.widths[kind])
        widths = [self.columns[i].widths[kind] for i in (index - 1, index + 1) if self.has_device(i, kind)]
        if not widths:
            raise LayoutError(f"{self.name}: slot {index} has no {kind.upper()} device on either side")
        contact = self.contact_activ(index, kind)
        if contact and not contact[1]:
            return self.device_extent(kind, self.contact_room())
        if min(widths) < self.contact_room():
            return self.device_extent(kind, max(widths))
        return self.device_extent(kind, min(widths))

    def contact_activ(self, index, kind):
        """Activ around the contact of a slot whose devices are all too narrow to hold one, as a box,
        and the device whose gate it comes closer to than Gat.d (None where it keeps Gat.d); None
        for a slot that needs no such Activ."""
        slot = self.columns[index]
        if not isinstance(slot, Slot) or not getattr(slot, f"contact_{kind}"):
            return None
        widths = [self.columns[i].widths[kind] for i in (index - 1, index + 1) if self.has_device(i, kind)]
        if not widths or max(widths) >= self.contact_room():
            return None
        x0 = self._contact_x(index) - self.r("Cnt.c")
        x1 = x0 + self.contact_room()
        bottom, top = self.device_extent(kind, self.contact_room())
        for side in (-1, +1):
            if self.has_device(index + side, kind):
                gate = self.columns[index + side]
                room = x0 - gate.x1 if side < 0 else gate.x0 - x1
                if room < self.r("Gat.d"):
                    return (x0, bottom, x1, top), getattr(gate, kind)
        return (x0, bottom, x1, top), None

    def _refuse_narrow_contact(self, index, kind):
        contact = self.contact_activ(index, kind)
        if contact and contact[1]:
            raise LayoutError(f"{self.name}: slot {index} ({getattr(self.columns[index], kind)}) is too narrow for "
                              f"the Activ around its contact, Gat.d from {contact[1]}")

    def _activ_step(self, index, kind, side):
        """Where the Activ of the gate at `index` ends on one side (-1 left, +1 right).

        Between gates of equal width the slot's middle; a wider device reaches Act.c past its
        gate, and must stay Gat.d clear of the narrower neighbour's poly.
        """
        gate, slot = self.columns[index], self.columns[index + side]
        if self.strip_end(index + side) in ("start", "end"):
            return slot.x0 if side < 0 else slot.x1
        if self.half_end(index + side, kind):
            return slot.middle + side * (self.r("Cnt.a") // 2 + self.r("Cnt.c"))
        neighbour = self.columns[index + 2 * side]
        if gate.widths[kind] <= neighbour.widths[kind]:
            return slot.middle
        edge = gate.x0 if side < 0 else gate.x1
        reach = max(abs(slot.middle - edge), self.r("Act.c"))
        if neighbour.widths[kind] < self.contact_room():
            reach = max(reach, abs(slot.middle - edge) + self.r("Cnt.a") // 2 + self.r("Cnt.c"))
        step = edge + side * reach
        if abs(step - edge) > slot.x1 - slot.x0 - self.r("Gat.d"):
            raise LayoutError(f"{self.name}: slot {index + side} ({getattr(slot, kind)}) is too narrow for "
                              f"the step from {getattr(gate, kind)} to the narrower "
                              f"{getattr(neighbour, kind)} (Act.c)")
        return step

    def draw_rows(self):
        columns = self.columns
        for kind in ("n", "p"):
            region = db.Region()
            for index, item in enumerate(columns):
                if not self.has_device(index, kind):
                    continue
                x0 = self._activ_step(index, kind, -1)
                x1 = self._activ_step(index, kind, +1)
                bottom, top = self.device_extent(kind, item.widths[kind])
                region.insert(db.Box(x0, bottom, x1, top))
            for index in range(len(columns)):
                contact = self.contact_activ(index, kind)
                if contact and not contact[1]:
                    region.insert(db.Box(*contact[0]))
            for polygon in region.merged().each():
                self.top.shapes(self.layer("Activ")).insert(polygon)

        for item in columns:
            if not isinstance(item, Gate):
                continue
            if not item.n:
                bottom, top = self.device_extent("p", item.widths["p"])
                self.box("GatPoly", item.x0, bottom - self.r("Gat.c"), item.x1, top + self.r("Gat.c"))
                continue
            bottom, top = self.device_extent("n", item.widths["n"])
            if item.split:
                self.box("GatPoly", item.x0, bottom - self.r("Gat.c"), item.x1, top + self.r("Gat.c"))
                bottom, top = self.device_extent("p", item.widths["p"])
            elif item.p:
                top = self.device_extent("p", item.widths["p"])[1]
            self.box("GatPoly", item.x0, bottom - self.r("Gat.c"), item.x1, top + self.r("Gat.c"))

    def _contact_x(self, index):
        """Left edge of a slot's contacts: Cnt.c inside a strip's end, else centred."""
        slot, size, enclosure = self.columns[index], self.r("Cnt.a"), self.r("Cnt.c")
        end = self.strip_end(index)
        if end == "start":
            return slot.x0 + enclosure
        if end == "end":
            return slot.x1 - enclosure - size
        return slot.middle - size // 2

    def slot_contacts(self, index, kind, where, count=None):
        """Contacts in a slot: 'low' and 'high' stack from that edge, 'all' fills; returns their boxes."""
        slot = self.columns[index]
        bottom, top = self.activ_extent(index, kind)
        size, space, enclosure = self.r("Cnt.a"), self.r("Cnt.b"), self.r("Cnt.c")
        room = top - bottom - 2 * enclosure
        most = (room + space) // (size + space)
        count = most if count is None else count
        self._refuse_narrow_contact(index, kind)
        if count < 1 or count > most:
            raise LayoutError(f"{self.name}: slot {index} ({getattr(slot, kind)}) holds {most} contacts, "
                              f"not {count}")
        x0 = self._contact_x(index)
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

    def gate_contact(self, index, y, grow=None, x=None, piece=None):
        """A poly contact on the gate column at `index`, centred at height y.

        The pad is centred on the column, or flush with its left edge (grow="right") or right
        edge (grow="left") to keep clear of a close neighbour; with x, the poly jogs sideways
        from the column to a pad centred there. On a split column, `piece` ("n" or "p") names
        the poly piece, which is drawn on to the pad. Returns the contact box.
        """
        gate = self.columns[index]
        if not isinstance(gate, Gate):
            raise LayoutError(f"{self.name}: column {index} is not a gate")
        if gate.split != (piece is not None) or piece not in (None, "n", "p"):
            raise LayoutError(f"{self.name}: column {index} takes a piece (n or p) exactly when it is split")
        half = self.r("Cnt.a") // 2
        pad = half + self.r("Cnt.d")
        if x is not None:
            self.box("GatPoly", min(gate.x0, x - pad), y - pad, max(gate.x1, x + pad), y + pad)
        elif grow == "right":
            x = gate.x0 + pad
        elif grow == "left":
            x = gate.x1 - pad
        elif grow is None:
            x = gate.middle
        else:
            raise LayoutError(f"{self.name}: a gate pad grows left or right, not {grow}")
        n_top = self.device_extent("n", gate.widths["n"])[1] if gate.n else self.row_limits()["n"][1]
        p_bottom = self.device_extent("p", gate.widths["p"])[0] if gate.p else self.row_limits()["p"][0]
        if y - half < n_top + self.r("Cnt.e") or y + half > p_bottom - self.r("Cnt.e"):
            raise LayoutError(f"{self.name}: the gate contact of column {index} at y {y * DBU:.3f} is "
                              f"closer than Cnt.e to its devices")
        if not gate.p or piece == "n":
            self.box("GatPoly", gate.x0, n_top, gate.x1, y)
        elif not gate.n or piece == "p":
            self.box("GatPoly", gate.x0, y, gate.x1, p_bottom)
        return self.poly_contact(x, y)

    def slot_contact(self, index, kind, y0):
        """One contact in a slot with its bottom edge at y0, placed in x as slot_contacts does."""
        slot = self.columns[index]
        bottom, top = self.activ_extent(index, kind)
        size, enclosure = self.r("Cnt.a"), self.r("Cnt.c")
        self._refuse_narrow_contact(index, kind)
        if y0 < bottom + enclosure or y0 + size > top - enclosure:
            raise LayoutError(f"{self.name}: slot {index} ({getattr(slot, kind)}) has no room for a "
                              f"contact at y {y0 * DBU:.3f}")
        x0 = self._contact_x(index)
        self.box("Cont", x0, y0, x0 + size, y0 + size)
        return (x0, y0, x0 + size, y0 + size)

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
                    if not isinstance(item, Slot):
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

    def tracks(self):
        """Metal1 tracks between the rows of a cell whose NMOS row is low and PMOS row high.

        t1 sits just clear of the VSS contacts and joins NMOS diffusion nets. t2 to t5 follow at
        the least pitch, t4 raised to cover a row of the routing grid. `band` sits just under the
        VDD contacts and joins PMOS diffusion nets. Values are (bottom, top).
        """
        if self.align != {"n": "low", "p": "high"}:
            raise LayoutError(f"{self.name}: channel tracks need the NMOS row low and the PMOS row high")
        size, space, enclosure = self.r("Cnt.a"), self.r("M1.b"), self.r("Cnt.c")
        grid_y = nm(self.t["pins"]["grid_y"])

        def above(track, least=0):
            bottom = max(track[1] + space, least)
            return (bottom, bottom + size)

        tracks = {"t1": above((0, self.row_limits()["n"][0] + enclosure + size))}
        tracks["t2"] = above(tracks["t1"])
        tracks["t3"] = above(tracks["t2"])
        tracks["t4"] = above(tracks["t3"], -(-(tracks["t3"][1] + space + size) // grid_y) * grid_y - size)
        tracks["t5"] = above(tracks["t4"])
        band_top = self.row_limits()["p"][1] - enclosure - size - space
        tracks["band"] = (band_top - size, band_top)
        return tracks

    def strap(self, contact, track):
        """A vertical Metal1 strap from a contact to a track, with the endcap beyond the contact."""
        endcap = self.r("M1.c1")
        self.metal(contact[0], min(contact[1] - endcap, track[0]), contact[2], max(contact[3] + endcap, track[1]))
        return contact

    def join(self, contacts, track):
        """A Metal1 run along a track over contacts of one net, with the endcap at each end."""
        endcap = self.r("M1.c1")
        self.metal(min(c[0] for c in contacts) - endcap, track[0], max(c[2] for c in contacts) + endcap, track[1])

    def track_input(self, net, track, grow=None, between=None):
        """An input pin on a track: a contact on every gate column of the net, joined on the track.

        `grow` maps a column to the side its pad grows to; `between` is the x span the pin must
        stay inside, for example clear of risers. Returns the pin box.
        """
        grow = grow or {}
        boxes = [self.gate_contact(index, middle(track), grow=grow.get(index))
                 for index, item in enumerate(self.columns) if isinstance(item, Gate) and item.net == net]
        if not boxes:
            raise LayoutError(f"{self.name}: no gate of {net} to join")
        endcap = self.r("M1.c1")
        box = (min(b[0] for b in boxes) - endcap, track[0], max(b[2] for b in boxes) + endcap, track[1])
        if between is not None and (box[0] < between[0] or box[2] > between[1]):
            raise LayoutError(f"{self.name}: input {net} leaves its span {between[0] * DBU:.3f} to "
                              f"{between[1] * DBU:.3f} um")
        self.pin(net, box)
        return box

    def rail_edges(self):
        """Top of the VSS rail and bottom of the VDD rail."""
        rails = self.t["rails"]
        half = nm(rails["width"]) // 2
        return nm(rails["vss_y"]) + half, nm(rails["vdd_y"]) - half

    def supply(self, index, kind, count=1):
        """Supply contacts at the outer edge of one row of a slot, strapped to that row's rail.

        The strap's sides take the endcap so that its inner end can stop at the contact.
        """
        endcap, space = self.r("M1.c1"), self.r("M1.b")
        boxes = self.slot_contacts(index, kind, "low" if kind == "n" else "high", count)
        x0, x1 = boxes[0][0] - endcap, boxes[0][2] + endcap
        vss_top, vdd_bottom = self.rail_edges()
        if kind == "n":
            self.metal(x0, vss_top - space, x1, max(box[3] for box in boxes))
        else:
            self.metal(x0, min(box[1] for box in boxes), x1, vdd_bottom + space)
        return boxes

    def output(self, index, net, n_where="low", p_where="all", arm=None):
        """An output pin: one vertical strap over the contacts of a slot in both rows.

        For an end slot whose strap misses the routing grid, arm=y adds a minimum-width arm
        centred on that grid row, running inwards to one endcap past the next grid column.
        Returns the strap.
        """
        size, endcap = self.r("Cnt.a"), self.r("M1.c1")
        n_boxes = self.slot_contacts(index, "n", n_where)
        p_boxes = self.slot_contacts(index, "p", p_where)
        x0 = n_boxes[0][0] - endcap
        strap = (x0, n_boxes[0][1] - endcap, x0 + size + 2 * endcap, p_boxes[-1][3] + endcap)
        if arm is None:
            self.pin(net, strap)
            return strap
        if any(strap[0] <= x <= strap[2] for x in self.grid_points("x")):
            raise LayoutError(f"{self.name}: the {net} strap covers the grid and needs no arm")
        half = self.r("M1.a") // 2
        if self.strip_end(index) == "end":
            x = max(x for x in self.grid_points("x") if x < strap[0])
            shape = (x - endcap, arm - half, strap[0], arm + half)
        else:
            x = min(x for x in self.grid_points("x") if x > strap[2])
            shape = (strap[2], arm - half, x + endcap, arm + half)
        self.metal(*strap)
        self.pin(net, shape)
        return strap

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

    def landing(self, net, box):
        """A Via1 landing on an input pin, as part of the pin: Metal1 at least 0.21 by 0.29, clear of
        the tracks beside the pin, so that a router can reach a pin that runs between two tracks."""
        x0, y0, x1, y1 = box
        if min(x1 - x0, y1 - y0) < nm(0.21) or max(x1 - x0, y1 - y0) < nm(0.29):
            raise LayoutError(f"{self.name}: the landing of {net} is smaller than a Via1 landing")
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Metal1_pin", x0, y0, x1, y1)

    # METAL2, UNDER THE LEF'S OBS

    def via1(self, x, y, along=False):
        """A Via1 centred on (x, y) with a Metal2 cover whose endcaps are above and below, and a
        Metal1 cover likewise, or with its endcaps left and right when it sits `along` a
        horizontal track; returns the Metal2 cover, which a vertical Metal2 strap continues."""
        half = self.r("V1.a") // 2
        side, endcap = self.r("V1.c"), self.r("V1.c1")
        self.box("Via1", x - half, y - half, x + half, y + half)
        if along:
            self.metal(x - half - endcap, y - half - side, x + half + endcap, y + half + side)
        else:
            self.metal(x - half - side, y - half - endcap, x + half + side, y + half + endcap)
        side, endcap = self.r("Mn.c"), self.r("Mn.c1")
        cover = (x - half - side, y - half - endcap, x + half + side, y + half + endcap)
        self.box("Metal2", *cover)
        return cover

    def link(self, x, *heights, along=()):
        """A vertical Metal2 link at x through Via1s centred at the given heights, for a net whose
        Metal1 cannot cross the channel; the Via1s at heights in `along` sit on horizontal
        tracks. A short link grows at both ends to Mn.d."""
        if len(heights) < 2:
            raise LayoutError(f"{self.name}: a Metal2 link needs two heights")
        covers = [self.via1(x, y, along=y in along) for y in sorted(heights)]
        x0, x1 = covers[0][0], covers[0][2]
        y0, y1 = covers[0][1], covers[-1][3]
        grid = nm(self.rules.grid)
        least = -(-round(self.rules("Mn.d") / DBU / DBU) // (x1 - x0))
        short = max(0, least - (y1 - y0))
        grow = -(-short // (2 * grid)) * grid
        self.box("Metal2", x0, y0 - grow, x1, y1 + grow)
        return x0, y0 - grow, x1, y1 + grow

    def metal2_pin(self, net, box):
        """A Metal2 link of a pin's net as a second port shape, for a pin whose Metal1 lies between
        Metal2 links that leave a router no Via1 onto it."""
        if net not in self.pins:
            raise LayoutError(f"{self.name}: Metal2 pin shape of {net}, which has no Metal1 pin")
        x0, y0, x1, y1 = box
        self.box("Metal2_pin", x0, y0, x1, y1)
        text = db.Text(net, db.Trans((x0 + x1) // 2, (y0 + y1) // 2))
        self.top.shapes(self.layer("Metal2_text")).insert(text)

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


def generator_main(name, build, default_cdl, argv=None):
    """The command line of a cell's layout generator: draw the cell, write its GDS and LEF."""
    from .lef import write_lef
    parser = argparse.ArgumentParser(description=f"Draw {name} and write its GDS and LEF.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--lef")
    parser.add_argument("--cdl", default=str(default_cdl))
    args = parser.parse_args(argv)
    try:
        cell = build(args.cdl)
        cell.write_gds(args.gds)
        if args.lef:
            write_lef(cell.top, args.lef, cell.rules, cell.subckt.directions, order=cell.subckt.ports,
                      antenna=cell.antenna_areas())
    except (LayoutError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
