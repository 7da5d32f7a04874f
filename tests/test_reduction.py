"""The extracted view's reduction (issue 15): the Kron reduction keeps every resistance between a DC net's pin and
its terminals, moves capacitors and merges them; the plate-to-pin resistance measurement; and the gate that holds
the measured difference from the full netlist to the spec's limit, with cases just past each limit."""
import math

import pytest

from afar import spec
from afar.benches.views import reduce_dc_nets
from afar.signoff import reduction
from afar.signoff.plate_resistance import TerminalResistance, resistance_to_pin, storage_problems, terminal_resistances

# A small R+C netlist in Magic's naming: a VSS mesh (pin VSS, a ladder and a loop) carrying two MiM bottom plates
# and a MOS source, an RF net that must keep its resistors, parasitic capacitors on mesh nodes.
NETLIST = """* test
.subckt blk VSS VOUT RFP
X0 VOUT.t0 VSS.t1 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X1 VOUT.t1 VSS.t2 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X2 RFP.t0 RFP.t1 VSS.t3 VSS.t3 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
R0 VSS VSS.n1 1.0
R1 VSS.n1 VSS.n2 2.0
R2 VSS.n2 VSS.t1 0.5
R3 VSS.n1 VSS.n3 4.0
R4 VSS.n3 VSS.t2 1.0
R5 VSS.n2 VSS.n3 3.0
R6 VSS.n3 VSS.t3 10.0
R7 VOUT VOUT.t0 0.2
R8 VOUT VOUT.t1 0.3
R9 RFP RFP.n1 0.7
R10 RFP.n1 RFP.t0 0.8
R11 RFP.n1 RFP.t1 0.9
C0 VSS.n2 RFP.n1 1f
C1 VSS.n3 RFP.n1 2f
C2 VSS.n1 VOUT 3f
C3 VSS.t1 VOUT 4f
C4 RFP.n1 VSS.t1 0.5f
.ends
"""


def _resistors(text, net):
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][0] == "R" and tok[1].split(".")[0] == net == tok[2].split(".")[0]:
            out.append((tok[1], tok[2], float(tok[3])))
    return out


def test_series_parallel_resistance_to_pin():
    # pin - 1 - a; a - 2 - b and a - 2 - b in parallel (1 ohm); b - 3 - c
    r = resistance_to_pin([("P", "a", 1.0), ("a", "b", 2.0), ("a", "b", 2.0), ("b", "c", 3.0)], "P", ["a", "b", "c", "P"])
    assert r == pytest.approx({"a": 1.0, "b": 2.0, "c": 5.0, "P": 0.0})


def test_unreachable_node_is_an_error_naming_it():
    with pytest.raises(ValueError, match="node z"):
        resistance_to_pin([("P", "a", 1.0), ("y", "z", 1.0)], "P", ["a", "z"])
    with pytest.raises(ValueError, match="pin Q"):
        resistance_to_pin([("P", "a", 1.0)], "Q", ["a"])


def test_plate_resistance_by_group_and_terminal():
    rows = {(r.group, r.terminal): r.ohms for r in terminal_resistances(NETLIST, "blk", ("VSS",))}
    full = resistance_to_pin(_resistors(NETLIST, "VSS"), "VSS", ["VSS.t1", "VSS.t2", "VSS.t3"])
    assert rows[("VOUT-VSS", "bottom")] in (full["VSS.t1"], full["VSS.t2"])
    assert rows[("VOUT-VSS", "top")] in (0.2, 0.3)
    assert rows[("sky130_fd_pr__nfet_01v8_lvt", "s")] == pytest.approx(full["VSS.t3"])
    assert full["VSS.t3"] > full["VSS.t2"] > 1.0          # the ladder: a real figure, not a short


def test_kron_reduction_keeps_every_terminal_resistance():
    red, counts = reduce_dc_nets(NETLIST, ("VSS", "VOUT"))
    for net, nodes in (("VSS", ["VSS.t1", "VSS.t2", "VSS.t3"]), ("VOUT", ["VOUT.t0", "VOUT.t1"])):
        a = resistance_to_pin(_resistors(NETLIST, net), net, nodes)
        b = resistance_to_pin(_resistors(red, net), net, nodes)
        assert b == pytest.approx(a, rel=1e-7)
        # and between terminals, not only to the pin
        pair_a = resistance_to_pin(_resistors(NETLIST, net), nodes[0], nodes[1:])
        pair_b = resistance_to_pin(_resistors(red, net), nodes[0], nodes[1:])
        assert pair_b == pytest.approx(pair_a, rel=1e-7)
    assert counts["nodes_eliminated"] == 3                   # VSS.n1..n3
    assert not any(t.startswith("VSS.n") for t in red.split())
    assert _resistors(red, "RFP") == _resistors(NETLIST, "RFP")   # an RF net keeps every resistor as it was


def test_kron_reduction_moves_and_merges_capacitors():
    red, _ = reduce_dc_nets(NETLIST, ("VSS", "VOUT"))
    caps = {}
    for line in red.splitlines():
        tok = line.split()
        if tok and tok[0][0] == "C":
            caps[tuple(sorted(tok[1:3]))] = float(tok[3])
    total = lambda d: sum(d.values())
    assert total(caps) == pytest.approx(10.5e-15)             # no capacitance lost or made
    # every capacitor now ends on a kept node; the RF side keeps its own node
    assert all(not n.startswith("VSS.n") for pair in caps for n in pair)
    assert sum(v for (a, b), v in caps.items() if "RFP.n1" in (a, b)) == pytest.approx(3.5e-15)


def test_reduction_of_an_unlisted_net_changes_nothing():
    red, counts = reduce_dc_nets(NETLIST, ())
    assert counts["nodes_eliminated"] == 0
    for net in ("VSS", "VOUT", "RFP"):
        assert sorted(_resistors(red, net)) == sorted(_resistors(NETLIST, net))


# ---------------------------------------------------------------- the gate: |reduced - full| against the spec
LIMIT = spec.extraction().max_reduction_error
EPS = 1e-3
FIELDS = ("vout_v", "ripple_v", "pce", "pin_db")


def _error(**kw):
    return spec.ReductionError(**{**{f: 0.0 for f in FIELDS}, **kw})


@pytest.mark.parametrize("field", FIELDS)
def test_reduction_gate_edges(field):
    lim = getattr(LIMIT, field)
    for sign in (1, -1):                                      # the reduced view above or below the full one
        assert _error(**{field: sign * lim * (1 - EPS)}).over(LIMIT) == []
        assert _error(**{field: sign * lim * (1 + EPS)}).over(LIMIT) != []
    assert _error(**{field: math.nan}).over(LIMIT) != []     # not measured is not within


def _replay(vout, ripple, p_in, pce):
    return {"vout": vout, "ripple": ripple, "p_in": p_in, "pce": pce, "q": 10.0, "slope": 0.0}


def test_error_of_two_replays_and_its_problems():
    full = _replay(1.500, 8.0e-3, 1e-3, 0.30)
    near = _replay(1.500 + 0.5 * LIMIT.vout_v, 8.0e-3 - 0.5 * LIMIT.ripple_v, 1e-3 * 10 ** (0.5 * LIMIT.pin_db / 10), 0.30)
    far = _replay(1.500, 8.0e-3 + 2 * LIMIT.ripple_v, 1e-3, 0.30)
    e = reduction.error_of(near, full)
    assert e.vout_v == pytest.approx(0.5 * LIMIT.vout_v) and e.ripple_v == pytest.approx(0.5 * LIMIT.ripple_v)
    assert e.pin_db == pytest.approx(0.5 * LIMIT.pin_db) and e.over(LIMIT) == []
    assert reduction.error_of(full, near) == e                # symmetric: which side is reduced does not matter
    rec = lambda r: {"corner": "ff_m20C", "pin_dbm_target": 0.0, "replays": {"extracted": r, "extracted_full": full},
                     "errors": {"extracted": reduction.error_of(r, full).__dict__},
                     "over": {"extracted": reduction.error_of(r, full).over(LIMIT)}}
    assert reduction.problems([rec(near)]) == []
    assert "ripple_v" in reduction.problems([rec(far)])[0]
    failed = {"corner": "ff_m20C", "pin_dbm_target": 0.0, "failed": "extracted_full: no convergence"}
    assert "replay failed" in reduction.problems([failed])[0]


# ---------------------------------------------------------------- the storage plates' wiring gate
def test_storage_plate_gate_edges():
    limit = spec.signoff().storage_plate_max_ohms
    plate = lambda terminal, ohms, group="VOUT-VSS": TerminalResistance("X1", "mim", terminal, "n", ohms, group)
    for terminal in ("top", "bottom"):
        assert storage_problems([plate(terminal, limit * (1 - EPS)), plate("top", 0.0)]) == []
        assert len(storage_problems([plate(terminal, limit * (1 + EPS)), plate("top", 0.0)])) == 1
        assert storage_problems([plate(terminal, math.nan)])                 # not measured is not within
    assert storage_problems([plate("top", 50.0, "V1-VSS")]) == ["no VOUT-VSS capacitor plate in the netlist"]
    # the test netlist's storage plates: within a 5 ohm limit, not within 1 ohm (the ladder puts them 3-4 ohm out)
    rows = terminal_resistances(NETLIST, "blk")
    assert storage_problems(rows, 5.0) == [] and len(storage_problems(rows, 1.0)) == 2


@pytest.mark.sim
def test_plate_resistance_agrees_with_an_ngspice_op(ngspice_ohms):
    """The scipy solve against a plain ngspice .op of the same resistors, on every terminal of the test mesh."""
    rows = terminal_resistances(NETLIST, "blk", ("VSS",))
    assert len(rows) == 6
    for r in rows:
        assert ngspice_ohms(NETLIST, r.net, r.node) == pytest.approx(r.ohms, rel=1e-6, abs=1e-9), r


def test_the_reduction_is_measured_where_rows_are_read():
    """Sign-off: every settled point at a row Pin (not the curve points); CI: the ripple row's worst case only."""
    from afar.signoff import rectifier_signoff
    w = spec.ci_worst("ripple")
    pins = spec.row_pins()
    pts = [{"corner": c.name, "pin_dbm_target": p} for c in spec.corners("spec") for p in pins + (-22.0, -7.0)]
    full = rectifier_signoff.replay_points(pts, short=False)
    assert {(p["corner"], p["pin_dbm_target"]) for p in full} == {(c.name, p) for c in spec.corners("spec") for p in pins}
    assert rectifier_signoff.replay_points(pts, short=True) == [{"corner": w.corner.name, "pin_dbm_target": w.pin_dbm}]
