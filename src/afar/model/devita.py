"""De Vita-Iannaccone multiplier model (devita2005_rf_section_passive_rfid.txt, section II.A, eq. 5 and 8)
with the diode's Is and n fitted to an ngspice DC sweep of the diode-connected lvt NMOS of the Dickson cell.

The paper's diodes all see the same amplitude V0; in the differential Dickson the inner diodes see the
differential amplitude 2A and the two end diodes see A (A = per-side amplitude). Eq. 5 is therefore applied
diode by diode with its own amplitude a_k, all diodes carrying the same DC current I_U, and the DC drops are
summed; with equal amplitudes this reduces to eq. 5 exactly. The ideality n enters as VT -> n VT.
Eq. 8 is summed the same way: P_in = sum_k Is a_k B1(a_k / n VT) exp(-Vd_k / n VT).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special

from afar import pdk
from afar.benches.runner import Deck, run_deck
from afar.cells.devices import Mos

K_B, Q_E = 1.380649e-23, 1.602176634e-19


def thermal_voltage(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


@dataclass(frozen=True)
class DiodeFit:
    i_s: float          # A
    n: float
    temp_c: float
    v_lo: float         # fit window (V)
    v_hi: float
    rms_log_err: float  # rms of ln(I_model / I_sim) over the window

    @property
    def nvt(self) -> float:
        return self.n * thermal_voltage(self.temp_c)


def diode_sweep(mos: Mos, corner: pdk.Corner = pdk.TT, v_max: float = 0.5, step: float = 0.005) -> tuple[np.ndarray, np.ndarray]:
    """ngspice DC sweep of the diode-connected device (drain = gate = body = anode, source = cathode = 0)."""
    line = mos.line("MD", "a", "a", "0", "a")
    text = "\n".join([
        f"* diode-connected {mos.limits.name} w={mos.w} l={mos.l} x{mos.fingers} {corner.name}",
        f".lib {pdk.model_lib()} {corner.process}", f".temp {corner.temp_c}", line, "VA a 0 0",
        ".control", f"dc VA 0 {v_max} {step}", "set wr_singlescale", "wrdata out.txt -i(VA)", ".endc", ".end", ""])
    folder = run_deck(Deck(f"diode sweep {mos.limits.name} {corner.name}", text))
    data = np.loadtxt(folder / "out.txt")
    return data[:, 0], data[:, 1]


def fit_diode(v: np.ndarray, i: np.ndarray, temp_c: float, v_lo: float = 0.05, v_hi: float = 0.25) -> DiodeFit:
    """Least squares on ln I = ln Is + ln(exp(V / n VT) - 1) over the window (log error, so every decade counts)."""
    sel = (v >= v_lo) & (v <= v_hi) & (i > 0)
    if sel.sum() < 5:
        raise ValueError(f"fit_diode: fewer than 5 points with positive current in {v_lo}..{v_hi} V")
    vt = thermal_voltage(temp_c)
    x, y = v[sel], np.log(i[sel])

    def model(x, ln_is, n):
        return ln_is + np.log(np.expm1(x / (n * vt)))

    slope, icpt = np.polyfit(x, y, 1)                     # start from the plain exponential
    (ln_is, n), _ = optimize.curve_fit(model, x, y, p0=(icpt, 1.0 / (slope * vt)))
    err = model(x, ln_is, n) - y
    return DiodeFit(float(math.exp(ln_is)), float(n), temp_c, v_lo, v_hi, float(np.sqrt(np.mean(err ** 2))))


def _log_b0(x: float) -> float:
    return math.log(special.i0e(x)) + x          # ln B0(x), overflow-safe


def drops(amplitudes, i_u: float, fit: DiodeFit) -> list[float]:
    """Eq. 5 per diode: (1 + I_U/Is) exp(Vd / nVT) = B0(a / nVT)  ->  Vd = nVT (ln B0 - ln(1 + I_U/Is))."""
    nvt = fit.nvt
    return [nvt * (_log_b0(a / nvt) - math.log1p(i_u / fit.i_s)) for a in amplitudes]


def vout_current_load(amplitudes, i_u: float, fit: DiodeFit) -> float:
    return sum(drops(amplitudes, i_u, fit))


def vout_resistive_load(amplitudes, load_ohms: float, fit: DiodeFit) -> float:
    """Vout with I_U = Vout / RL (solved by bracketing)."""
    v0 = vout_current_load(amplitudes, 0.0, fit)
    if v0 <= 0:
        return 0.0
    return optimize.brentq(lambda v: v - vout_current_load(amplitudes, v / load_ohms, fit), 0.0, v0, xtol=1e-7)


def input_power(amplitudes, vout: float, i_u: float, fit: DiodeFit) -> float:
    """Eq. 8 summed over the diodes: sum Is a_k B1(a_k/nVT) exp(-Vd_k/nVT), with Vd_k from eq. 5."""
    nvt = fit.nvt
    ds = drops(amplitudes, i_u, fit)
    total = 0.0
    for a, d in zip(amplitudes, ds):
        x = a / nvt
        total += fit.i_s * a * math.exp(math.log(special.i1e(x)) + x - d / nvt) if x > 0 else 0.0
    return total


def dickson_amplitudes(diodes: int, a_side: float) -> list[float]:
    """Amplitude across each diode of the differential Dickson: A for the two end diodes, 2A inside."""
    return [a_side] + [2 * a_side] * (diodes - 2) + [a_side]


def devita_multiplier_amplitudes(stages: int, v0: float) -> list[float]:
    """The paper's N-stage multiplier: 2N diodes, each driven by V0 (eq. 1)."""
    return [v0] * (2 * stages)
