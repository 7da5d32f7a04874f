"""Verilog-A DC model of the shunt limiter's clamp, I(Vout, code), from a characterised table.

python -m afar.views.clamp_va [--view extracted|schematic]      (the pair limiter: <cell> = shunt_limiter_pair)
  -> build/results/<cell>_dc_corners.json: clamp figures per code at the five spec corners, schematic and
     extracted (for the datasheet)
  -> tests/cases/<cell>_clamp_<view>.json: the DC clamp sweep of every trim code (afar.limiter.dc, cached
     ngspice runs), VOUT 1.0..2.2 V in CASE_V_STEP steps, tt 27 C. The model's table takes every TABLE_EVERY-th
     voltage; the points in between are held out and checked (tests/test_views.py).

Model <cell>_va (ports vout, vss; instance parameter `code` = trim code 0..7, i.e. the static
TRIM2..0 levels; the TRIM pins are not ports of the model): I(vout -> vss) = the current the limiter sinks.
ln I is interpolated linearly in V between table voltages (the clamp current is near-exponential in V below the
knee); below the table it is extrapolated log-linearly with the first segment, above it linearly in I with the
slope of the exponential at the last point. DC only, one corner (the table's).
Connect it to the same vout node as the rectifier model (<rect>_va): the rectifier model then sees the clamp
current as its Iload; beyond that model's Iload table the rectifier's output is only linearly extrapolated.
"""
from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

from afar import pdk, spec

ROOT = Path(__file__).resolve().parents[3]
CASES = ROOT / "tests" / "cases"
CASE_V_STEP = 0.005      # V: the pair clamp's knee bends ln I within ~30 mV (a 20 mV table: 30 % error there)
TABLE_EVERY = 2          # table every 10 mV of the 5 mV sweep (every 5th of a 10 mV sweep: 53 % error at the knee)
I_FLOOR = 1e-15          # A: ln() floor for currents at or below zero


def characterise(cell, view: str = "extracted") -> dict:
    from afar.cells.limiter import CODES
    from afar.limiter import dc, system
    netlist = None
    if view == "extracted":
        ex = system.extracted_limiter(cell=cell.name)
        if ex is None:
            raise FileNotFoundError(f"no extracted {cell.name} in build/: run its layout sign-off "
                                    "(python -m afar.layout.limiter_pair) first")
        netlist = system.merge_series_resistors(ex)
    curves = dc.run(cell, corner=pdk.TT, netlist=netlist, v_step=CASE_V_STEP)
    return {"cell": cell.name, "view": view, "corner": pdk.TT.name,
            "source": "afar.limiter.dc.run" + (" on merge_series_resistors(extracted_limiter())" if netlist else ""),
            "v": [round(float(x), 6) for x in curves[CODES[0]].v],
            "i": {str(c): [float(x) for x in curves[c].i] for c in CODES}}


def corner_summary(cell, views=("schematic", "extracted")) -> dict:
    """Clamp figures of every trim code at the spec corners, per view, from afar.limiter.dc runs (cached):
    V where the limiter sinks I_CLAMP (and 1 uA, 1 mA), and its current at V_INVISIBLE."""
    from afar.cells.limiter import CODES
    from afar.limiter import dc, system
    corners = list(spec.corners("spec"))
    out = {"cell": cell.name, "i_clamp": dc.I_CLAMP, "v_invisible": dc.V_INVISIBLE, "views": {}}
    for view in views:
        netlist = None
        if view == "extracted":
            ex = system.extracted_limiter(cell=cell.name)
            if ex is None:
                continue
            netlist = system.merge_series_resistors(ex)
        runs = dc.run_many(cell, corners=corners, netlist=netlist)
        out["views"][view] = {
            c.name: {str(k): {"v_clamp": r[k].v_at(dc.I_CLAMP), "v_1ua": r[k].v_at(1e-6), "v_1ma": r[k].v_at(1e-3),
                              "i_invisible": r[k].i_at(dc.V_INVISIBLE)} for k in CODES}
            for c, r in zip(corners, runs)}
    return out


def within_voltage_error(error_v: float) -> bool:
    """Gate: the model's clamp voltage at a forced current within spec [models].clamp_va_voltage_error_v of the
    bench's (model - bench, V; NaN fails)."""
    return abs(error_v) <= spec.models().clamp_va_voltage_error_v


def within_current_error(error: float) -> bool:
    """Gate: the model's current at a held-out voltage within spec [models].clamp_va_current_error of the bench's
    (model / bench - 1; NaN fails)."""
    return abs(error) <= spec.models().clamp_va_current_error


def case_path(cell_name: str = "shunt_limiter_pair", view: str = "extracted") -> Path:
    return CASES / f"{cell_name}_clamp_{view}.json"


def load_case(cell_name: str = "shunt_limiter_pair") -> dict | None:
    for view in ("extracted", "schematic"):
        p = case_path(cell_name, view)
        if p.is_file():
            return json.loads(p.read_text())
    return None


def split(case: dict) -> tuple[dict, list[tuple[int, float, float]]]:
    """(table, held-out points (code, V, I)) of a case: table voltages every TABLE_EVERY-th sample."""
    v = case["v"]
    idx = list(range(0, len(v), TABLE_EVERY))
    if idx[-1] != len(v) - 1:
        idx.append(len(v) - 1)
    codes = sorted(int(c) for c in case["i"])
    table = {"v": [v[k] for k in idx], "codes": codes,
             "ln_i": [[math.log(max(case["i"][str(c)][k], I_FLOOR)) for k in idx] for c in codes]}
    held = [(c, v[k], case["i"][str(c)][k]) for c in codes for k in range(len(v)) if k not in set(idx)]
    return table, held


def current(table: dict, code: int, v: float) -> float:
    """The model's function in Python (same arithmetic as the generated Verilog-A)."""
    tv, ln = table["v"], table["ln_i"][table["codes"].index(code)]
    n = len(tv)
    if v <= tv[0]:
        return math.exp(ln[0] + (ln[1] - ln[0]) / (tv[1] - tv[0]) * (v - tv[0]))
    if v >= tv[-1]:
        s = (ln[-1] - ln[-2]) / (tv[-1] - tv[-2])
        return math.exp(ln[-1]) * (1 + s * (v - tv[-1]))
    k = max(j for j in range(n - 1) if tv[j] <= v)
    return math.exp(ln[k] + (ln[k + 1] - ln[k]) * (v - tv[k]) / (tv[k + 1] - tv[k]))


def verilog_a(table: dict, module: str, note: str = "") -> str:
    tv, codes, ln = table["v"], table["codes"], table["ln_i"]
    n, m = len(tv), len(codes)
    if codes != list(range(m)):
        raise ValueError("codes must be 0..N-1")
    if any(b <= a for a, b in zip(tv, tv[1:])):
        raise ValueError("table voltages must be strictly increasing")
    fill = [f"    tv[{k}] = {x!r};" for k, x in enumerate(tv)]
    for c in codes:
        fill += [f"    tl[{c * n + k}] = {x!r};" for k, x in enumerate(ln[c])]
    comment = "\n".join(f"// {line}" for line in note.splitlines())
    body = "\n".join(fill)
    return f"""// {module}: DC clamp model I(Vout, code) of the shunt limiter, generated by afar.views.clamp_va -- do not edit.
{comment}
// I(vout -> vss) = current sunk by the limiter; ln I linear in V inside [{tv[0]:g}, {tv[-1]:g}] V,
// log-linear below, linear in I above. Parameter code = trim code 0..{m - 1} (static TRIM2..0 levels).
`include "disciplines.vams"

module {module}(vout, vss);
  inout vout, vss;
  electrical vout, vss;
  parameter integer code = 4 from [0:{m - 1}];
  branch (vout, vss) out;
  real tv[0:{n - 1}];
  real tl[0:{m * n - 1}];
  real v, s, l;
  integer k, j;
  analog begin
{body}
    v = V(out);
    if (v <= tv[0]) begin
      s = (tl[code * {n} + 1] - tl[code * {n}]) / (tv[1] - tv[0]);
      I(out) <+ exp(tl[code * {n}] + s * (v - tv[0]));
    end else if (v >= tv[{n - 1}]) begin
      s = (tl[code * {n} + {n - 1}] - tl[code * {n} + {n - 2}]) / (tv[{n - 1}] - tv[{n - 2}]);
      I(out) <+ exp(tl[code * {n} + {n - 1}]) * (1.0 + s * (v - tv[{n - 1}]));
    end else begin
      k = 0;
      for (j = 0; j < {n - 1}; j = j + 1)
        if (v >= tv[j]) k = j;
      l = tl[code * {n} + k] + (tl[code * {n} + k + 1] - tl[code * {n} + k]) * (v - tv[k]) / (tv[k + 1] - tv[k]);
      I(out) <+ exp(l);
    end
  end
endmodule
"""


def note(case: dict) -> str:
    return (f"table: {case['view']} view, {case['corner']}, every {TABLE_EVERY}th point of the "
            f"{case['v'][1] - case['v'][0]:.3g} V DC sweep ({case['source']}); python -m afar.views.clamp_va")


def write(case: dict, folder: Path) -> Path:
    table, _ = split(case)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{case['cell']}_va.va"
    path.write_text(verilog_a(table, f"{case['cell']}_va", note(case)))
    return path


def ngspice_v_at(osdi: Path, module: str, points: list[tuple[int, float]], workdir: Path,
                 timeout_s: float = 120) -> list[float]:
    """Vout where one model instance (trim code) sinks the forced current, per (code, amps) point."""
    from afar.views.veriloga import osdi_operating_points
    inst = [[f"N{k} o{k} 0 m{k}", f".model m{k} {module} code={c}", f"I{k} 0 o{k} {amps!r}"]
            for k, (c, amps) in enumerate(points)]
    return osdi_operating_points(osdi, f"{module} forced-current operating points", inst, workdir, "clamp_op.sp",
                                 timeout_s)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--view", choices=("schematic", "extracted"), default="extracted")
    args = ap.parse_args(argv)
    from afar.cells.limiter_pair import PairClampLimiter
    cell = PairClampLimiter()
    case = characterise(cell, args.view)
    CASES.mkdir(parents=True, exist_ok=True)
    path = case_path(case["cell"], args.view)
    path.write_text(json.dumps(case) + "\n")
    print(path)
    from afar.benches.characterise import save_dicts
    print(save_dicts(corner_summary(cell), f"{case['cell']}_dc_corners"))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
