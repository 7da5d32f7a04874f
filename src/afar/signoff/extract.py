"""Magic extraction: LVS netlist, +C netlist, optional +R+C netlist; and the device list of a netlist."""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from afar import spec
from afar.signoff._run import magic, need


@dataclass
class Extraction:
    cell: str
    lvs: Path            # devices and connectivity only
    c: Path              # + parasitic capacitance
    rc: Path | None      # + parasitic resistance (when asked for)


def magic_env(gds: Path, cell: str, workdir: Path, rc: bool = False) -> dict[str, str]:
    """The environment magic_extract.tcl reads: files, and the spec's extracted-view settings (extresist tolerance,
    coupling-capacitance threshold in fF)."""
    ex = spec.extraction()
    return {"GDS": str(gds), "CELL": cell, "DIR": str(workdir), "RC": "1" if rc else "0",
            "EXTRESIST_TOLERANCE": f"{ex.extresist_tolerance:g}", "CTHRESH": f"{ex.cthresh_ff:g}"}


def extract(gds: Path, cell: str, workdir: Path, rc: bool = False) -> Extraction:
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    outs = [workdir / f"{cell}{s}.spice" for s in ("", "_c", "_rc")]
    for p in outs:
        p.unlink(missing_ok=True)
    proc = magic("magic_extract.tcl", workdir, magic_env(gds, cell, workdir, rc))
    need(outs[0], cell, "Magic extraction", proc)
    need(outs[1], cell, "Magic extraction (C)", proc)
    if rc:
        need(outs[2], cell, "Magic extraction (RC)", proc)
    return Extraction(cell, outs[0], outs[1], outs[2] if rc else None)


def _logical_lines(text: str):
    line = ""
    for raw in text.splitlines():
        if raw.startswith("+"):
            line += " " + raw[1:]
            continue
        if line:
            yield line
        line = raw
    if line:
        yield line


def _params(tokens):
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def device_list(spice: str, top: str | None = None) -> Counter:
    """Count kit devices in a netlist, flattening subcircuit calls from `top` (or the whole file).

    Each device counts m= times, so a schematic 'm=2' and two extracted fingers agree.
    Returns Counter{(model, w, l): count} with w, l rounded to 1 nm.
    """
    subckts, current, body = {}, None, []
    for line in _logical_lines(spice):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            current, body = tok[1], []
        elif tok[0].lower() == ".ends":
            subckts[current] = body
            current = None
        elif current is not None:
            body.append(tok)

    def count(name, mult, out):
        for tok in subckts[name]:
            if not tok[0][0] in "Xx":
                continue
            pos = [t for t in tok[1:] if "=" not in t]
            model, p = pos[-1], _params(tok[1:])
            m = int(float(p.get("m", 1))) * mult
            if model in subckts:
                count(model, m, out)
            else:
                key = (model, round(float(p.get("w", 0)), 3), round(float(p.get("l", 0)), 3))
                out[key] += m
        return out

    if top is None:
        top = list(subckts)[-1]          # the top cell is written last (Magic and cross_coupled.spice())
    return count(top, 1, Counter())
