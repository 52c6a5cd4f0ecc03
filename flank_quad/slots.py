import tomllib
from dataclasses import dataclass
from pathlib import Path

KEYS = {"strips", "bridges", "node_length"}


class SlotMapError(ValueError):
    pass


@dataclass(frozen=True)
class SlotMap:
    strips: tuple
    bridges: tuple = ()
    node_length: float = 0.0

    @property
    def m(self):
        return len(self.strips)

    @property
    def n(self):
        return len(self.strips[0])

    @property
    def device_count(self):
        return self.m * self.n + 2

    @property
    def used(self):
        return sum(1 for strip in self.strips for slot in strip if slot)

    def compacted(self, strip=0):
        return [slot for slot in self.strips[strip] if slot]


def read_slots(path):
    path = Path(path)
    if not path.is_file():
        raise SlotMapError(f"slot map not found: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SlotMapError(f"{path}: not valid TOML ({error})") from None

    unknown = sorted(set(table) - KEYS)
    if unknown:
        raise SlotMapError(f"{path}: unknown keys {unknown}")

    # strips: M lists of N slots, each an input name or "" for an unused slot
    strips = table.get("strips")
    if not isinstance(strips, list) or not strips:
        raise SlotMapError(f"{path}: strips must be a list of strips")
    for index, strip in enumerate(strips):
        if not isinstance(strip, list) or not strip:
            raise SlotMapError(f"{path}: strip {index} must be a list of slots")
        for slot in strip:
            if not isinstance(slot, str):
                raise SlotMapError(f"{path}: strip {index} has a slot that is not a string ({slot!r})")
    lengths = sorted({len(strip) for strip in strips})
    if len(lengths) > 1:
        raise SlotMapError(f"{path}: strips have unequal lengths {lengths}")

    # The placer cannot draw bridges yet, so a map that asks for one is refused rather than drawn without it.
    bridges = table.get("bridges", [])
    if not isinstance(bridges, list):
        raise SlotMapError(f"{path}: bridges must be a list")
    if bridges:
        raise SlotMapError(f"{path}: bridges are not supported by the placer yet ({len(bridges)} given)")

    # extra output diffusion, in um along the row, for node capacitance
    node_length = table.get("node_length", 0.0)
    if not isinstance(node_length, (int, float)) or isinstance(node_length, bool) or node_length < 0:
        raise SlotMapError(f"{path}: node_length must be a length in um, not {node_length!r}")

    return SlotMap(tuple(tuple(strip) for strip in strips), node_length=float(node_length))
