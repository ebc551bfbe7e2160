# ============================================================================
# curves.py : datasheet curves from a sign-off run's folders
# ============================================================================
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nvsram import MeasureError, meas_value, read_table  # noqa: E402

CORNERS = ["typ", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]


def printed_figure(log, name):
    log = Path(log)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error}") from None
    return meas_value(text, name, log)


def corner_folder(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"no run folder {folder}")
    return folder


def ramp_curves(root, bench, schedule, corners):
    """VDDA against the time from pwr_en's rise, one curve a corner."""
    try:
        rise_ns = float(json.loads(Path(schedule).read_text())["pwr_en_rise_ns"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{schedule}: no pwr_en_rise_ns ({error})") from None
    curves = {}
    for corner in corners:
        table = read_table(corner_folder(root, bench, corner) / "restore.txt")
        time_us = (table.scale * 1e9 - rise_ns) / 1e3
        curves[corner] = (time_us, table["v(xdut.vdda)"])
    return curves


def access_times(root, bench, corners):
    return {corner: printed_figure(corner_folder(root, bench, corner) / "run.log", "access_ns")
            for corner in corners}


def plot_ramp(curves, png, run):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner, (time_us, vdda) in curves.items():
        keep = (time_us >= -0.1) & (time_us <= 1.3)
        axes.plot(time_us[keep], vdda[keep], label=corner, linewidth=1.2)
    axes.axvline(1.2, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("time from pwr_en rise (us)")
    axes.set_ylabel("VDDA (V)")
    axes.set_title(f"Array supply ramp under the restore load\n{run}", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def plot_access(times, png, run):
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=110)
    names = list(times)
    axes.bar(names, [times[name] for name in names], color="tab:blue")
    for index, name in enumerate(names):
        axes.annotate(f"{times[name]:.3f}", (index, times[name]), ha="center",
                      va="bottom", fontsize=7)
    axes.set_ylabel("read access (ns)")
    axes.set_title(f"Read access, WL 50% to the slowest Q 50%\n{run}", fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nvsram.curves")
    parser.add_argument("curve", choices=["ramp", "access"])
    parser.add_argument("root", help="a signoff output folder (holding spec/)")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="the run named in the title")
    parser.add_argument("--bench", default=None)
    parser.add_argument("--schedule", default="benches/cycle_checker.schedule.json")
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    try:
        if options.curve == "ramp":
            curves = ramp_curves(options.root, options.bench or "cycle_checker",
                                 options.schedule, corners)
            plot_ramp(curves, options.png, options.run)
        else:
            times = access_times(options.root, options.bench or "read", corners)
            plot_access(times, options.png, options.run)
            for corner, value in times.items():
                print(f"{corner} access_ns = {value:.4f}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
