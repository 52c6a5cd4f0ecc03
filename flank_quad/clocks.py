import math
import tomllib
from pathlib import Path

BLOCK_CLOCKS = Path("benches/block_clocks.toml")

# the corner points of the block's timing and simulation
BLOCK_POINTS = {"tt": "tt_25", "ss": "ss_125", "ss_m40": "ss_m40"}


class ClockError(ValueError):
    pass


def read_block_clocks(path=BLOCK_CLOCKS):
    """The clock in MHz at which a block with fq_nand3_t2 fits both halves, by corner point."""
    path = Path(path)
    if not path.is_file():
        raise ClockError(f"block clocks not found: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ClockError(f"{path}: {error}") from None
    clocks = {}
    for point, entry in table.items():
        if not isinstance(entry, dict) or "mhz" not in entry:
            raise ClockError(f"{path}: [{point}] has no mhz")
        mhz = entry["mhz"]
        if isinstance(mhz, bool) or not isinstance(mhz, (int, float)) or not math.isfinite(mhz) or mhz <= 0:
            raise ClockError(f"{path}: [{point}] mhz must be a positive number, not {mhz!r}")
        clocks[point] = float(mhz)
    return clocks


def block_period_ns(corner, path=BLOCK_CLOCKS):
    if corner not in BLOCK_POINTS:
        raise ClockError(f"no block clock for corner {corner}, expected one of {sorted(BLOCK_POINTS)}")
    clocks = read_block_clocks(path)
    point = BLOCK_POINTS[corner]
    if point not in clocks:
        raise ClockError(f"{path}: no clock for {point}")
    return 1e3 / clocks[point]


if __name__ == "__main__":
    import sys

    try:
        print(f"{block_period_ns(sys.argv[1]):.4f}")
    except (ClockError, IndexError) as error:
        sys.exit(f"clocks: {error}")
