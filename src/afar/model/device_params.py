"""MOS parameters for the region model, extracted from the kit models with ngspice DC/op sweeps.

One deck per (device, corner, finger width: the kit's models are binned in W) (template benches/templates/device_params.sp.j2), run through the cached
runner; the fitted figures are cached as JSON in build/model/device_params/. Nothing is typed in.

All figures are magnitudes (the PMOS deck is mirrored). Fit windows are set by current density Id/(W/L),
so the same code serves both devices and every corner:
  vth, kp      square law sqrt(Id) = sqrt(kp/2 W/L) (Vgs - vth) at Vds = 0.9 V over Id/(W/L) = 0.3..5 uA,
               the moderate-to-strong range the rectifier's devices peak in at -22..-8 dBm; vth is then
               referred to Vds = 0 with the DIBL coefficient and kp divided by (1 + lam 0.9 V). This "equivalent fit" stands in for the
               paper's mu0*Cox and BSIM threshold (wei2011_differential_rf_frontend_gen2.txt, section II.A).
  sigma        DIBL: the weak-inversion Vgs shift between Vds = 50 mV and 0.9 V at equal (Vds-corrected) current.
               The paper has no DIBL; at L = 0.15 um the NMOS threshold moves ~0.1 V over the swing, so it is added.
  k1, k2, phi  body effect in the eq. (7) form, least squares over the weak-inversion Vgs shift at
               Vsb = -0.3..1.2 V (phi fixed at 0.8 V).
  lam          output conductance / Id in saturation (Vds = 0.8..1.6 V) averaged over the gate biases of
               VG_OUT that are in strong inversion (Vgs - vth >= 0.2 V), less the share the DIBL term already models (2 sigma / Vov).
  n, voff      weak inversion fit over Id/(W/L) = 0.1..10 nA at Vds = 0.9 V, written as
               Is0 exp((Vgs - vth - voff)/(n vt)) with Is0 = 2 n kp vt^2 W/L (the EKV specific current
               standing in for eq. (11)); voff carries the fitted offset.
  k_lin        linear-region mu*Cox: least squares of eq. (6) at Vds = 50 mV over Vov = 0.1..0.5 V, with the
               threshold above (short channels: about twice kp).
  k_gm, vth_lin  max-gm linear extrapolation at Vds = 50 mV: reference figures only.
  cgg_w        gate capacitance per um of W averaged over Vgs = 0..1 V at Vds = 0 (F/um).
  cgd_w        gate-drain capacitance per um of W: AC at 900 MHz, device off (Vgs = 0, Vds = 0.3 V), i.e. overlap
               and fringe; it couples X to the antiphase Y in the stage (Miller), see region_model.
  cj_w         drain junction capacitance per um of W (ad/pd as the project's schematics give them),
               averaged over a 0..1 V reverse bias (F/um).
"""
from __future__ import annotations

import json
import os
import threading
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy as np

from afar import pdk
from afar.benches.rectifier_tran import FREQ
from afar.benches.runner import BUILD, Deck, run_deck
from afar.cells.devices import Mos

CACHE = BUILD / "model" / "device_params"
DEVICES = {"nfet": (pdk.NFET_LVT, +1), "pfet": (pdk.PFET_LVT, -1)}
W_TEST = 5.0           # um, one finger
VSB = (-0.3, 0.0, 0.3, 0.6, 0.9, 1.2)
VDS_LIN, VDS_SAT, VMAX, VSTEP = 0.05, 0.9, 1.8, 0.005
VG_OUT = (0.7, 0.85, 1.0)
VDS_AC = 0.3          # drain bias of the overlap-capacitance AC point
PHI = 0.8
KT_Q = 8.617333e-5     # V/K

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parents[1] / "benches" / "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


@dataclass(frozen=True)
class MosParams:
    device: str
    corner: str
    l: float
    vt: float          # thermal voltage kT/q (V)
    vth: float         # square-law threshold at Vds = 0, Vsb = 0 (V)
    kp: float          # mu*Cox of the square-law fit (A/V^2)
    sigma: float       # DIBL (V/V)
    k1: float          # V^0.5
    k2: float
    phi: float
    lam: float         # 1/V
    n: float
    voff: float        # V
    vth_lin: float     # reference: max-gm linear extrapolation at Vds = 50 mV
    k_lin: float       # mu*Cox of the linear region (A/V^2), with the model's threshold
    k_gm: float        # reference: mu*Cox from the maximum linear gm
    cgg_w: float       # F/um
    cj_w: float        # F/um
    cgd_w: float       # F/um, gate-drain capacitance of the off device at 900 MHz

    def vth_at(self, vsb, vds):
        """Threshold magnitude at source-body reverse bias vsb (eq. (7) form, forward bias down to -phi/2)
        and drain-source vds (DIBL, vds clipped to 0..1.2 V)."""
        vsb = np.maximum(vsb, -0.5 * self.phi)
        return (self.vth + self.k1 * (np.sqrt(self.phi + vsb) - np.sqrt(self.phi)) + self.k2 * vsb
                - self.sigma * np.clip(vds, 0.0, 1.2))

    def is0(self, wl: float) -> float:
        return 2 * self.n * self.kp * self.vt ** 2 * wl


def _deck(kind: str, corner: pdk.Corner, w: float = None) -> Deck:
    limits, s = DEVICES[kind]
    mos = Mos(limits, w=w or W_TEST, l=limits.l_min)
    inst = f"m.xm1.m{limits.name}"
    text = _ENV.get_template("device_params.sp.j2").render(
        title=f"{limits.name} {corner.name} parameter extraction", model_lib=pdk.model_lib(), corner=corner,
        s=s, device_line=mos.line("M1", "d", "g", "0", "b"), inst=inst, vsb_list=VSB, vds_lin=VDS_LIN,
        vds_sat=VDS_SAT, vmax=VMAX, vstep=VSTEP, vg_out=VG_OUT,
        vds_ac=VDS_AC, freq=f"{FREQ:g}")
    outs = tuple([f"lin_{k}.txt" for k in range(len(VSB))] + ["sat.txt", "cgg.txt", "cj.txt", "cgd.txt"]
                 + [f"out_{k}.txt" for k in range(len(VG_OUT))])
    return Deck(f"device_params {kind} {corner.name}", text, outputs=outs)


def _read(folder: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    d = np.loadtxt(folder / name)
    return np.abs(d[:, 0]), np.abs(d[:, 1])


def _vth_lin(vg, i):
    gm = np.gradient(i, vg)
    k = int(np.argmax(gm))
    return vg[k] - i[k] / gm[k] + VDS_LIN / 2, gm[k]


def _vg_at(vg, i, current):
    """Gate voltage where the (monotonic) current reaches `current` (log interpolation)."""
    return float(np.interp(np.log(current), np.log(np.maximum(i, 1e-30)), vg))


def extract(kind: str, corner: pdk.Corner = pdk.TT, w: float | None = None) -> MosParams:
    """Fit one finger of width w (um; default W_TEST) at minimum L: the kit's models are binned in W, so
    the figures belong to the finger width the cell uses."""
    limits, _ = DEVICES[kind]
    w = w or W_TEST
    folder = run_deck(_deck(kind, corner, w))
    wl = w / limits.l_min
    vt = KT_Q * (corner.temp_c + 273.15)
    vg, i = _read(folder, "sat.txt")
    # weak inversion at Vds = 0.9 V
    m = (i / wl > 1e-10) & (i / wl < 1e-8)
    sl, a = np.polyfit(vg[m], np.log(i[m]), 1)
    n = 1.0 / (sl * vt)
    # DIBL and body effect from Vgs shifts at a fixed weak-inversion current (corrected to Vds = 0.9 V)
    i_ref = 1e-9 * wl
    corr = (1 - np.exp(-VDS_SAT / vt)) / (1 - np.exp(-VDS_LIN / vt))
    lin = [_read(folder, f"lin_{k}.txt") for k in range(len(VSB))]
    shifts = np.array([_vg_at(g, c * corr, i_ref) for g, c in lin])
    v_sat_ref = _vg_at(vg, i, i_ref)
    k0 = VSB.index(0.0)
    sigma = (shifts[k0] - v_sat_ref) / (VDS_SAT - VDS_LIN)
    x = np.vstack([np.sqrt(PHI + np.array(VSB)) - np.sqrt(PHI), np.array(VSB)]).T
    (k1, k2), *_ = np.linalg.lstsq(x, shifts - shifts[k0], rcond=None)
    # square law over the moderate-to-strong window
    m = (i / wl > 3e-7) & (i / wl < 5e-6)
    slope, icpt = np.polyfit(vg[m], np.sqrt(i[m]), 1)
    kp = 2 * slope ** 2 / wl
    vth = -icpt / slope + sigma * VDS_SAT
    lams = []
    # only gate biases in strong inversion (Vov >= 0.2 V at Vds = 0): near threshold the output conductance
    # is the exponential DIBL response, not channel-length modulation (an NMOS at Vgs = 0.7 V reads lam ~ 10)
    strong = [k for k, vg_o in enumerate(VG_OUT) if vg_o - vth >= 0.2] or [len(VG_OUT) - 1]
    for k in strong:
        vd, io = _read(folder, f"out_{k}.txt")
        m = (vd >= 0.8) & (vd <= 1.6)
        g, i0 = np.polyfit(vd[m], io[m], 1)
        # Id = i0 (1 + lam_total Vds); the model's DIBL already gives 2 sigma / Vov of that, so take it off
        lams.append(g / i0 - 2 * sigma / (VG_OUT[k] - vth + sigma * 1.2))
    kp /= 1 + np.mean(lams) * VDS_SAT   # the fit at Vds = 0.9 V holds the CLM factor the model applies itself
    is0 = 2 * n * kp * vt ** 2 * wl
    # ln I = a + sl*vg = ln(is0) + (vg - (vth - sigma*0.9) - voff)/(n vt)
    voff = (np.log(is0) - a) * n * vt - (vth - sigma * VDS_SAT)
    vth_lin, gm0 = _vth_lin(*lin[k0])
    # linear-region mu*Cox consistent with the model's own threshold: least squares at Vds = 50 mV, Vov 0.1..0.5 V
    vgl, il = lin[k0]
    vov = vgl - (vth - sigma * VDS_LIN)
    m = (vov > 0.1) & (vov < 0.5)
    x = wl * (vov[m] - VDS_LIN / 2) * VDS_LIN * (1 + np.mean(lams) * VDS_LIN)
    k_lin = float(np.sum(il[m] * x) / np.sum(x * x))
    vgc, cgg = _read(folder, "cgg.txt")
    vdc, cj = _read(folder, "cj.txt")
    ac = np.loadtxt(folder / "cgd.txt").reshape(-1)   # freq, Re, Im of i(vd)
    cgd_w = abs(ac[2]) / (2 * np.pi * FREQ) / w
    return MosParams(device=limits.name, corner=corner.name, l=limits.l_min, vt=vt, vth=float(vth), kp=float(kp),
                     sigma=float(sigma), k1=float(k1), k2=float(k2), phi=PHI, lam=float(np.mean(lams)), n=float(n),
                     voff=float(voff), vth_lin=float(vth_lin), k_lin=k_lin, k_gm=float(gm0 / (wl * VDS_LIN)),
                     cgg_w=float(np.mean(cgg[vgc <= 1.0])) / w, cj_w=float(np.mean(cj[vdc <= 1.0])) / w,
                     cgd_w=float(cgd_w))


_LOCK = threading.Lock()


def params(kind: str, corner: pdk.Corner = pdk.TT, w: float | None = None) -> MosParams:
    """Cached extraction (build/model/device_params/<kind>_<corner>.json); thread-safe, since the grid
    runner calls it from several worker threads and two concurrent extractions would share one run folder."""
    with _LOCK:
        return _params(kind, corner, w)


def _params(kind: str, corner: pdk.Corner, w: float | None) -> MosParams:
    path = CACHE / (f"{kind}_{corner.name}.json" if w is None else f"{kind}_{corner.name}_w{w:g}.json")
    if path.is_file():
        return MosParams(**json.loads(path.read_text()))
    p = extract(kind, corner, w)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(asdict(p), indent=1))
    os.replace(tmp, path)
    return p


if __name__ == "__main__":
    import sys
    corner = pdk.Corner.parse(sys.argv[1]) if len(sys.argv) > 1 else pdk.TT
    for kind in DEVICES:
        print(json.dumps(asdict(params(kind, corner)), indent=1))
