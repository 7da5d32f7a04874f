"""Regenerate every hand-over view of every block into views/ (issue 7).

python -m afar.views.all [--out views]
  <cell>.spice, <cell>.sym, <cell>_tb.sch   (xschem; the testbench is netlisted as a check, into build/views/)
  <cell>.lef                                (from cell.lef())
  <cell>_va.va                              (from tests/cases/<cell>_va_<view>.json; compiled with openvaf as a check)
  <cell>_datasheet.md + PNGs                (afar.views.datasheet)
No simulation is run: the Verilog-A table comes from the saved characterisation (afar.views.characterise_table).
"""
from __future__ import annotations

import argparse
import shutil
from pathlib import Path

from afar.benches.runner import BUILD
from afar.views import datasheet, veriloga, xschem_symbol


def regenerate(cell, out: Path) -> list[Path]:
    check = BUILD / "views" / cell.name
    files = list(xschem_symbol.write(cell, out).values())
    if shutil.which("xschem"):
        tb = xschem_symbol.netlist(files[1], check)   # netlisted beside a copy, not in views/
        print(f"xschem netlist: {tb}")
    lef = out / f"{cell.name}.lef"
    lef.write_text(cell.lef())
    files.append(lef)
    case = datasheet.va_case(cell)
    if case:
        grid = [p for p in case["points"] if p["role"] == "grid"]
        table = veriloga.table_from_records(grid, case["grid_pin_dbm"], case["grid_iload_a"])
        va = veriloga.write(cell, table, out, note=f"table: {case['view']} view, {case['corner']}, "
                                                   f"{case['load_ohms'] / 1e3:g} kOhm reference load inside; "
                                                   "python -m afar.views.characterise_table")
        files.append(va)
        if shutil.which("openvaf"):
            print(f"openvaf: {veriloga.compile_va(va, check)}")
    else:
        print(f"{cell.name}: no Verilog-A table saved; run python -m afar.views.characterise_table")
    files.append(datasheet.datasheet(cell, out))
    return files


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", type=Path, default=datasheet.VIEWS)
    args = ap.parse_args(argv)
    for cell in datasheet.blocks():
        for f in regenerate(cell, args.out):
            print(f)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
