"""Drawn primitives: DRC-clean in Magic and KLayout, LVS-clean against their own SPICE lines, right kit names."""
import pytest

from afar import pdk
from afar.cells.devices import MimCap, Mos
from afar.layout import primitives as P
from afar.signoff.check import signoff

pytestmark = pytest.mark.signoff

NMOS = Mos(pdk.NFET_LVT, w=2.1, l=0.15, fingers=2)
PMOS = Mos(pdk.PFET_LVT, w=3.5, l=0.35, fingers=7)
CAP = MimCap(w=20.0, l=20.0)


def subckt(name, pins, line):
    return f".subckt {name} {pins}\n{line}\n.ends {name}\n"


CASES = {
    "p_nfet": (lambda: P.nfet_01v8_lvt(NMOS.w, NMOS.l, NMOS.fingers, name="p_nfet"),
               lambda: subckt("p_nfet", "D G S B", NMOS.line("M1", "D", "G", "S", "B"))),
    "p_pfet": (lambda: P.pfet_01v8_lvt(PMOS.w, PMOS.l, PMOS.fingers, name="p_pfet"),
               lambda: subckt("p_pfet", "D G S B", PMOS.line("M1", "D", "G", "S", "B"))),
    "p_nfet_dnw": (lambda: P.nfet_01v8_lvt_dnw(NMOS.w, NMOS.l, NMOS.fingers, name="p_nfet_dnw"),
                   lambda: subckt("p_nfet_dnw", "D G S B NW SUB", NMOS.line("M1", "D", "G", "S", "B"))),
    "p_mim": (lambda: P.mim_cap(CAP.w, CAP.l, name="p_mim"),
              lambda: subckt("p_mim", "TOP BOT", CAP.line("C1", "TOP", "BOT"))),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_primitive_signoff(name, build_dir):
    draw, schem = CASES[name]
    res = signoff(draw(), schem(), build_dir / name)
    assert res.magic.clean, str(res.magic)           # counts within spec [signoff]
    assert res.klayout.clean, str(res.klayout)
    assert res.lvs.clean, f"{res.lvs}: {res.lvs.details} ({res.lvs.report})"
    assert res.devices_match, str(res)          # kit names (lvt, not plain) and counts
    assert res.npc_missing == 0


def test_ptap_drc_clean(build_dir):
    res = signoff(P.ptap(name="p_ptap"), None, build_dir / "p_ptap")
    assert res.magic.clean and res.klayout.clean, str(res)
