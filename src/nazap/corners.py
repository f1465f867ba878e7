"""The one corner list of the kit: process, R/C, temperature and supply corners.

A corner is a model section, a temperature in °C and a supply factor on the
nominal VDD. Named sets: `typical` (one corner), `extreme` (the short form:
typical, slow-cold-low, fast-hot-high, and the R/C extremes hh and ll),
`leakage_worst` (ff, 125 °C, low and high supply), `source_sweep` (those and slow-cold-low),
`extreme_leakage` (extreme plus ff/125 °C/low: the short form of esd_in_1v8 and flash_adc3),
`all` (every process and R/C section at every temperature and supply).
"""
from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from .errors import NazapError

PROCESS_SECTIONS = ("tt", "ss", "ff", "sf", "fs")
RC_SECTIONS = ("hh", "ll")
TEMPERATURES_C = (-40.0, 27.0, 125.0)
SUPPLY_FACTORS = {"low": 0.9, "nom": 1.0, "high": 1.1}


@dataclass(frozen=True)
class Corner:
    section: str
    temp_C: float
    supply: str  # key of SUPPLY_FACTORS

    @property
    def name(self) -> str:
        t = f"m{int(-self.temp_C)}" if self.temp_C < 0 else f"{int(self.temp_C)}"
        return f"{self.section}_{t}C_{self.supply}"

    @property
    def supply_factor(self) -> float:
        return SUPPLY_FACTORS[self.supply]

    def vdd_V(self, nominal_V: float) -> float:
        """Supply voltage at this corner in V."""
        return round(nominal_V * self.supply_factor, 6)

    def mismatch_section(self) -> str:
        """The model section with per-instance mismatch switched on (`<section>_mm`)."""
        return f"{self.section}_mm"


TYPICAL = Corner("tt", 27.0, "nom")
SLOW_COLD_LOW = Corner("ss", -40.0, "low")
FAST_HOT_HIGH = Corner("ff", 125.0, "high")
RC_HIGH = Corner("hh", 27.0, "nom")
RC_LOW = Corner("ll", 27.0, "nom")
# leakage-worst: fast diodes at 125 °C, at both supply ends (at 1.62 V PAD can stand over VDD)
FAST_HOT_LOW = Corner("ff", 125.0, "low")

CORNER_SETS: dict[str, tuple[Corner, ...]] = {
    "typical": (TYPICAL,),
    "extreme": (TYPICAL, SLOW_COLD_LOW, FAST_HOT_HIGH, RC_HIGH, RC_LOW),
    "leakage_worst": (FAST_HOT_LOW, FAST_HOT_HIGH),
    # the source-resistance sweep (issue 15): the leakage-worst corners and slow-cold
    "source_sweep": (SLOW_COLD_LOW, FAST_HOT_LOW, FAST_HOT_HIGH),
    # the short form (make test) of the blocks whose rows hold at the leakage-worst corners
    "extreme_leakage": (TYPICAL, SLOW_COLD_LOW, FAST_HOT_HIGH, RC_HIGH, RC_LOW, FAST_HOT_LOW),
    "all": tuple(
        Corner(s, t, v)
        for s, t, v in product(PROCESS_SECTIONS + RC_SECTIONS, TEMPERATURES_C, SUPPLY_FACTORS)
    ),
}

_BY_NAME = {c.name: c for c in CORNER_SETS["all"]}


def corner_set(name: str) -> tuple[Corner, ...]:
    """Return a named corner set, or a comma-separated list of corner names."""
    if name in CORNER_SETS:
        return CORNER_SETS[name]
    out = []
    for part in name.split(","):
        part = part.strip()
        if part not in _BY_NAME:
            raise NazapError(
                f"unknown corner '{part}': use a set ({', '.join(CORNER_SETS)}) "
                f"or names like {TYPICAL.name}, {FAST_HOT_HIGH.name}"
            )
        out.append(_BY_NAME[part])
    return tuple(out)


def by_name(name: str) -> Corner:
    return corner_set(name)[0]
