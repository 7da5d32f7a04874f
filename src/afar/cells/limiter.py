"""The limiter's shared trim facts: the number of trim bits, the trim codes and a code's bit levels.

The shunt limiter that is signed off and maintained is afar.cells.limiter_pair.PairClampLimiter (shunt_limiter_pair).
The first topology this module held (`Limiter`, shunt_limiter) is retired from the flow by issue 17; reports/limiter.md
is kept as the study that led to the pair limiter. These facts stay here so every user imports them from one place.

Trim code c = 4*TRIM2 + 2*TRIM1 + TRIM0 (1 = pin high = group in the ladder).
"""
from __future__ import annotations

TRIM_BITS = 3
CODES = tuple(range(2 ** TRIM_BITS))


def trim_levels(code: int) -> tuple[int, ...]:
    """Bit values (TRIM0, TRIM1, TRIM2) of a code."""
    if code not in CODES:
        raise ValueError(f"trim code {code} outside 0..{CODES[-1]}")
    return tuple((code >> b) & 1 for b in range(TRIM_BITS))
