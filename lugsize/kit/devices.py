# =============================================================================
# lugsize/kit/devices.py
# Geometry of the kit generators' devices
# =============================================================================
"""Where the kit's Magic generators put a device's shapes.

Each class gives the gencell call for one device and the places that the
layout connects to: contact columns, pads and plates, in nanometres about the
device's own centre. The generators draw about the centre, so each half of a
size rounds up to the 5 nm grid (drawing.half_up), as Magic's box commands do. The
generated Tcl checks every placed cell's bounding box against `cell_box`, so a
kit whose generator draws otherwise stops the build.
"""

from dataclasses import dataclass

from lugsize.kit import drawing
from lugsize.kit.drawing import LayoutError


# -----------------------------------------------------------------------------
# Boxes
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def _size(value, name, least, most=None):
    """A record size in nanometres, checked against what the generator draws."""
    length = drawing.nm(value)
    if length % drawing.GRID:
        raise LayoutError(f"{name} = {value} um is off the {drawing.GRID} nm grid")
    drawn = 2 * drawing.half_up(length)
    if drawn - length > drawing.DRAWN_TOLERANCE * length:
        raise LayoutError(f"{name} = {value} um is drawn {drawn / 1000} um, as the generators centre each "
                          f"device; use a multiple of {2 * drawing.GRID / 1000} um")
    if length < least:
        raise LayoutError(f"{name} = {value} um is below the kit's {least / 1000} um")
    if most is not None and length > most:
        raise LayoutError(f"{name} = {value} um is above the kit's {most / 1000} um")
    return length


# -----------------------------------------------------------------------------
# Transistor finger
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Finger:
    """One gate (nf 1, m 1), gate contact on top, no guard ring."""
    kind:  drawing.MosKind
    w:     int
    l:     int

    @classmethod
    def of(cls, model, w, l, name):
        kind = drawing.MOSFETS.get(model)
        if kind is None:
            raise LayoutError(f"{name}: no generator known for {model}")
        return cls(kind, _size(w, f"{name}.w", kind.width_min), _size(l, f"{name}.l", kind.length_min))

    @property
    def generator(self):
        return self.kind.model

    def parameters(self):
        return {"w": self.w / 1000, "l": self.l / 1000, "nf": 1, "m": 1, "guard": 0, "topc": 1, "botc": 0}

    @property
    def shift(self):
        """How far below the cell origin the generator puts the gate centre."""
        return drawing.half_up(self.kind.gate_to_poly + drawing.POLY_PAD_HALF - drawing.GATE_EXTENSION)

    @property
    def contact(self):
        """Gate centre to either diffusion contact centre."""
        return drawing.half_up(self.l) + drawing.GATE_TO_DIFF_CONTACT

    @property
    def diffusion_half(self):
        return self.contact + drawing.DIFF_CONTACT_HALF

    @property
    def pad_y(self):
        """Gate centre to the gate contact centre."""
        return drawing.half_up(self.w) + self.kind.gate_to_poly

    @property
    def poly_pad_half(self):
        return drawing.half_up(max(self.l - 2 * drawing.POLY_SURROUND, drawing.POLY_PAD_MIN)) + drawing.POLY_SURROUND

    @property
    def poly_top(self):
        return self.pad_y + drawing.POLY_PAD_HALF

    @property
    def poly_bottom(self):
        return -(drawing.half_up(self.w) + drawing.GATE_EXTENSION)

    def cell_box(self):
        """Bounding box about the gate centre: poly and diffusion, or the n-well."""
        box = Box(-self.diffusion_half, self.poly_bottom, self.diffusion_half, self.poly_top)
        if self.kind.polarity == "p":
            box = Box(box.x0 - drawing.WELL_SURROUND, box.y0 - drawing.WELL_SURROUND,
                      box.x1 + drawing.WELL_SURROUND, self.pad_y + drawing.WELL_SURROUND)
        return box


def pitch(left, right, shared):
    """Gate centre to gate centre of neighbouring fingers."""
    if shared:
        return left.contact + right.contact
    return left.diffusion_half + drawing.DIFF_SPACING + right.diffusion_half


def can_share(left, right):
    """Whether two fingers can share one diffusion contact."""
    if left.w != right.w:
        return False
    gap = pitch(left, right, True) - left.poly_pad_half - right.poly_pad_half
    return gap >= drawing.POLY_SPACING


# -----------------------------------------------------------------------------
# Resistor unit
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class ResistorUnit:
    """One sky130_fd_pr__res_xhigh_po_<code> body, contacts at both ends."""
    code:  str
    w:     int
    l:     int

    @classmethod
    def of(cls, model, l, name, widths):
        code = model.removeprefix(drawing.RESISTOR_PREFIX)
        if not model.startswith(drawing.RESISTOR_PREFIX) or code not in widths:
            raise LayoutError(f"{name}: no generator known for {model}")
        return cls(code, drawing.nm(widths[code]), _size(l, f"{name}.l", drawing.RESISTOR_LENGTH_MIN))

    @property
    def generator(self):
        return drawing.RESISTOR_PREFIX + self.code

    def parameters(self):
        return {"l": self.l / 1000, "nx": 1, "m": 1, "guard": 0}

    @property
    def body_half(self):
        return drawing.half_up(self.l + 2 * drawing.RESISTOR_DELTA)

    @property
    def pad_y(self):
        """Centre to either end contact centre."""
        return self.body_half + drawing.RESISTOR_TO_CONTACT

    def cell_box(self):
        end = self.pad_y + drawing.RESISTOR_END_HALF
        return Box(-drawing.half_up(self.w), -end, drawing.half_up(self.w), end)


# -----------------------------------------------------------------------------
# MIM capacitor
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Capacitor:
    """m units of sky130_fd_pr__cap_mim_m3_1 stacked, plates joined on metal 4."""
    w:     int
    l:     int
    m:     int

    @classmethod
    def of(cls, w, l, m, name):
        if m < 1:
            raise LayoutError(f"{name}: m = {m} is not a unit count")
        return cls(_size(w, f"{name}.w", drawing.CAP_SIZE_MIN, drawing.CAP_SIZE_MAX),
                   _size(l, f"{name}.l", drawing.CAP_SIZE_MIN, drawing.CAP_SIZE_MAX), int(m))

    generator = drawing.CAP_MODEL

    def parameters(self):
        return {"w": self.w / 1000, "l": self.l / 1000, "nx": 1, "ny": self.m}

    @property
    def shift(self):
        """The generator centres the plate and its via3 column together."""
        return (drawing.CAP_END_SPACING + drawing.CAP_CONTACT // 2 + drawing.CAP_END_SURROUND) // 2

    @property
    def half_w(self):
        return drawing.half_up(self.w)

    @property
    def half_l(self):
        return drawing.half_up(self.l)

    @property
    def unit_pitch(self):
        return 2 * self.half_l + 2 * drawing.CAP_BOTTOM_SURROUND + drawing.CAP_SPACING

    def unit_centres(self):
        first = -(self.m - 1) * self.unit_pitch // 2
        return [first + index * self.unit_pitch for index in range(self.m)]

    @property
    def plate_x(self):
        """Left and right edges of the bottom plate (metal 3)."""
        return (-self.half_w - drawing.CAP_BOTTOM_SURROUND - self.shift,
                self.half_w + drawing.CAP_BOTTOM_SURROUND + drawing.CAP_END_SPACING + drawing.CAP_CONTACT // 2
                + drawing.CAP_END_SURROUND - self.shift)

    @property
    def top_x(self):
        """Centre of the top plate (metal 4)."""
        return -self.shift

    @property
    def top_half(self):
        """Half width and half height of the top plate's metal 4."""
        inset = drawing.CAP_CONTACT_SURROUND - drawing.CAP_TOP_SURROUND
        return self.half_w - inset, self.half_l - inset

    @property
    def bottom_contact_x(self):
        """Centre of the via3 column that brings the bottom plate to metal 4."""
        return self.half_w + drawing.CAP_BOTTOM_SURROUND + drawing.CAP_END_SPACING - self.shift

    @property
    def bottom_contact_half(self):
        return drawing.CAP_CONTACT // 2 + drawing.CAP_METAL_SURROUND

    @property
    def metal4_reach(self):
        """Highest metal 4 above the centre: plate ends, or the joining strips of a stack."""
        if self.m == 1:
            return self.half_l + drawing.CAP_BOTTOM_SURROUND
        return self.unit_centres()[-1] + self.unit_pitch // 2

    def cell_box(self):
        left, right = self.plate_x
        return Box(left, -self.metal4_reach, right, self.metal4_reach)
