"""netgen LVS with the kit setup; verdict parsed from the report (netgen's exit code is not trusted)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from afar import pdk
from afar.signoff._run import SignoffError, need, run


@dataclass
class LvsResult:
    cell: str
    match: bool                   # "Circuits match uniquely" for the top cell
    property_errors: bool
    report: Path
    details: list[str] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return self.match and not self.property_errors

    def __str__(self) -> str:
        verdict = "clean" if self.clean else ("property errors" if self.match else "MISMATCH")
        return f"netgen LVS {self.cell}: {verdict}"


def lvs(layout_spice: Path, layout_cell: str, schematic_spice: Path, schematic_cell: str, workdir: Path) -> LvsResult:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{layout_cell}.lvs.out"
    report.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {layout_cell}",
           f"{Path(schematic_spice).resolve()} {schematic_cell}", str(pdk.netgen_setup()), str(report)]
    proc = run(cmd, workdir)
    need(report, layout_cell, "netgen LVS", proc)
    text = report.read_text()
    # The top cell is compared last: its section follows the last "Subcircuit summary" header.
    top = text.rsplit("Subcircuit summary:", 1)[-1] if "Subcircuit summary:" in text else text
    final = re.findall(r"Final result:\s*(.*)", text)
    match = "Circuits match uniquely." in top and not any("not" in f.lower() or "fail" in f.lower() for f in final)
    prop = "Property errors were found" in text or bool(re.search(r"^\s*\S+\s+circuit1:.*circuit2:", text, re.M))
    details = [l for l in text.splitlines() if "circuit1:" in l or "Mismatch" in l or "mismatch" in l][:20]
    if "Final result" not in text and "Circuits match" not in text:
        raise SignoffError(f"netgen LVS report for cell '{layout_cell}' has no verdict ({report})")
    return LvsResult(layout_cell, match, prop, report, details)
