"""System row: the cross-coupled rectifier with the pair limiter (shunt_limiter_pair) at VOUT, run on the unchanged
rectifier bench.

RectifierWithLimiter has the rectifier's pins (RFP RFN VOUT VSS ISO), name, spice(), precharge() and storage,
so afar.benches.rectifier_tran.simulate_point works on it as it is. The trim code is wired inside the wrapper:
a TRIM pin at 1 is tied to VOUT, at 0 to VSS (static levels).

Views: 'schematic' (rectifier schematic + limiter schematic, ladder runs merged) and 'limiter-extracted'
(rectifier schematic + the limiter's Magic-extracted netlist, series resistor chains merged for run time).
"""
from __future__ import annotations

import fcntl
import math
import re
import threading
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from afar import pdk, spec
from afar.benches.connect import instance
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.cells.limiter import trim_levels
from afar.cells.limiter_pair import PairClampLimiter
from afar.signoff.lvs import subckt_ports


def merge_series_resistors(netlist: str, model: str = pdk.RES_XHIGH_PO) -> str:
    """Simulation form of an extracted netlist. Identical parallel MOS fingers become one instance with m=.
    Join chains of `model` resistors whose middle node touches nothing else (and is not a port) into one
    device of the summed l (same width and substrate); parasitic C lines on the removed middle nodes are dropped
    (the kit model carries the resistor's own poly-to-substrate capacitance). Used on extracted netlists: the 0p69 segments are
    identical, and the kit model's voltage coefficient depends on V/l, so the chain is the same resistor
    (the two 95-ohm heads per joint are dropped: < 0.1 %)."""
    lines = netlist.splitlines()
    # join continuation lines
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    out, sub_start = [], None
    i = 0
    while i < len(joined):
        ln = joined[i]
        if ln.lower().startswith(".subckt"):
            j = i
            while not joined[j].lower().startswith(".ends"):
                j += 1
            out += _merge_block(joined[i:j + 1], model)
            i = j + 1
        else:
            out.append(ln)
            i += 1
    return "\n".join(out) + "\n"


def _merge_block(block: list[str], model: str) -> list[str]:
    ports = set(block[0].split()[2:])
    res, other = [], []
    for ln in block[1:-1]:
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and model in tok:
            k = tok.index(model)
            params = dict(t.split("=", 1) for t in tok[k + 1:] if "=" in t)
            res.append({"name": tok[0], "p": tok[1], "m": tok[2], "sub": tok[3], "l": float(params["l"])})
        else:
            other.append(ln)
    count = {}
    for ln in other:
        tok = ln.split()
        if tok and tok[0][0] in "XxMmQqRrDd":        # C lines (parasitics) do not pin a node
            for t in tok[1:]:
                if "=" in t:
                    break
                count[t] = count.get(t, 0) + 10          # touches a non-resistor device: keep
    for r in res:
        for t in (r["p"], r["m"]):
            count[t] = count.get(t, 0) + 1
    removed = set()
    merged = True
    while merged:
        merged = False
        for node, c in list(count.items()):
            if c != 2 or node in ports:
                continue
            pair = [r for r in res if node in (r["p"], r["m"])]
            if len(pair) != 2 or pair[0]["sub"] != pair[1]["sub"]:
                continue
            a, b = pair
            ea = a["p"] if a["m"] == node else a["m"]
            eb = b["p"] if b["m"] == node else b["m"]
            res.remove(b)
            a.update(p=ea, m=eb, l=a["l"] + b["l"])
            count.pop(node)
            removed.add(node)
            merged = True
            break
    other = [ln for ln in other if not (ln.split() and ln.split()[0][0] in "Cc" and set(ln.split()[1:3]) & removed)]
    lines = [block[0]] + _merge_parallel_mos(other)
    lines += [f"{r['name']} {r['p']} {r['m']} {r['sub']} {model} l={r['l']:g}" for r in res]
    return lines + [block[-1]]


def _merge_parallel_mos(lines: list[str]) -> list[str]:
    """Identical MOS instances on the same four nodes (the fingers Magic extracts one by one) -> one instance
    with m = count (ngspice run time; the devices are the same, so the result is too)."""
    groups: dict[tuple, list[str]] = {}
    out: list[str] = []
    for ln in lines:
        tok = ln.split()
        if len(tok) > 6 and tok[0][0] in "Xx" and ("fet_01v8" in tok[5]) and not any(t.startswith("m=") for t in tok):
            params = {t.split("=")[0]: t.split("=")[1] for t in tok[6:] if "=" in t}
            d, s_ = sorted((tok[1], tok[3]))
            key = (d, tok[2], s_, tok[4], tok[5], params.get("w"), params.get("l"))
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append(ln)
        else:
            out.append(ln)
    res = []
    for item in out:
        if isinstance(item, tuple):
            first = groups[item][0]
            n = len(groups[item])
            res.append(first if n == 1 else f"{first} m={n}")
        else:
            res.append(item)
    return res


def limiter_nodes(netlist: str, name: str) -> list[str]:
    """Internal (non-port) nets of the limiter subckt, in order of appearance."""
    block = _limiter_subckt(netlist, name)
    ports = {p.lower() for p in subckt_ports(block, name)}
    seen: list[str] = []
    for ln in block.splitlines()[1:-1]:
        tok = ln.split()
        if not tok or tok[0][0] not in "XxMmQqRrDdCc":
            continue
        for t in tok[1:]:
            if "=" in t or t.startswith("sky130") or (t[0].isdigit() and tok[0][0] in "Cc"):
                break
            if t.lower() not in ports and t not in seen and t != "0":
                seen.append(t)
    return seen


def limiter_node_table(netlist: str, name: str, code: int, corner: pdk.Corner = pdk.TT):
    """DC sweep of the limiter alone (trim pins as in the system): VOUT grid and every internal node's voltage,
    the pre-charge of those nodes for the system transient."""
    from afar.benches.runner import Deck, run_deck
    nodes = limiter_nodes(netlist, name)
    conn = {"VOUT": "vout", "VSS": "0"}
    for b, lv in enumerate(trim_levels(code)):
        conn[f"TRIM{b}"] = "vout" if lv else "0"
    text = "\n".join([f"* {name} node table code {code} {corner.name}",
                      f".lib {pdk.model_lib()} {corner.process}", f".temp {corner.temp_c:g}", netlist,
                      instance("XL", _limiter_subckt(netlist, name), name, conn), "VO vout 0 dc 1.0", ".control",
                      "dc VO 0 2.2 0.01", "set wr_singlescale",
                      "wrdata nodes.txt " + " ".join(f"v(xl.{n})" for n in nodes), ".endc", ".end", ""])
    folder = run_deck(Deck(f"{name} node table c{code} {corner.name}", text, ("nodes.txt",), 300.0))
    data = np.loadtxt(folder / "nodes.txt")
    return data[:, 0], {n: data[:, 1 + k] for k, n in enumerate(nodes)}


# The wrapper's nets for the rectifier's ports (by name: afar.benches.connect.instance)
RECTIFIER_CONNECTIONS = {p: p for p in CrossCoupledRectifier.PINS}


@dataclass(frozen=True)
class RectifierWithLimiter:
    """Rectifier + limiter at VOUT. `limiter_netlist` / `rectifier_netlist` replace the cells' own schematic
    netlists (e.g. by extracted views); the limiter one is used merged (merge_series_resistors)."""
    rectifier: CrossCoupledRectifier = field(default_factory=CrossCoupledRectifier)
    limiter: PairClampLimiter = field(default_factory=PairClampLimiter)
    code: int = 3
    limiter_netlist: str | None = field(default=None, repr=False)
    rectifier_netlist: str | None = field(default=None, repr=False)
    corner: pdk.Corner = pdk.TT       # corner of the limiter's DC node table (the pre-charge of its nodes)

    PINS = ("RFP", "RFN", "VOUT", "VSS", "ISO")

    def __post_init__(self):
        trim_levels(self.code)            # validates the code

    @property
    def name(self) -> str:
        tag = self.limiter.name.removeprefix("shunt_limiter_")
        return f"{self.rectifier.name}_lim_{tag}_c{self.code}"

    @property
    def storage(self):
        return self.rectifier.storage

    # pre-charge ceiling for the bench's drive search (afar.benches.rectifier_tran.simulate_point): above the
    # clamp's range at every corner (1.66..1.93 V at 300 uA), so it never hides a steady state; the limiter's own
    # nodes need no .ic: ngspice's initial operating point solves them at the pre-charged VOUT
    vout_ceiling = 2.05

    def _limiter_view(self) -> str:
        return merge_series_resistors(self.limiter_netlist) if self.limiter_netlist else self.limiter.spice(merged=True)

    def precharge(self, vout: float, instance: str = "xdut") -> dict[str, float]:
        """The rectifier's storage nodes and every internal node of the limiter at its DC value for this VOUT
        (table at self.corner). The limiter's nodes sit behind megohms (shunt gate ~1 us): listing them here makes the
        bench carry their end state from run to run instead of restarting them at the DC operating point."""
        ic = self.rectifier.precharge(vout, instance + ".xr")
        grid, table = limiter_node_table(self._limiter_view(), self.limiter.name, self.code, self.corner)
        for node, v in table.items():
            ic[f"{instance}.xl.{node}"] = float(np.interp(vout, grid, v))
        return ic

    def settle_tau(self, corner: pdk.Corner, netlist: str, settings) -> "Callable[[float], float]":
        """Time constant for the bench's settling test at output `vout`: the storage capacitance on RL in
        parallel with the clamp's incremental resistance (from the DC clamp curve of the same limiter netlist,
        corner and code), plus the clamp loop's own slowest node (with the clamp off: RL*C + that node).
        Its `clamped(vout)` tells the bench to settle by continuation (clamp conductance > 10/RL)."""
        from afar.limiter import dc
        lim = _limiter_subckt(netlist, self.limiter.name)
        curve = dc.run(self.limiter, corner=corner, netlist=lim, codes=(self.code,))[self.code]
        c_store, rl = self.storage.farads, settings.load_ohms

        def g_clamp(vout: float) -> float:
            return max(float(np.interp(vout, curve.v, np.gradient(curve.i, curve.v))), 0.0)

        def tau(vout: float) -> float:
            return c_store / (1.0 / rl + g_clamp(vout)) + self.limiter.LOOP_TAU_S
        tau.clamped = lambda vout: g_clamp(vout) > 10.0 / rl     # the clamp, not RL, holds the output
        return tau

    def _wrapper(self, rect: str, lim: str) -> str:
        """The wrapper: each cell connected by name to its own netlist's .subckt line (the limiter's trim pins
        tied to VOUT or VSS by the code)."""
        conn = {"VOUT": "VOUT", "VSS": "VSS"}
        for b, lv in enumerate(trim_levels(self.code)):
            conn[f"TRIM{b}"] = "VOUT" if lv else "VSS"
        return "\n".join([
            f".subckt {self.name} {' '.join(self.PINS)}",
            instance("XR", rect, self.rectifier.name, RECTIFIER_CONNECTIONS),
            instance("XL", lim, self.limiter.name, conn),
            f".ends {self.name}", ""])

    def spice(self) -> str:
        """Both cells' views (schematic unless replaced) and the wrapper, which connects each by name."""
        lim = self._limiter_view()
        rect = self.rectifier_netlist or self.rectifier.spice()
        return rect + "\n" + lim + "\n" + self._wrapper(rect, lim)


def _limiter_subckt(netlist: str, name: str) -> str:
    """The .subckt `name` ... .ends block of a netlist."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", netlist, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"netlist has no .subckt {name}")
    return m.group(0)


def extracted_limiter(workdir: Path | None = None, cell: str = "shunt_limiter_pair") -> str | None:
    """The limiter's extracted netlist (+C), when the layout has been signed off into build/limiter_pair/block
    (python -m afar.layout.limiter_pair)."""
    from afar.benches.runner import BUILD
    d = workdir or BUILD / cell.removeprefix("shunt_") / "block"
    for name in (f"{cell}_c.spice", f"{cell}.spice"):
        p = d / name
        if p.is_file():
            return p.read_text()
    return None


_SYSTEM_ROW = spec.row("vout_max_0dbm")
CORNER_PINS = _SYSTEM_ROW.pin_range_dbm   # other corners: the two ends (Vout rises monotonically with Pin)
SYSTEM_PINS = tuple(float(p) for p in np.arange(CORNER_PINS[0], CORNER_PINS[1] + 1.0, 5.0))   # tt: every 5 dB
SYSTEM_CORNERS = tuple(spec.corner_names("spec"))
CLAMP_OFF_DBM = -15.0             # at and below: the clamp draws nA (Vout 1.2-1.65 V over the corners)
CYCLES = 1000                     # 1.1 us per run (set to the retired first limiter's 1 us loop; the pair's is
                                  # PairClampLimiter.LOOP_TAU_S, which settle_tau adds)


def clamp_precharge(cell: "RectifierWithLimiter", corner: pdk.Corner, pin_dbm: float, v_guess: float) -> float:
    """Output pre-charge with the clamp on: no higher than the DC clamp voltage at the current the clamp takes
    at this power (about half of Pin over 1.8 V: first cell's settled points, 0 / -5 / -10 dBm). A steep clamp
    pre-charged above that starts fully on, and its slow loop (the pair cell's comparator output, ~26 us) then
    pulls the output far below the steady state before it recovers."""
    from afar.limiter import dc
    curve = dc.run(cell.limiter, corner=corner, netlist=_limiter_subckt(cell._limiter_view(), cell.limiter.name),
                   codes=(cell.code,))[cell.code]
    v_clamp = curve.v_at(0.5 * 10 ** (pin_dbm / 10) * 1e-3 / dc.V_TARGET)
    return min(v_guess, v_clamp) if math.isfinite(v_clamp) else v_guess


def clamped_guess(pin_dbm: float) -> tuple[float, float]:
    """Drive amplitude and output pre-charge to start from with the clamp attached. The clamp's current loads
    the input: Req falls from ~15 kOhm (-15 dBm, clamp off) to ~2 kOhm at 0 dBm (tt probe: 1.0 V per side
    delivered 1.07 mW at Vout 1.79 V), interpolated in log Req over Pin."""
    frac = min(max((pin_dbm + 15.0) / 15.0, 0.0), 1.0)
    r_eq = 15e3 * (2e3 / 15e3) ** frac
    p = 10 ** (pin_dbm / 10) * 1e-3
    from afar.limiter import dc
    return math.sqrt(2 * p * r_eq) / 2, min(math.sqrt(0.35 * p * spec.bench().load_ohms), dc.V_TARGET)


def extracted_rectifier(cell: CrossCoupledRectifier) -> str | None:
    """The rectifier's R+C extraction from its sign-off (build/signoff/<name>/rc), reduced exactly as the
    rectifier's own extracted sign-off reduces it; None when the sign-off has not run."""
    from afar.benches.runner import BUILD
    from afar.benches.views import reduced_extraction
    rc = BUILD / "signoff" / cell.name / "rc" / f"{cell.name}_rc.spice"
    if not rc.is_file():
        return None
    return reduced_extraction(rc, cell)[0]


def trimmed_code(corner: pdk.Corner, limiter: PairClampLimiter = PairClampLimiter()) -> int:
    """The code the tester routine picks for a die of this corner's process, trimmed at 27 C (the test
    temperature): the die keeps that code at every temperature."""
    from afar.benches import characterise as ch
    from afar.limiter import calibrate, dc
    at_test = ch.corners_from_names([f"{corner.process}_27C"])[0]
    v = calibrate.clamp_table(dc.run(limiter, corner=at_test))
    return calibrate.trim_code(lambda c: v[c])[0]


def run_system(code: int | None, corners=SYSTEM_CORNERS, name: str = "limiter_pair_system", skip=(), pins=None,
               rectifier_view: str = "schematic", limiter: PairClampLimiter = PairClampLimiter(),
               limiter_view: str = "extracted"):
    """Rectifier + limiter on the unchanged rectifier bench; saves results/<name>.json. `code` None: each
    corner's die as trimmed at 27 C (trimmed_code). rectifier_view 'extracted' uses the rectifier's reduced
    R+C extraction (its sign-off must have run)."""
    from afar.benches import characterise as ch
    from afar.benches.rectifier_tran import BenchSettings, simulate_point
    from afar.benches.runner import SimulationError, run_parallel
    if rectifier_view not in ("schematic", "extracted"):
        raise ValueError(f"rectifier_view={rectifier_view!r}: must be 'schematic' or 'extracted'")
    if limiter_view not in ("schematic", "extracted"):
        raise ValueError(f"limiter_view={limiter_view!r}: must be 'schematic' or 'extracted'")
    ex = extracted_limiter(cell=limiter.name) if limiter_view == "extracted" else None
    rect = extracted_rectifier(CrossCoupledRectifier()) if rectifier_view == "extracted" else None
    if rectifier_view == "extracted" and rect is None:
        raise FileNotFoundError("rectifier_view='extracted': no R+C extraction in build/signoff/; run "
                                "python -m afar.signoff.rectifier_signoff first")
    view = ("rectifier-extracted+" if rect else "") + ("limiter-extracted" if ex else "limiter-schematic")
    jobs = [(c, p) for c in ch.corners_from_names(corners)
            for p in (pins or (SYSTEM_PINS if c == pdk.TT else CORNER_PINS)) if (c.name, p) not in skip]
    codes = {c.name: (code if code is not None else trimmed_code(c, limiter)) for c, _ in jobs}

    lock = threading.Lock()

    def keep(r):
        """Merge one settled point into the result set as soon as it settles (a stopped run keeps what it
        finished; a re-run replaces the corner's point at that Pin). The file lock covers other processes
        writing the same set (e.g. one run per corner group)."""
        ch.RESULTS.mkdir(parents=True, exist_ok=True)
        with lock, open(ch.RESULTS / f"{name}.lock", "w") as fh:
            fcntl.flock(fh, fcntl.LOCK_EX)
            try:
                kept = [x for x in ch.load(name) if not (x["corner"] == r.corner
                                                          and x["pin_dbm_target"] == r.pin_dbm_target)]
            except FileNotFoundError:
                kept = []
            return ch.save_dicts(kept + [r.as_dict()], name)

    def one(job):
        corner, p = job
        cell = RectifierWithLimiter(limiter=limiter, code=codes[corner.name], limiter_netlist=ex,
                                    rectifier_netlist=rect, corner=corner)
        # below the clamp's onset the rectifier's own 300 cycles do; with the clamp on, runs of ~ its time constant
        settings = BenchSettings(cycles=CYCLES if p > CLAMP_OFF_DBM else 300)
        try:
            amp, v_ic = clamped_guess(p)
            if p > CLAMP_OFF_DBM:
                v_ic = clamp_precharge(cell, corner, p, v_ic)
            r = simulate_point(cell, corner, p, settings, cell.spice(), view, (amp, v_ic))
        except SimulationError as exc:    # keep the other points; the failure is reported (a bug propagates)
            print(f"FAILED {corner.name} {p} dBm: {exc}", flush=True)
            return exc
        r.extra["code"] = codes[corner.name]
        r.extra["trim"] = "fixed" if code is not None else "as trimmed at 27 C"
        keep(r)
        print(f"{corner.name:8s} {p:+6.1f} dBm  Vout {r.vout:.3f} V  PCE {100 * r.pce:.1f} %  ({view})", flush=True)
        return r
    results = run_parallel(one, jobs, what=f"{name} points", label=lambda j: f"{j[0].name} {j[1]:+g} dBm")
    return ch.RESULTS / f"{name}.json", [r for r in results if not isinstance(r, Exception)]


if __name__ == "__main__":
    import argparse

    ap = argparse.ArgumentParser(description="rectifier + limiter system points")
    ap.add_argument("--code", type=int, default=None,
                    help="trim code at every corner (default: each corner's die as the tester trims it at 27 C)")
    ap.add_argument("--corners", default=",".join(SYSTEM_CORNERS))
    ap.add_argument("--pins", default=None, help="comma-separated Pin (dBm) at every corner")
    ap.add_argument("--rectifier-view", default="schematic", choices=("schematic", "extracted"))
    ap.add_argument("--name", default="limiter_pair_system")
    ap.add_argument("--limiter-view", default="extracted", choices=("schematic", "extracted"),
                    help="extracted: the limiter's Magic extraction when its layout sign-off has run")
    args = ap.parse_args()
    pins = tuple(float(v) for v in args.pins.split(",")) if args.pins else None
    path, res = run_system(args.code, corners=args.corners.split(","), name=args.name, pins=pins,
                           rectifier_view=args.rectifier_view, limiter=PairClampLimiter(),
                           limiter_view=args.limiter_view)
    for r in res:
        print(f"{r.corner:8s} {r.pin_dbm_target:+6.1f} dBm  Vout {r.vout:.3f} V  PCE {100 * r.pce:.1f} %  ({r.view})")
    print(path)
