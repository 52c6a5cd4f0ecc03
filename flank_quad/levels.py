import tomllib
from pathlib import Path

CONFIG = Path("signoff/fq.toml")


class LevelError(ValueError):
    pass


def stated_swing(config=CONFIG):
    """The highest 0 and lowest 1 that the sign-off configuration gives every dynamic output."""
    config = Path(config)
    if not config.is_file():
        raise LevelError(f"configuration not found: {config}")
    try:
        table = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LevelError(f"{config}: {error}") from None
    found = {}
    for cell in table.get("cell", []):
        levels = cell.get("levels", {})
        if "Y" in levels:
            found[cell.get("name", "?")] = levels["Y"]
    if not found:
        raise LevelError(f"{config}: no cell states levels for Y")
    swings = {tuple(value) if isinstance(value, list) else value for value in found.values()}
    if len(swings) != 1:
        raise LevelError(f"{config}: cells state different swings: {found}")
    swing = swings.pop()
    if not (isinstance(swing, tuple) and len(swing) == 2 and all(isinstance(v, (int, float)) for v in swing)):
        raise LevelError(f"{config}: levels for Y must be two numbers, got {swing!r}")
    highest_0, lowest_1 = (float(v) for v in swing)
    if not 0 <= highest_0 < lowest_1:
        raise LevelError(f"{config}: highest 0 {highest_0} must lie below lowest 1 {lowest_1}")
    return highest_0, lowest_1
