import pytest

from conftest import ROOT
from flank_quad.levels import LevelError, stated_swing


def config(tmp_path, *swings):
    cells = "".join(f'[[cell]]\nname = "c{i}"\nlevels = {{A = [0.08, 0.45], Y = {list(s)}}}\n' for i, s in enumerate(swings))
    path = tmp_path / "fq.toml"
    path.write_text(cells)
    return path


def test_project_swing():
    assert stated_swing(ROOT / "signoff/fq.toml") == (0.06, 0.47)


@pytest.mark.parametrize("swings", [((0.08, 0.45), (0.09, 0.45)), ((0.09, 0.45), (0.08, 0.45))])
def test_cells_that_disagree_fail(tmp_path, swings):
    with pytest.raises(LevelError, match="different swings"):
        stated_swing(config(tmp_path, *swings))


def test_highest_0_above_lowest_1_fails(tmp_path):
    with pytest.raises(LevelError, match="must lie below"):
        stated_swing(config(tmp_path, (0.46, 0.45)))


def test_missing_and_garbled_configurations_fail(tmp_path):
    with pytest.raises(LevelError, match="not found"):
        stated_swing(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[cell]]\nname = "c0\n')
    with pytest.raises(LevelError):
        stated_swing(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('[library]\ncells = []\n')
    with pytest.raises(LevelError, match="no cell states levels"):
        stated_swing(empty)
