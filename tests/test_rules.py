import json

import pytest

from conftest import CASES
from flank_quad.rules import RuleError, deck_path, read_rules


def test_reads_the_kit_deck():
    rules = read_rules()
    assert rules["Cnt_a"] == 0.16
    assert rules["M1_b"] == 0.18
    assert rules["Gat_a"] == 0.13


def test_missing_deck_fails(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        read_rules(tmp_path / "none.json")


def test_garbled_deck_fails():
    with pytest.raises(RuleError, match="cannot read"):
        read_rules(CASES / "garbled_rules.json")


@pytest.mark.parametrize("value", [None, "0.16", -0.01, True])
def test_bad_rule_value_fails(tmp_path, value):
    table = json.loads(deck_path().read_text())
    if value is None:
        del table["drc_rules"]["Cnt_a"]
    else:
        table["drc_rules"]["Cnt_a"] = value
    path = tmp_path / "deck.json"
    path.write_text(json.dumps(table))
    with pytest.raises(RuleError, match="Cnt_a"):
        read_rules(path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        read_rules()


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuleError, match="not found"):
        read_rules()
