"""System row: the cross-coupled rectifier with the shunt limiter at VOUT, run on the unchanged rectifier bench.

RectifierWithLimiter has the rectifier's pins (RFP RFN VOUT VSS ISO), name, spice(), precharge() and storage,
so afar.benches.rectifier_tran.simulate_point works on it as it is. The trim code is wired inside the wrapper:
a TRIM pin at 1 is tied to VOUT, at 0 to VSS (static levels).

Views: 'schematic' (rectifier schematic + limiter schematic, ladder runs merged) and 'limiter-extracted'
(rectifier schematic + the limiter's Magic-extracted netlist, series resistor chains merged for run time).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from afar import pdk
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.cells.limiter import Limiter, trim_levels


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


def subckt_pins(netlist: str, name: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", netlist, re.M | re.I)
    if not m:
        raise ValueError(f"netlist has no .subckt {name}")
    return m.group(1).split()


@dataclass(frozen=True)
class RectifierWithLimiter:
    rectifier: CrossCoupledRectifier = field(default_factory=CrossCoupledRectifier)
    limiter: Limiter = field(default_factory=Limiter)
    code: int = 3

    PINS = ("RFP", "RFN", "VOUT", "VSS", "ISO")

    def __post_init__(self):
        trim_levels(self.code)            # validates the code

    @property
    def name(self) -> str:
        return f"{self.rectifier.name}_lim_c{self.code}"

    @property
    def storage(self):
        return self.rectifier.storage

    def precharge(self, vout: float, instance: str = "xdut") -> dict[str, float]:
        return self.rectifier.precharge(vout, instance + ".xr")

    def _wrapper(self, limiter_pins: list[str]) -> str:
        conn = {"VOUT": "VOUT", "VSS": "VSS"}
        for b, lv in enumerate(trim_levels(self.code)):
            conn[f"TRIM{b}"] = "VOUT" if lv else "VSS"
        missing = [p for p in limiter_pins if p not in conn]
        if missing:
            raise ValueError(f"limiter netlist has unexpected pins {missing}")
        return "\n".join([
            f".subckt {self.name} {' '.join(self.PINS)}",
            f"XR RFP RFN VOUT VSS ISO {self.rectifier.name}",
            f"XL {' '.join(conn[p] for p in limiter_pins)} {self.limiter.name}",
            f".ends {self.name}", ""])

    def spice(self, limiter_netlist: str | None = None) -> str:
        """Schematic view, or with `limiter_netlist` (e.g. the extracted one) in place of the limiter's own."""
        lim = merge_series_resistors(limiter_netlist) if limiter_netlist else self.limiter.spice(merged=True)
        pins = subckt_pins(lim, self.limiter.name)
        return self.rectifier.spice() + "\n" + lim + "\n" + self._wrapper(pins)


def extracted_limiter(workdir: Path | None = None) -> str | None:
    """The limiter's extracted netlist (+C), when the layout has been signed off into build/limiter/block."""
    from afar.benches.runner import BUILD
    d = workdir or BUILD / "limiter" / "block"
    for name in ("shunt_limiter_c.spice", "shunt_limiter.spice"):
        p = d / name
        if p.is_file():
            return p.read_text()
    return None


SYSTEM_PINS = (-15.0, -10.0, -5.0, 0.0)
SYSTEM_CORNERS = ("tt_27C", "ss_m20C", "ss_85C", "ff_m20C", "ff_85C")
CORNER_PINS = (-15.0, 0.0)        # other corners: the two ends (Vout rises monotonically with Pin)
CYCLES = 300                      # NOTES section 9: 300 cycles give PCE within 0.1 point with a good pre-charge


def run_system(code: int, corners=SYSTEM_CORNERS, name: str = "limiter_system", skip=()):
    """Rectifier + limiter (trim `code`) on the unchanged rectifier bench; saves results/<name>.json.
    The output pre-charge guess is capped at 1.85 V (the clamp) instead of the no-limiter hand figure."""
    from afar.benches import characterise as ch
    from afar.benches.rectifier_tran import BenchSettings, simulate_point
    from afar.benches.runner import run_parallel
    cell = RectifierWithLimiter(code=code)
    ex = extracted_limiter()
    view = "limiter-extracted" if ex else "schematic"
    netlist = cell.spice(ex)
    settings = BenchSettings(cycles=CYCLES)
    jobs = [(c, p) for c in ch.corners_from_names(corners)
            for p in (SYSTEM_PINS if c == pdk.TT else CORNER_PINS) if (c.name, p) not in skip]

    def one(job):
        corner, p = job
        amp, v = ch.first_guess(p, settings)
        try:
            return simulate_point(cell, corner, p, settings, netlist, view, (amp, min(v, 1.85)))
        except Exception as exc:          # keep the other points; the failure is reported
            return exc
    results = run_parallel(one, jobs)
    good = []
    for (corner, p), r in zip(jobs, results):
        if isinstance(r, Exception):
            print(f"FAILED {corner.name} {p} dBm: {r}")
        else:
            r.extra["code"] = code
            good.append(r)
    return ch.save(good, name), good


if __name__ == "__main__":      # python -m afar.limiter.system [code]
    import sys

    from afar.limiter.calibrate import nominal_code
    code = int(sys.argv[1]) if len(sys.argv) > 1 else nominal_code()
    skip = [(a.split(":")[0], float(a.split(":")[1])) for a in sys.argv[2:]]     # e.g. ff_85C:0
    path, res = run_system(code, skip=skip)
    for r in res:
        print(f"{r.corner:8s} {r.pin_dbm_target:+6.1f} dBm  Vout {r.vout:.3f} V  PCE {100 * r.pce:.1f} %  ({r.view})")
    print(path)
