"""Pair-reference limiter layout sign-off: the drawn block (afar.layout.limiter_pair) is DRC-clean in Magic and
KLayout, matches its unmerged schematic uniquely in netgen with no property errors, and extracts the same device list.
One sign-off run (a few minutes at most)."""
import shutil

import pytest

from afar.cells.limiter_pair import PairClampLimiter
from afar.signoff.check import signoff

pytestmark = [pytest.mark.signoff,
              pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "netgen", "klayout")), reason="tools missing")]


def test_pair_block_clean(build_dir):
    lim = PairClampLimiter()
    block = lim.gds()
    res = signoff(block.cell, lim.spice(), build_dir / "t_limiter_pair", schematic_cell=lim.name)
    assert res.magic.count == 0 and res.klayout.count == 0, str(res)
    assert res.lvs.clean and res.devices_match, str(res)
    assert res.lvs.match and not res.lvs.property_errors, str(res)
    assert "Final result: Circuits match uniquely." in res.lvs.report.read_text()
    assert res.npc_missing == 0, str(res)
    assert set(block.pins) == set(lim.PINS)
