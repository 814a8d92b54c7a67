"""Napix behavioural model."""
import dataclasses
import math

import numpy as np
from scipy.interpolate import PchipInterpolator

CLOCK = 50e-9
WINDOW_CLOCKS = 64
PIXELS = 64
FULL_CODE = 255
SYNC_STAGES = 2
LATENCY = 3


class ModelError(Exception):
    pass


def tile_place(pixel):
    """Tile and place in the tile of an array pixel, as napix_array wires them."""
    row, column = divmod(pixel, 8)
    return (row // 4) * 2 + column // 4, (row % 4) * 4 + column % 4


def neighbours():
    """Pixels side by side or one above the other within a tile; the layout couples no others."""
    matrix = np.zeros((PIXELS, PIXELS))
    for pixel in range(PIXELS):
        row, column = divmod(pixel, 8)
        for other_row, other_column in ((row - 1, column), (row + 1, column), (row, column - 1), (row, column + 1)):
            if 0 <= other_row < 8 and 0 <= other_column < 8:
                other = other_row * 8 + other_column
                if tile_place(other)[0] == tile_place(pixel)[0]:
                    matrix[pixel, other] = 1
    return matrix


NEIGHBOURS = neighbours()


@dataclasses.dataclass(frozen=True)
class Napix:
    """Pixel transfer, sense node and converter of one corner, each from its block run."""

    drops: tuple
    currents: tuple
    reset_current: float
    capacitance: float
    pedestal: object
    i_deint: float
    offset_lsb: float
    delay: float
    capacitance_slope: float = 0.0
    coupling: float = 0.0
    reset_droop: float = 0.0
    mismatch: float = 0.0
    latency: int = LATENCY
    delay_table: tuple = ()
    floor: float = None

    def __post_init__(self):
        drops = np.asarray(self.drops, dtype=float)
        currents = np.asarray(self.currents, dtype=float)
        if drops.shape != currents.shape or drops.size < 4:
            raise ModelError("the pixel transfer needs at least four drops with a current each")
        if np.any(np.diff(drops) <= 0):
            raise ModelError("the pixel transfer's drops must rise")
        if np.any(np.diff(currents) < 0):
            raise ModelError("the pixel current must not fall as the drop grows")
        if np.size(self.pedestal) not in (1, PIXELS):
            raise ModelError(f"the pedestal needs one figure or {PIXELS}, not {np.size(self.pedestal)}")
        if self.capacitance <= 0 or self.i_deint <= 0:
            raise ModelError("the sense capacitance and the de-integration current must be positive")
        if self.floor is not None and not 0 < self.floor <= drops[-1]:
            raise ModelError(f"the photodiode floor at a drop of {self.floor:g} V is not inside the pixel transfer, "
                             f"which stops at {drops[-1]:.3f} V")
        object.__setattr__(self, "_transfer", PchipInterpolator(drops, currents, extrapolate=False))
        if self.delay_table:
            self._check_delay_table()

    def _check_delay_table(self):
        table = np.asarray(self.delay_table, dtype=float)
        if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
            raise ModelError("the converter delay needs (line current, delay) pairs at two currents or more")
        if np.any(np.diff(table[:, 0]) <= 0):
            raise ModelError("the converter delay's line currents must rise")
        # The crossing must still rise with I_SUM, or a code would be reached twice.
        slopes = np.diff(table[:, 1]) / CLOCK / (np.diff(table[:, 0]) / self.lsb_current)
        if np.any(slopes <= -0.5):
            raise ModelError("the converter delay falls faster than half an LSB an LSB")

    # pixel
    def pixel_current(self, drop):
        """Current of one pixel above its reset current, I(v), at a frozen drop in V."""
        drop = np.asarray(drop, dtype=float)
        if np.any(drop < self.drops[0]) or np.any(drop > self.drops[-1]):
            raise ModelError(f"a drop of {np.max(drop):.3f} V is outside the fitted {self.drops[0]:.3f} to {self.drops[-1]:.3f} V")
        return self._transfer(drop)

    def signal(self, photocurrent, clocks):
        """Drop of an isolated pixel before its pedestal: q = I EXP T_clk on a node of C0 + C1 v, so q = C0 v + C1 v^2 / 2.

        The drop stops at the photodiode floor, where the cathode has reached 0 V.
        """
        charge = np.asarray(photocurrent, dtype=float) * clocks * CLOCK
        slope, capacitance = self.capacitance_slope, self.capacitance
        if abs(slope) < 1e-18:
            return self.floored(charge / capacitance)
        return self.floored((np.sqrt(capacitance ** 2 + 2 * slope * charge) - capacitance) / slope)

    def floored(self, drop):
        """A drop held at the photodiode floor, if the model has one."""
        return drop if self.floor is None else np.minimum(drop, self.floor)

    def drop(self, photocurrent, clocks):
        """Frozen drop in V of each pixel, less its pedestal.

        For a whole spot of 64 photocurrents, each pixel also takes the coupling coefficient times the
        signals of its neighbours in the same tile, and every storage node starts below the settled
        VRST by the reset droop times the spot's total photocurrent. The pedestal is one figure, or one
        for each pixel. No drop passes the photodiode floor.
        """
        signal = self.signal(photocurrent, clocks)
        if np.ndim(signal) == 1 and signal.size == PIXELS:
            total = float(np.sum(photocurrent))
            signal = signal + self.coupling * NEIGHBOURS @ signal + self.reset_droop * total
        return self.floored(signal - np.asarray(self.pedestal, dtype=float))

    def sum_current(self, photocurrents, clocks, gains=None):
        """Summing-line current into the integrator: every pixel above reset, plus the array at reset less the sink."""
        photocurrents = np.asarray(photocurrents, dtype=float)
        if photocurrents.shape != (PIXELS,):
            raise ModelError(f"a spot needs {PIXELS} photocurrents, not {photocurrents.size}")
        currents = self.pixel_current(self.drop(photocurrents, clocks))
        if gains is not None:
            currents = currents * np.asarray(gains, dtype=float)
        return float(np.sum(currents) + self.reset_current)

    def gains(self, seed):
        """Pixel current factors of one fixed-seed mismatch draw."""
        return 1 + self.mismatch * np.random.default_rng(seed).standard_normal(PIXELS)

    # converter
    @property
    def lsb_current(self):
        return self.i_deint / WINDOW_CLOCKS

    def delay_at(self, i_sum):
        """Converter delay in s at a line current, interpolated in the table, held at its ends, or the constant."""
        if not self.delay_table:
            return self.delay + 0 * np.asarray(i_sum, dtype=float)
        table = np.asarray(self.delay_table, dtype=float)
        return np.interp(i_sum, table[:, 0], table[:, 1])

    def crossing(self, i_sum):
        """Clocks from the DEINT edge to CMP: the ramp back, the offset and the converter delay."""
        value = WINDOW_CLOCKS * np.asarray(i_sum, dtype=float) / self.i_deint + self.offset_lsb + self.delay_at(i_sum) / CLOCK
        return float(value) if np.ndim(value) == 0 else value

    def code(self, i_sum):
        return self.code_of_crossing(self.crossing(i_sum))

    def code_of_crossing(self, crossing):
        """Code of the FSM: CMP is sampled on each clock, passes two synchroniser stages, less the latency."""
        if crossing <= 0:
            return 0
        count = math.ceil(crossing) + SYNC_STAGES
        return int(min(max(count - self.latency, 0), FULL_CODE))

    def frame_code(self, photocurrents, clocks, gains=None):
        return self.code(self.sum_current(photocurrents, clocks, gains))

    # linearity
    def code_edges(self):
        """Summing-line current at which each code from 1 to 255 is first reached, in A."""
        shift = self.latency - SYNC_STAGES
        # code k needs ceil(crossing) >= k + shift, so crossing above k + shift - 1
        levels = np.arange(1, FULL_CODE + 1) + shift - 1
        edges = (levels - self.offset_lsb - self.delay_at(0.0) / CLOCK) * self.lsb_current
        # Solve crossing(I) = level by fixed-point steps, which converge because the delay moves slowly with I.
        for _ in range(50):
            edges = (levels - self.offset_lsb - self.delay_at(edges) / CLOCK) * self.lsb_current
        return edges

    def linearity(self):
        """INL and DNL in LSB of codes 1 to 254 against the line through zero and full scale.

        Each code's centre current is compared with the ideal code 64 I_SUM / I_DEINT, so an ideal
        converter that rounds reads 0 and one that truncates reads 0.5.
        """
        edges = self.code_edges() / self.lsb_current
        codes = np.arange(1, FULL_CODE)
        centres = (edges[:-1] + edges[1:]) / 2
        # Round off the float residue of the edges, which would otherwise show as a DNL of 1e-14.
        inl = np.round(centres - codes, 9)
        dnl = np.round(np.diff(edges) - 1, 9)
        return codes, inl, dnl

    def error_at(self, fraction, full_scale):
        """Code less the ideal 64 I_SUM / I_DEINT at a fraction of full scale, as the linearity bench takes it."""
        i_sum = fraction * full_scale
        return self.code(i_sum) - WINDOW_CLOCKS * i_sum / self.i_deint


def ratio(records):
    """Focused-to-uniform code ratio from (lit pixels, code) records in any order."""
    by_lit = {}
    for lit, code in records:
        if lit in by_lit:
            raise ModelError(f"two records light {lit} pixels")
        by_lit[lit] = code
    if sorted(by_lit) != [4, 64]:
        raise ModelError(f"the records light {sorted(by_lit)} pixels, not 4 and 64")
    if by_lit[64] <= 0:
        raise ModelError("the uniform spot reads code 0, so the ratio is undefined")
    return by_lit[4] / by_lit[64]


def ratio_error_pct(model_records, transistor_records):
    return 100 * abs(ratio(model_records) / ratio(transistor_records) - 1)
