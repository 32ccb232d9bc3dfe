# ============================================================================
# sizes.py    size files of the drawn cells
# ============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

MAX_FINGER_UM  = 2.0
MIN_FINGER_UM  = 0.15
GATE_LENGTH_UM = 0.13
GRID_UM        = 0.005

# rhigh sheet, head and width loss of the kit's model, b = 0
RHIGH_SHEET_OHM  = 1360.0
RHIGH_HEAD_OHM_M = 1.6e-4
RHIGH_WIDTH_LOSS = 0.04e-6
RHIGH_WIDTH_UM   = 0.5
RHIGH_MIN_L_UM   = 0.96


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Resistor:
    ohms: float
    width_um: float
    length_um: float


@dataclass(frozen=True)
class SwitchFet:
    cell: str
    width_um: float
    fingers: int
    gate: Resistor
    body: Resistor

    @property
    def finger_um(self):
        return self.width_um / self.fingers


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def rhigh_length_um(ohms, width_um=RHIGH_WIDTH_UM):
    width = width_um * 1e-6
    length = (ohms - RHIGH_HEAD_OHM_M / width) * (width - RHIGH_WIDTH_LOSS) / RHIGH_SHEET_OHM
    return snap(length * 1e6)


def rhigh_ohms(length_um, width_um=RHIGH_WIDTH_UM):
    width = width_um * 1e-6
    return RHIGH_HEAD_OHM_M / width + RHIGH_SHEET_OHM * length_um * 1e-6 / (width - RHIGH_WIDTH_LOSS)


def _number(table, key, path):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{path}: '{key}' must be a finite number, found {value!r}")
    return value


def _resistor(table, key, path):
    ohms = _number(table, key, path)
    length = rhigh_length_um(ohms)
    if length < RHIGH_MIN_L_UM:
        raise SizeError(f"{path}: '{key}' = {ohms} ohm needs an rhigh shorter than {RHIGH_MIN_L_UM} um")
    return Resistor(ohms, RHIGH_WIDTH_UM, length)


def read_switch_fet(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizeError(f"{path}: cannot read the size file ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not a TOML size file ({error})") from None
    return switch_fet(table, path)


def switch_fet(table, path):
    """SwitchFet of one size table: a size file, or one device of a sizing file."""
    cell = table.get("cell")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise SizeError(f"{path}: 'cell' must name the cell, found {cell!r}")
    width = _number(table, "width_um", path)
    fingers = table.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizeError(f"{path}: 'fingers' must be a whole number of at least 1, found {fingers!r}")

    finger = width / fingers
    if finger > MAX_FINGER_UM + 1e-9:
        raise SizeError(f"{path}: finger width {finger:.4g} um is over the {MAX_FINGER_UM} um limit")
    if finger < MIN_FINGER_UM - 1e-9:
        raise SizeError(f"{path}: finger width {finger:.4g} um is under the kit's {MIN_FINGER_UM} um")
    if abs(finger - snap(finger)) > 1e-9:
        raise SizeError(f"{path}: finger width {finger:.6g} um is off the {GRID_UM} um grid")

    return SwitchFet(cell, width, fingers, _resistor(table, "gate_res_ohm", path), _resistor(table, "body_res_ohm", path))


# ----------------------------------------------------------------------------
# Floorplan of the isolated well
# ----------------------------------------------------------------------------
# The generator places the tap, the transistor, its gate strap and the source
# and drain buses inside the isolbox with these distances, and the schematic's
# isolbox takes the same l and w, so both are derived here.

FET_END_UM     = 0.34    # nmos PCell, channel edge to the diffusion's end
FET_SD_UM      = 0.38    # between two gates
WELL_WIDTH_UM  = 1.05
ISO_MARGIN_UM  = 1.00
TAP_WIDTH_UM   = 0.78
TAP_GAP_UM     = 1.00
PSD_ENC_UM     = 0.10
STRAP_LOW_UM   = 0.70
BUS_WIDTH_UM   = 3.00    # source and drain buses, Metal1 to Metal4
BUS_GAP_UM     = 0.30    # diffusion's top edge to the drain bus
BUS_MARGIN_UM  = 0.30    # bus to the isolbox's inner edge


def diffusion_um(fet):
    return round(2 * FET_END_UM + fet.fingers * GATE_LENGTH_UM + (fet.fingers - 1) * FET_SD_UM, 6)


def isolbox_um(fet):
    """(l, w) of the isolbox PCell: l across the fingers, w along them."""
    inner_x = PSD_ENC_UM + TAP_WIDTH_UM + TAP_GAP_UM + diffusion_um(fet) + 2 * ISO_MARGIN_UM
    inner_y = STRAP_LOW_UM + fet.finger_um + BUS_GAP_UM + 2 * (BUS_WIDTH_UM + BUS_MARGIN_UM)
    return round(inner_x + 2 * WELL_WIDTH_UM, 3), round(inner_y + 2 * WELL_WIDTH_UM, 3)
