import pytest

from conftest import CASES
from flank_quad.liberty import (
    LibertyError,
    find_cell,
    find_pin,
    find_timing,
    load_unit_pf,
    read_liberty,
    read_table,
    time_unit_ns,
)

LIBERTY = CASES / "liberty"


def output_pin(case, cell="fq_inv_t1"):
    return find_pin(find_cell(read_liberty(LIBERTY / case), cell), "Y")


def test_reads_the_sample():
    library = read_liberty(LIBERTY / "sample_tt.lib")
    assert library.names == ("fq_tt",)
    assert time_unit_ns(library) == 1.0 and load_unit_pf(library) == 1.0
    cell = find_cell(library, "fq_inv_t1")
    latch = cell.subgroups("latch")[0]
    assert latch.names == ("IQ", "IQN")
    assert latch.value("enable") == "(P2 & !P1)" and latch.value("preset") == "P1"
    table = read_table(find_timing(find_pin(cell, "Y"), "P1", "falling_edge"), "cell_fall")
    assert table.index_1 == [0.05, 0.2, 0.8]
    assert table.index_2 == [0.001, 0.004, 0.016]
    assert table.at(1, 1) == 0.5


def test_input_arc_has_no_timing_type():
    timing = find_timing(output_pin("sample_tt.lib", "fq_inv_t3"), "A", "combinational", "negative_unate")
    assert timing.value("related_pin") == "A"
    assert timing.line == 127


def test_scalar_constraint():
    pin = find_pin(find_cell(read_liberty(LIBERTY / "sample_tt.lib"), "fq_inv_t1"), "A")
    table = read_table(find_timing(pin, "P2", "setup_falling"), "rise_constraint")
    assert table.values == [[0.1]] and table.index_1 == []


def test_table_indexes_override_the_template():
    pin = output_pin("graded_tt.lib")
    own = read_table(find_timing(pin, "P1", "falling_edge"), "cell_fall")
    assert own.index_1 == [0.04, 0.1, 0.4]
    from_template = read_table(find_timing(pin, "P2", "rising_edge"), "cell_fall")
    assert from_template.index_1 == [0.05, 0.2, 0.8]
    assert from_template.variables == ("input_net_transition", "total_output_net_capacitance")


def test_comments_and_continued_lines():
    table = read_table(find_timing(output_pin("graded_tt.lib"), "A", timing_sense="negative_unate"), "cell_fall")
    assert table.values[1] == [0.288, 0.3774, 0.452]
    assert table.values[2] == [0.397, 0.448, 0.561]


@pytest.mark.parametrize("case, message", [
    ("truncated.lib", r"truncated\.lib:58: file ends inside cell fq_inv_t1 pin Y .*cell_rise \(t\), opened at line 56"),
    ("unbalanced_brace.lib", r"unbalanced_brace\.lib:82: 'cell' follows the end of library \(fq_tt\).* do not balance"),
])
def test_broken_files_fail(case, message):
    with pytest.raises(LibertyError, match=message):
        read_liberty(LIBERTY / case)


@pytest.mark.parametrize("case, arc, message", [
    ("bad_count.lib", ("P1", "falling_edge", None), r"bad_count\.lib:64: .* rows of 3, 2, 3 values, but its indexes need 3 rows of 3"),
    ("not_a_number.lib", ("A", "combinational", "negative_unate"), r"not_a_number\.lib:76: .*'0\.5ns', which is not a number"),
])
def test_broken_tables_fail(case, arc, message):
    timing = find_timing(output_pin(case), *arc)
    with pytest.raises(LibertyError, match=message):
        read_table(timing, "cell_fall")


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match=r"sample_tt\.lib:1: no cell fq_nand2_t1 in library \(fq_tt\)"):
        find_cell(read_liberty(LIBERTY / "sample_tt.lib"), "fq_nand2_t1")


def test_missing_table_fails():
    with pytest.raises(LibertyError, match="timing_type preset.* has no cell_fall table"):
        read_table(find_timing(output_pin("sample_tt.lib"), "P1", "preset"), "cell_fall")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        read_liberty(tmp_path / "none.lib")
