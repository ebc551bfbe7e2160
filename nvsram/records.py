# ============================================================================
# records.py : restore and read error records from the model
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from nvsram import MeasureError, meas_value
from nvsram import model

CORNERS = ["typ", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]

# typ and ff_hot, and sf_hot and fs_hot, lie close: dashes tell them apart
STYLES = {"typ": "-", "ss_cold": "-", "ff_hot": "--", "sf_hot": "-", "fs_hot": "--"}

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")

HRS_AXIS   = np.geomspace(10e3, 100e3, 400)
SPLIT_AXIS = np.linspace(0.0, 100e-3, 401)

# table points
HRS_POINTS   = [20e3, 30e3, 50e3]
READ_TARGETS = [1e-6, 1e-9]


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def model_runs(folder):
    """Figures of every model bench run, by corner, in sample order."""
    runs = {}
    base = Path(folder) / "spec" / "model"
    if not base.is_dir():
        raise MeasureError(f"{base} not found")
    for run in sorted(base.iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {log}: {error}") from None
        figures = {name: float(value) for name, value in FIGURE.findall(text)}
        for name in ("hrs_model_kohm", "hrs_tran_kohm", "bitline_noise_mv"):
            if name not in figures:
                raise MeasureError(f"{log} has no {name}: the run failed")
        runs.setdefault(match.group(1), []).append((int(match.group(2)), figures))
    if not runs:
        raise MeasureError(f"{base} holds no sample runs")
    return {corner: [figures for _, figures in sorted(samples, key=lambda pair: pair[0])]
            for corner, samples in runs.items()}


def offsets(folder):
    """Sense-amplifier offsets (V) by corner, one from each sa_offset run."""
    base = Path(folder) / "spec" / "sa_offset"
    if not base.is_dir():
        raise MeasureError(f"{base} not found")
    found = {}
    for run in sorted(base.iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {log}: {error}") from None
        found.setdefault(match.group(1), []).append(meas_value(text, "offset_mv", log) * 1e-3)
    if not found:
        raise MeasureError(f"{base} holds no sample runs")
    return {corner: np.array(values) for corner, values in found.items()}


# ----------------------------------------------------------------------------
# curves
# ----------------------------------------------------------------------------
def restore_curves(runs):
    curves = {}
    for corner in CORNERS:
        if corner not in runs:
            raise MeasureError(f"no model runs at {corner}")
        smallest = np.array([figures["hrs_model_kohm"] for figures in runs[corner]]) * 1e3
        bit = model.bit_fail_probability(HRS_AXIS, smallest)
        curves[corner] = (smallest, bit, model.array_fail_probability(bit))
    return curves


def read_curves(runs, offset):
    curves = {}
    for corner in CORNERS:
        if corner not in offset:
            raise MeasureError(f"no sense-amplifier offsets at {corner}")
        noise = np.mean([figures["bitline_noise_mv"] for figures in runs[corner]]) * 1e-3
        values = offset[corner]
        mean, sigma = values.mean(), values.std(ddof=1)
        rate = model.read_error_rate(SPLIT_AXIS, mean, sigma, noise)
        curves[corner] = (mean, sigma, noise, rate)
    return curves


def crossing(axis, curve, level):
    """First axis value where a falling curve reaches level, or nan."""
    below = np.flatnonzero(curve <= level)
    if not below.size or below[0] == 0:
        return float("nan")
    index = below[0]
    return float(np.interp(np.log(level), np.log(curve[[index, index - 1]]),
                           axis[[index, index - 1]]))


# ----------------------------------------------------------------------------
# outputs
# ----------------------------------------------------------------------------
def worst_error(figures):
    return max(abs(run["hrs_model_kohm"] - run["hrs_tran_kohm"]) / run["hrs_tran_kohm"] * 100
               for run in figures)


def write_table(path, restore, read, runs, run_name):
    lines = [
        "Restore and read errors from the model",
        "",
        f"Run: {run_name}.",
        "Generator: nvsram/records.py. The model (nvsram/model.py) takes its",
        "parameters from each seed's model bench run. Each cell holds the data",
        "its own imbalance works against, and its smallest restoring HRS",
        "exceeds RON by a half-normal amount scaled to the seeds' rms excess.",
        "",
        "Restore: smallest restoring HRS of one cell, and the probability that",
        "one of 256 bits fails to restore at a given HRS.",
        "",
        f"{'corner':<9} {'seeds':>5} {'median':>8} {'rms exc':>8} {'worst':>8}"
        + "".join(f" {'P256 ' + format(h / 1e3, 'g') + 'k':>11}" for h in HRS_POINTS)
        + f" {'HRS P256=1e-6':>14}",
        f"{'':<9} {'':>5} {'kOhm':>8} {'kOhm':>8} {'kOhm':>8}"
        + "".join(f" {'':>11}" for _ in HRS_POINTS) + f" {'kOhm':>14}",
    ]
    for corner in CORNERS:
        smallest, bit, array = restore[corner]
        excess = np.sqrt(np.mean((smallest - model.RON) ** 2))
        row = (f"{corner:<9} {smallest.size:>5d} {np.median(smallest) / 1e3:>8.2f} "
               f"{excess / 1e3:>8.2f} {smallest.max() / 1e3:>8.2f}")
        for hrs in HRS_POINTS:
            row += f" {float(np.interp(hrs, HRS_AXIS, array)):>11.3g}"
        row += f" {crossing(HRS_AXIS, array, 1e-6) / 1e3:>14.2f}"
        lines.append(row)

    transistor = np.array([figures["hrs_tran_kohm"] for figures in runs["typ"]])
    error = np.array([abs(figures["hrs_model_kohm"] - figures["hrs_tran_kohm"])
                      / figures["hrs_tran_kohm"] * 100 for figures in runs["typ"]])
    lines += [
        "",
        f"At typ the transistor bisection of the same {transistor.size} seeds gives a",
        f"median of {np.median(transistor):.2f} kOhm and a worst of {transistor.max():.2f} kOhm;",
        f"the model is within {error.max():.1f}% of it on every seed. Worst model",
        "error at the other corners, where no row holds it: "
        + ", ".join(f"{corner} {worst_error(runs[corner]):.1f}%" for corner in CORNERS[1:]) + ".",
        "",
        "Read: error rate of one read against the bitline split at sae, from the",
        "sense amplifier's offset over the sa_offset seeds and the bitline noise.",
        "The noise is an estimate from .noise at the read's DC point (model",
        "bench), not the noise of the sampled split.",
        "",
        f"{'corner':<9} {'offset mean':>11} {'offset sigma':>12} {'noise':>6}"
        + "".join(f" {'split ' + format(target, 'g'):>11}" for target in READ_TARGETS),
        f"{'':<9} {'mV':>11} {'mV':>12} {'mV':>6}" + "".join(f" {'mV':>11}" for _ in READ_TARGETS),
    ]
    for corner in CORNERS:
        mean, sigma, noise, rate = read[corner]
        row = f"{corner:<9} {mean * 1e3:>11.2f} {sigma * 1e3:>12.2f} {noise * 1e3:>6.2f}"
        for target in READ_TARGETS:
            row += f" {crossing(SPLIT_AXIS, rate, target) * 1e3:>11.1f}"
        lines.append(row)
    path.write_text("\n".join(lines) + "\n")


def plot_restore(path, restore, runs, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (bit_axes, array_axes) = plt.subplots(1, 2, figsize=(10, 4.2))
    for corner in CORNERS:
        _, bit, array = restore[corner]
        bit_axes.semilogy(HRS_AXIS / 1e3, bit, STYLES[corner], label=corner)
        array_axes.semilogy(HRS_AXIS / 1e3, array, STYLES[corner], label=corner)

    # transistor points at typ: the share of seeds whose bisected smallest
    # HRS lies above each seed's own value
    transistor = np.sort([figures["hrs_tran_kohm"] for figures in runs["typ"]])
    share = 1.0 - (np.arange(transistor.size) + 0.5) / transistor.size
    bit_axes.semilogy(transistor, share, "k.", label="typ, transistors")

    for axes, title in ((bit_axes, "one cell"), (array_axes, "one of 256 bits")):
        axes.set_xlabel("HRS (kOhm)")
        axes.set_ylim(1e-12, 1.5)
        axes.grid(True, which="both", alpha=0.3)
        axes.set_title(f"Restore failure, {title}")
    bit_axes.set_ylabel("probability")
    bit_axes.legend(fontsize=8)
    figure.suptitle(f"Model, {run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_read(path, read, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4.2))
    for corner in CORNERS:
        axes.semilogy(SPLIT_AXIS * 1e3, read[corner][3], STYLES[corner], label=corner)
    axes.set_xlabel("bitline split at sae (mV)")
    axes.set_ylabel("read error rate")
    axes.set_ylim(1e-15, 1)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Read error against the split", fontsize=10)
    figure.suptitle(f"Model, {run_name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="records of the error model")
    parser.add_argument("model_runs", nargs="+",
                        help="signoff sim outputs of the model bench")
    parser.add_argument("offset_runs", help="signoff sim output of sa_offset")
    parser.add_argument("doc", help="folder for the plots and the table")
    parser.add_argument("--run", required=True, help="name of the run, for the outputs")
    arguments = parser.parse_args(argv)
    try:
        runs = {}
        for folder in arguments.model_runs:
            for corner, figures in model_runs(folder).items():
                if corner in runs:
                    raise MeasureError(f"{corner} is in more than one model run")
                runs[corner] = figures
        restore = restore_curves(runs)
        read = read_curves(runs, offsets(arguments.offset_runs))
        doc = Path(arguments.doc)
        write_table(doc / "model_records.txt", restore, read, runs, arguments.run)
        plot_restore(doc / "restore_fail_vs_hrs.png", restore, runs, arguments.run)
        plot_read(doc / "read_error_vs_split.png", read, arguments.run)
    except MeasureError as error:
        print(f"nvsram.records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
