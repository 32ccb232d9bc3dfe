# ============================================================================
# twoport.py    lumped two-port algebra and the three-port switch
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

Z0 = 50.0

ANT = 0
TX  = 1
RX  = 2

WORST = {
    "il_tx_db":     "max",
    "il_rx_db":     "max",
    "iso_tx_rx_db": "min",
    "rl_tx_db":     "min",
    "rl_rx_db":     "min",
    "off_tx_db":    "min",
    "off_rx_db":    "min",
}


# ----------------------------------------------------------------------------
# ABCD algebra
# ----------------------------------------------------------------------------

def _matrix(a, b, c, d):
    parts = [np.asarray(value, dtype=complex) for value in (a, b, c, d)]
    matrix = np.empty(np.broadcast_shapes(*(part.shape for part in parts)) + (2, 2), dtype=complex)
    for index, part in enumerate(parts):
        matrix[..., index // 2, index % 2] = part
    return matrix


def series_abcd(z):
    return _matrix(1, z, 0, 1)


def shunt_abcd(y):
    return _matrix(1, 0, y, 1)


def cascade(items):
    """Product of the ABCD matrices of elements or ABCD arrays, in order."""
    product = np.eye(2, dtype=complex)
    for item in items:
        if isinstance(item, ELEMENTS):
            matrix = item.abcd()
        elif isinstance(item, np.ndarray) and item.ndim >= 2 and item.shape[-2:] == (2, 2):
            matrix = item
        else:
            raise TypeError(f"cascade takes elements or (..., 2, 2) ABCD arrays, not {item!r}")
        product = product @ matrix
    return product


def s_from_abcd(abcd, z0=Z0):
    abcd = np.asarray(abcd)
    if abcd.ndim < 2 or abcd.shape[-2:] != (2, 2):
        raise ValueError(f"ABCD array must have shape (..., 2, 2), not {abcd.shape}")
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    b_norm = b / z0
    c_norm = c * z0
    delta = a + b_norm + c_norm + d
    s11 = (a + b_norm - c_norm - d) / delta
    s12 = 2 * (a * d - b * c) / delta
    s21 = 2 / delta
    s22 = (-a + b_norm - c_norm + d) / delta
    return _matrix(s11, s12, s21, s22)


def loss_db(s):
    return -20 * np.log10(np.abs(s))


# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

# Design of a KA band SPDT switch, section 2.2, prints the shunt off-state loss
# as 10 log10[1 + pi f C z0^2] and the reactive term as (jX/2Z0)^2. Both are
# re-derived here from |S21| of the ABCD form, which squares pi f C z0 and X/2Z0.

def series_loss_db(r, x, z0=Z0):
    return 10 * np.log10((1 + r / (2 * z0)) ** 2 + (x / (2 * z0)) ** 2)


def shunt_loss_db(g, b, z0=Z0):
    y0 = 1 / z0
    return 10 * np.log10((1 + g / (2 * y0)) ** 2 + (b / (2 * y0)) ** 2)


def shunt_off_loss_db(frequency_hz, capacitance_f, z0=Z0):
    return 10 * np.log10(1 + (math.pi * np.asarray(frequency_hz) * capacitance_f * z0) ** 2)


# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

def _value(value, name):
    if value is None or isinstance(value, (bool, str, bytes)):
        raise TypeError(f"{name} must be a complex number or array, not {value!r}")
    array = np.asarray(value)
    if array.dtype.kind not in "iufc":
        raise TypeError(f"{name} must be a complex number or array, not {value!r}")
    return array.astype(complex)


def _elements(items, where):
    if not isinstance(items, (tuple, list)):
        raise TypeError(f"{where} must be a tuple of elements, not {items!r}")
    for item in items:
        if not isinstance(item, ELEMENTS):
            raise TypeError(f"{where} holds {item!r}, which is not a Series, Shunt, Pi or ShuntPath")
    return tuple(items)


@dataclass(frozen=True)
class Series:
    z: object

    def __post_init__(self):
        object.__setattr__(self, "z", _value(self.z, "Series z"))

    def abcd(self):
        return series_abcd(self.z)

    def reversed(self):
        return self


@dataclass(frozen=True)
class Shunt:
    y: object

    def __post_init__(self):
        object.__setattr__(self, "y", _value(self.y, "Shunt y"))

    def abcd(self):
        return shunt_abcd(self.y)

    def reversed(self):
        return self


@dataclass(frozen=True)
class Pi:
    z: object
    ya: object
    yb: object

    def __post_init__(self):
        for name in ("z", "ya", "yb"):
            object.__setattr__(self, name, _value(getattr(self, name), f"Pi {name}"))

    def abcd(self):
        return shunt_abcd(self.ya) @ series_abcd(self.z) @ shunt_abcd(self.yb)

    def reversed(self):
        return Pi(self.z, self.yb, self.ya)


@dataclass(frozen=True)
class ShuntPath:
    elements: tuple

    def __post_init__(self):
        elements = _elements(self.elements, "ShuntPath")
        if not elements:
            raise ValueError("ShuntPath has no elements")
        if not any(isinstance(element, (Series, Pi)) for element in elements):
            raise ValueError("ShuntPath has no Series or Pi element, so it shorts its node to ground")
        object.__setattr__(self, "elements", elements)

    def admittance(self):
        chain = cascade(self.elements)
        return chain[..., 1, 1] / chain[..., 0, 1]

    def abcd(self):
        return shunt_abcd(self.admittance())

    def reversed(self):
        return self


ELEMENTS = (Series, Shunt, Pi, ShuntPath)


# ----------------------------------------------------------------------------
# Three-port switch
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Switch:
    tx: tuple
    rx: tuple
    ant: tuple = ()
    feed: tuple = ()

    def __post_init__(self):
        for name in ("tx", "rx"):
            arm = _elements(getattr(self, name), f"{name} arm")
            if not any(isinstance(element, (Series, Pi)) for element in arm):
                raise ValueError(f"{name} arm has no Series or Pi element, so its port is the antenna node")
            object.__setattr__(self, name, arm)
        ant = _elements(self.ant, "ant")
        for element in ant:
            if not isinstance(element, (Shunt, ShuntPath)):
                raise TypeError(f"ant holds {element!r}, but only Shunt or ShuntPath can sit at the antenna node")
        object.__setattr__(self, "ant", ant)
        object.__setattr__(self, "feed", _elements(self.feed, "feed"))


def _input_admittance(abcd, z0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (c * z0 + d) / (a * z0 + b)


def cascade_s(switch, z0=Z0):
    """Three-port S matrix (ANT, TX, RX) from two-port cascades.

    The feed runs from the ANT port to the junction of the arms, where the
    ant elements sit."""
    tx = cascade(switch.tx)
    rx = cascade(switch.rx)
    ant = cascade(switch.ant)
    feed = cascade(switch.feed)
    tx_back = cascade(element.reversed() for element in reversed(switch.tx))
    feed_back = cascade(element.reversed() for element in reversed(switch.feed))

    ant_tx = s_from_abcd(feed @ ant @ shunt_abcd(_input_admittance(rx, z0)) @ tx, z0)
    ant_rx = s_from_abcd(feed @ ant @ shunt_abcd(_input_admittance(tx, z0)) @ rx, z0)
    tx_rx  = s_from_abcd(tx_back @ shunt_abcd(_input_admittance(feed_back, z0)) @ ant @ rx, z0)

    shape = np.broadcast_shapes(ant_tx.shape, ant_rx.shape, tx_rx.shape)
    s = np.zeros(shape[:-2] + (3, 3), dtype=complex)
    s[..., ANT, ANT] = ant_tx[..., 0, 0]
    s[..., ANT, TX]  = ant_tx[..., 0, 1]
    s[..., TX, ANT]  = ant_tx[..., 1, 0]
    s[..., TX, TX]   = ant_tx[..., 1, 1]
    s[..., ANT, RX]  = ant_rx[..., 0, 1]
    s[..., RX, ANT]  = ant_rx[..., 1, 0]
    s[..., RX, RX]   = ant_rx[..., 1, 1]
    s[..., TX, RX]   = tx_rx[..., 0, 1]
    s[..., RX, TX]   = tx_rx[..., 1, 0]
    return s


# ----------------------------------------------------------------------------
# Nodal solution
# ----------------------------------------------------------------------------

class _Netlist:
    def __init__(self):
        self.nodes = 1
        self.branches = []

    def node(self):
        self.nodes += 1
        return self.nodes - 1

    def add(self, first, second, admittance):
        if first is not None:
            self.branches.append((first, second, admittance))

    def place(self, elements, node, grounded):
        """Place a chain from node on, ending at ground if grounded, and return its far node."""
        last = max((index for index, element in enumerate(elements) if isinstance(element, (Series, Pi))), default=None)
        for index, element in enumerate(elements):
            # Elements past the last series part of a grounded chain sit on
            # ground, so they are dropped.
            if node is None:
                break
            if isinstance(element, Shunt):
                self.add(node, None, element.y)
                continue
            if isinstance(element, ShuntPath):
                self.place(element.elements, node, True)
                continue
            if not isinstance(element, (Series, Pi)):
                raise TypeError(f"{element!r} is not a Series, Shunt, Pi or ShuntPath")

            far = None if grounded and index == last else self.node()
            if isinstance(element, Pi):
                self.add(node, None, element.ya)
                self.add(far, None, element.yb)
            self.add(node, far, 1 / element.z)
            node = far
        return node

    def matrix(self):
        shape = np.broadcast_shapes(*(np.shape(admittance) for _, _, admittance in self.branches))
        y = np.zeros(shape + (self.nodes, self.nodes), dtype=complex)
        for first, second, admittance in self.branches:
            y[..., first, first] += admittance
            if second is not None:
                y[..., second, second] += admittance
                y[..., first, second] -= admittance
                y[..., second, first] -= admittance
        return y


def nodal_s(switch, z0=Z0):
    """Three-port S matrix (ANT, TX, RX) from the nodal admittance matrix."""
    netlist = _Netlist()
    junction = netlist.place(switch.feed, 0, False)
    netlist.place(switch.ant, junction, False)
    ports = [0, netlist.place(switch.tx, junction, False), netlist.place(switch.rx, junction, False)]

    return s_of_y(reduced(netlist.matrix(), ports), z0)


def reduced(y, outer):
    """The (..., n, n) admittance matrix y seen at the nodes outer, every other node eliminated."""
    inner = [node for node in range(y.shape[-1]) if node not in outer]
    y_ports = np.take(np.take(y, outer, axis=-2), outer, axis=-1)
    if inner:
        y_inner = np.take(np.take(y, inner, axis=-2), inner, axis=-1)
        y_across = np.take(np.take(y, outer, axis=-2), inner, axis=-1)
        y_back = np.take(np.take(y, inner, axis=-2), outer, axis=-1)
        y_ports = y_ports - y_across @ np.linalg.solve(y_inner, y_back)
    return y_ports


def s_of_y(y, z0=Z0):
    identity = np.eye(y.shape[-1])
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(tx_mode, rx_mode, z0=Z0, method=cascade_s):
    """Switch figures over frequency in dB, from a transmit-mode and a receive-mode switch."""
    return figures_of_s(method(tx_mode, z0), method(rx_mode, z0))


def figures_of_s(transmit_s, receive_s):
    """Switch figures over frequency in dB, from the (..., 3, 3) S matrices (ANT, TX, RX) of both modes."""
    transmit = loss_db(transmit_s)
    receive = loss_db(receive_s)
    return {
        "il_tx_db":     transmit[..., TX, ANT],
        "il_rx_db":     receive[..., RX, ANT],
        "iso_tx_rx_db": transmit[..., RX, TX],
        "rl_tx_db":     np.minimum(transmit[..., ANT, ANT], transmit[..., TX, TX]),
        "rl_rx_db":     np.minimum(receive[..., ANT, ANT], receive[..., RX, RX]),
        "off_tx_db":    receive[..., TX, ANT] - transmit[..., TX, ANT],
        "off_rx_db":    transmit[..., RX, ANT] - receive[..., RX, ANT],
    }


def worst(figures):
    """Worst point over frequency of each figure, by WORST."""
    result = {}
    for name, values in figures.items():
        if name not in WORST:
            raise ValueError(f"unknown figure '{name}'")
        if np.iscomplexobj(values):
            raise ValueError(f"figure '{name}' is complex")
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"figure '{name}' is not numeric: {values!r}") from error
        if array.size == 0:
            raise ValueError(f"figure '{name}' is empty")
        if np.isnan(array).any():
            raise ValueError(f"figure '{name}' holds NaN")
        result[name] = float(array.max() if WORST[name] == "max" else array.min())
    return result


# ----------------------------------------------------------------------------
# General nodal network
# ----------------------------------------------------------------------------

TWO_TERMINAL = np.array([[1, -1], [-1, 1]], dtype=complex)


class Circuit:
    """Admittances between named nodes over frequency, with ground as None.

    Each element carries a tag, so a solution can leave some out."""

    def __init__(self):
        self.nodes = {}
        self.elements = []

    def node(self, name):
        if name is None:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def add(self, first, second, admittance, tag=""):
        """A two-terminal admittance; second None ties it to ground."""
        if first is None and second is None:
            return
        value = _value(admittance, f"admittance of {tag or first}")
        self.elements.append((tag, (self.node(first), self.node(second)), value[..., None, None] * TWO_TERMINAL))

    def add_block(self, names, matrix, tag=""):
        """An n-port by its (..., n, n) admittance matrix against ground; a name of None is a grounded port."""
        matrix = np.asarray(matrix, dtype=complex)
        if matrix.ndim < 2 or matrix.shape[-2:] != (len(names), len(names)):
            raise ValueError(f"{tag}: a block of {len(names)} ports needs an (..., {len(names)}, {len(names)}) matrix")
        self.elements.append((tag, tuple(self.node(name) for name in names), matrix))

    def matrix(self, leave_out=()):
        kept = [element for element in self.elements if element[0] not in leave_out]
        if not kept:
            raise ValueError("the circuit holds no element")
        shape = np.broadcast_shapes(*(np.shape(value)[:-2] for _, _, value in kept))
        y = np.zeros(shape + (len(self.nodes), len(self.nodes)), dtype=complex)
        for _, nodes, value in kept:
            for row, here in enumerate(nodes):
                if here is None:
                    continue
                for column, there in enumerate(nodes):
                    if there is not None:
                        y[..., here, there] += value[..., row, column]
        return y

    def port_admittance(self, ports, leave_out=()):
        """(..., n, n) admittance matrix at the named ports, every other node eliminated."""
        missing = [port for port in ports if port not in self.nodes]
        if missing:
            raise ValueError(f"the circuit has no node {', '.join(missing)}")
        return reduced(self.matrix(leave_out), [self.nodes[port] for port in ports])

    def s(self, ports, z0=Z0, leave_out=()):
        return s_of_y(self.port_admittance(ports, leave_out), z0)
