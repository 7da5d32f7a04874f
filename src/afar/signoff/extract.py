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
    ext: Path | None = None   # Magic's flat .ext of the cell (node records: the well check reads it)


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
    ext = workdir / f"{cell}.ext"
    for p in outs + [ext]:
        p.unlink(missing_ok=True)                      # a stale file is never read as this run's
    proc = magic("magic_extract.tcl", workdir, magic_env(gds, cell, workdir, rc))
    need(outs[0], cell, "Magic extraction", proc)
    need(ext, cell, "Magic extraction (.ext)", proc)
    need(outs[1], cell, "Magic extraction (C)", proc)
    if rc:
        need(outs[2], cell, "Magic extraction (RC)", proc)
    return Extraction(cell, outs[0], outs[1], outs[2] if rc else None, ext)


def _logical_lines(text: str, numbered: bool = False):
    """'+' lines joined onto the line they continue; with `numbered`, (number of its first line, line)."""
    start, line = 0, ""
    for n, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            line += " " + raw[1:]
            continue
        if line:
            yield (start, line) if numbered else line
        start, line = n, raw
    if line:
        yield (start, line) if numbered else line


def _params(tokens):
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


# The size parameters each kit device of this project carries (the pnp is one fixed size; res_xhigh_po_0p69 has a
# fixed width): a missing one would be counted as 0 and compare as a different device, so it is an error.
KIT_SIZES = (("sky130_fd_pr__nfet_", ("w", "l")), ("sky130_fd_pr__pfet_", ("w", "l")),
             ("sky130_fd_pr__cap_mim_m3_", ("w", "l")), ("sky130_fd_pr__res_xhigh_po", ("l",)),
             ("sky130_fd_pr__pnp_05v5_", ()))


def device_list(spice: str, top: str | None = None) -> Counter:
    """Count kit devices in a netlist, flattening subcircuit calls from `top` (or the whole file).

    Each device counts m= times, so a schematic 'm=2' and two extracted fingers agree.
    Returns Counter{(model, w, l): count} with w, l rounded to 1 nm (0 for a size the device does not carry).
    A line it cannot read (an unnamed or unclosed .subckt, an instance without a model, a size or m that is not a
    number, a kit device that lacks a size of KIT_SIZES or is not a subcircuit call, a model that is neither a
    subcircuit here nor a kit device of KIT_SIZES) is a ValueError naming the line: a device list that cannot be
    read must not compare as one.
    """
    subckts, current, body = {}, None, []
    for n, line in _logical_lines(spice, numbered=True):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        where = f"netlist line {n}: {line.strip()[:120]!r}"
        if tok[0].lower() == ".subckt":
            if current is not None:
                raise ValueError(f"{where}: .subckt inside .subckt {current}")
            if len(tok) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            current, body = tok[1], []
        elif tok[0].lower() == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends without a .subckt")
            subckts[current] = body
            current = None
        elif current is not None:
            if tok[0][0] not in "Xx." and any("sky130_fd_pr__" in t.lower() for t in tok):
                raise ValueError(f"{where}: kit device not written as a subcircuit call (X...): not counted")
            body.append((where, tok))
    if current is not None:
        raise ValueError(f"netlist: .subckt {current} has no .ends")
    if not subckts:
        raise ValueError("netlist: no .subckt")

    def number(where, p, key, default=None):
        try:
            return float(p[key]) if key in p else default
        except ValueError:
            raise ValueError(f"{where}: {key}={p[key]!r} is not a number") from None

    def count(name, mult, out):
        for where, tok in subckts[name]:
            if not tok[0][0] in "Xx":
                continue
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) < 2:
                raise ValueError(f"{where}: instance without nodes and a model")
            model, p = pos[-1], _params(tok[1:])
            m = number(where, p, "m", 1.0)
            if m < 1 or m != int(m):
                raise ValueError(f"{where}: m={p['m']} is not a whole count >= 1")
            m = int(m) * mult
            if model in subckts:
                count(model, m, out)
                continue
            need = next((need for prefix, need in KIT_SIZES if model.lower().startswith(prefix)), None)
            if need is None:
                raise ValueError(f"{where}: model {model} is neither a .subckt of this netlist nor a kit device "
                                 f"of KIT_SIZES")
            lacking = [k for k in need if k not in p]
            if lacking:
                raise ValueError(f"{where}: {model} lacks {', '.join(f'{k}=' for k in lacking)}")
            key = (model, round(number(where, p, "w", 0.0), 3), round(number(where, p, "l", 0.0), 3))
            out[key] += m
        return out

    if top is None:
        top = list(subckts)[-1]          # the top cell is written last (Magic and cross_coupled.spice())
    if top not in subckts:
        raise ValueError(f"netlist: no .subckt {top} (it holds {', '.join(subckts)})")
    return count(top, 1, Counter())
