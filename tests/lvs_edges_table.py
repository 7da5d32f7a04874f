"""The verdict of every part of the LVS gate on the cases of tests/test_lvs_blocks.py, as a table (issue 33).

python tests/lvs_edges_table.py [OUT]     (default reports/lvs_edges.md)

Not a test: the tests hold each case's verdict; this writes down, per block and case, which part of the gate
(netgen's match, netgen's property check, the port check, the exact device list) fails it. Each case damages a copy
of the block's schematic netlist (deliberate test bugs of tests/test_lvs_blocks.py), never the product.
"""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import test_lvs_blocks as T  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def cases(blk):
    c = blk.cell
    for prop in "wl":
        for factor, tag in ((1.05, "just past"), (0.95, "just inside")):
            text, old, new = T.resized(c.spice(), blk.mos, prop, factor)
            yield f"{prop.upper()} {old:g} -> {new:.5g} um ({tag})", text
    pins = list(c.PINS)
    pins[0], pins[1] = pins[1], pins[0]
    yield f"ports {c.PINS[0]} and {c.PINS[1]} swapped", T.with_ports(c.spice(), c.name, pins)
    pins = list(c.PINS)
    gone = pins.pop()
    yield f"port {gone} deleted", T.with_ports(c.spice(), c.name, pins)


def main(out: Path) -> None:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "src", "tests"], cwd=ROOT, capture_output=True, text=True).stdout
    lines = ["# LVS gate at netgen's tolerance and by port order, per laid-out block", "",
             f"Made by `python tests/lvs_edges_table.py` on commit {commit}{' (with uncommitted changes)' if dirty else ''}; "
             "each case is a damaged copy of the block's schematic netlist against the block's own extraction "
             "(its DRC clean in both decks). Tolerances from the kit's netgen setup (1 % of the mean for these "
             "devices); 'just past' / 'just inside' = 1.05 / 0.95 times it.", "",
             "| block | key device | case | netgen match | netgen properties | port check | exact device list | LVS gate |",
             "|---|---|---|---|---|---|---|---|"]
    build = ROOT / "build" / "lvs_edges_table"
    for blk in T.BLOCKS:
        for k, (what, text) in enumerate(cases(blk)):
            r = T.run(blk, text, f"case{k}", build)
            lines.append(f"| {blk.cell.name} | {blk.mos} | {what} | {'match' if r.lvs.match else 'MISMATCH'} | "
                         f"{'ERRORS' if r.lvs.property_errors else 'ok'} | {'FAIL' if r.lvs.port_problems else 'ok'} | "
                         f"{'ok' if r.devices_match else 'FAIL'} | {'clean' if r.clean else 'fails'} |")
            print(lines[-1], flush=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"-> {out}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "reports" / "lvs_edges.md")
