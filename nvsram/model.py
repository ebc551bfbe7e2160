# ============================================================================
# model.py : model of restore and read errors
# ============================================================================
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq
from scipy.stats import norm

from nvsram import MeasureError

# memristor, as devices/rnvm.va
RON     = 10e3
ROFF    = 100e3
QSET    = 2.596e-13
QRESET  = 1.137e-13
IBAND   = 1e-11

# The model's latch has taken its side once both nodes together reach
# 0.3 V: 0.2 to 0.6 V give the same smallest HRS. restore_cell's 0.1 V reads
# it 5 to 10% low here, since the disturb still moves the devices past it.
DECISION_SUM = 0.3

# The smallest HRS is searched as its excess over RON, in log scale: a cell
# whose own imbalance is small restores a few hundred ohms above RON, while
# a strong imbalance needs several times RON. Below EXCESS_LOW a cell is
# taken to restore at RON.
EXCESS_LOW  = 100.0
EXCESS_HIGH = ROFF - RON

BITS = 256


# ----------------------------------------------------------------------------
# memristor
# ----------------------------------------------------------------------------
def resistance(state):
    return RON * state + ROFF * (1.0 - state)


def state_of(resistance_ohm):
    return (ROFF - resistance_ohm) / (ROFF - RON)


def state_rate(state, current):
    """dx/dt for a current from the cell's node to the bitline (RESET
    direction when positive), with the device's Biolek window."""
    set_current = -current
    to_set = 0.5 * (1.0 + np.tanh(set_current / IBAND))
    window = (to_set * (1.0 - state * state) / QSET
              + (1.0 - to_set) * (1.0 - (state - 1.0) ** 2) / QRESET)
    return set_current * window


def reset_charge(state_from, state_to):
    """RESET charge that moves a device from state_from to state_to. The
    window integrates to ln(x / (2 - x)) / 2."""
    def level(state):
        if state <= 0:
            raise MeasureError("reset charge: a device at ROFF")
        return 0.5 * np.log(state / (2.0 - state))
    return QRESET * (level(state_from) - level(state_to))


def state_after_reset(state, charge):
    """State after a RESET charge; a device at ROFF stays there."""
    if state <= 0:
        return 0.0
    level = np.log(state / (2.0 - state)) - 2.0 * charge / QRESET
    return 2.0 / (1.0 + np.exp(-level))


# ----------------------------------------------------------------------------
# pull-up current
# ----------------------------------------------------------------------------
class PullUp:
    """Pull-up current against its source-gate voltage, from the DC run.
    Interpolated in log(current), continued along the end slopes."""

    def __init__(self, source_gate, current, name):
        source_gate = np.asarray(source_gate, dtype=float)
        current = np.asarray(current, dtype=float)
        if source_gate.shape != current.shape or source_gate.size < 3:
            raise MeasureError(f"{name}: fewer than three points")
        if np.any(np.diff(source_gate) <= 0):
            raise MeasureError(f"{name}: source-gate voltage not ascending")
        if not np.all(np.isfinite(current)) or np.any(current <= 0):
            raise MeasureError(f"{name}: current not positive")
        self.source_gate = source_gate
        self.log_current = np.log(current)
        self.low_slope = ((self.log_current[1] - self.log_current[0])
                          / (source_gate[1] - source_gate[0]))
        self.high_slope = ((self.log_current[-1] - self.log_current[-2])
                           / (source_gate[-1] - source_gate[-2]))

    def __call__(self, source_gate):
        source_gate = np.asarray(source_gate, dtype=float)
        first, last = self.source_gate[0], self.source_gate[-1]
        log_current = np.interp(source_gate, self.source_gate, self.log_current)
        log_current = np.where(
            source_gate < first,
            self.log_current[0] + self.low_slope * (source_gate - first),
            log_current)
        log_current = np.where(
            source_gate > last,
            self.log_current[-1] + self.high_slope * (source_gate - last),
            log_current)
        return np.exp(log_current)


# ----------------------------------------------------------------------------
# restore
# ----------------------------------------------------------------------------
@dataclass
class Side:
    """One node of the cell under test: its pull-up, the series resistance of
    its switch and tie, its capacitance with the other node held, the RESET
    charge the switch-wordline edge drives through its device, and its
    bitline."""
    pull_up: PullUp
    series_ohm: float
    capacitance: float
    edge_charge: float
    bitline: np.ndarray


@dataclass
class Restore:
    """Ramp of VDDA from pwr_en on, the node on the LRS side (stored '0'),
    the node on the HRS side, and the capacitance between them."""
    time: np.ndarray
    vdda: np.ndarray
    low: Side
    high: Side
    coupling: float
    lrs_ohm: float = RON

    def __post_init__(self):
        if self.time.size < 3 or np.any(np.diff(self.time) <= 0):
            raise MeasureError("ramp: time not ascending")
        for name, wave in (("vdda", self.vdda), ("bitline", self.low.bitline),
                           ("bitline", self.high.bitline)):
            if wave.shape != self.time.shape:
                raise MeasureError(f"ramp: {name} and time differ in length")
        for name, value in (("series resistance", self.low.series_ohm),
                            ("series resistance", self.high.series_ohm),
                            ("capacitance", self.low.capacitance),
                            ("capacitance", self.high.capacitance)):
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"restore: {name} {value} not positive")
        if not 0 <= self.coupling < min(self.low.capacitance, self.high.capacitance):
            raise MeasureError(f"restore: coupling {self.coupling} out of range")


@dataclass
class Decision:
    margin: float          # HRS side minus LRS side at the decision, V
    time: float
    vdda: float
    lrs_ohm: float         # each device at the decision
    hrs_ohm: float


def restore(model, hrs_ohm):
    """Both nodes and both devices from pwr_en on. Each node is charged by
    its pull-up, whose gate is the other node, and discharged through its
    switch and device into its bitline; the current moves the device's
    state as the memristor model does."""
    low, high = model.low, model.high
    x_low = state_after_reset(state_of(model.lrs_ohm), low.edge_charge)
    x_high = state_after_reset(state_of(hrs_ohm), high.edge_charge)

    # node capacitances, each with the other node held, and the coupling
    capacitance = np.array([[low.capacitance, -model.coupling],
                            [-model.coupling, high.capacitance]])
    inverse = np.linalg.inv(capacitance)

    def rates(t, y):
        v_low, v_high, x_l, x_h = y
        vdda = np.interp(t, model.time, model.vdda)
        i_low = (v_low - np.interp(t, model.time, low.bitline)) / (
            resistance(x_l) + low.series_ohm)
        i_high = (v_high - np.interp(t, model.time, high.bitline)) / (
            resistance(x_h) + high.series_ohm)
        charge = np.array([low.pull_up(vdda - v_high) - i_low,
                           high.pull_up(vdda - v_low) - i_high])
        dv = inverse @ charge
        return [dv[0], dv[1], state_rate(x_l, i_low), state_rate(x_h, i_high)]

    def decided(t, y):
        return y[0] + y[1] - DECISION_SUM
    decided.terminal = True
    decided.direction = 1

    solution = solve_ivp(rates, (model.time[0], model.time[-1]),
                         [0.0, 0.0, x_low, x_high], method="LSODA",
                         events=decided, rtol=1e-6, atol=[1e-7, 1e-7, 1e-9, 1e-9],
                         max_step=1e-9)
    if solution.status < 0:
        raise MeasureError(f"restore model: {solution.message}")
    if not solution.t_events[0].size:
        raise MeasureError("restore model: the latch did not decide within the ramp")
    v_low, v_high, x_l, x_h = solution.y_events[0][0]
    moment = solution.t_events[0][0]
    return Decision(margin=v_high - v_low, time=moment,
                    vdda=float(np.interp(moment, model.time, model.vdda)),
                    lrs_ohm=resistance(x_l), hrs_ohm=resistance(x_h))


def smallest_hrs(model):
    """HRS at which the decision's margin is zero, by root finding in
    log(HRS - RON); RON + EXCESS_LOW when the cell restores even there."""
    def margin(log_excess):
        return restore(model, RON + np.exp(log_excess)).margin

    low, high = np.log(EXCESS_LOW), np.log(EXCESS_HIGH)
    if margin(high) < 0:
        raise MeasureError("restore model: the cell fails with HRS at ROFF")
    if margin(low) >= 0:
        return RON + EXCESS_LOW
    return float(RON + np.exp(brentq(margin, low, high, xtol=1e-4)))


# ----------------------------------------------------------------------------
# statistics over cells
# ----------------------------------------------------------------------------
def bit_fail_probability(hrs_ohm, smallest_hrs_ohm):
    """Probability that one cell fails to restore at each HRS when it holds
    the data its own imbalance works against, as a pattern and its inverse
    together make every cell do. The smallest HRS exceeds RON in proportion
    to the imbalance, a normal draw taken in its magnitude, so the excess
    is half-normal with the samples' rms excess as its scale."""
    excess = np.asarray(smallest_hrs_ohm, dtype=float) - RON
    if excess.size < 3 or not np.all(np.isfinite(excess)):
        raise MeasureError("fewer than three finite smallest-HRS samples")
    if np.any(excess < 0):
        raise MeasureError("a smallest-HRS sample lies below RON")
    scale = np.sqrt(np.mean(excess ** 2))
    if scale <= 0:
        raise MeasureError("smallest-HRS samples all at RON")
    return np.minimum(1.0, 2.0 * norm.sf((np.asarray(hrs_ohm, dtype=float) - RON) / scale))


def array_fail_probability(bit_probability, bits=BITS):
    """Probability that at least one of the bits fails."""
    with np.errstate(divide="ignore"):
        return -np.expm1(bits * np.log1p(-np.asarray(bit_probability, dtype=float)))


# ----------------------------------------------------------------------------
# read
# ----------------------------------------------------------------------------
def read_error_rate(split, offset_mean, offset_sigma, noise_sigma):
    """Bitline split at sae against the sense amplifier's offset (normal over
    the columns, signed as bl minus blb) and the bitline noise, averaged
    over reads of '0' and '1'."""
    sigma = np.hypot(offset_sigma, noise_sigma)
    if not sigma > 0:
        raise MeasureError("read: offset and noise sigma are both zero")
    split = np.asarray(split, dtype=float)
    return 0.5 * (norm.cdf((-split - offset_mean) / sigma)
                  + norm.cdf((-split + offset_mean) / sigma))
