# ============================================================================
# plot_restore.py : restore waveforms of two cells as a PNG
# ============================================================================
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nvsram import MeasureError, read_table  # noqa: E402


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nvsram.plot_restore",
                                     description="Plot a restore from wrdata output.")
    parser.add_argument("data", help="wrdata file with a time column")
    parser.add_argument("png", help="image to write")
    parser.add_argument("--run", default=None, help="run named in the title "
                        "(default: the data file's folder)")
    parser.add_argument("--vdda", default="v(vdda)")
    parser.add_argument("--q1", default="v(q1)", help="Q of the cell restoring '1'")
    parser.add_argument("--qb1", default="v(qb1)", help="QB of the cell restoring '1'")
    parser.add_argument("--q0", default="v(q0)", help="Q of the cell restoring '0'")
    parser.add_argument("--qb0", default="v(qb0)", help="QB of the cell restoring '0'")
    parser.add_argument("--bitline", default="v(bl)")
    parser.add_argument("--from-ns", type=float, default=None,
                        help="start of the plotted window (default: the first point)")
    parser.add_argument("--to-ns", type=float, default=None,
                        help="end of the plotted window (default: the last point)")
    return parser.parse_args(argv)


def plot(options):
    table = read_table(options.data)
    time_ns = table["time"] * 1e9
    start = time_ns[0] if options.from_ns is None else options.from_ns
    stop = time_ns[-1] if options.to_ns is None else options.to_ns
    window = (time_ns >= start) & (time_ns <= stop)
    if stop <= start or window.sum() < 2:
        raise MeasureError(f"the window {start:g} to {stop:g} ns holds fewer "
                           f"than two points of {options.data}")
    # a run cut short still leaves a table, only a shorter one
    if start < time_ns[0] or stop > time_ns[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} ns reaches past "
                           f"the run in {options.data} ({time_ns[0]:g} to "
                           f"{time_ns[-1]:g} ns)")
    traces = [
        (options.vdda,    "VDDA",      "black",    "-",  1.0),
        (options.q1,      "Q, '1'",    "tab:blue", "-",  1.6),
        (options.qb1,     "QB, '1'",   "tab:blue", "--", 1.6),
        (options.q0,      "Q, '0'",    "tab:red",  "-",  1.6),
        (options.qb0,     "QB, '0'",   "tab:red",  "--", 1.6),
        (options.bitline, "bitline",   "gray",     ":",  1.2),
    ]
    columns = [(table[name][window], label, color, style, width)
               for name, label, color, style, width in traces]

    run = options.run or table.path.resolve().parent.name
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for values, label, color, style, width in columns:
        axes.plot(time_ns[window], values, color=color, linestyle=style, linewidth=width,
                  label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Restore, {run}")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="best", fontsize="small")
    figure.tight_layout()
    try:
        figure.savefig(options.png)
    except OSError as error:
        raise MeasureError(f"cannot write {options.png}: {error}") from None
    finally:
        plt.close(figure)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        plot(options)
    except MeasureError as error:
        print(f"nvsram.plot_restore: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
