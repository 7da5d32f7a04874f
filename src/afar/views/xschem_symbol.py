"""xschem views of a block, generated from the cell object: a type=subcircuit symbol whose pins are
cell.PINS (with directions), and a tiny testbench schematic that instantiates it.

The symbol carries spice_sym_def=".include <cell>.spice", so xschem does not look for a schematic behind it
and the netlist includes the block's own SPICE subcircuit (written next to the symbol).
Netlisted with the kit's xschemrc (toolchain NOTES section 8):
  xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o DIR --netlist_filename X.spice X.sch
"""
from __future__ import annotations

import subprocess
from pathlib import Path

from afar import pdk
from afar.signoff.extract import _logical_lines

XSCHEM_HEAD = "v {xschem version=3.4.5 file_version=1.2}\n"
# direction of each pin name; unknown names are inout
DIRECTIONS = {"RFP": "in", "RFN": "in", "VOUT": "out", "VSS": "inout", "ISO": "inout",
              "TRIM0": "in", "TRIM1": "in", "TRIM2": "in"}
PITCH = 20   # xschem grid: pins every 20 units
BODY_W = 160


def pin_directions(cell) -> dict[str, str]:
    return {p: DIRECTIONS.get(p, "inout") for p in cell.PINS}


def _sides(cell) -> tuple[list[str], list[str]]:
    d = pin_directions(cell)
    left = [p for p in cell.PINS if d[p] == "in"]
    right = [p for p in cell.PINS if d[p] != "in"]
    return left, right


def symbol(cell) -> str:
    """A type=subcircuit .sym: inputs on the left, outputs and supplies on the right, in cell.PINS order."""
    d = pin_directions(cell)
    left, right = _sides(cell)
    rows = max(len(left), len(right))
    h = (rows + 1) * PITCH
    x0, x1, y0 = -BODY_W // 2, BODY_W // 2, -h // 2
    lines = [XSCHEM_HEAD.rstrip(), "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"
             f"spice_sym_def=\".include {cell.name}.spice\"\n}}",
             "V {}", "S {}", "E {}",
             f"P 4 5 {x0} {y0} {x1} {y0} {x1} {-y0} {x0} {-y0} {x0} {y0} {{}}"]
    # B lines in cell.PINS order: xschem's @pinlist follows it, so the instance line matches the .subckt
    for p, (xe, y) in pin_positions(cell).items():
        side = -1 if xe < 0 else 1
        xb = side * (BODY_W // 2)
        lines.append(f"L 4 {min(xe, xb)} {y} {max(xe, xb)} {y} {{}}")
        lines.append(f"B 5 {xe - 2.5} {y - 2.5} {xe + 2.5} {y + 2.5} {{name={p} dir={d[p]}}}")
        tx = xb + (4 if side < 0 else -4)   # label inside the body, right-aligned on the right side
        lines.append(f"T {{{p}}} {tx} {y - 6} 0 {0 if side < 0 else 1} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} 0 {y0 - 20} 0 0 0.25 0.25 {{hcenter=true}}")
    lines.append(f"T {{@name}} 0 {-y0 + 4} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(lines) + "\n"


def pin_positions(cell) -> dict[str, tuple[float, float]]:
    left, right = _sides(cell)
    h = (max(len(left), len(right)) + 1) * PITCH
    y0 = -h // 2
    pos = {}
    for side, names in ((-1, left), (1, right)):
        for k, p in enumerate(names):
            pos[p] = (side * (BODY_W // 2 + 20), y0 + (k + 1) * PITCH)
    return {p: pos[p] for p in cell.PINS}


def testbench(cell, x: int = 0, y: int = 0) -> str:
    """<cell>_tb.sch: one instance of the symbol, every pin on a lab_pin named after it (lower case)."""
    lines = [XSCHEM_HEAD.rstrip(), "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{cell.name}.sym}} {x} {y} 0 0 {{name=xdut}}"]
    for p, (px, py) in pin_positions(cell).items():
        flip = 1 if px > 0 else 0   # label text on the far side
        lines.append(f"C {{devices/lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l_{p.lower()} sig_type=std_logic lab={p.lower()}}}")
    return "\n".join(lines) + "\n"


def write(cell, folder: Path) -> dict[str, Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = {"sym": folder / f"{cell.name}.sym", "sch": folder / f"{cell.name}_tb.sch", "spice": folder / f"{cell.name}.spice"}
    out["sym"].write_text(symbol(cell))
    out["sch"].write_text(testbench(cell))
    out["spice"].write_text(cell.spice())
    return out


def netlist(sch: Path, outdir: Path, timeout_s: float = 120) -> Path:
    """Netlist a schematic with the kit's xschemrc; return the SPICE file."""
    sch, outdir = Path(sch).resolve(), Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    name = sch.stem + ".spice"
    target = outdir / name
    target.unlink(missing_ok=True)
    proc = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(pdk.xschemrc()), "-o", str(outdir),
                           "--netlist_filename", name, str(sch)],
                          cwd=sch.parent, capture_output=True, text=True, timeout=timeout_s)
    if not target.is_file():
        raise RuntimeError(f"xschem wrote no netlist for {sch} (exit {proc.returncode}):\n{proc.stdout}\n{proc.stderr}")
    return target


def instance_pins(spice_text: str, instance: str, cell_name: str) -> list[str]:
    """Nets of instance `instance` of `cell_name` in a netlist, in order."""
    for line in _logical_lines(spice_text):
        tok = line.split()
        if tok and tok[0].lower() == instance.lower() and tok[-1].lower() == cell_name.lower():
            return tok[1:-1]
    raise KeyError(f"no instance {instance} of {cell_name} in netlist")
