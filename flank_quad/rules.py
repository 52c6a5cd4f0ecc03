import json
import os
from pathlib import Path

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

NEEDED = (
    "grid", "Act_a", "Act_b", "Act_c", "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b", "Cnt_c",
    "Cnt_d", "Cnt_f", "M1_b", "M1_c1", "V1_a", "V1_c", "V1_c1", "Mn_a", "Mn_b", "NW_a", "NW_b", "NW_c", "NW_d", "NW_e",
    "pSD_d", "pSD_j",
)


class RuleError(ValueError):
    pass


def deck_path(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    return Path(root) / DECK


def read_rules(path=None, keys=NEEDED):
    path = Path(path) if path else deck_path()
    if not path.is_file():
        raise RuleError(f"rule values not found: {path}")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"{path}: cannot read drc_rules ({error})") from None
    rules = {}
    for key in keys:
        value = table.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise RuleError(f"{path}: rule {key} is missing or not a length ({value!r})")
        rules[key] = float(value)
    if rules.get("grid", 1) <= 0:
        raise RuleError(f"{path}: grid must be positive")
    return rules
