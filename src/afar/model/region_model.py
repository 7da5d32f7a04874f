"""Region-by-region steady-state model of the N-stage cross-coupled rectifier
(wei2011_differential_rf_frontend_gen2.txt, sections II.A-B), in scipy.

One stage, referred to its own input (VIN = 0): the coupling capacitors drive nodes X and Y with
  Vx = Vdc + Vp sin(wt),  Vy = Vdc - Vp sin(wt),
MN1 joins X to VIN (gate Y, body VIN: deep n-well pocket), MP1 joins X to VOUT = Vo1 (gate Y, body VOUT);
Y mirrors X half a period later. Each device's current is evaluated over one period in the region its
terminal voltages put it in (the paper's regions A-F of section II.A, found per time sample instead of
through the crossing times t1..t9):
  saturation with CLM (eq. 4), linear (eq. 6), weak inversion (eq. 10), reverse leakage (eq. 13: the
  weak-inversion current held at Vgs = 0), body effect in the eq. (7) form wherever the body is not at
  the source (forward or reverse), for PMOS and NMOS alike.
The charge of each region is the time integral of that current (uniform-grid quadrature over one period;
the paper integrates eqs. 5, 8, 9, 12, 14, 15 between crossing times). Where the paper is loose:
  * Vdc is solved from zero DC current through the coupling capacitor (NMOS charge in = PMOS charge out)
    instead of being fixed at Vo1/2 (`paper_offset=True` restores the paper's assumption).
  * Weak and strong inversion are joined by a log-linear bridge over the moderate-inversion gap between
    the two fit windows of afar.model.device_params (region "moderate"); the paper switches abruptly.
  * DIBL shifts the threshold (the paper has none). Short channels: eq. (6) uses the linear-region mu*Cox
    (k_lin) and eq. (4) the saturation fit (kp); the linear law is written k_lin (Vov - a Vds/2) Vds with
    a = k_lin/kp, so it meets saturation at Vdsat = Vov/a (velocity saturation); both carry (1 + lam Vds).
  * Device figures belong to the finger width the cell uses (afar.model.device_params extracts per width: the
    kit's models are binned in W and a 3.5 um PMOS finger has ~2-3x the weak-inversion current of a 5 um one
    per unit W/L). What is left: at Vds = 0.1-0.2 V and Vgs below ~0.4 V the PMOS current (the weak-inversion
    fit made at Vds = 0.9 V and carried down by DIBL, then the log-linear moderate bridge) runs 20-35 % below
    the kit's, so the reverse conduction at low drive is still underestimated; this is why the model's Vo is
    high at the low-power end (reports/model_validation.md).
  * No drain-body diode conduction, no gate leakage, lossless capacitors; X and Y stay sinusoidal (as in
    the paper). Cx is a bias-averaged small-signal figure: at N=2, -19 dBm ngspice shows a node amplitude
    of 0.920 x the source against the model's 0.93 (Vp about 1 % high).
Load: Io = Q_total/T (eq. 2-3) with Io = Vo/RL, Vo = N*Vo1 (eq. 17; the stages are identical because each
device body follows its own stage). Efficiency from region dissipation, eqs. (18)-(21).
Input: every stage is driven through its coupling capacitor from the same differential source, so the
node amplitude is Vp = A Cc/(Cc + Cx) (Cx: gates, drain junctions and Miller-doubled gate-drain overlap at X; per-side source
amplitude A as afar.benches.rectifier_tran defines it), and the delivered power is
Pin = N (Io Vo1 + Ploss_stage). Solving Pin(A) = P puts the N stages' parallel loading into Vp.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

from afar import pdk
from afar.benches.rectifier_tran import FREQ
from afar.model.device_params import MosParams, params

SAMPLES = 200
REGIONS = ("leakage", "subthreshold", "moderate", "saturation", "linear")
I_WEAK_TOP, I_STRONG_BOTTOM = 1e-8, 3e-7   # A per W/L: the fit windows' inner edges (device_params)
_THETA = 2 * np.pi * (np.arange(SAMPLES) + 0.5) / SAMPLES
_SIN = np.sin(_THETA)


def channel(p: MosParams, wl: float, vg, va, vb, vbulk, pmos: bool):
    """Current from terminal a to terminal b through the channel, and the region index of each sample."""
    s = -1.0 if pmos else 1.0
    vg, va, vb, vbulk = s * vg, s * va, s * vb, s * vbulk        # n-type frame
    fwd = va >= vb
    vd, vs = np.where(fwd, va, vb), np.where(fwd, vb, va)
    vgs, vds = vg - vs, vd - vs
    vov = vgs - p.vth_at(vs - vbulk, vds)
    nvt = p.n * p.vt
    is0 = p.is0(wl)
    vds_f = 1 - np.exp(-vds / p.vt)
    leak = vgs < 0
    # weak inversion (eq. 10); leakage (eq. 13) holds Vgs at 0
    vov_weak = np.where(leak, vov - vgs, vov)
    i_weak = is0 * vds_f * np.exp((vov_weak - p.voff) / nvt)

    a = max(p.k_lin / p.kp, 1.0)    # linear-region mobility over the square-law fit: velocity saturation

    def strong(v):
        sat = vds >= v / a
        i = wl * np.where(sat, 0.5 * p.kp * v * v, p.k_lin * (v - 0.5 * a * vds) * vds) * (1 + p.lam * vds)
        return i, sat
    vw = p.voff + nvt * np.log(I_WEAK_TOP / (2 * p.n * p.kp * p.vt ** 2))
    vs_ = np.sqrt(2 * I_STRONG_BOTTOM / p.kp)
    i_strong, sat = strong(np.maximum(vov, vs_))
    t = np.clip((vov - vw) / (vs_ - vw), 0.0, 1.0)
    i_w_end = is0 * vds_f * np.exp((vw - p.voff) / nvt)
    i_s_end, _ = strong(np.full_like(vov, vs_))
    tiny = 1e-300
    i_mid = np.exp((1 - t) * np.log(np.maximum(i_w_end, tiny)) + t * np.log(np.maximum(i_s_end, tiny)))
    i = np.where(vov <= vw, i_weak, np.where(vov >= vs_, i_strong, i_mid))
    region = np.where(leak, 0, np.where(vov <= vw, 1, np.where(vov < vs_, 2, np.where(sat, 3, 4))))
    return s * np.where(fwd, i, -i), region


@dataclass(frozen=True)
class Design:
    stages: int
    wl_p: float
    wl_n: float
    w_p: float            # total PMOS width (um), for capacitances
    w_n: float
    c_couple: float       # F
    load_ohms: float
    corner: pdk.Corner = pdk.TT
    finger_w_p: float | None = None   # um per finger: the kit's models are binned in W, so the device
    finger_w_n: float | None = None   # figures are extracted at the finger width the cell uses

    @classmethod
    def from_cell(cls, cell, load_ohms: float, corner: pdk.Corner = pdk.TT) -> "Design":
        n, p = cell.stage.nmos, cell.stage.pmos
        return cls(cell.stages, p.w_total / p.l, n.w_total / n.l, p.w_total, n.w_total,
                   cell.stage.coupling.farads, load_ohms, corner, p.w, n.w)


@dataclass
class StageSolution:
    vp: float
    vo1: float
    vdc: float
    io: float
    p_loss: float                       # per stage (four devices)
    charge: dict = field(default_factory=dict)   # PMOS (MP1) charge per region over one period (C), + = to VOUT
    loss: dict = field(default_factory=dict)     # stage dissipation per region (W)


@dataclass
class Point:
    design: Design
    amplitude: float                    # per-side source amplitude (V)
    vp: float
    vout: float
    io: float
    p_dc: float
    p_in: float
    pce: float
    stage: StageSolution

    @property
    def pin_dbm(self) -> float:
        return 10 * np.log10(self.p_in / 1e-3)


class Model:
    def __init__(self, design: Design, nmos: MosParams | None = None, pmos: MosParams | None = None):
        """nmos/pmos default to the kit extraction at design.corner and the design's finger widths
        (afar.model.device_params, cached)."""
        self.d = design
        self.pn = nmos or params("nfet", design.corner, design.finger_w_n)
        self.pp = pmos or params("pfet", design.corner, design.finger_w_p)
        # at X: gates of MN2/MP2, drain junctions of MN1/MP1, and the X-Y gate-drain coupling of all four
        # devices (2 x Cgd each way, seen doubled by the antiphase Y: 4 Cgd, one of them already in Cgg)
        c_x = sum((q.cgg_w + q.cj_w + 3 * q.cgd_w) * w for q, w in ((self.pn, design.w_n), (self.pp, design.w_p)))
        self.divider = design.c_couple / (design.c_couple + c_x)
        self._guess = None
        self._last = None

    def _currents(self, vp, vo1, vdc):
        vx, vy = vdc + vp * _SIN, vdc - vp * _SIN
        i_n, r_n = channel(self.pn, self.d.wl_n, vy, vx, 0.0, 0.0, pmos=False)   # X -> VIN
        i_p, r_p = channel(self.pp, self.d.wl_p, vy, vx, vo1, vo1, pmos=True)    # X -> VOUT
        return vx, i_n, r_n, i_p, r_p

    def _residual(self, x, vp, paper_offset):
        vo1, vdc = x
        vdc = vo1 / 2 if paper_offset else vdc
        _, i_n, _, i_p, _ = self._currents(vp, vo1, vdc)
        io = self.d.stages * vo1 / self.d.load_ohms
        scale = 1e-6
        r1 = (2 * i_p.mean() - io) / scale
        r2 = 0.0 if paper_offset else (i_n.mean() + i_p.mean()) / scale
        return [r1, r2]

    def solve_stage(self, vp: float, paper_offset: bool = False) -> StageSolution:
        """Vo1 = f(W/L, RL, Vp) (eq. 16), with the X/Y DC level from the coupling-capacitor charge balance."""
        guess = self._guess if self._guess is not None else np.array([max(vp, 0.05), 0.5 * max(vp, 0.05)])
        sol = optimize.root(self._residual, guess, args=(vp, paper_offset), method="hybr")
        if not sol.success or np.max(np.abs(sol.fun)) > 1e-4:
            for g in ([vp, vp / 2], [2 * vp, vp], [0.3 * vp, 0.15 * vp]):
                sol = optimize.root(self._residual, g, args=(vp, paper_offset), method="lm")
                if sol.success and np.max(np.abs(sol.fun)) < 1e-4:
                    break
            else:
                raise RuntimeError(f"region model: no steady state at Vp={vp:.4g} V ({sol.message})")
        vo1, vdc = sol.x
        vdc = vo1 / 2 if paper_offset else vdc
        self._guess = sol.x
        vx, i_n, r_n, i_p, r_p = self._currents(vp, vo1, vdc)
        p_n, p_p = i_n * vx, i_p * (vx - vo1)                 # >= 0: dissipation
        period = 1.0 / FREQ
        charge = {r: float(np.sum(i_p[r_p == k]) / SAMPLES * period) for k, r in enumerate(REGIONS)}
        loss = {r: float(2 * (np.sum(p_n[r_n == k]) + np.sum(p_p[r_p == k])) / SAMPLES) for k, r in enumerate(REGIONS)}
        return StageSolution(vp=vp, vo1=float(vo1), vdc=float(vdc), io=float(2 * i_p.mean()),
                             p_loss=float(2 * (p_n.mean() + p_p.mean())), charge=charge, loss=loss)

    def at_amplitude(self, amplitude: float, paper_offset: bool = False) -> Point:
        st = self.solve_stage(amplitude * self.divider, paper_offset)
        n = self.d.stages
        vout, io = n * st.vo1, st.io
        p_dc = vout * io
        p_in = p_dc + n * st.p_loss                          # eqs. (18)-(21)
        return Point(self.d, amplitude, st.vp, vout, io, p_dc, p_in, p_dc / p_in if p_in > 0 else 0.0, st)

    def _joint(self, x, target):
        log_a, vo1, vdc = x
        vp = np.exp(log_a) * self.divider
        vx, i_n, _, i_p, _ = self._currents(vp, vo1, vdc)   # once: the residuals of _residual, inline
        n = self.d.stages
        r1 = (2 * i_p.mean() - n * vo1 / self.d.load_ohms) / 1e-6
        r2 = (i_n.mean() + i_p.mean()) / 1e-6
        p_in = n * 2 * (np.mean(i_n * vx) + np.mean(i_p * vx))   # power into the X and Y nodes of N stages
        return [r1, r2, 10 * (np.log(max(p_in, 1e-30)) - target)]

    def at_pin(self, pin_dbm: float, paper_offset: bool = False) -> Point:
        """The point whose delivered power is pin_dbm.

        Fast path: one 3-unknown root (amplitude, Vo1, Vdc) from the last solution; otherwise a bracketed
        root on log amplitude with the stage solved at every step."""
        target = np.log(1e-3 * 10 ** (pin_dbm / 10))
        if not paper_offset:
            # cold start: amplitude from a 10 kOhm differential input, Vo1 about the node amplitude
            if self._last is None:
                a0 = np.sqrt(2 * np.exp(target) * 10e3) / 2
                try:
                    st = self.solve_stage(a0 * self.divider)
                    self._last = np.array([np.log(a0), st.vo1, st.vdc])
                except RuntimeError:
                    self._last = np.array([np.log(a0), a0, 0.4 * a0])
            start = self._last
            with np.errstate(all="ignore"):
                sol = optimize.root(self._joint, start, args=(target,), method="hybr",
                                    options={"maxfev": 200})
            if sol.success and np.max(np.abs(sol.fun)) < 1e-4 and sol.x[1] > 0:
                self._guess = sol.x[1:]
                pt = self.at_amplitude(np.exp(sol.x[0]))
                self._last = sol.x
                return pt
        pt = self._at_pin_bracket(pin_dbm, paper_offset)
        self._last = np.array([np.log(pt.amplitude), pt.stage.vo1, pt.stage.vdc])
        return pt

    def _at_pin_bracket(self, pin_dbm: float, paper_offset: bool) -> Point:
        target = np.log(1e-3 * 10 ** (pin_dbm / 10))
        f = lambda x: np.log(max(self.at_amplitude(np.exp(x), paper_offset).p_in, 1e-30)) - target
        # P ~ A^2 once conducting: a first guess from a 10 kOhm differential input, then a bracket around it
        x0 = np.log(np.sqrt(2 * np.exp(target) * 10e3) / 2)
        lo, hi = x0 - 0.5, x0 + 0.5
        flo, fhi = f(lo), f(hi)
        while flo > 0:
            hi, fhi, lo = lo, flo, lo - 0.7
            flo = f(lo)
        while fhi < 0:
            lo, flo, hi = hi, fhi, hi + 0.7
            fhi = f(hi)
        x = optimize.brentq(f, lo, hi, xtol=1e-4)
        return self.at_amplitude(np.exp(x), paper_offset)

    def sweep(self, pins, paper_offset: bool = False) -> list[Point]:
        return [self.at_pin(p, paper_offset) for p in pins]


def model_for(stages: int, wl_p: float, load_ohms: float, corner: pdk.Corner = pdk.TT) -> Model:
    """Model of the validation grid's cell (afar.model.sim_grid.cell_for)."""
    from afar.model.sim_grid import cell_for
    return Model(Design.from_cell(cell_for(stages, wl_p), load_ohms, corner))
