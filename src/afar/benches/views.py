"""Netlist views a bench can simulate: the cell's schematic, or an extracted netlist with its ports put
in the schematic's order (Magic orders ports by its own rules; the bench instantiates by position)."""
from __future__ import annotations

import re
from pathlib import Path


def extracted_netlist(path: Path, cell_name: str, pins: tuple[str, ...]) -> str:
    text = Path(path).read_text()
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell_name)}\s+(.*)$", re.MULTILINE | re.IGNORECASE)
    match = pattern.search(text)
    if not match:
        raise ValueError(f"extracted netlist {path}: no .subckt {cell_name}")
    ports = match.group(1).split()
    missing = set(pins) - set(ports)
    extra = set(ports) - set(pins)
    if missing or extra:
        raise ValueError(f"extracted netlist {path}: ports {ports} do not match the schematic's {list(pins)} "
                         f"(missing {sorted(missing)}, extra {sorted(extra)})")
    return pattern.sub(f".subckt {cell_name} {' '.join(pins)}", text, count=1)


def _net_of(node: str) -> str:
    return node.split(".")[0]


def _device_nodes(tok: list[str]) -> list[str]:
    """The node tokens of an instance line (between the name and the model)."""
    pos = [t for t in tok[1:] if "=" not in t]
    return pos[:-1]


def reduce_dc_nets(text: str, nets: tuple[str, ...]) -> tuple[str, dict]:
    """Reduce the resistor mesh of each net in `nets` onto its kept nodes: the pin (the node named like the net) and
    every device terminal on it (Kron reduction, the Schur complement of the mesh's conductance matrix). Every
    resistance between kept nodes is exactly that of the full mesh; a parasitic capacitor on an eliminated node
    moves to the kept node whose voltage it follows most (the largest entry of its row of -G_ee^-1 G_ek); parallel
    capacitors merge. Other nets keep every resistor. Returns the netlist and counts.

    The DC nets (output, ground, hold nodes, well) carry the pumped current at twice the carrier through their
    plates and straps, so their resistance stays (issue 15); what goes are the thousands of mesh nodes of wide
    plates and via arrays, each a few femtofarads on a low-impedance node."""
    import numpy as np
    from scipy.sparse import coo_matrix
    from scipy.sparse.linalg import splu

    from afar.signoff.extract import _logical_lines
    lines = list(_logical_lines(text))
    wanted = set(nets)
    res: dict[str, list[tuple[str, str, float]]] = {n: [] for n in nets}
    terminals: set[str] = set()
    kept_lines, cap_lines = [], []
    n_r = n_c = 0
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith(("*", ".")):
            kept_lines.append(line)
            continue
        kind = tok[0][0].upper()
        if kind == "R" and len(tok) >= 4 and _net_of(tok[1]) == _net_of(tok[2]) and _net_of(tok[1]) in wanted:
            value = _float(tok[3])
            if value is None or value <= 0:
                raise ValueError(f"reduce_dc_nets: resistor '{line}' has no positive value")
            res[_net_of(tok[1])].append((tok[1], tok[2], value))
            n_r += 1
            continue
        if kind == "C" and len(tok) == 4 and _farads(tok[3]) is not None:
            cap_lines.append((tok[1], tok[2], _farads(tok[3])))
            n_c += 1
            continue
        if kind == "X":
            terminals.update(_device_nodes(tok))
        elif kind == "R" and len(tok) >= 4:
            terminals.update(tok[1:3])
        kept_lines.append(line)
    ports = next((t.split()[2:] for t in lines if t.lower().startswith(".subckt")), [])
    moved: dict[str, str] = {}
    new_r: list[tuple[str, str, float]] = []
    for net in nets:
        edges = res[net]
        nodes = sorted({a for a, _, _ in edges} | {b for _, b, _ in edges})
        if not nodes:
            continue
        index = {n: i for i, n in enumerate(nodes)}
        keep = {n for n in nodes if n == net or n in terminals or n in ports}
        # a piece of the mesh that reaches no kept node keeps one node of its own
        parent = list(range(len(nodes)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i
        for a, b, _ in edges:
            ra, rb = find(index[a]), find(index[b])
            if ra != rb:
                parent[ra] = rb
        has_keep = {find(index[n]) for n in keep}
        for n in nodes:
            if find(index[n]) not in has_keep:
                keep.add(n)
                has_keep.add(find(index[n]))
        kept = [n for n in nodes if n in keep]
        elim = [n for n in nodes if n not in keep]
        pos = {n: i for i, n in enumerate(kept + elim)}
        nk = len(kept)
        rows, cols, vals = [], [], []
        for a, b, r in edges:
            g, i, j = 1.0 / r, pos[a], pos[b]
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            vals += [g, g, -g, -g]
        lap = coo_matrix((vals, (rows, cols)), shape=(len(nodes), len(nodes))).tocsc()
        g_kk = lap[:nk, :nk].toarray()
        if elim:
            g_ee, g_ek = lap[nk:, nk:], lap[nk:, :nk].toarray()
            x = splu(g_ee.tocsc()).solve(g_ek)              # G_ee^-1 G_ek
            g_red = g_kk - lap[:nk, nk:] @ x
            follow = (-x).argmax(axis=1)                     # the kept node each eliminated node follows most
            moved.update({e: kept[follow[k]] for k, e in enumerate(elim)})
        else:
            g_red = g_kk
        floor = 1e-12 * max(float(np.abs(np.diag(g_red)).max()), 1e-30)
        for i in range(nk):
            for j in range(i + 1, nk):
                if -g_red[i, j] > floor:
                    new_r.append((kept[i], kept[j], -1.0 / g_red[i, j]))
    caps: dict[tuple[str, str], float] = {}
    for a, b, c in cap_lines:
        a, b = moved.get(a, a), moved.get(b, b)
        if a != b:
            key = tuple(sorted((a, b)))
            caps[key] = caps.get(key, 0.0) + c
    ends = next(i for i in range(len(kept_lines) - 1, -1, -1) if kept_lines[i].lower().startswith(".ends"))
    body = [f"Rk{k} {a} {b} {r:.9g}" for k, (a, b, r) in enumerate(new_r)]
    body += [f"Cm{k} {a} {b} {v:.6g}" for k, ((a, b), v) in enumerate(sorted(caps.items()))]
    out = kept_lines[:ends] + body + kept_lines[ends:]
    return "\n".join(out) + "\n", {"resistors_in": n_r, "resistors_out": len(new_r), "capacitors_in": n_c,
                                    "capacitors_out": len(caps), "nodes_eliminated": len(moved), "nets": list(nets)}


def _float(text: str) -> float | None:
    try:
        return float(text)
    except ValueError:
        return None


def _farads(text: str) -> float | None:
    """'0.12067f' / '1.2e-15' -> farads (the suffixes Magic writes)."""
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    try:
        return float(text[:-1]) * scale[text[-1].lower()] if text[-1].lower() in scale else float(text)
    except ValueError:
        return None


def reduced_extraction(rc_path: Path, cell) -> tuple[str, dict]:
    """The spec's extracted view of `cell` from its Magic R+C netlist: the subckt renamed to the cell, then each
    of the cell's DC nets reduced onto its terminals (spec [views.extracted], reduce_dc_nets)."""
    from afar import spec
    return reduce_dc_nets(extracted_netlist(rc_path, cell.name, cell.PINS), spec.extraction(cell).reduced_nets)
