"""Replica legs and comparator of the impedance calibration"""

from dataclasses import dataclass
from typing import Optional

import numpy as np

CODES = 128
VDD = 0.7
RREF = 4500.0
R_MIDDLE = 1500.0

# Leg trim at tt, 2501 to 890 Ohm over codes 0 to 127
BASE = 1.0 / 2501.0
LSB = (1.0 / 890.0 - 1.0 / 2501.0) / (CODES - 1)

# Comparator references, as fractions of VDD
FRACTION_A = 0.75
FRACTION_B = 0.5

MODES = ("normal", "stuck1", "stuck0", "shorted")


def leg_conductance(code, base=BASE, lsb=LSB, gain=1.0, spread=1.0):
    """G = gain * (base + code * lsb) / spread, in S."""
    return gain * (base + np.asarray(code, dtype=float) * lsb) / spread


def leg_code(conductance, base=BASE, lsb=LSB, gain=1.0, spread=1.0):
    """Continuous code at which a leg has the given conductance."""
    return (conductance * spread / gain - base) / lsb


def check_table(table):
    """A leg's measured conductance at every code, which must rise with the code."""
    values = np.asarray(table, dtype=float)
    if values.shape != (CODES,):
        raise ValueError(f"a leg table needs {CODES} conductances, not {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(np.diff(values) <= 0):
        raise ValueError("a leg table must hold positive conductances that rise with the code")
    return values


def table_conductance(code, table):
    return np.asarray(table)[np.asarray(code, dtype=int)]


def table_code(conductance, table):
    """Continuous code at which a tabulated leg has the given conductance, linear between codes."""
    return np.interp(conductance, table, np.arange(CODES), left=-np.inf, right=np.inf)


def replica_a(pu_conductance, rref=RREF, vdd=VDD):
    """Pull-up leg over Rref to VSS. Rref = inf is an open reference, 0 a short."""
    with np.errstate(divide="ignore"):
        g_ref = 1.0 / np.float64(rref)
    return vdd * pu_conductance / (pu_conductance + g_ref)


def replica_b(pu_conductance, pd_conductance, vdd=VDD, r_upper=R_MIDDLE, r_lower=R_MIDDLE):
    """Midpoint of pull-up leg, two resistors and pull-down leg in series."""
    r_pu = 1.0 / pu_conductance
    r_pd = 1.0 / pd_conductance
    return vdd * (r_lower + r_pd) / (r_pu + r_upper + r_lower + r_pd)


def input_swap(a, b, swap):
    """(inp, inn): a on inp unswapped, b on inp swapped."""
    return (b, a) if swap else (a, b)


def comparator(inp, inn, offset=0.0, mode="normal"):
    """StrongARM decision, 1 when inp - inn + offset > 0."""
    if mode == "stuck1":
        return 1
    if mode == "stuck0":
        return 0
    if mode == "shorted":
        inp = inn = (inp + inn) / 2
    elif mode != "normal":
        raise ValueError(f"unknown comparator mode {mode!r}")
    return int(inp - inn + offset > 0)


def too_strong(decision, swap, pulldown):
    """Vote that the calibrated leg is too strong.

    The replica node is on comparator input a and the reference on b. A stronger
    pull-up raises replica A's node and a stronger pull-down lowers replica B's
    midpoint, so the sense flips with the leg, and a swapped decision is inverted back.
    """
    return int(decision) ^ int(swap) ^ int(pulldown)


@dataclass
class Replicas:
    """Replica legs A and B, their references and the comparator, at one operating point."""
    vdd: float = VDD
    rref: float = RREF
    pu_base: float = BASE
    pu_lsb: float = LSB
    pu_gain: float = 1.0
    pd_base: float = BASE
    pd_lsb: float = LSB
    pd_gain: float = 1.0
    spread: float = 1.0
    r_upper: float = R_MIDDLE
    r_lower: float = R_MIDDLE
    fraction_a: float = FRACTION_A
    fraction_b: float = FRACTION_B
    offset: float = 0.0
    mode: str = "normal"
    offset_pulldown: Optional[float] = None
    pu_table: Optional[tuple] = None
    pd_table: Optional[tuple] = None
    noise: float = 0.0
    seed: Optional[int] = None

    def __post_init__(self):
        # Measured legs take the place of the linear trim, spread included
        if self.pu_table is not None:
            self.pu_table = tuple(check_table(self.pu_table))
        if self.pd_table is not None:
            self.pd_table = tuple(check_table(self.pd_table))

        # Comparator noise draws from its own generator, which only a fixed seed may start
        if not np.isfinite(self.noise) or self.noise < 0:
            raise ValueError(f"comparator noise must be a finite rms of 0 V or more, not {self.noise!r}")
        if self.noise > 0 and self.seed is None:
            raise ValueError("comparator noise needs a fixed seed")
        self.generator = np.random.default_rng(self.seed) if self.noise > 0 else None

    def pu_conductance(self, code):
        if self.pu_table is not None:
            return table_conductance(code, self.pu_table)
        return leg_conductance(code, self.pu_base, self.pu_lsb, self.pu_gain, self.spread)

    def pd_conductance(self, code):
        if self.pd_table is not None:
            return table_conductance(code, self.pd_table)
        return leg_conductance(code, self.pd_base, self.pd_lsb, self.pd_gain, self.spread)

    def pu_code(self, conductance):
        if self.pu_table is not None:
            return table_code(conductance, self.pu_table)
        return leg_code(conductance, self.pu_base, self.pu_lsb, self.pu_gain, self.spread)

    def pd_code(self, conductance):
        if self.pd_table is not None:
            return table_code(conductance, self.pd_table)
        return leg_code(conductance, self.pd_base, self.pd_lsb, self.pd_gain, self.spread)

    def nodes(self, pu_code, pd_code, pulldown):
        """(replica node, reference) that the comparator sees for the leg under calibration."""
        if pulldown:
            node = replica_b(self.pu_conductance(pu_code), self.pd_conductance(pd_code),
                             self.vdd, self.r_upper * self.spread, self.r_lower * self.spread)
            return float(node), self.fraction_b * self.vdd
        return float(replica_a(self.pu_conductance(pu_code), self.rref, self.vdd)), self.fraction_a * self.vdd

    def decision(self, pu_code, pd_code, pulldown, swap):
        """Comparator output for the codes, leg and swap that the logic drives.

        With noise, each decision adds a fresh Gaussian draw of that rms to the comparator's input.
        """
        node, reference = self.nodes(pu_code, pd_code, pulldown)
        inp, inn = input_swap(node, reference, swap)
        offset = self.offset if not pulldown or self.offset_pulldown is None else self.offset_pulldown
        if self.generator is not None:
            offset += self.noise * self.generator.standard_normal()
        return comparator(inp, inn, offset, self.mode)

    def votes(self, code, pulldown, pu_code=None):
        """Votes that the leg is too strong at one code, 0 to 2."""
        pu, pd = (pu_code, code) if pulldown else (code, 0)
        return sum(too_strong(self.decision(pu, pd, pulldown, swap), swap, pulldown) for swap in (0, 1))

    def balanced_pu_code(self):
        """Continuous pull-up code at which replica A's node equals 3/4 VDD."""
        reference = self.fraction_a * self.vdd
        with np.errstate(divide="ignore"):
            g_ref = 1.0 / np.float64(self.rref)
        conductance = g_ref * reference / (self.vdd - reference)
        return float(self.pu_code(conductance))

    def balanced_pd_code(self, pu_code):
        """Continuous pull-down code at which replica B's midpoint equals VDD/2, pull-up held at pu_code."""
        reference = self.fraction_b * self.vdd
        r_pu = 1.0 / self.pu_conductance(pu_code)
        r_upper = self.r_upper * self.spread
        r_lower = self.r_lower * self.spread
        r_pd = (reference * (r_pu + r_upper + r_lower) - self.vdd * r_lower) / (self.vdd - reference)
        return float(self.pd_code(1.0 / r_pd))
