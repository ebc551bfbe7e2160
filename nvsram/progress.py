# ============================================================================
# progress.py : a long simulation's progress, read from its log
# ============================================================================
"""Run a command and show the progress lines that its simulation writes.

    python3 -m nvsram.progress --log RUN.LOG --deck DECK.SP -- COMMAND ...

The co-simulated sequencer writes 'progress: N ns' into the ngspice log
every 100 ns of the run. Each such line is shown as 'N of STOP ns (P%),
M.M min', with STOP from the deck's .tran line. The exit status is the
command's, or 1 where the deck or a progress line cannot be read."""
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from nvsram import MeasureError

TRAN = re.compile(r"^\.tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SPICE_NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n|u|m|s)?$",
                          re.IGNORECASE)
NS_PER_UNIT = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6, "s": 1e9,
               None: 1e9}
PROGRESS = re.compile(r"^progress:\s*(\S*)\s*ns\s*$")


def tran_stop_ns(deck_text, path="deck"):
    """Stop time of the deck's .tran line, in ns."""
    match = TRAN.search(deck_text)
    if not match:
        raise MeasureError(f"{path} has no .tran line")
    number = SPICE_NUMBER.match(match.group(1))
    if not number:
        raise MeasureError(f"{path}: .tran stop time {match.group(1)!r} "
                           "is not a number")
    suffix = number.group(2).lower() if number.group(2) else None
    stop = float(number.group(1)) * NS_PER_UNIT[suffix]
    if stop <= 0:
        raise MeasureError(f"{path}: .tran stop time is not positive")
    return stop


def progress_text(line, stop_ns, elapsed_s):
    """The shown form of a progress line, or None for any other line."""
    if not line.startswith("progress:"):
        return None
    match = PROGRESS.match(line.strip())
    if not match or not match.group(1).isdigit():
        raise MeasureError(f"garbled progress line {line.strip()!r}")
    now_ns = int(match.group(1))
    percent = 100.0 * now_ns / stop_ns
    return (f"{now_ns} of {stop_ns:.0f} ns ({percent:.0f}%), "
            f"{elapsed_s / 60:.1f} min")


class Follower:
    """New whole lines of a file that may not exist yet, or be written anew."""

    def __init__(self, path):
        self.path = Path(path)
        self.offset = 0
        self.partial = ""

    def new_lines(self):
        try:
            size = self.path.stat().st_size
        except FileNotFoundError:
            return []
        if size < self.offset:
            self.offset, self.partial = 0, ""
        with self.path.open("r", errors="replace") as log:
            log.seek(self.offset)
            text = log.read()
            self.offset = log.tell()
        lines = (self.partial + text).split("\n")
        self.partial = lines.pop()
        return lines


def follow(command, log, stop_ns, interval=2.0, out=sys.stdout):
    """Run command, showing its log's progress lines; its exit status."""
    start = time.monotonic()
    follower = Follower(log)
    process = subprocess.Popen(command)
    garbled = None

    def show():
        nonlocal garbled
        for line in follower.new_lines():
            try:
                text = progress_text(line, stop_ns, time.monotonic() - start)
            except MeasureError as error:
                garbled = garbled or error
                continue
            if text:
                print(text, file=out, flush=True)

    while process.poll() is None:
        time.sleep(interval)
        show()
    show()
    if garbled:
        print(f"progress: {garbled}", file=sys.stderr)
        return process.returncode or 1
    return process.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", required=True)
    parser.add_argument("--deck", required=True)
    parser.add_argument("--interval", type=float, default=2.0)
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given after --")
    try:
        deck = Path(args.deck).read_text()
        stop_ns = tran_stop_ns(deck, args.deck)
    except (OSError, MeasureError) as error:
        print(f"progress: {error}", file=sys.stderr)
        return 1
    return follow(command, args.log, stop_ns, args.interval)


if __name__ == "__main__":
    sys.exit(main())
