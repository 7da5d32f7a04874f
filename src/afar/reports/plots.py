"""Plots shared by the reports: Vout and PCE versus Pin per corner (or per view)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def vout_pce_vs_pin(series: dict[str, list[dict]], path: Path, title: str) -> Path:
    """series: label -> PointResult dicts. Two panels: Vout and PCE versus Pin."""
    fig, (ax_v, ax_p) = plt.subplots(1, 2, figsize=(11, 4.2))
    for label, points in series.items():
        pts = sorted(points, key=lambda p: p["pin_dbm"])
        pins = [p["pin_dbm"] for p in pts]
        style = "--" if "extracted" in label else "-"
        ax_v.plot(pins, [p["vout"] for p in pts], style, marker="o", ms=3, label=label)
        ax_p.plot(pins, [100 * p["pce"] for p in pts], style, marker="o", ms=3, label=label)
    ax_v.set(xlabel="available input power Pin (dBm)", ylabel="Vout (V)", title="Output voltage")
    ax_p.set(xlabel="available input power Pin (dBm)", ylabel="PCE (%)", title="Power conversion efficiency")
    for ax in (ax_v, ax_p):
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    ax_v.axhline(1.1, color="k", lw=0.6, ls=":")
    ax_v.axhline(0.9, color="k", lw=0.6, ls=":")
    ax_p.axhline(25, color="k", lw=0.6, ls=":")
    fig.suptitle(title)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path
