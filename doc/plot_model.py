# ----------------------------------------------------------------------
# plot_model.py    Datasheet plots of the model and the offset
# ----------------------------------------------------------------------

# Generates doc/transfer.png, doc/linearity.png, doc/spectrum.png and
# doc/offset.png from the figures of a whole `signoff run` of
# signoff/lairs.toml, each marked with the name of that run. Run from the
# project's root:
#   python3 doc/plot_model.py build/signoff/lairs 'CI run of COMMIT'

import csv
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sim", "model"))

import lairs_model as model
import measure
import model as bench

SIZE = (6.0, 3.4)
DPI  = 110


def corner_figures(run):
    """The model bench's printed figures at each corner of the run."""
    found = {}
    for log in sorted(glob.glob(os.path.join(run, "spec", "model", "*", "command.log"))):
        values = {}
        with open(log) as handle:
            for line in handle:
                match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
                if match:
                    values[match.group(1)] = float(match.group(2))
        found[os.path.basename(os.path.dirname(log))] = values
    if not found:
        raise SystemExit(f"no model runs under {run}")
    return found


def save(figure, name, label):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(os.path.join("doc", name), dpi=DPI)
    plt.close(figure)


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/signoff/lairs"
    label = argv[2] if len(argv) > 2 else f"run in {run}"
    figures = corner_figures(run)
    worst = max(figures, key=lambda corner: figures[corner]["inl_p95_lsb"])
    values = figures[worst]

    # The nominal units differ from equal by parts per million, so equal
    # units stand in for them here.
    ladder = model.Ladder(units=np.ones(model.CODES), unit_sigma=values["unit_sigma_pct"] / 100)
    comparator = model.Comparator(injection=values["injection_mv"] * 1e-3,
                                  after_above=values["after_above_mv"] * 1e-3,
                                  after_below=values["after_below_mv"] * 1e-3,
                                  offset_sigma=values["offset_sigma_mv"] * 1e-3,
                                  noise_rms=values["noise_rms_mv"] * 1e-3)

    # First draw of the bench's seeded sequence
    rng = np.random.default_rng(bench.SEED)
    taps = model.ladder_taps(model.ladder_units(ladder, rng))
    offset = model.offsets(comparator, rng)
    ramp = bench.ramp()
    codes = model.convert(ramp, taps, comparator, offset, rng)
    result = measure.linearity(codes, ramp.size)
    sine = bench.sine()
    sine_codes = model.convert(sine, taps, comparator, offset, rng)
    fit = measure.sndr(sine_codes, sine.size, bench.SINE_CYCLES)
    spectrum = measure.spectrum(sine_codes, sine.size)

    # Transfer curve around mid-scale
    figure, axes = plt.subplots(figsize=SIZE)
    window = (ramp > 120 * model.LSB) & (ramp < 136 * model.LSB)
    axes.step(ramp[window] * 1e3, codes[window], where="post", label="model, first draw")
    axes.plot(ramp[window] * 1e3, ramp[window] / model.LSB - 0.5, "--", label="ideal, code centres")
    axes.set_xlabel("input (mV)")
    axes.set_ylabel("code")
    axes.set_title(f"Transfer curve at {worst} (model)")
    axes.legend()
    save(figure, "transfer.png", label)

    # INL and DNL
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    index = np.arange(model.CODES)
    top.plot(index, result.dnl, lw=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(index, result.inl, lw=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Histogram INL and DNL at {worst}, first draw (model); "
                  f"p95 of 1,000 draws {values['inl_p95_lsb']:.2f} and {values['dnl_p95_lsb']:.2f} LSB",
                  fontsize=8)
    save(figure, "linearity.png", label)

    # Spectrum
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(spectrum.frequency[1:] * 1e-3, spectrum.dbfs[1:], lw=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("amplitude (dBFS)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Near-Nyquist sine at {worst}, first draw (model): SNDR {fit.sndr_db:.1f} dB", fontsize=9)
    save(figure, "spectrum.png", label)

    # Offset over the seeds
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "offset"]
    if not rows:
        raise SystemExit("no offset rows in values.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    corners = sorted({row["where"].split()[0] for row in rows})
    data = [[float(row["value"]) for row in rows if row["where"].split()[0] == corner] for corner in corners]
    axes.hist(data, bins=12, label=corners, stacked=True)
    axes.set_xlabel("offset after auto-zero, absolute (mV)")
    axes.set_ylabel("seeds")
    axes.set_title("Comparator offset, 20 seeds at each corner (extracted)", fontsize=9)
    axes.legend()
    save(figure, "offset.png", label)

    print(f"worst corner {worst}, first draw: INL {result.inl_peak:.3f}, DNL {result.dnl_peak:.3f} LSB, "
          f"SNDR {fit.sndr_db:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
