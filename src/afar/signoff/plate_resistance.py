"""Resistance from each capacitor plate (and MOS terminal) to its pin, read off a Magic R+C netlist (issue 15).

A MiM's current at twice the carrier returns through the wiring between its plates and the block's pins; the
load sees that wiring's drop as ripple. For every capacitor instance and each of its two terminals this solves the
terminal net's resistor network (resistors with both nodes in the net; the node named like the net is the pin)
for the resistance between the terminal's node and the pin.

python -m afar.signoff.plate_resistance RC_NETLIST [--cell NAME]  -> one line per capacitor group and plate
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from afar import pdk
from afar.benches.views import _device_nodes, _net_of
from afar.signoff.extract import _logical_lines


@dataclass(frozen=True)
class TerminalResistance:
    instance: str
    model: str
    terminal: str       # a MiM's 'top' / 'bottom' plate, a MOS 'd' / 'g' / 's' / 'b'
    net: str
    ohms: float
    group: str          # a MiM's role by its nets top-bottom ('VOUT-VSS'), else the model
    node: str = ""      # the terminal's node in the netlist


TERMINALS = {2: ("top", "bottom"), 4: ("d", "g", "s", "b")}


def _value(token: str) -> float:
    scale = {"m": 1e-3, "k": 1e3, "u": 1e-6}
    t = token.lower()
    return float(t[:-1]) * scale[t[-1]] if t[-1] in scale else float(t)


def _subckt_lines(text: str, cell: str | None) -> list[list[str]]:
    body, inside, found = [], cell is None, False
    for line in _logical_lines(text):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            inside = cell is None or tok[1] == cell
            found |= inside
            continue
        if tok[0].lower() == ".ends":
            inside = cell is None
            continue
        if inside:
            body.append(tok)
    if cell is not None and not found:
        raise ValueError(f"R+C netlist: no .subckt {cell}")
    return body


def resistance_to_pin(resistors: list[tuple[str, str, float]], pin: str, nodes: list[str]) -> dict[str, float]:
    """Resistance (ohm) from each of `nodes` to `pin` through `resistors` (a, b, ohms). A node the pin cannot reach
    is an error naming it; a node that is the pin itself reads 0."""
    index: dict[str, int] = {}
    for a, b, _ in resistors:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    if pin not in index:
        raise ValueError(f"pin {pin}: no resistor touches it")
    # connected component of the pin; everything else is unreachable
    adj: dict[int, list[int]] = {}
    for a, b, _ in resistors:
        adj.setdefault(index[a], []).append(index[b])
        adj.setdefault(index[b], []).append(index[a])
    seen, stack = {index[pin]}, [index[pin]]
    while stack:
        for m in adj[stack.pop()]:
            if m not in seen:
                seen.add(m)
                stack.append(m)
    for n in nodes:
        if n != pin and (n not in index or index[n] not in seen):
            raise ValueError(f"node {n}: not connected to pin {pin} through resistors")
    order = sorted(seen - {index[pin]})
    at = {k: i for i, k in enumerate(order)}
    rows, cols, vals = [], [], []
    for a, b, r in resistors:
        if r <= 0:
            raise ValueError(f"resistor {a}-{b}: {r} ohm")
        g = 1.0 / r
        ia, ib = index[a], index[b]
        for p, q in ((ia, ib), (ib, ia)):
            if p in at:
                rows.append(at[p]); cols.append(at[p]); vals.append(g)
                if q in at:
                    rows.append(at[p]); cols.append(at[q]); vals.append(-g)
    out = {n: 0.0 for n in nodes if n == pin}
    todo = [n for n in nodes if n != pin]
    if not todo:
        return out
    lu = splu(coo_matrix((vals, (rows, cols)), shape=(len(order), len(order))).tocsc())
    rhs = np.zeros((len(order), len(todo)))
    for j, n in enumerate(todo):
        rhs[at[index[n]], j] = 1.0
    v = lu.solve(rhs)
    for j, n in enumerate(todo):
        out[n] = float(v[at[index[n]], j])
    return out


def terminal_resistances(text: str, cell: str | None = None, nets: tuple[str, ...] | None = None) -> list[TerminalResistance]:
    """Every kit MiM plate and every MOS terminal on one of `nets` (default: every MiM plate only) in `cell` of an
    R+C netlist, each with its resistance to the node named like its net (the pin, or an internal net's label)."""
    body = _subckt_lines(text, cell)
    resistors: dict[str, list[tuple[str, str, float]]] = {}
    devices = []
    for tok in body:
        kind = tok[0][0].upper()
        if kind == "R" and len(tok) >= 4:
            a, b = tok[1], tok[2]
            if _net_of(a) == _net_of(b):
                resistors.setdefault(_net_of(a), []).append((a, b, _value(tok[3])))
        elif kind == "X":
            model, nodes = [t for t in tok[1:] if "=" not in t][-1], _device_nodes(tok)
            if model == pdk.MIM_CAP:
                devices.append((tok[0], model, nodes, f"{_net_of(nodes[0])}-{_net_of(nodes[1])}"))
            elif nets and len(nodes) in TERMINALS and any(_net_of(n) in nets for n in nodes):
                devices.append((tok[0], model, nodes, model))
    wanted = [(d, role, node) for d in devices for role, node in zip(TERMINALS[len(d[2])], d[2])
              if d[1] == pdk.MIM_CAP or _net_of(node) in nets]
    by_net: dict[str, list[str]] = {}
    for _, _, node in wanted:
        by_net.setdefault(_net_of(node), []).append(node)
    ohms: dict[str, float] = {}
    for net, nodes in by_net.items():
        if all(n == net for n in nodes):
            ohms.update({n: 0.0 for n in nodes})
            continue
        ohms.update(resistance_to_pin(resistors.get(net, []), net, nodes))
    return [TerminalResistance(inst, model, role, _net_of(node), ohms[node], group, node)
            for (inst, model, _, group), role, node in wanted]


def summary(rows: list[TerminalResistance]) -> list[dict]:
    """Per group (a MiM's nets, or a MOS model), terminal and net: count, least and most resistance to the pin."""
    groups: dict[tuple[str, str, str], list[float]] = {}
    for r in rows:
        groups.setdefault((r.group, r.terminal, r.net), []).append(r.ohms)
    return [{"group": g, "terminal": t, "net": n, "count": len(v), "min_ohms": min(v), "max_ohms": max(v)}
            for (g, t, n), v in sorted(groups.items())]


def storage_problems(rows: list[TerminalResistance], limit_ohms: float | None = None,
                     storage: tuple[str, str] = ("VOUT", "VSS")) -> list[str]:
    """Every storage-capacitor plate (a MiM between the output and the ground pin) further than the spec's
    [signoff].storage_plate_max_ohms from its pin; an error when the netlist has no storage plate."""
    from afar import spec
    limit = spec.signoff().storage_plate_max_ohms if limit_ohms is None else limit_ohms
    plates = [r for r in rows if r.group == f"{storage[0]}-{storage[1]}"]
    if not plates:
        return [f"no {storage[0]}-{storage[1]} capacitor plate in the netlist"]
    return [f"{r.instance} {r.terminal} plate ({r.net}) {r.ohms:.3g} ohm > {limit:g} ohm" for r in plates
            if not r.ohms <= limit]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--cell", default=None)
    ap.add_argument("--nets", default="", help="comma-separated nets whose MOS terminals are measured too")
    ap.add_argument("--json", type=Path, default=None, help="write the summary here (with --note) as well")
    ap.add_argument("--note", default="", help="what layout the netlist is of (kept in the JSON)")
    args = ap.parse_args(argv)
    nets = tuple(n for n in args.nets.split(",") if n) or None
    rows = summary(terminal_resistances(args.netlist.read_text(), args.cell, nets))
    if args.json:
        args.json.write_text(json.dumps({"layout": args.note, "nets": list(nets or ()), "rows": rows}, indent=1) + "\n")
    for s in rows:
        print(f"{s['group']:>28} {s['terminal']:>6} ({s['net']}): {s['count']} terminals, "
              f"{s['min_ohms']:.2f} .. {s['max_ohms']:.2f} ohm to the pin")
    return 0


if __name__ == "__main__":
    sys.exit(main())
