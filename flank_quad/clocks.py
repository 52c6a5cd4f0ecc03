import math
import tomllib
from pathlib import Path

BLOCK_CLOCKS = Path("benches/block_clocks.toml")
POINTS = ("tt_m40", "tt_25", "tt_125", "ss_m40", "ss_25", "ss_125")

# the corner points of the block's timing and simulation
BLOCK_POINTS = {"tt": "tt_25", "ss": "ss_125", "ss_m40": "ss_m40"}


class ClockError(ValueError):
    pass


def read_block_clocks(path=BLOCK_CLOCKS):
    """The clock in MHz at which a block with fq_nand3_t2 fits both halves, at each of the six points."""
    path = Path(path)
    if not path.is_file():
        raise ClockError(f"block clock file not found: {path} (the phases bench writes it)")
    try:
        tables = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise ClockError(f"{path}: not valid TOML: {problem}") from None
    unknown = sorted(set(tables) - set(POINTS))
    if unknown:
        raise ClockError(f"{path}: unknown tables {unknown}")

    clocks = {}
    for point in POINTS:
        table = tables.get(point)
        if not isinstance(table, dict):
            raise ClockError(f"{path}: no table [{point}]")
        if "mhz" not in table:
            raise ClockError(f"{path}: [{point}] has no mhz")
        if set(table) != {"mhz"}:
            raise ClockError(f"{path}: [{point}] must hold mhz and nothing else")
        value = table["mhz"]
        # TOML's true and false are Python ints, and nan and inf are floats
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ClockError(f"{path}: [{point}] mhz is not a number: {value!r}")
        if value <= 0:
            raise ClockError(f"{path}: [{point}] mhz must be positive, got {value:g}")
        clocks[point] = float(value)
    return clocks


def block_period_ns(corner, path=BLOCK_CLOCKS):
    if corner not in BLOCK_POINTS:
        raise ClockError(f"no block clock for corner {corner}, expected one of {sorted(BLOCK_POINTS)}")
    return 1e3 / read_block_clocks(path)[BLOCK_POINTS[corner]]
