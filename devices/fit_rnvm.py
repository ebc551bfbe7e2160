#!/usr/bin/env python3
# ============================================================================
# fit_rnvm.py : switching charges of the memristor model
# ============================================================================
# The qset and qreset defaults in rnvm.va are this script's output, rounded
# to four digits.

from scipy.integrate import quad

# ----------------------------------------------------------------------------
# model and targets
# ----------------------------------------------------------------------------
RON          = 10e3
ROFF         = 100e3
VOLTS        = 1.2
SET_TIME     = 19e-9
SET_TARGET   = 11e3
RESET_TIME   = 8e-9
RESET_TARGET = 90e3


def resistance(x):
    return RON * x + ROFF * (1.0 - x)


def state(r):
    return (ROFF - r) / (ROFF - RON)


def set_window(x):
    return 1.0 - x * x


def reset_window(x):
    return 1.0 - (x - 1.0) ** 2


# ----------------------------------------------------------------------------
# charges
# ----------------------------------------------------------------------------
# With V held across the device, i = V / R(x) and dx/dt = i w(x) / Q, so
# T = (Q / V) * integral of R(x) / w(x) dx over the transition.

def switching_charge(window, x_from, x_to, duration):
    integral, _ = quad(lambda x: resistance(x) / window(x),
                       min(x_from, x_to), max(x_from, x_to))
    return VOLTS * duration / integral


def fit():
    qset = switching_charge(set_window, 0.0, state(SET_TARGET), SET_TIME)
    qreset = switching_charge(reset_window, 1.0, state(RESET_TARGET), RESET_TIME)
    return qset, qreset


if __name__ == "__main__":
    qset, qreset = fit()
    print(f"qset = {qset:.4e}")
    print(f"qreset = {qreset:.4e}")
