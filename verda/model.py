"""Small-signal model of the Verda amplifier: two Chebyshev ladders coupled by three gain cells."""
import math
from dataclasses import dataclass

import numpy as np

Z0 = 50.0

# Ladder prototype
ORDER = 7
RIPPLE_DB = 0.1
F_CUTOFF = 4e9

# Coil loss: a fixed series resistance for a quality factor of 8 at 3 GHz
COIL_Q = 8.0
COIL_Q_FREQ = 3e9

# Bench environment and the off-core feed coil
PACKAGE_R = 0.2
PACKAGE_L = 1e-9
FEED_L = 2.2e-6
FEED_R = 2.0
BIAS_TEE_C = 10e-6

MODEL_F_MIN = 1e6
MODEL_F_MAX = 20e9
POINTS_PER_DECADE = 200


# --- Chebyshev low-pass prototype ---------------------------------------------------------------

def chebyshev_g(order, ripple_db):
    """Element values g1..gn of the Chebyshev low-pass prototype (1 ohm, 1 rad/s)."""
    beta = math.log(1 / math.tanh(ripple_db / (40 / math.log(10))))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    return g


@dataclass(frozen=True)
class Ladder:
    coils: tuple   # L1, L3, L5, L7 in H
    shunts: tuple  # C2, C4, C6 in F


def ladder(order=ORDER, ripple_db=RIPPLE_DB, f_cutoff=F_CUTOFF, z0=Z0):
    """Series coil first: odd elements are coils L = Z0 g / wc, even ones shunt nodes C = g / (Z0 wc)."""
    wc = 2 * math.pi * f_cutoff
    g = chebyshev_g(order, ripple_db)
    coils = tuple(z0 * gk / wc for gk in g[0::2])
    shunts = tuple(gk / (z0 * wc) for gk in g[1::2])
    return Ladder(coils, shunts)


def coil_resistance(inductance):
    return 2 * math.pi * COIL_Q_FREQ * inductance / COIL_Q


# --- element equations ------------------------------------------------------------------------

def omega(f):
    return 2 * np.pi * np.asarray(f, dtype=float)


def coil_impedance(f, inductance):
    return coil_resistance(inductance) + 1j * omega(f) * inductance


def capacitor_admittance(f, capacitance):
    return 1j * omega(f) * capacitance


def series(z):
    """ABCD of a series impedance, one matrix a frequency."""
    z = np.asarray(z, dtype=complex)
    m = np.zeros(z.shape + (2, 2), complex)
    m[..., 0, 0] = 1
    m[..., 0, 1] = z
    m[..., 1, 1] = 1
    return m


def shunt(y):
    """ABCD of a shunt admittance."""
    y = np.asarray(y, dtype=complex)
    m = np.zeros(y.shape + (2, 2), complex)
    m[..., 0, 0] = 1
    m[..., 1, 0] = y
    m[..., 1, 1] = 1
    return m


def cascade(*stages):
    total = stages[0]
    for s in stages[1:]:
        total = total @ s
    return total


def abcd_to_y(abcd):
    """Two-port Y of an ABCD matrix (B must not vanish)."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    y = np.empty_like(abcd)
    y[..., 0, 0] = d / b
    y[..., 0, 1] = (b * c - a * d) / b
    y[..., 1, 0] = -1 / b
    y[..., 1, 1] = a / b
    return y


def abcd_to_s(abcd, z0=Z0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1] / z0, abcd[..., 1, 0] * z0, abcd[..., 1, 1]
    den = a + b + c + d
    s = np.empty_like(abcd)
    s[..., 0, 0] = (a + b - c - d) / den
    s[..., 0, 1] = 2 * (a * d - b * c) / den
    s[..., 1, 0] = 2 / den
    s[..., 1, 1] = (-a + b - c + d) / den
    return s


def y_to_s(y, z0=Z0):
    unit = np.eye(y.shape[-1])
    return np.linalg.solve(unit + z0 * y, unit - z0 * y)


# --- blocks -----------------------------------------------------------------------------------

@dataclass(frozen=True)
class GainCell:
    """Cascode cell as a VCCS: gm with one pole (the cascode node), drain conductance and capacitances.

    c_gate and c_drain are the totals seen with the other pin at AC ground, so each holds c_gd.
    """
    gm: float
    tau: float
    gds: float
    c_gate: float
    c_drain: float
    c_gd: float

    def y(self, f):
        jw = 1j * omega(f)
        m = np.zeros(jw.shape + (2, 2), complex)
        m[..., 0, 0] = jw * self.c_gate
        m[..., 0, 1] = -jw * self.c_gd
        m[..., 1, 0] = self.gm / (1 + jw * self.tau) - jw * self.c_gd
        m[..., 1, 1] = self.gds + jw * self.c_drain
        return m


@dataclass(frozen=True)
class Termination:
    """Poly resistor with its capacitance to the substrate at each end."""
    r: float
    c_a: float
    c_b: float


@dataclass(frozen=True)
class Shelf:
    """R_SH bypassed by C_SH, between VDD and R_TD."""
    r: float
    c: float


@dataclass(frozen=True)
class Blocks:
    """What the block simulations give at one corner; index k is cell k, on nodes G2k and D2k."""
    cells: tuple
    gate_trims: tuple
    drain_trims: tuple
    gate_wires: tuple
    drain_wires: tuple
    gate_wire_r: tuple
    drain_wire_r: tuple
    vgb_wire: float
    term_gate: Termination
    term_drain: Termination
    drain_shelf: Shelf
    c_gb: float
    c_dd: float
    r_dd: float


# --- the amplifier as a nodal admittance matrix -----------------------------------------------

NODES = ["P1", "P2", "IN", "G2", "G4", "G6", "GT", "VGB", "OUT", "D2", "D4", "D6", "DT", "DS", "VDD",
         "G2C", "G4C", "G6C", "D2C", "D4C", "D6C"]


class Nodal:
    def __init__(self, f, nodes):
        self.f = np.asarray(f, dtype=float)
        self.index = {n: k for k, n in enumerate(nodes)}
        self.y = np.zeros((len(self.f), len(nodes), len(nodes)), complex)

    def two_port(self, a, b, y2):
        """Stamp a two-port Y between nodes a (port 1) and b (port 2), both referred to ground."""
        i, j = self.index[a], self.index[b]
        self.y[:, i, i] += y2[:, 0, 0]
        self.y[:, i, j] += y2[:, 0, 1]
        self.y[:, j, i] += y2[:, 1, 0]
        self.y[:, j, j] += y2[:, 1, 1]

    def series(self, a, b, z):
        z = np.broadcast_to(np.asarray(z, dtype=complex), self.f.shape)
        self.two_port(a, b, abcd_to_y(series(z)))

    def shunt(self, a, y):
        self.y[:, self.index[a], self.index[a]] += y

    def ports(self, *names):
        """Y between the named nodes, every other node left open (Kron reduction)."""
        keep = [self.index[n] for n in names]
        drop = [k for k in range(self.y.shape[1]) if k not in keep]
        ykk = self.y[:, keep][:, :, keep]
        ykd = self.y[:, keep][:, :, drop]
        ydk = self.y[:, drop][:, :, keep]
        ydd = self.y[:, drop][:, :, drop]
        return ykk - ykd @ np.linalg.solve(ydd, ydk)


def amplifier(f, blocks, lad=None):
    """Nodal matrix of the macro between the test set's ports P1 (IN) and P2 (OUT)."""
    lad = lad or ladder()
    n = Nodal(f, NODES)
    cap = lambda c: capacitor_admittance(f, c)
    gates, drains = ["G2", "G4", "G6"], ["D2", "D4", "D6"]

    def route(pad, inner, c, r):
        """A route as a pi: half its capacitance at each end of its resistance."""
        n.shunt(pad, cap(c / 2))
        n.series(pad, inner, r)
        n.shunt(inner, cap(c / 2))

    # test set's bias tees
    n.series("P1", "IN", 1 / cap(BIAS_TEE_C))
    n.series("P2", "OUT", 1 / cap(BIAS_TEE_C))

    # gate line, terminated by R_TG into VGB
    for a, b, l in zip(["IN"] + gates, gates + ["GT"], lad.coils):
        n.series(a, b, coil_impedance(f, l))
    for node, trim, wire, r in zip(gates, blocks.gate_trims, blocks.gate_wires, blocks.gate_wire_r):
        route(node, node + "C", wire, r)
        n.shunt(node + "C", cap(trim))
    term = blocks.term_gate
    n.series("GT", "VGB", term.r)
    n.shunt("GT", cap(term.c_a))
    n.shunt("VGB", cap(term.c_b + blocks.c_gb + blocks.vgb_wire))

    # drain line, from R_TD and its shelf at VDD to OUT
    for a, b, l in zip(["DT"] + drains, drains + ["OUT"], lad.coils):
        n.series(a, b, coil_impedance(f, l))
    for node, trim, wire, r in zip(drains, blocks.drain_trims, blocks.drain_wires, blocks.drain_wire_r):
        route(node, node + "C", wire, r)
        n.shunt(node + "C", cap(trim))
    term, shelf = blocks.term_drain, blocks.drain_shelf
    n.series("DS", "DT", term.r)
    n.shunt("DS", cap(term.c_a))
    n.shunt("DT", cap(term.c_b))
    n.series("VDD", "DS", 1 / (1 / shelf.r + cap(shelf.c)))

    # VDD network: package to the board, damped C_DD, feed coil to OUT
    n.shunt("VDD", 1 / (PACKAGE_R + 1j * omega(f) * PACKAGE_L))
    n.shunt("VDD", 1 / (blocks.r_dd + 1 / cap(blocks.c_dd)))
    n.series("VDD", "OUT", FEED_R + 1j * omega(f) * FEED_L)

    # gain cells
    for cell, g, d in zip(blocks.cells, gates, drains):
        n.two_port(g + "C", d + "C", cell.y(f))
    return n


def s_parameters(f, blocks, lad=None):
    return y_to_s(amplifier(f, blocks, lad).ports("P1", "P2"))


def model_frequencies(f_min=MODEL_F_MIN, f_max=MODEL_F_MAX, per_decade=POINTS_PER_DECADE):
    decades = math.log10(f_max / f_min)
    return np.logspace(math.log10(f_min), math.log10(f_max), int(round(decades * per_decade)) + 1)


def gate_line_abcd(f, shunt_caps, lad=None):
    """The bare gate line from IN to GT as a cascade: coil, node, coil, node, coil, node, coil."""
    lad = lad or ladder()
    stages = [series(coil_impedance(f, lad.coils[0]))]
    for c, l in zip(shunt_caps, lad.coils[1:]):
        stages += [shunt(capacitor_admittance(f, c)), series(coil_impedance(f, l))]
    return cascade(*stages)


# --- Touchstone ---------------------------------------------------------------------------------

def write_touchstone(path, f, s, z0=Z0, comment=""):
    """Two-port Touchstone 1.0, real and imaginary parts; the data order is S11 S21 S12 S22."""
    s = np.asarray(s)
    if s.shape != (len(f), 2, 2):
        raise ValueError("S must hold one 2 x 2 matrix a frequency")
    with open(path, "w") as out:
        for line in comment.splitlines():
            out.write(f"! {line}\n")
        out.write(f"# Hz S RI R {z0:g}\n")
        for k, fk in enumerate(f):
            row = [s[k, 0, 0], s[k, 1, 0], s[k, 0, 1], s[k, 1, 1]]
            out.write(f"{fk:.9e} " + " ".join(f"{x.real:.9e} {x.imag:.9e}" for x in row) + "\n")
