"""Regenerate every hand-over view of every block into views/ (issue 7).

python -m afar.views.all [--out views] [--cells NAME ...]
  <cell>.spice, <cell>.sym, <cell>_tb.sch   (xschem; the testbench is netlisted as a check, into build/views/)
  <cell>.lef                                (from cell.lef())
  <cell>_va.va                              rectifier: Vout(Pin, Iload) from tests/cases/<cell>_va_<view>.json;
                                            limiter: clamp I(Vout, code) from tests/cases/<cell>_clamp_<view>.json;
                                            each compiled with openvaf as a check
  <cell>_datasheet.md + PNGs                (afar.views.datasheet)
No transient is run: the Verilog-A tables come from the saved characterisations (afar.views.characterise_table,
afar.views.clamp_va), the datasheet figures from build/results.
"""
from __future__ import annotations

import argparse
import shutil
from pathlib import Path

from afar.benches.runner import BUILD
from afar.cells.cross_coupled import CrossCoupledRectifier
from afar.views import clamp_va, datasheet, veriloga, xschem_symbol


def regenerate(cell, out: Path) -> list[Path]:
    check = BUILD / "views" / cell.name
    files = list(xschem_symbol.write(cell, out).values())
    if shutil.which("xschem"):
        tb = xschem_symbol.netlist(files[1], check)   # netlisted beside a copy, not in views/
        print(f"xschem netlist: {tb}")
    lef = out / f"{cell.name}.lef"
    lef.write_text(cell.lef())
    files.append(lef)
    va = None
    if isinstance(cell, CrossCoupledRectifier):
        case = datasheet.va_case(cell)
        if case:
            va = veriloga.write(cell, veriloga.case_table(case), out, note=veriloga.case_note(case))
    else:
        case = clamp_va.load_case(cell.name)
        if case:
            va = clamp_va.write(case, out)
    if va:
        files.append(va)
        if shutil.which("openvaf"):
            print(f"openvaf: {veriloga.compile_va(va, check)}")
    else:
        print(f"{cell.name}: no Verilog-A table saved; run python -m afar.views.characterise_table / clamp_va")
    files.append(datasheet.datasheet(cell, out))
    return files


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", type=Path, default=datasheet.VIEWS)
    ap.add_argument("--cells", nargs="*", help="regenerate only these blocks (default: every block)")
    args = ap.parse_args(argv)
    cells = datasheet.blocks()
    unknown = set(args.cells or ()) - {c.name for c in cells}
    if unknown:
        ap.error(f"--cells: unknown block(s) {sorted(unknown)}; known: {[c.name for c in cells]}")
    for cell in cells:
        if args.cells and cell.name not in args.cells:
            continue
        for f in regenerate(cell, args.out):
            print(f)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
