from dataclasses import dataclass

from icspark.cells import FLAVOURS
from icspark.kit import PROCESSES, Kit, KitError, read_liberty_header

LOW_SUPPLY_V = 0.50
MINUS10_SCALE = 0.90
TEMPERATURE_RANGE_C = (-40.0, 125.0)
SUPPLIES = ("nominal", "minus10", "low")
CORNER_NAMES = tuple(f"{process}_{supply}" for process in PROCESSES for supply in SUPPLIES)


def is_extrapolated(temp_c: float) -> bool:
    low, high = TEMPERATURE_RANGE_C
    return temp_c < low or temp_c > high


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def card(self) -> str:
        return f"7nm_{self.process.upper()}.pm"

    @property
    def extrapolated(self) -> bool:
        return is_extrapolated(self.temp)


def nominal_conditions(kit: Kit, process: str) -> tuple[float, float]:
    seen = {}
    for flavour in FLAVOURS:
        path = kit.liberty_header_file(flavour, process)
        header = read_liberty_header(path)
        seen[path] = (header["nom_voltage"], header["nom_temperature"])
    values = set(seen.values())
    if len(values) != 1:
        raise KitError(f"{process}: flavours disagree on nominal VDD and temperature: {seen}")
    return values.pop()


def build_corners(kit: Kit) -> list[Corner]:
    corners = []
    for process in PROCESSES:
        vdd, temp = nominal_conditions(kit, process)
        levels = {"nominal": vdd, "minus10": MINUS10_SCALE * vdd, "low": LOW_SUPPLY_V}
        for suffix in SUPPLIES:
            corners.append(Corner(f"{process}_{suffix}", process, round(levels[suffix], 6), temp))
    return corners


def corner_by_name(corners: list[Corner], name: str) -> Corner:
    for corner in corners:
        if corner.name == name:
            return corner
    raise KitError(f"unknown corner {name!r}, expected one of {[c.name for c in corners]}")
