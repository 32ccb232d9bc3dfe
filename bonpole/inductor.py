# ============================================================================
# inductor.py    inductor2 model and resonator closed form
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

from bonpole.fit import FREQUENCY_HZ

MU0 = 4e-7 * math.pi

# Current-sheet coefficients of the octagon (Mohan et al., Simple accurate
# expressions for planar spiral inductances, 1999, table 2)
SHEET_C1 = 1.07
SHEET_C2 = 2.29
SHEET_C3 = 0.00
SHEET_C4 = 0.19

# Stated assumption: no field solver is installed
QUALITY = 15.0

# TopMetal2 to substrate, typical style of the kit's Magic extraction rules
AREA_CAP_F_UM2 = 3.233e-18
EDGE_CAP_F_UM  = 31.175e-18

# inductor2 PCell: minimum width and space, and its drawing grids
MIN_WIDTH_UM   = 2.0
MIN_SPACE_UM   = 2.1
GRID_UM        = 0.005
EVEN_GRID_UM   = 0.01     # w and d are drawn as twice a half on GRID_UM
MAX_TURNS      = 10

# cap_cmim: area and edge capacitance at the typical corner, minimum side
CMIM_AREA_F_UM2 = 1.5e-15
CMIM_EDGE_F_UM  = 40e-18
CMIM_MIN_UM     = 1.14

OCTAGON_SIDE = math.tan(math.pi / 8)    # side of a regular octagon over its width across flats


class InductorError(ValueError):
    pass


def _floor(value_um, grid=GRID_UM):
    """The PCell's GridFix: down to the grid, with a small allowance for rounding."""
    return math.floor(value_um / grid + 1e-6) * grid


def _on_grid(value_um, grid):
    return abs(value_um / grid - round(value_um / grid)) < 1e-6


def min_diameter_um(w_um, s_um, turns):
    """Smallest inner diameter that the inductor2 PCell draws; it enlarges any d below this."""
    root2 = math.sqrt(2)
    if turns == 1:
        return 2 * _floor((s_um + 2 * w_um) * (1 + root2) / 2 + 0.02)
    crossing = _floor(w_um / root2 + s_um / 2) + _floor(s_um * 0.4143)
    if turns == 2:
        return _floor((crossing + 0.02 + w_um) * 2 * (1 + root2) + 0.01)
    return _floor((crossing * 2 + 2 * s_um + 4 * w_um) * (1 + root2))


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spiral:
    w_um: float
    s_um: float
    d_um: float
    turns: int

    def __post_init__(self):
        for name in ("w_um", "s_um", "d_um"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InductorError(f"inductor2 {name[0]} must be a number, not {value!r}")
        if isinstance(self.turns, bool) or not isinstance(self.turns, int) or not 1 <= self.turns <= MAX_TURNS:
            raise InductorError(f"inductor2 nr_r must be a whole number from 1 to {MAX_TURNS}, not {self.turns!r}")
        if self.w_um < MIN_WIDTH_UM - 1e-9 or self.s_um < MIN_SPACE_UM - 1e-9:
            raise InductorError(f"inductor2 w = {self.w_um:g} um and s = {self.s_um:g} um: the PCell's least are "
                                f"{MIN_WIDTH_UM:g} and {MIN_SPACE_UM:g} um")
        least = min_diameter_um(self.w_um, self.s_um, self.turns)
        for name, grid in (("w_um", EVEN_GRID_UM), ("s_um", GRID_UM), ("d_um", EVEN_GRID_UM)):
            value = getattr(self, name)
            # The PCell draws its least d as found, which may lie on an odd 5 nm step
            if not _on_grid(value, grid) and not (name == "d_um" and abs(value - least) < 1e-9):
                raise InductorError(f"inductor2 {name[0]} = {value:g} um is off its {grid:g} um grid, "
                                    f"so the PCell would draw another size")
        if self.d_um < least - 1e-9:
            raise InductorError(f"inductor2 d = {self.d_um:g} um is below the PCell's least {least:g} um "
                                f"for w = {self.w_um:g}, s = {self.s_um:g}, nr_r = {self.turns}")

    @property
    def outer_um(self):
        return self.d_um + 2 * self.turns * self.w_um + 2 * (self.turns - 1) * self.s_um

    @property
    def track_um(self):
        """Length of the turns along their centre lines, crossings left out."""
        n = self.turns
        return 8 * OCTAGON_SIDE * (n * (self.d_um + self.w_um) + n * (n - 1) * (self.w_um + self.s_um))


def inductance_h(spiral):
    """Current-sheet inductance of the octagon, leads left out."""
    inner, outer = spiral.d_um * 1e-6, spiral.outer_um * 1e-6
    mean, fill = (inner + outer) / 2, (outer - inner) / (outer + inner)
    sheet = math.log(SHEET_C2 / fill) + SHEET_C3 * fill + SHEET_C4 * fill ** 2
    return MU0 * spiral.turns ** 2 * mean * SHEET_C1 / 2 * sheet


def series_resistance_ohm(spiral, quality=QUALITY, frequency_hz=FREQUENCY_HZ):
    return 2 * math.pi * frequency_hz * inductance_h(spiral) / quality


def substrate_capacitance_f(spiral):
    """Capacitance of one terminal to the substrate: half of the turns' area and edges."""
    track = spiral.track_um
    return (AREA_CAP_F_UM2 * track * spiral.w_um + EDGE_CAP_F_UM * 2 * track) / 2


# ----------------------------------------------------------------------------
# Resonator closed form
# ----------------------------------------------------------------------------

def resonance_hz(inductance, capacitance, resistance=0.0):
    """Where an inductance with series resistance, across a capacitance, has no susceptance."""
    if inductance <= 0 or capacitance <= 0 or resistance < 0:
        raise InductorError(f"no resonance with L = {inductance:.4g} H, R = {resistance:.4g} ohm and C = {capacitance:.4g} F")
    square = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
    if square <= 0:
        raise InductorError(f"L = {inductance:.4g} H with R = {resistance:.4g} ohm across {capacitance:.4g} F never resonates")
    return math.sqrt(square) / (2 * math.pi)


def tuning_capacitance_f(inductance, node_capacitance, frequency_hz=FREQUENCY_HZ, resistance=0.0):
    """Ctune that makes the inductor, with its series resistance, resonate with the node and Ctune at frequency_hz."""
    omega = 2 * math.pi * frequency_hz
    tune = inductance / (resistance ** 2 + (omega * inductance) ** 2) - node_capacitance
    if tune <= 0:
        raise InductorError(f"{inductance * 1e12:.4g} pH resonates with the node's {node_capacitance * 1e15:.4g} fF "
                            f"below {frequency_hz / 1e9:g} GHz, so no Ctune tunes it; draw a smaller inductor")
    return tune


def cmim_capacitance_f(w_um, l_um, area_factor=1.0):
    """cap_cmim of w by l; area_factor scales the area part, as the kit's cap corners do."""
    return CMIM_AREA_F_UM2 * area_factor * w_um * l_um + CMIM_EDGE_F_UM * 2 * (w_um + l_um)


def cmim_side_um(capacitance):
    """Side of the square cap_cmim nearest to capacitance, on the grid."""
    area, edge = CMIM_AREA_F_UM2, 4 * CMIM_EDGE_F_UM
    side = (-edge + math.sqrt(edge ** 2 + 4 * area * capacitance)) / (2 * area)
    side = round(side / GRID_UM) * GRID_UM
    if side < CMIM_MIN_UM - 1e-9:
        raise InductorError(f"{capacitance * 1e15:.4g} fF needs a cap_cmim of {side:g} um, below its least {CMIM_MIN_UM:g} um")
    return round(side, 3)


# ----------------------------------------------------------------------------
# Lead inductance
# ----------------------------------------------------------------------------
# Grover's expressions for straight bars of rectangular section (Inductance
# calculations, chapter on straight conductors), in SI units. A lead pair
# carries the current out and back, so its loop inductance is twice the
# self inductance of one bar less the mutual inductance of the two.

METAL_THICKNESS_UM = {"TopMetal1": 2.0, "TopMetal2": 3.0}


def bar_inductance_h(length_um, width_um, thickness_um):
    length, section = length_um * 1e-6, (width_um + thickness_um) * 1e-6
    if min(length_um, width_um, thickness_um) <= 0:
        raise InductorError(f"a bar of {length_um:g} um by {width_um:g} um by {thickness_um:g} um has no inductance")
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


def mutual_inductance_h(length_um, spacing_um):
    """Two parallel filaments of equal length, spacing_um apart."""
    if length_um <= 0 or spacing_um <= 0:
        raise InductorError(f"no mutual inductance for {length_um:g} um at {spacing_um:g} um")
    ratio = length_um / spacing_um
    return MU0 / (2 * math.pi) * length_um * 1e-6 * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def pair_inductance_h(length_um, width_um, thickness_um, spacing_um):
    """Loop inductance of two parallel bars, spacing_um centre to centre, carrying opposite currents."""
    if spacing_um <= width_um:
        raise InductorError(f"bars {width_um:g} um wide cannot lie {spacing_um:g} um apart")
    return 2 * (bar_inductance_h(length_um, width_um, thickness_um) - mutual_inductance_h(length_um, spacing_um))


# ----------------------------------------------------------------------------
# SPICE model
# ----------------------------------------------------------------------------

def library(quality=QUALITY):
    """The subcircuit inductor2 with the model's expressions in ngspice's form, its series R set by quality."""
    if isinstance(quality, bool) or not isinstance(quality, (int, float)) or not math.isfinite(quality) or quality <= 0:
        raise InductorError(f"the inductor2 model needs a positive Q, not {quality!r}")
    first = "* inductor2.lib    generated by bonpole inductor from bonpole/inductor.py; do not edit"
    side = 8 * OCTAGON_SIDE
    return "\n".join([
        first,
        f"* Octagonal spiral: current-sheet inductance (Mohan et al., 1999), series R for Q = {quality:g}",
        f"* at {FREQUENCY_HZ / 1e9:g} GHz, and half the turns' TopMetal2 capacitance to substrate at each terminal.",
        "* Leads, crossings and the capacitance between turns are not modelled.",
        "",
        ".subckt inductor2 la lb sub w=2u s=2.1u d=15.48u nr_r=1",
        ".param dout  = 'd + 2*nr_r*w + 2*(nr_r - 1)*s'",
        ".param fill  = '(dout - d)/(dout + d)'",
        f".param lsh   = '{MU0:.10g}*nr_r*nr_r*(d + dout)/2*{SHEET_C1:g}/2"
        f"*(ln({SHEET_C2:g}/fill) + {SHEET_C3:g}*fill + {SHEET_C4:g}*fill*fill)'",
        f".param track = '{side:.10g}*(nr_r*(d + w) + nr_r*(nr_r - 1)*(w + s))'",
        f".param csub  = '({AREA_CAP_F_UM2 * 1e12:.10g}*track*w + {EDGE_CAP_F_UM * 1e6:.10g}*2*track)/2'",
        f".param rsr   = '{2 * math.pi * FREQUENCY_HZ:.10g}*lsh/{quality:g}'",
        "R1 la mid 'rsr'",
        "L1 mid lb 'lsh'",
        "C1 la sub 'csub'",
        "C2 lb sub 'csub'",
        ".ends inductor2",
        "",
    ])


def write_library(path, quality=QUALITY):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library(quality))
