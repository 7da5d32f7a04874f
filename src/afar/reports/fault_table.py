"""The planted-fault verdicts of the last test run, from its JUnit XML (build/junit.xml).

python -m afar.reports.fault_table                 prints the table; exits 1 unless every fault was caught
python -m afar.reports.fault_table --write-readme  also rewrites the section between the FAULTS markers in README.md
A fault whose test failed, errored, was skipped or did not run is not caught: CI fails.
"""
from __future__ import annotations

import argparse
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
JUNIT = ROOT / "build" / "junit.xml"
BEGIN, END = "<!-- FAULTS:BEGIN -->", "<!-- FAULTS:END -->"

# (fault, check that catches it, test function name)
FAULTS = [
    ("1. cross-coupled gates rewired as diodes", "spec check: PCE at -15 dBm",
     "test_fault_gates_rewired_as_diodes_fails_pce"),
    ("2. coupling MiM cut to one tenth", "spec check: L-match Q at -15 dBm (Q rises above 30; finding: the "
     "Vout row does not fail, under ideal-match Pin the source absorbs the series reactance)",
     "test_fault_coupling_tenth_fails_the_spec_check_on_lmatch_q"),
    ("3. trim/ladder resistor shorted in the pair limiter's layout", "netgen LVS mismatch + clamp out of range "
     "(22 of 24 RX units shorted: no clamp below 2.2 V at any trim code)",
     "test_pair_shorted_ladder_fails_lvs_and_clamp_out_of_range"),
    ("4. MiM-to-MiM spacing cut", "Magic and KLayout DRC: capm.2a", "test_reduced_mim_spacing_names_the_rule"),
    ("4b. via3 spacing cut", "KLayout DRC: via3.2", "test_reduced_via3_spacing_names_the_rule"),
    ("5. device mis-sized in the layout (lone nfet)", "netgen LVS property error (w)",
     "test_missized_device_is_a_property_error"),
    ("5b. cc_rect_n2: one finger of the stage-1 cross-coupled PMOS MP1_1 drawn 0.5 um wider",
     "netgen LVS property error (w, 18 against 17.5 um once the 7 fingers merge; netgen then also fails the pin "
     "matching, RFP/RFN, resolving the mirror symmetry by property value)",
     "test_block_rectifier_missized_pmos_finger_is_a_property_error"),
    ("5c. pair limiter: M2 (the PTAT pair's one-finger pfet) drawn 0.5 um wider", "netgen LVS property error (w)",
     "test_block_limiter_pair_missized_m2_is_a_property_error"),
    ("6a. net shorted in the layout (lone nfet)", "netgen LVS mismatch", "test_shorted_net_is_a_mismatch"),
    ("6b. net opened in the layout (lone nfet)", "netgen LVS mismatch", "test_opened_net_is_a_mismatch"),
    ("6c. cc_rect_n2: stage-1 X1 and Y1 buses shorted (met2)", "netgen LVS mismatch",
     "test_block_rectifier_shorted_x1_y1_is_a_mismatch"),
    ("6d. cc_rect_n2: X1 cut from its coupling MiM (met4 strap removed)", "netgen LVS mismatch",
     "test_block_rectifier_x1_cut_from_its_coupling_cap_is_a_mismatch"),
    ("6e. pair limiter: OTA output O shorted to the mirror node DM (met2 tracks)", "netgen LVS mismatch",
     "test_block_limiter_pair_shorted_o_dm_is_a_mismatch"),
    ("6f. pair limiter: trim ladder tap G1 opened (met3 riser cut)", "netgen LVS mismatch",
     "test_block_limiter_pair_opened_trim_tap_is_a_mismatch"),
    ("6g. rectifiers (cc_rect_n2, dickson_d3, svc_rect_n2): the ISO trunk cut between the pin and the deep n-well "
     "rings", "sign-off well check: every deep n-well off ISO, named with its position (the test holds that LVS "
     "and the device list pass)", "test_block_iso_trunk_cut_fails_the_well_check"),
    ("6h. cc_rect_n2: the stage-1 pocket's two ISO straps cut (stage 2's kept)", "sign-off well check: the stage-1 "
     "deep n-well alone named", "test_block_rectifier_one_pocket_cut_from_iso_is_the_one_region_named"),
    ("6i. every laid-out block (the three rectifiers, the pair limiter): all substrate taps removed",
     "sign-off well check: the substrate is not on VSS (cc_rect_n2: the test holds that LVS and the device "
     "list pass)",
     "test_block_substrate_taps_removed_fail_the_well_check"),
    ("6j. pair limiter: the tail MT's n-well tie (its n-tap ring) removed", "sign-off well check: that n-well "
     "floats, named with its position (netgen LVS fails too)",
     "test_block_limiter_pair_tail_well_tie_removed_fails_the_well_check"),
    ("7. extracted view whose ground straps are lost (VSS resistances x 1000)", "the reduction replayed against "
     "the full R+C netlist at the ripple row's worst point: beyond [views.extracted.max_reduction_error]",
     "test_reduction_check_catches_a_netlist_that_lost_its_ground_straps"),
]


def verdicts(junit: Path) -> dict[str, str]:
    out = {}
    for case in ET.parse(junit).getroot().iter("testcase"):
        name = case.get("name", "").split("[")[0]
        if case.find("failure") is not None or case.find("error") is not None:
            out[name] = "FAULT NOT CAUGHT (test failed)"
        elif case.find("skipped") is not None:
            out[name] = "FAULT NOT RUN (skipped)"
        else:
            out.setdefault(name, "caught")
    return out


def table(v: dict[str, str]) -> str:
    rows = ["| planted fault | check that catches it | last run |", "|---|---|---|"]
    rows += [f"| {f} | {c} | {v.get(t, 'not run')} |" for f, c, t in FAULTS]
    return "\n".join(rows)


def not_caught(v: dict[str, str]) -> list[str]:
    """The planted faults whose test did not run and pass."""
    return [f for f, _c, test in FAULTS if v.get(test, "not run") != "caught"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--junit", type=Path, default=JUNIT)
    ap.add_argument("--write-readme", action="store_true")
    args = ap.parse_args(argv)
    if not args.junit.is_file():
        print(f"fault table: {args.junit} missing; run the tests first", file=sys.stderr)
        return 1
    v = verdicts(args.junit)
    print("== planted faults ==")
    print(table(v))
    if args.write_readme:
        readme = ROOT / "README.md"
        text = readme.read_text()
        if BEGIN not in text or END not in text:
            print("fault table: README has no FAULTS markers", file=sys.stderr)
            return 1
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        readme.write_text(f"{head}{BEGIN}\n{table(v)}\n{END}{tail}")
    missed = not_caught(v)
    if missed:
        print(f"PLANTED FAULTS NOT CAUGHT: {'; '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
