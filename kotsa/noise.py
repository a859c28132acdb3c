import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from kotsa import spice
from kotsa.table_check import LIMITS, CheckError, locked_corners

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "check-noise"
DISCRIMINATOR = ROOT / "cells" / "discriminator.spice"
TABLE = "detect_b.txt"
# ss_cold is the extreme corner because the sizer predicts the largest jitter there, from the
# slowest and noisiest discriminator of the seven.
CORNERS = ("tt", "ss_cold")
TOLERANCE = 0.15
# The transient runs 20 periods of the band's low edge, so that the band starts 20 periodogram bins
# above zero and the bins the taper smears across the edge carry little of its power.
PERIODS = 20
# share of the transient tapered at each end
TAPER = 0.1
GMIN = 1e-15
# the seed signoff gives the jitter bench
SEED = 1
FIGURES = ("noise_threshold_v", "noise_band_low_hz", "noise_band_high_hz", "noise_density_nv", "noise_output_mv",
           "noise_step_ps", "noise_sigma_mv", "transient_length_us")


@dataclass(frozen=True)
class Comparison:
    corner: str
    transient: float
    integral: float

    @property
    def ratio(self):
        if not (math.isfinite(self.transient) and math.isfinite(self.integral)) or self.integral <= 0:
            return math.nan
        return self.transient / self.integral

    @property
    def error(self):
        return abs(self.ratio - 1) if math.isfinite(self.ratio) else math.inf

    @property
    def passed(self):
        return self.error <= TOLERANCE


def render(corner, process, temperature, vdd, library, cells=DISCRIMINATOR, periods=PERIODS):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    return environment.get_template("noise_check.sp.j2").render(
        corner=corner, process=process, temperature=temperature, vdd=vdd, library=library, cells=cells,
        gmin=GMIN, seed=SEED, periods=periods, table=TABLE)


def read_figures(output, corner):
    """The deck's figures, each present once and finite."""
    try:
        found = spice.figures(output)
    except ValueError as error:
        raise CheckError(f"{corner}: a garbled figure in the noise run's output: {error}") from error
    values = {}
    for name in FIGURES:
        if name not in found:
            raise CheckError(f"{corner}: the noise run printed no {name}")
        if not math.isfinite(found[name]):
            raise CheckError(f"{corner}: the noise run printed {name} = {found[name]}")
        values[name] = found[name]
    if not 0 < values["noise_band_low_hz"] < values["noise_band_high_hz"]:
        raise CheckError(f"{corner}: the noise band {values['noise_band_low_hz']:g} to "
                         f"{values['noise_band_high_hz']:g} Hz is empty")
    if not values["noise_step_ps"] > 0:
        raise CheckError(f"{corner}: the noise run printed a source step of {values['noise_step_ps']:g} ps")
    return values


def tukey(count, taper=TAPER):
    """A window flat in the middle with raised-cosine ends over taper of its length on each side."""
    window = np.ones(count)
    edge = int(taper * count)
    if edge:
        ramp = 0.5 * (1 - np.cos(np.pi * np.arange(edge) / edge))
        window[:edge] = ramp
        window[-edge:] = ramp[::-1]
    return window


def band_rms(time, values, low, high, step):
    """RMS of a waveform between low and high: the waveform on an even grid, its mean removed, a Tukey
    window, and the one-sided periodogram summed over the band. ngspice writes both sides of a step at a
    breakpoint under one time, and the later one is kept."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 16:
        raise CheckError("the transient holds too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) < 0):
        raise CheckError("the transient's samples are not finite and in time order")
    keep = np.append(np.diff(time) > 0, True)
    time, values = time[keep], values[keep]
    grid = np.arange(time[0], time[-1], step)
    if 1 / (2 * step) < high or 1 / (grid[-1] - grid[0]) > low:
        raise CheckError(f"a transient of {time[-1] - time[0]:g} s at {step:g} s does not resolve {low:g} to {high:g} Hz")
    even = np.interp(grid, time, values)
    even -= even.mean()
    window = tukey(len(even))
    spectrum = np.abs(np.fft.rfft(even * window)) ** 2 * 2 * step / np.sum(window ** 2)
    frequency = np.fft.rfftfreq(len(even), step)
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(np.sum(spectrum[inside]) * (frequency[1] - frequency[0]))


def simulate(corner, process, temperature, vdd, library, folder, cells=DISCRIMINATOR, periods=PERIODS):
    """One corner's run: (figures, Comparison)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    output = spice.run(render(corner, process, temperature, vdd, library, cells, periods), folder, timeout=600)
    values = read_figures(output, corner)
    try:
        table = spice.read_table(folder / TABLE, ["detect_b", "unit"])
    except ValueError as error:
        raise CheckError(f"{corner}: unreadable transient table: {error}") from error
    # half the source step puts the grid's Nyquist frequency twice as far above the band as the source's
    transient = band_rms(table["time"], table["detect_b"], values["noise_band_low_hz"], values["noise_band_high_hz"],
                         values["noise_step_ps"] * 0.5e-12)
    return values, Comparison(corner, transient, values["noise_output_mv"] * 1e-3)


def run(corners=CORNERS, runs=None, limits=LIMITS, cells=None):
    """Every corner's figures and comparison, in the order given."""
    runs = Path(runs or RUNS)
    cells = Path(cells or DISCRIMINATOR)
    if not cells.is_file():
        raise CheckError(f"no discriminator netlist at {cells}")
    locked = locked_corners(limits)
    library = spice.model_library()
    results = []
    for corner in corners:
        if corner not in locked:
            raise CheckError(f"the locked specification has no corner {corner}")
        process, temperature, vdd, _ = locked[corner]
        results.append(simulate(corner, process, temperature, vdd, library, runs / corner, cells))
    return results


def report(results):
    """The printed table and whether every ratio lies within the tolerance; the worst ratio decides."""
    lines = [f"{'corner':8} {'band, Hz':>19} {'step':>8} {'density':>11} {'sigma':>9} {'transient':>9} {'.noise':>9} "
             f"{'ratio':>6}  result"]
    for values, c in results:
        band = f"{values['noise_band_low_hz']:.3g} to {values['noise_band_high_hz']:.3g}"
        lines.append(f"{c.corner:8} {band:>19} {values['noise_step_ps']:5.0f} ps {values['noise_density_nv']:7.2f} nV "
                     f"{values['noise_sigma_mv']:6.3f} mV {c.transient * 1e3:6.3f} mV {c.integral * 1e3:6.3f} mV "
                     f"{c.ratio:6.3f}  {'pass' if c.passed else 'FAIL'}")
    if not results:
        return "check-noise: no corner was run", False
    worst = max((c for _, c in results), key=lambda c: c.error)
    lines.append(f"check-noise: transient RMS of detect_b over each corner's band against the .noise output integral; "
                 f"worst ratio {worst.ratio:.3f} at {worst.corner}, limit 1 +/- {TOLERANCE:.0%}")
    return "\n".join(lines), worst.passed
