"""Behavioural stand-in for the analog loop that the control logic drives, one reference cycle a step."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lockhalfstep import ring

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

REFERENCE_HZ = 50e6
PERIOD_PS = 20000

# loop components at their first-cut values
ICP = 35e-6
R_ZERO = 8.1e3
C_ONE = 73.5e-12

# Bench values, not measurements. The bias settles within 5 us of bias_en, the ring's filtered
# bias lags the bias with the gate filter's 2 us once the ring runs (it follows the bias
# while the ring is stopped), and the filter droops in standby so that wake has to pull the
# loop back.
BIAS_TAU_S = 0.7e-6
BIAS_SETTLED_S = 5e-6
GATE_TAU_S = 2e-6
DROOP_V_PER_S = 200.0

# A preset settles as the preset bench's slowest step does: vctrl within 1/e of its step in
# 145 ns at ss, 125 C, 1.71 V (schematic filter and pump at 08fc77d; 80 to 132 ns elsewhere).
PRESET_TAU_S = 0.145e-6

# First divider edge after release, in VCO periods after the next reference edge. The
# chain's reset state puts it within one VCO period.
RELEASE_LAG_VCO = 0.5

PRESET_LEVELS = {1: 0.30, 2: 0.47, 3: 0.64}


@dataclass
class Controls:
    bias_en: int
    ring_en: int
    band: int
    n_code: int
    preset: int
    iso: int
    cp_en: int
    div_run: int


def ratio(n_code):
    """Divider ratio of a DIV code: 8 + 4 p2 + 2 p1 + p0 + 0.5 half, n_code = {p2, p1, p0, half}."""
    return 8 + (n_code >> 1) + 0.5 * (n_code & 1)


def load_bands(corner):
    """Band curves of a corner as {code: (vctrl, f_hz)} and its vdd, from tests/cases/bands_CORNER.txt."""
    curves = ring.read_curves(CASES / f"bands_{corner}.txt")
    bands = {code: (vctrl, 1e6 * f_mhz) for code, (vctrl, f_mhz) in curves.items()}
    vdd = float(bands[0][0][0]) / 0.30
    return bands, vdd


class LoopModel:
    """Bias, filter, ring and divider as seen from the logic.

    step() takes the controls that the logic set at a reference edge and returns the divider
    edges of the cycle that follows. The ring follows the band curves and stays flat outside
    the control window (the ring's clamp holds the top, and the bench takes the bottom the
    same way), and scale multiplies every band (a corner's drift over temperature, or a band
    made to miss its target).
    """

    def __init__(self, corner):
        self.bands, self.vdd = load_bands(corner)
        self.scale = 1.0
        self.band_scale = [1.0] * ring.CODES
        self.time_s = 0.0
        self.vctrl = 0.30 * self.vdd
        self.bias = 0.0
        self.gate = 0.0
        self.bias_on_s = None
        self.ring_on_s = None
        self.phase = 0.0
        self.reference_count = 0.0
        self.previous = None
        self.divider_edges = []
        self.divider_high = False

    # ring

    def settled_hz(self, band, vctrl):
        vctrl_points, f_points = self.bands[band]
        return self.scale * self.band_scale[band] * float(np.interp(vctrl, vctrl_points, f_points))

    def gain_hz_per_v(self, band, vctrl):
        vctrl_points, f_points = self.bands[band]
        if vctrl <= vctrl_points[0] or vctrl >= vctrl_points[-1]:
            return 0.0
        index = int(np.searchsorted(vctrl_points, vctrl))
        slope = (f_points[index] - f_points[index - 1]) / (vctrl_points[index] - vctrl_points[index - 1])
        return self.scale * self.band_scale[band] * float(slope)

    def vco_hz(self, controls):
        if not controls.ring_en:
            return 0.0
        return self.gate * self.settled_hz(controls.band, self.vctrl)

    def window_volts(self, share):
        return share * self.vdd

    # one reference cycle

    def step(self, controls, time_ps):
        period = PERIOD_PS * 1e-12
        previous = self.previous or Controls(0, 0, 0, 0, 0, 0, 0, 0)
        self.previous = controls
        self.time_s = time_ps * 1e-12

        # bias and the ring's filtered bias
        if controls.bias_en and not previous.bias_en:
            self.bias_on_s = self.time_s
        if controls.ring_en and not previous.ring_en:
            self.ring_on_s = self.time_s
        target = 1.0 if controls.bias_en else 0.0
        self.bias += (target - self.bias) * (1 - math.exp(-period / BIAS_TAU_S))
        if controls.ring_en:
            self.gate += (self.bias - self.gate) * (1 - math.exp(-period / GATE_TAU_S))
        else:
            self.gate = self.bias

        n = ratio(controls.n_code)
        f_vco = self.vco_hz(controls)

        # divider release, aligned to the next reference edge
        if controls.div_run and not previous.div_run:
            lag = RELEASE_LAG_VCO / f_vco if f_vco > 0 else 0.0
            self.phase = 1.0 - (f_vco / n) * (period + lag)
            self.reference_count = 0.0

        # pump and filter
        pulse = 0.0
        if controls.preset:
            level = self.window_volts(PRESET_LEVELS[controls.preset])
            self.vctrl += (level - self.vctrl) * (1 - math.exp(-period / PRESET_TAU_S))
        elif controls.iso:
            self.vctrl -= DROOP_V_PER_S * period
        elif controls.cp_en and controls.div_run and previous.cp_en:
            self.reference_count += 1.0
            error = self.reference_count - self.phase
            if abs(error) > 1.0:
                # a slipped cycle: the phase detector saturates and starts again
                self.reference_count -= error - math.copysign(1.0, error)
                error = math.copysign(1.0, error)
            pulse = error * period
            self.vctrl += ICP * pulse / C_ONE
        self.vctrl = min(max(self.vctrl, 0.0), self.vdd)
        f_vco = self.vco_hz(controls)

        # divider edges of this cycle, starting low after a hold as the chain's reset leaves it
        edges = []
        if not controls.div_run and self.divider_high:
            edges.append((1, False))
        if controls.div_run and f_vco > 0:
            # The pump's proportional kick is spread over the cycle and never turns the
            # phase back, as a ring whose frequency stays positive cannot.
            kick = self.gain_hz_per_v(controls.band, self.vctrl) * ICP * R_ZERO * pulse / n
            start = self.phase
            advance = max(f_vco / n * period + kick, 0.0)
            self.phase += advance
            edge = math.floor(2 * start) + 1
            while advance > 0 and edge <= 2 * self.phase:
                offset = round((edge / 2 - start) / advance * PERIOD_PS)
                offset = min(max(offset, 1), PERIOD_PS - 1)
                edges.append((offset, edge % 2 == 0))
                edge += 1
        for offset, rising in edges:
            if rising:
                self.divider_edges.append(time_ps + offset)
            self.divider_high = rising
        return edges
