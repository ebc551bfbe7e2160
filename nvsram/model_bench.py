# ============================================================================
# model_bench.py : smallest restoring HRS, model against transistors
# ============================================================================
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nvsram import MeasureError, environment, read_table, report
from nvsram import model

ROOT = Path(__file__).resolve().parent.parent

# timing of the restore deck
SWL_RISE   = 10e-9
PWR_RISE   = 60e-9
RAMP_LIMIT = 1.5e-6
RAMP_END   = 0.65

# HRS of the rest of the column and array, and of the reference run
COLUMN_HRS = 50e3

# The data that the cell's own imbalance works against is stored: the HRS
# goes on the side whose pull-up is the weaker at this fraction of VDD.
POLARITY_VDDA = 0.4

# The switch-path resistance is read with both nodes held at this level.
PATH_HOLD = 0.01

# Node capacitances are read at this VDDA and frequency.
AC_VDDA      = 0.45
AC_FREQUENCY = 1e7

# Bisection: a fixed count of steps in log(HRS - RON), as the model
# searches it, leaves a bracket of 900^(1/64) on the excess, 11%, whose
# geometric middle is reported. The low end is taken to fail and the high
# end to restore; a cell that restores at every trial is given the middle
# between the low end and its lowest trial, within 1% of RON.
BISECTION_STEPS = 6

# The bisection's transients end this long after the reference decision,
# when the nodes of a decided latch lie a few hundred millivolts apart; a
# trial that ends closer than UNRESOLVED is counted.
SETTLE     = 40e-9
UNRESOLVED = 0.1

# A singular matrix or a failed gmin stepping that source stepping then gets
# past is only a warning; a failed source stepping, or an operating point
# that falls back on a transient, voids the run.
NGSPICE_FAILURES = ("timestep too small", "simulation interrupted",
                    "too many iterations", "aborted", "source stepping failed",
                    "transient op", "no such vector", "error:")

# ngspice reports each met stop condition with these two lines
STOP_MET = "condition met: stop"
STOP_REPORT = ("doanalyses: too many iterations without convergence",
               "tran simulation interrupted")

TRIAL = re.compile(r"^trial (\S+) split (\S+) vdda (\S+)$", re.MULTILINE)
VALUE = re.compile(r"^value (\w+) (\S+)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def restore_deck(header, netlist, vdd, largest_step):
    step = f"{largest_step:g}"
    polarity_index = round(POLARITY_VDDA * vdd / 5e-3)
    low, high = np.log(model.EXCESS_LOW), np.log(model.EXCESS_HIGH)
    return f"""\
model bench : latch imbalance, ramp and smallest restoring HRS
.include {header}
.include {netlist}
.include {ROOT}/devices/rnvm.spice
.param rhrs={COLUMN_HRS:g} rhrs_column={COLUMN_HRS:g} hrs_on_q=0 swl_dc=0
.param t_swl={SWL_RISE:g} t_pwr={PWR_RISE:g}
.include {ROOT}/benches/model_column.inc

.control
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* latch imbalance, DC
* ----------------------------------------------------------------------------
* switches on, so that the node capacitance and the path resistance
* include them; the cell's nodes held at 0 V, where no switch, pull-down or
* access device carries current
alterparam swl_dc={vdd:g}
reset
alter rhold_vdda 1e-3
alter rhold_q 1e-3
alter rhold_qb 1e-3
dc vhold_vdda 0 {vdd:g} 5m
wrdata latch_dc.txt i(vhold_q) i(vhold_qb)
let hrs_on_q = i(vhold_q)[{polarity_index}] lt i(vhold_qb)[{polarity_index}]
echo "value hrs_on_q $&hrs_on_q"
set polarity = "$&hrs_on_q"
destroy all

* path resistance: VDDA at 0, both nodes at {PATH_HOLD:g} V
alter vhold_q = {PATH_HOLD:g}
alter vhold_qb = {PATH_HOLD:g}
op
let path_q = {PATH_HOLD:g} / (-i(vhold_q))
let path_qb = {PATH_HOLD:g} / (-i(vhold_qb))
echo "value path_q_ohm $&path_q"
echo "value path_qb_ohm $&path_qb"
destroy all

* node capacitances
alter vhold_q = 0
alter vhold_qb = 0
alter vhold_vdda = {AC_VDDA:g}
alter @vhold_q[acmag] = 1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let c_q = -imag(i(vhold_q)) / (2 * pi * {AC_FREQUENCY:g})
let c_couple_q = imag(i(vhold_qb)) / (2 * pi * {AC_FREQUENCY:g})
echo "value capacitance_q $&c_q"
echo "value coupling_q $&c_couple_q"
destroy all
alter @vhold_q[acmag] = 0
alter @vhold_qb[acmag] = 1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let c_qb = -imag(i(vhold_qb)) / (2 * pi * {AC_FREQUENCY:g})
let c_couple_qb = imag(i(vhold_q)) / (2 * pi * {AC_FREQUENCY:g})
echo "value capacitance_qb $&c_qb"
echo "value coupling_qb $&c_couple_qb"
destroy all

* ----------------------------------------------------------------------------
* reference restore, HRS at {COLUMN_HRS:g}
* ----------------------------------------------------------------------------
* the ramp, the bitlines and the switch-wordline edge's disturb for the
* model; it ends once VDDA is past 90% of VDD
alterparam swl_dc=0
alterparam hrs_on_q = $polarity
reset
stop when v(vdda) > {RAMP_END * vdd:g}
tran 0.5n {RAMP_LIMIT:g} 0 {step}
wrdata ramp.txt v(vdda) v(bl) v(blb) v(xml_dut.s) v(xmr_dut.s)
let node_sum = v(xdut.q) + v(xdut.qb)
meas tran t_decision when node_sum=0.1 rise=1 from={PWR_RISE:g}
let t_stop = t_decision + {SETTLE:g}
echo "value t_decision $&t_decision"
set t_stop_text = "$&t_stop"
destroy all
delete all

* ----------------------------------------------------------------------------
* smallest restoring HRS, bisection
* ----------------------------------------------------------------------------
let low = {low:.9g}
let high = {high:.9g}
repeat {BISECTION_STEPS}
  let middle = (low + high) / 2
  let trial = {model.RON:g} + exp(middle)
  alterparam rhrs = $&trial
  reset
  tran 0.5n $t_stop_text 0 {step}
  let last = length(time) - 1
  let split = (v(xdut.qb)[last] - v(xdut.q)[last]) * (1 - 2 * $polarity)
  let level = v(vdda)[last]
  echo "trial $&trial split $&split vdda $&level"
  if split > 0
    let high = middle
  else
    let low = middle
  end
  destroy all
end
.endc
.end
"""


def noise_deck(header, netlist):
    return f"""\
model bench : bitline noise at a read
.include {header}
.include {netlist}
.include {ROOT}/devices/rnvm.spice
.include {ROOT}/benches/model_noise.inc

.control
noise v(bl) vsupply dec 10 1e3 1e11
let noise_bl = onoise_total
echo "value noise_bl $&noise_bl"
noise v(blb) vsupply dec 10 1e3 1e11
let noise_blb = onoise_total
echo "value noise_blb $&noise_blb"
.endc
.end
"""


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def simulate(directory, name, text):
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise MeasureError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past 600 s") from None

    # warnings come on stderr and would split the echoed values on stdout
    log.write_text(result.stdout + "\n---- stderr ----\n" + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_log(result.stdout + "\n" + result.stderr, f"{name} (see {log})")
    return result.stdout


def check_log(output, where):
    """Fail on any line that reports a failed analysis, except the two that
    ngspice prints for each met stop condition."""
    lines = [line.strip() for line in output.lower().splitlines()]
    stops = sum(STOP_MET in line for line in lines)
    excused = {report: stops for report in STOP_REPORT}
    for line in lines:
        if STOP_MET in line:
            continue
        if excused.get(line, 0) > 0:
            excused[line] -= 1
            continue
        if any(failure in line for failure in NGSPICE_FAILURES):
            raise MeasureError(f"{where}: {line}")


def values(output, names, where):
    found = {}
    for key, text in VALUE.findall(output):
        try:
            found[key] = float(text)
        except ValueError:
            raise MeasureError(f"{where}: {key} is not a number: {text}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{where}: no value for {', '.join(missing)}")
    for name in names:
        if not np.isfinite(found[name]):
            raise MeasureError(f"{where}: {name} is not finite")
    return found


# ----------------------------------------------------------------------------
# transistor bisection
# ----------------------------------------------------------------------------
def bisection(output, where):
    """Smallest restoring HRS from the trials: the geometric middle, in
    excess over RON, of the largest HRS that failed and the smallest that
    restored."""
    trials = []
    for hrs, split, vdda in TRIAL.findall(output):
        try:
            trials.append((float(hrs), float(split), float(vdda)))
        except ValueError:
            raise MeasureError(f"{where}: garbled trial line") from None
    if len(trials) != BISECTION_STEPS:
        raise MeasureError(f"{where}: {len(trials)} trials, not {BISECTION_STEPS}")

    failed = [hrs - model.RON for hrs, split, _ in trials if split <= 0]
    restored = [hrs - model.RON for hrs, split, _ in trials if split > 0]
    if not restored:
        raise MeasureError(f"{where}: no trial restored up to "
                           f"{max(failed) + model.RON:.5g} Ohm")
    if failed and max(failed) >= min(restored):
        raise MeasureError(f"{where}: a trial failed above one that restored")
    low = max(failed) if failed else model.EXCESS_LOW
    unresolved = sum(abs(split) < UNRESOLVED for _, split, _ in trials)
    return model.RON + float(np.sqrt(low * min(restored))), unresolved


# ----------------------------------------------------------------------------
# model parameters from the runs
# ----------------------------------------------------------------------------
def restore_model(directory, found):
    """Model of this cell's restore. The LRS side is q when the cell holds
    '0' (hrs_on_q = 0) and qb when it holds '1'."""
    if found["hrs_on_q"] not in (0.0, 1.0):
        raise MeasureError(f"hrs_on_q is {found['hrs_on_q']}, not 0 or 1")
    hrs_on_q = found["hrs_on_q"] == 1.0
    q, qb = ("high", "low") if hrs_on_q else ("low", "high")

    latch = read_table(directory / "latch_dc.txt")
    keep = latch.scale > 0
    pull_up = {
        q:  model.PullUp(latch.scale[keep], latch["i(vhold_q)"][keep], "pull-up of q"),
        qb: model.PullUp(latch.scale[keep], latch["i(vhold_qb)"][keep], "pull-up of qb"),
    }
    # the DC run holds the deck's default devices, 10 kOhm on q and the
    # column's HRS on qb
    series = {q: found["path_q_ohm"] - model.RON,
              qb: found["path_qb_ohm"] - COLUMN_HRS}
    capacitance = {q: found["capacitance_q"], qb: found["capacitance_qb"]}

    ramp = read_table(directory / "ramp.txt")
    time = ramp.scale
    start = np.searchsorted(time, PWR_RISE)
    if start >= time.size - 3:
        raise MeasureError("ramp.txt ends before pwr_en rises")
    bitline = {q: ramp["v(bl)"][start:], qb: ramp["v(blb)"][start:]}

    # switch-wordline edge: RESET charge through each device before pwr_en
    state = {q: ramp["v(xml_dut.s)"][start], qb: ramp["v(xmr_dut.s)"][start]}
    stored = {"low": model.RON, "high": COLUMN_HRS}

    sides = {}
    for side in ("low", "high"):
        sides[side] = model.Side(
            pull_up=pull_up[side],
            series_ohm=series[side],
            capacitance=capacitance[side],
            edge_charge=model.reset_charge(model.state_of(stored[side]), state[side]),
            bitline=bitline[side])
    coupling = 0.5 * (found["coupling_q"] + found["coupling_qb"])
    return model.Restore(time=time[start:], vdda=ramp["v(vdda)"][start:],
                         low=sides["low"], high=sides["high"], coupling=coupling)


def imbalance_mv(restore, vdda):
    """Pull-up current ratio, LRS side over HRS side, at the decision's VDDA,
    as the source-gate step that gives the same ratio on the HRS side's
    own slope."""
    ratio = np.log(restore.low.pull_up(vdda) / restore.high.pull_up(vdda))
    step = 1e-3
    slope = (np.log(restore.high.pull_up(vdda + step))
             - np.log(restore.high.pull_up(vdda - step))) / (2 * step)
    return ratio / slope * 1e3


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def measure(largest_step):
    directory = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise MeasureError("SIGNOFF_VDD is not a number") from None
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} not found")

    output = simulate(directory, "model_restore",
                      restore_deck(header, netlist, vdd, largest_step))
    found = values(output, ["hrs_on_q", "path_q_ohm", "path_qb_ohm",
                            "capacitance_q", "capacitance_qb", "coupling_q",
                            "coupling_qb", "t_decision"], "model_restore")
    hrs_tran, unresolved = bisection(output, "model_restore")

    restore = restore_model(directory, found)
    hrs_model = model.smallest_hrs(restore)
    at_model = model.restore(restore, hrs_model)

    noise = values(simulate(directory, "model_noise", noise_deck(header, netlist)),
                   ["noise_bl", "noise_blb"], "model_noise")

    return [
        ("hrs_error_pct",     abs(hrs_model - hrs_tran) / hrs_tran * 100),
        ("hrs_model_kohm",    hrs_model / 1e3),
        ("hrs_tran_kohm",     hrs_tran / 1e3),
        ("unresolved_trials", unresolved),
        ("imbalance_mv",      imbalance_mv(restore, at_model.vdda)),
        ("vdda_decision_v",   at_model.vdda),
        ("lrs_decision_kohm", at_model.lrs_ohm / 1e3),
        ("hrs_decision_kohm", at_model.hrs_ohm / 1e3),
        ("switch_path_ohm",   0.5 * (restore.low.series_ohm + restore.high.series_ohm)),
        ("node_ff",           0.5 * (restore.low.capacitance + restore.high.capacitance) * 1e15),
        ("bitline_noise_mv",  np.hypot(noise["noise_bl"], noise["noise_blb"]) * 1e3),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--largest-step", type=float, default=1e-9,
                        help="largest transient step through the restore, s")
    arguments = parser.parse_args(argv)
    return report("nvsram.model_bench", lambda: measure(arguments.largest_step))


if __name__ == "__main__":
    sys.exit(main())
