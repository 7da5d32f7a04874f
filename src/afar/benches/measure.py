"""Small named measurements on plain numpy waveforms sampled uniformly over integer carrier cycles."""
from __future__ import annotations

import math

import numpy as np

from afar import spec

ANTENNA_OHMS = spec.bench().antenna_ohms
Q_REALISABLE = spec.row("q_lmatch_m15dbm").max     # an L-match above this Q is not realisable (the spec row)


def cycle_means(signal: np.ndarray, samples_per_cycle: int) -> np.ndarray:
    n = len(signal) // samples_per_cycle
    return signal[: n * samples_per_cycle].reshape(n, samples_per_cycle).mean(axis=1)


def settling_slope(vout: np.ndarray, samples_per_cycle: int, period: float) -> float:
    """Least-squares slope (V/s) of the per-cycle mean output over the window."""
    means = cycle_means(vout, samples_per_cycle)
    if len(means) < 3:
        raise ValueError("settling_slope: need at least 3 whole cycles")
    t = np.arange(len(means)) * period
    return float(np.polyfit(t, means, 1)[0])


def ripple(vout: np.ndarray) -> float:
    """Peak-to-peak output voltage over the window."""
    return float(np.max(vout) - np.min(vout))


def delivered_power(voltages: list[np.ndarray], currents_in: list[np.ndarray]) -> float:
    """Time-average of sum(v*i) with i flowing into the circuit from each source."""
    return float(sum(np.mean(v * i) for v, i in zip(voltages, currents_in)))


def pce(vout: float, load_ohms: float, p_in: float) -> float:
    if p_in <= 0:
        raise ValueError(f"pce: delivered power {p_in} W is not positive")
    return vout * vout / load_ohms / p_in


def fundamental_phasor(signal: np.ndarray, samples_per_cycle: int) -> complex:
    """Complex amplitude of the carrier fundamental by Fourier projection over whole cycles (x(t)=Re(X e^{jwt}))."""
    n = (len(signal) // samples_per_cycle) * samples_per_cycle
    k = np.arange(n)
    phase = 2 * np.pi * k / samples_per_cycle
    return complex(2.0 / n * np.sum(signal[:n] * np.exp(-1j * phase)))


def fundamental_impedance(v: np.ndarray, i_in: np.ndarray, samples_per_cycle: int) -> complex:
    """Large-signal input impedance at the fundamental: V1/I1."""
    return fundamental_phasor(v, samples_per_cycle) / fundamental_phasor(i_in, samples_per_cycle)


def parallel_rc(z: complex, freq: float) -> tuple[float, float]:
    """Express Z as R || C at freq: (R ohm, C farad)."""
    y = 1.0 / z
    return 1.0 / y.real, y.imag / (2 * np.pi * freq)


def equivalent_resistance(v0_amplitude: float, p_in: float) -> float:
    """Req = V0^2 / (2 Pin)."""
    return v0_amplitude ** 2 / (2.0 * p_in)


def lmatch_q(r_high: float, r_low: float = ANTENNA_OHMS) -> float:
    """Loaded Q of an L-section matching r_high down to r_low: sqrt(r_high/r_low - 1)."""
    if r_high < r_low:
        raise ValueError(f"lmatch_q: r_high={r_high} ohm must exceed r_low={r_low} ohm")
    return math.sqrt(r_high / r_low - 1.0)


def dbm(watts: float) -> float:
    return 10.0 * math.log10(watts / 1e-3)


def watts(dbm_value: float) -> float:
    return 1e-3 * 10.0 ** (dbm_value / 10.0)
