"""Seeded noise transient at the operating point: jitter of TOA, TOT and the walk-corrected time against the estimates.

The noise is a series voltage source between the sensor and in, whose density is the
input-referred spectrum that .noise reports for that source, so the gain-stage output sees
the .noise spectrum within the stated band.
"""

import fcntl
import math
import os
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from court import ngspice, procedure
from court.corrected import hit_estimates
from court.deck import GAIN_OUT_MINUS, GAIN_OUT_PLUS, Corner, channel_netlist, control
from court.edges import HitWindow, edge_report
from court.ngspice import SpiceError

CHARGE = 10e-15
SEED = 4242
# noise sample step and the transient's maximum step
STEP = 10e-12
# The runs hold about a microsecond of noise between them, so the band starts at 1 MHz.
# Below it the noise would only shift each run as a whole.
BAND = (1e6, 10e9)
NOISE_FREQUENCIES = (1e3, 10e9)
# 21 us, so that the band's lowest decade holds many bins of the record
RECORD = 1 << 21
RMS_TOLERANCE = 0.05
HITS_PER_RUN = 4
RUNS = 10
SPACING = 25e-9
SETTLE = 15e-9
# Each run fades its noise in. Started at full strength, the operating point held the first
# sample, mostly the gigahertz part, as DC, and the step to the mean put about 7 fC through
# the sensor and fired the channel.
FADE = 5e-9
TAIL = 20e-9
# the gain-stage output is compared with the noiseless run in the last QUIET before each hit
QUIET = 8e-9
JOBS = 3
# figures of the estimate, under the names that court.corrected gives them
ESTIMATE_NAMES = {"sr_ps": "sr_10fc_ps", "sf_ps": "sf_10fc_ps", "f_prime": "walk_slope_10fc",
                  "toa_jitter_ps": "toa_jitter_10fc_ps", "tot_jitter_ps": "tot_jitter_10fc_ps",
                  "corrected_10fc_ps": "corrected_jitter_10fc_ps"}


class Slots:
    """Lock files that hold the number of ngspice runs at once across processes sharing the folder."""

    def __init__(self, folder, count=JOBS):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count = count

    def run(self, action, *arguments):
        while True:
            for index in range(self.count):
                handle = open(self.folder / f"slot{index}", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                try:
                    return action(*arguments)
                finally:
                    fcntl.flock(handle, fcntl.LOCK_UN)
                    handle.close()
            time.sleep(2)


def hit_starts(per_run=HITS_PER_RUN, settle=SETTLE, spacing=SPACING):
    return [settle + index * spacing for index in range(per_run)]


def run_stop(starts):
    return starts[-1] + TAIL


def loglog(frequency, density, points):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("a noise spectrum needs two equal one-dimensional arrays")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError("noise density must be finite and positive")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rise")
    points = np.asarray(points, dtype=float)
    if points.size and (points.min() < frequency[0] * (1 - 1e-9) or points.max() > frequency[-1] * (1 + 1e-9)):
        raise ValueError(f"band {points.min():g}..{points.max():g} Hz lies outside the spectrum "
                         f"{frequency[0]:g}..{frequency[-1]:g} Hz")
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))


def band_rms(frequency, density, band):
    """RMS of a density in units per root hertz over band, interpolated log-log."""
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"band {low:g}..{high:g} Hz is empty")
    grid = np.geomspace(low, high, 20001)
    return float(np.sqrt(np.trapezoid(loglog(frequency, density, grid) ** 2, grid)))


def shaped_noise(frequency, density, step, count, band, seed):
    """count samples at step of Gaussian noise whose one-sided density follows the spectrum inside band, zero outside."""
    if count < 4 or not step > 0:
        raise ValueError("shaped noise needs a positive step and a few samples")
    low, high = band
    if not 0 < low < high <= 0.5 / step:
        raise ValueError(f"band {low:g}..{high:g} Hz does not fit below the Nyquist frequency {0.5 / step:g} Hz")
    bins = np.fft.rfftfreq(count, step)
    inside = (bins >= low) & (bins <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the record is too short for its band")
    shape = np.zeros_like(bins)
    shape[inside] = loglog(frequency, density, bins[inside])
    white = np.random.default_rng(seed).standard_normal(count)
    # unit white noise at this step has a one-sided density of 2 * step
    return np.fft.irfft(np.fft.rfft(white) * shape / math.sqrt(2 * step), count)


def written(values):
    """The values as a deck holds them."""
    return np.array([float(f"{value:.6g}") for value in values])


def check_rms(sequence, expected, tolerance=RMS_TOLERANCE):
    """RMS of a sequence and its ratio to expected; raises beyond tolerance."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.size < 2 or not np.all(np.isfinite(sequence)):
        raise ValueError("the noise sequence is empty or not finite")
    if not (np.isfinite(expected) and expected > 0):
        raise ValueError(f"expected rms {expected} is not usable")
    measured = float(np.sqrt(np.mean(sequence ** 2)))
    ratio = measured / expected
    if abs(ratio - 1) > tolerance:
        raise ValueError(f"noise sequence rms {measured:.4g} V is {ratio:.3f} of the density's {expected:.4g} V")
    return measured, ratio


def estimate_figures(result):
    """The estimate's figures from what hit_estimates returns, its figures and its transient."""
    if not (isinstance(result, tuple) and len(result) == 2 and isinstance(result[0], dict)):
        raise SpiceError("the corrected-time estimate returned no figures")
    figures = result[0]
    found = {}
    for name, source in ESTIMATE_NAMES.items():
        if source not in figures or not np.isfinite(figures[source]):
            raise SpiceError(f"the corrected-time estimate gives no {source}")
        found[name] = float(figures[source])
    return found


def hit_pairs(time, out, level, starts, spacing):
    """Edge pairs in each hit's window from its start, with the first pair's TOA (from the start) and TOT."""
    windows = [HitWindow(f"hit{index}", start, start + spacing) for index, start in enumerate(starts)]
    report = edge_report(time, out, level, windows)
    if report.starts_high:
        raise SpiceError("out starts high before the first hit")
    counts, edges = [], []
    for window in windows:
        pairs = report.pairs[window.name]
        counts.append(len(pairs))
        edges.append((pairs[0][0] - window.start, pairs[0][1]) if pairs else (math.nan, math.nan))
    return counts, edges, report.stray_edges


def spread(values):
    """Standard deviation and its statistical uncertainty, rms / sqrt(2 (N - 1))."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs two finite values or more")
    rms = float(np.std(values, ddof=1))
    return rms, rms / math.sqrt(2 * (values.size - 1))


def corrected_times(toa, tot, slope):
    """TOA less the walk slope times the TOT's distance from its mean."""
    toa = np.asarray(toa, dtype=float)
    tot = np.asarray(tot, dtype=float)
    if toa.shape != tot.shape or not np.isfinite(slope):
        raise ValueError("walk correction needs equal TOA and TOT arrays and a finite slope")
    return toa - slope * (tot - np.mean(tot))


def series_source_netlist(corner, point, hits, source, klu=True):
    """The channel with the sensor and its hits moved to node sensor, and source between sensor and in."""
    deck = channel_netlist(corner, code=point.threshold_code, hyst_code=point.hyst_code, inj_enable=False, hits=hits,
                           klu=klu)
    lines = deck.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        if re.match(r"x(sensor|hit\d+) in 0 ", line):
            lines[index] = line.replace(" in 0 ", " sensor 0 ", 1)
            moved += 1
    if moved != 1 + len(hits):
        raise SpiceError(f"moved {moved} sensor lines for {len(hits)} hits: the channel deck has changed")
    return "\n".join(lines + [source]) + "\n"


def input_noise(corner, folder, point, name="noise_input"):
    """.noise at the gain-stage output for the series source, as frequency, output and input-referred densities."""
    low, high = NOISE_FREQUENCIES
    deck = series_source_netlist(corner, point, (), "vnoise sensor in dc 0 ac 1", klu=False) + point.nodesets
    body = f"""
noise v({GAIN_OUT_PLUS}, {GAIN_OUT_MINUS}) vnoise dec 50 {low:g} {high:g}
setplot noise1
wrdata {name}.txt onoise_spectrum inoise_spectrum
setplot noise2
print onoise_total
"""
    ngspice.run(deck + control(body), folder, name, required=("onoise_total",))
    return read_input_noise(folder / f"{name}.txt")


def read_input_noise(path):
    table = ngspice.read_table(path, ["frequency", "onoise_spectrum", "inoise_spectrum"])
    frequency, output, referred = table["frequency"], table["onoise_spectrum"], table["inoise_spectrum"]
    for values in (output, referred):
        loglog(frequency, values, frequency[[0, -1]])
    return frequency, output, referred


def fade_in(values, step, duration=FADE):
    """The values under a raised-cosine window that rises from zero over duration."""
    values = np.asarray(values, dtype=float)
    time = np.arange(values.size) * step
    if time[-1] < duration:
        raise ValueError("the segment is shorter than its fade")
    return values * np.where(time < duration, np.sin(0.5 * np.pi * time / duration) ** 2, 1.0)


def pwl_source(values, step):
    pairs = [f"{index * step:.6g}, {value:.6g}" for index, value in enumerate(values)]
    rows = [", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    # A V source's pwl makes every corner a breakpoint, which cost four times the time
    # points at a 10 ps step. The B source's pwl of time sets none.
    return "bnoise sensor in v = pwl(time,\n+ " + ",\n+ ".join(rows) + ")"


def hit_run(corner, folder, name, point, starts, noise=None):
    """One transient of hits from the sensor, with a noise segment or noiseless."""
    hits = tuple((CHARGE, start) for start in starts)
    source = "vnoise sensor in 0" if noise is None else pwl_source(noise, STEP)
    deck = series_source_netlist(corner, point, hits, source)
    body = f"""
save v(out) v({GAIN_OUT_PLUS}) v({GAIN_OUT_MINUS})
tran {STEP:g} {run_stop(starts):g} 0 {STEP:g}
let gainout = v({GAIN_OUT_PLUS}) - v({GAIN_OUT_MINUS})
wrdata {name}.txt v(out) gainout
let points = length(time)
echo "{name}_points = $&points"
"""
    ngspice.run(deck + control(body), folder, name, required=(f"{name}_points",))
    return ngspice.read_table(folder / f"{name}.txt", ["time", "v(out)", "gainout"])


def quiet_difference(noisy, clean, starts, quiet=QUIET):
    """Gain-stage output of the noisy run less the noiseless one, in the last quiet stretch before each hit."""
    difference = noisy["gainout"] - np.interp(noisy["time"], clean["time"], clean["gainout"])
    keep = np.zeros_like(difference, dtype=bool)
    for start in starts:
        keep |= (noisy["time"] >= start - quiet) & (noisy["time"] < start)
    if np.count_nonzero(keep) < 2:
        raise SpiceError("no samples before the hits")
    return difference[keep]


def main():
    corner = Corner()
    folder = corner.folder
    slots = Slots(os.environ.get("NOISE_SLOTS", folder / "slots"))
    point = slots.run(procedure.operating_point, corner, folder, False)
    estimates = estimate_figures(slots.run(hit_estimates, corner, folder / "estimate", point))

    # noise record from the input-referred density
    frequency, output_density, input_density = slots.run(input_noise, corner, folder, point)
    starts = hit_starts()
    length = int(round(run_stop(starts) / STEP)) + 1
    if RUNS * length > RECORD:
        raise SpiceError("the runs need more noise than the record holds")
    record = written(shaped_noise(frequency, input_density, STEP, RECORD, BAND, SEED))
    sequence_rms, sequence_ratio = check_rms(record, band_rms(frequency, input_density, BAND))
    segments = [record[index * length:(index + 1) * length] for index in range(RUNS)]
    used = np.concatenate(segments)
    segments = [fade_in(segment, STEP) for segment in segments]

    # noiseless run and the noisy runs, each on its own segment
    jobs = [("clean", None)] + [(f"noisy_{index}", segment) for index, segment in enumerate(segments)]
    with ThreadPoolExecutor(JOBS) as pool:
        tables = list(pool.map(lambda job: slots.run(hit_run, corner, folder, job[0], point, starts, job[1]), jobs))
    clean, noisy = tables[0], tables[1:]

    level = corner.vdd / 2
    counts, reference, stray = hit_pairs(clean["time"], clean["v(out)"], level, starts, SPACING)
    if counts != [1] * len(starts) or stray:
        raise SpiceError(f"the noiseless hits give {counts} edge pairs and {stray} stray edges, not one pair each")
    reference = np.array(reference)
    pairs, toa, tot, quiet = [], [], [], []
    for table in noisy:
        found, edges, extra = hit_pairs(table["time"], table["v(out)"], level, starts, SPACING)
        stray += extra
        pairs += found
        for position, (count_here, (arrival, width)) in enumerate(zip(found, edges)):
            if count_here == 1:
                toa.append(arrival - reference[position, 0])
                tot.append(width - reference[position, 1])
        quiet.append(quiet_difference(table, clean, starts))
    toa, tot = np.array(toa), np.array(tot)
    slope = estimates["f_prime"]

    figures = {"threshold_code": point.threshold_code, "hyst_code": point.hyst_code,
               "noise_step_ps": STEP * 1e12, "noise_band_low_mhz": BAND[0] * 1e-6,
               "noise_band_high_ghz": BAND[1] * 1e-9, "noise_seed": SEED,
               "noise_record_rms_uv": sequence_rms * 1e6, "noise_record_ratio": sequence_ratio,
               "noise_used_rms_uv": float(np.sqrt(np.mean(used ** 2))) * 1e6}
    gain_total = band_rms(frequency, output_density, NOISE_FREQUENCIES)
    gain_band = band_rms(frequency, output_density, BAND)
    quiet_rms = float(np.sqrt(np.mean(np.concatenate(quiet) ** 2)))
    figures.update({"gain_noise_mv": gain_total * 1e3, "gain_noise_band_mv": gain_band * 1e3,
                    "gain_noise_transient_mv": quiet_rms * 1e3, "gain_noise_transient_ratio": quiet_rms / gain_band})
    figures.update({"hits": len(pairs), "hits_measured": len(toa), "pairs_min": min(pairs), "pairs_max": max(pairs),
                    "hits_not_one_pair": sum(1 for found in pairs if found != 1), "stray_edges": stray,
                    "toa_noiseless_ns": float(reference[:, 0].mean()) * 1e9,
                    "tot_noiseless_ns": float(reference[:, 1].mean()) * 1e9,
                    "toa_mean_shift_ps": float(toa.mean()) * 1e12, "tot_mean_shift_ps": float(tot.mean()) * 1e12,
                    "f_prime": slope, "sr_ps": estimates["sr_ps"], "sf_ps": estimates["sf_ps"]})
    for name, values, estimate in (("toa", toa, estimates["toa_jitter_ps"]),
                                   ("tot", tot, estimates["tot_jitter_ps"]),
                                   ("corrected", corrected_times(toa, tot, slope), estimates["corrected_10fc_ps"])):
        rms, error = spread(values)
        figures[f"{name}_rms_ps"] = rms * 1e12
        figures[f"{name}_rms_error_ps"] = error * 1e12
        figures[f"{name}_estimate_ps"] = estimate
        figures[f"{name}_ratio"] = rms * 1e12 / estimate
    ngspice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
