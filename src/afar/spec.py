"""The machine-readable specification: rows with conditions, brief figure, our limit and the reason."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

SPEC_FILE = Path(__file__).resolve().parents[2] / "spec" / "specification.toml"


@dataclass(frozen=True)
class SpecRow:
    name: str
    parameter: str
    unit: str
    conditions: str
    brief: str
    applies_to: str
    reason: str
    min: float | None = None
    max: float | None = None

    def __post_init__(self):
        if self.min is None and self.max is None:
            raise ValueError(f"spec row '{self.name}': needs min or max")

    @property
    def limit_text(self) -> str:
        return " ".join(x for x in ((f">= {self.min:g}" if self.min is not None else ""),
                                    (f"<= {self.max:g}" if self.max is not None else "")) if x)

    def margin(self, value: float) -> float:
        """Signed margin in the row's unit: positive passes."""
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)

    def passes(self, value: float) -> bool:
        return value == value and self.margin(value) >= 0   # NaN fails


def load(path: Path = SPEC_FILE) -> list[SpecRow]:
    data = tomllib.loads(path.read_text())
    return [SpecRow(**row) for row in data["row"]]


def meta(path: Path = SPEC_FILE) -> dict:
    return tomllib.loads(path.read_text())["meta"]
