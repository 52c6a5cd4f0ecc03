import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from flank_quad import characterise as ch
from flank_quad.liberty import find_cell, find_pin, find_timing, read_liberty, read_table
from flank_quad.logic import (
    Description,
    LogicError,
    description_path,
    evaluate,
    parse_function,
    read_description,
    side_states,
    static_arcs,
    verilog_expression,
    with_port_order,
)
from flank_quad.verilog import model

CELLS = ROOT / "cells"
GOOD = """slews_ns = [0.05, 0.15, 0.5]
loads_ff = [10, 40, 100]
step_ns = 10

[function]
P1 = "SS1 & !SS2"
P2 = "SS1"
"""


def clock_generator():
    return read_description(description_path(CELLS, "fq_cs_x1"))


def written(tmp_path, text, name="fq_test"):
    path = tmp_path / f"{name}.logic.toml"
    path.write_text(text)
    return path


def arcs_by_pair(description):
    return {(arc.output, arc.pin): arc for arc in static_arcs(description)}


def sides(arc, output_edge):
    return sorted(case.side_text for case in arc.cases_for(output_edge))


# reading the descriptions

def test_descriptions_of_the_phase_cells():
    source = read_description(description_path(CELLS, "fq_ss"))
    assert (source.inputs, source.outputs) == (("CLK",), ("SS1", "SS2"))
    generator = clock_generator()
    assert (generator.inputs, generator.outputs) == (("SS1", "SS2"), ("P1", "P2", "P3", "P4"))
    assert generator.slews == (0.05, 0.15, 0.5) and generator.loads == (10.0, 40.0, 100.0)
    assert generator.texts["P3"] == "!SS1 & SS2"


def test_missing_description_fails(tmp_path):
    with pytest.raises(LogicError, match=r"logic description not found: .*fq_none\.logic\.toml"):
        read_description(tmp_path / "fq_none.logic.toml")


def test_garbled_description_fails(tmp_path):
    path = written(tmp_path, GOOD.replace("loads_ff = [10, 40, 100]", "loads_ff = [10, 40, 100"))
    with pytest.raises(LogicError, match=r"fq_test\.logic\.toml: Unclosed array \(at line 3"):
        read_description(path)


@pytest.mark.parametrize("change, message", [
    (("step_ns = 10", "step_ns = 10\nvectors = []"), "unknown key vectors"),
    (("[0.05, 0.15, 0.5]", "[0.05, 0.5]"), "slews_ns must list 3 numbers"),
    (("[10, 40, 100]", "[40, 10, 100]"), "loads_ff must be positive and rising"),
    (("step_ns = 10", "step_ns = 0"), "step_ns must be a positive number"),
    (('"SS1 & !SS2"', '"SS1 & & SS2"'), "function of P1: expected a pin"),
    (('"SS1 & !SS2"', '"(SS1 & !SS2"'), r"function of P1: unclosed '\('"),
    (('"SS1 & !SS2"', '"SS1 + SS2"'), r"function of P1: cannot read '\+ SS2'"),
    (('P2 = "SS1"', 'P2 = "P1"'), "P1 is an output and also an input of a function"),
])
def test_broken_description_fails(tmp_path, change, message):
    with pytest.raises(LogicError, match=message):
        read_description(written(tmp_path, GOOD.replace(*change)))


def test_description_without_functions_fails(tmp_path):
    with pytest.raises(LogicError, match=r"no \[function\] table"):
        read_description(written(tmp_path, GOOD.split("[function]")[0]))


def test_pins_must_be_the_netlist_ports():
    generator = clock_generator()
    ordered = with_port_order(generator, ["SS2", "SS1", "P4", "P3", "P2", "P1", "VDD", "VSS"])
    assert ordered.inputs == ("SS2", "SS1") and ordered.outputs == ("P4", "P3", "P2", "P1")
    with pytest.raises(LogicError, match="the netlist has no port P4 of the logic description"):
        with_port_order(generator, ["SS1", "SS2", "P1", "P2", "P3", "VDD", "VSS"])
    with pytest.raises(LogicError, match="port EN is neither an input nor an output"):
        with_port_order(generator, ["SS1", "SS2", "EN", "P1", "P2", "P3", "P4", "VDD", "VSS"])


# functions

@pytest.mark.parametrize("text, values, expected", [
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("(A | B) & C", {"A": 1, "B": 0, "C": 0}, 0),
    ("!A ^ B", {"A": 1, "B": 1}, 1),
    ("!(A & B)", {"A": 1, "B": 1}, 0),
    ("A & 1", {"A": 1}, 1),
])
def test_precedence(text, values, expected):
    assert evaluate(parse_function(text), values) == expected


def test_verilog_expressions():
    assert verilog_expression(parse_function("SS1 & !SS2")) == "SS1 & ~SS2"
    assert verilog_expression(parse_function("!(A | B) ^ C")) == "~(A | B) ^ C"


# arcs from the functions

def test_arcs_of_the_clock_generator():
    arcs = arcs_by_pair(clock_generator())
    assert set(arcs) == {("P1", "SS1"), ("P1", "SS2"), ("P2", "SS1"), ("P3", "SS1"), ("P3", "SS2"), ("P4", "SS1")}
    expected = {
        ("P1", "SS1"): ("positive_unate", ["SS2=0"]),
        ("P1", "SS2"): ("negative_unate", ["SS1=1"]),
        ("P2", "SS1"): ("positive_unate", ["SS2=0", "SS2=1"]),
        ("P3", "SS1"): ("negative_unate", ["SS2=1"]),
        ("P3", "SS2"): ("positive_unate", ["SS1=0"]),
        ("P4", "SS1"): ("negative_unate", ["SS2=0", "SS2=1"]),
    }
    for pair, (sense, states) in expected.items():
        arc = arcs[pair]
        assert arc.sense == sense, pair
        assert sides(arc, "rise") == states and sides(arc, "fall") == states, pair
        rising = {case.edge for case in arc.cases_for("rise")}
        assert rising == ({"rise"} if sense == "positive_unate" else {"fall"}), pair


def test_arcs_of_the_synchronous_signal_source():
    arcs = arcs_by_pair(read_description(description_path(CELLS, "fq_ss")))
    assert {pair: arc.sense for pair, arc in arcs.items()} == {("SS1", "CLK"): "positive_unate", ("SS2", "CLK"): "positive_unate"}
    assert sides(arcs[("SS2", "CLK")], "rise") == ["none"]


def test_non_unate_arc_takes_both_input_edges(tmp_path):
    text = GOOD.split("[function]")[0] + '[function]\nY = "A ^ B"\n'
    (arc, _) = static_arcs(read_description(written(tmp_path, text)))
    assert arc.sense == "non_unate"
    assert sorted((case.edge, case.side_text) for case in arc.cases_for("rise")) == [("fall", "B=1"), ("rise", "B=0")]


def test_side_states_cover_every_other_input():
    assert side_states(("A", "B", "C"), "B") == [(("A", 0), ("C", 0)), (("A", 0), ("C", 1)), (("A", 1), ("C", 0)), (("A", 1), ("C", 1))]


def test_edge_runs_of_the_clock_generator():
    runs = ch.static_edge_runs(clock_generator())
    assert len(runs) == 8
    moved = {(pin, edge, side): outputs for pin, edge, _, side, _, _, outputs in runs}
    assert moved[("SS1", "rise", (("SS2", 0),))] == {"P1": "rise", "P2": "rise", "P4": "fall"}
    assert moved[("SS2", "fall", (("SS1", 0),))] == {"P3": "fall"}


# worst case over side states

def figures(delay, slew):
    return {"delay": delay, "slew": slew}


@pytest.mark.parametrize("slow_side", [0, 1])
def test_slowest_side_state_wins_in_either_order(slow_side):
    description = Description("fq_test", ("SS1", "SS2"), {"P2": parse_function("SS1")}, {"P2": "SS1"},
                              (0.05, 0.15, 0.5), (10.0, 40.0, 100.0), 10.0)
    collected = {}
    for side in (0, 1):
        slow = side == slow_side
        for edge in ("rise", "fall"):
            for i in range(3):
                for j in range(3):
                    collected[("P2", "SS1", edge, (("SS2", side),), i, j)] = figures(0.31 if slow else 0.30, 0.05 if slow else 0.09)
    tables = ch.static_tables(description, collected)
    (arc,) = static_arcs(description)
    for edge in ("rise", "fall"):
        chosen = tables[(arc, edge)][(1, 1)]
        assert (chosen["delay"], chosen["slew"], chosen["case"]) == (0.31, 0.05, f"SS2={slow_side}")


def test_missing_run_fails():
    description = clock_generator()
    with pytest.raises(ch.CharacteriseError, match="no run of SS1 rise with SS2=0 for P1"):
        ch.static_tables(description, {})


# energy of an input edge

def test_edge_energy_leaves_out_leakage_and_the_charged_loads(tmp_path):
    description = Description("fq_test", ("A",), {"Y": parse_function("A")}, {"Y": "A"}, (0.05, 0.15, 0.5), (10.0, 40.0, 100.0), 10.0)
    corner = ch.Corner("tt", "tt", 1.2, 25)
    leak, charge = 1e-9, 20e-15
    lines = ["time v(a) v(y) i(vvdd) i(va)"]
    for k in range(301):
        t = k * 0.1e-9
        current = -leak
        if 10e-9 <= t < 11e-9 or 20e-9 <= t < 21e-9:
            current -= charge / 1e-9
        lines.append(f"{t:.6e} 0 0 {current:.6e} 0")
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    result = ch.measure_static_capacitance(tmp_path, description, corner, "A", ())
    supplied = charge * 1.2
    load = 10e-15 * 1.2 ** 2
    # the edges come one step apart, so each window holds its edge and the step's leakage
    assert result["rise_energy"] == pytest.approx(supplied - load, rel=0.02)
    assert result["fall_energy"] == pytest.approx(supplied, rel=0.02)


# Liberty and Verilog of a static cell

def graded_table(base, description):
    return {(i, j): {"delay": round(base + 0.1 * i + 0.01 * j, 5), "slew": round(base / 2 + 0.01 * i + 0.001 * j, 5)}
            for i in range(len(description.slews)) for j in range(len(description.loads))}


def static_result():
    description = clock_generator()
    result = ch.StaticResult(description, 12.5)
    for n, arc in enumerate(static_arcs(description)):
        for edge in ("rise", "fall"):
            result.arcs[(arc, edge)] = graded_table(0.2 + 0.1 * n + (0.05 if edge == "fall" else 0.0), description)
    for pin in description.inputs:
        result.capacitance[pin] = [7e-15, 7.2e-15]
        result.pin_energy[pin] = [{"rise_energy": 50e-15, "fall_energy": 60e-15}]
    result.leakage = [("!SS1 & !SS2", 1000.0), ("!SS1 & SS2", 1070.0), ("SS1 & !SS2", 1070.0), ("SS1 & SS2", 1090.0)]
    return result


def written_liberty(tmp_path):
    path = tmp_path / "flank_quad_tt.lib"
    path.write_text(ch.liberty_text(ch.Corner("tt", "tt", 1.2, 25), {"fq_cs_x1": static_result()}))
    return path


def test_static_cell_reads_back(tmp_path):
    library = read_liberty(written_liberty(tmp_path))
    cell = find_cell(library, "fq_cs_x1")
    assert cell.value("area") == "12.5"
    assert len(cell.subgroups("leakage_power")) == 4
    assert not cell.subgroups("latch")
    assert find_pin(cell, "SS1").value("capacitance") == "0.007099"
    p1 = find_pin(cell, "P1")
    assert (p1.value("direction"), p1.value("function")) == ("output", "SS1 & !SS2")
    negative = find_timing(p1, "SS2", "combinational", "negative_unate")
    table = read_table(negative, "cell_fall")
    assert table.index_1 == [0.05, 0.15, 0.5]
    assert table.index_2 == [0.01, 0.04, 0.1]
    assert table.variables == ("input_net_transition", "total_output_net_capacitance")
    assert table.at(1, 1) == pytest.approx(0.2 + 0.1 + 0.05 + 0.11)
    for name in ("cell_rise", "rise_transition", "fall_transition"):
        read_table(negative, name)
    assert len(find_pin(cell, "P2").subgroups("timing")) == 1


def test_static_cells_leave_the_dynamic_header_alone(tmp_path):
    corner = ch.Corner("tt", "tt", 1.2, 25)
    dynamic = ch.liberty_text(corner, {}).splitlines()
    with_static = written_liberty(tmp_path).read_text().splitlines()
    assert with_static[: len(dynamic) - 1] == dynamic[:-1]
    assert with_static[len(dynamic) - 1].startswith("  lu_table_template (fq_cs_x1_edge)")


def specify_paths(text):
    found = re.findall(r"\((\w+) ([+-]?)=> (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)
    return {(pin, output): (polarity, float(rise), float(fall)) for pin, polarity, output, rise, fall in found}


def test_static_model_takes_the_middle_entries(tmp_path):
    liberty = written_liberty(tmp_path)
    text = model(CELLS / "fq_cs_x1/fq_cs_x1.spice", liberty)
    assert "module fq_cs_x1 (SS1, SS2, P1, P2, P3, P4);" in text
    assert "  assign P3 = ~SS1 & SS2;" in text
    paths = specify_paths(text)
    cell = find_cell(read_liberty(liberty), "fq_cs_x1")
    assert len(paths) == 6
    for arc in static_arcs(clock_generator()):
        timing = find_timing(find_pin(cell, arc.output), arc.pin, "combinational", arc.sense)
        middle = tuple(round(read_table(timing, name).at(1, 1), 3) for name in ("cell_rise", "cell_fall"))
        assert paths[(arc.pin, arc.output)] == ("+" if arc.sense == "positive_unate" else "-",) + middle


BENCH = """`timescale 1ns/1ps
module bench;
  reg SS1, SS2;
  wire P1, P2, P3, P4;
  fq_cs_x1 dut (.SS1(SS1), .SS2(SS2), .P1(P1), .P2(P2), .P3(P3), .P4(P4));
  integer state;
  initial begin
    for (state = 0; state < 4; state = state + 1) begin
      {SS1, SS2} = state;
      #5 $display("state %b%b phases %b%b%b%b", SS1, SS2, P1, P2, P3, P4);
    end
    $finish;
  end
endmodule
"""


def test_static_model_settles_to_the_functions(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    (tmp_path / "model.v").write_text(model(CELLS / "fq_cs_x1/fq_cs_x1.spice", written_liberty(tmp_path)))
    (tmp_path / "bench.v").write_text(BENCH)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "model.v"), str(tmp_path / "bench.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("state")]
    assert lines == ["state 00 phases 0001", "state 01 phases 0011", "state 10 phases 1100", "state 11 phases 0100"]


# configuration

def test_library_cell_with_a_description_is_static(tmp_path):
    config = tmp_path / "signoff" / "fq.toml"
    config.parent.mkdir()
    config.write_text('[library]\ncells = ["fq_inv_t1", "fq_cs_x1"]\n[[cell]]\nname = "fq_inv_t1"\nprecharge = "P1"\n'
                      'levels = {A = [0.08, 0.45]}\nstep_ns = 80\nvectors = ["? P1=1 P2=1"]\n')
    corners, setups = ch.read_config(config, tmp_path, logic_dir=CELLS)
    assert [s.name for s in setups] == ["fq_inv_t1"]
    assert [d.name for d in ch.static_cells(config, CELLS)] == ["fq_cs_x1"]
    message = r"fq_cs_x1 of the library has no \[\[cell\]\] entry and no logic description at .*cells/fq_cs_x1/fq_cs_x1\.logic\.toml"
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.read_config(config, tmp_path)


def test_missing_static_netlist_fails(tmp_path):
    corner = ch.Corner("tt", "tt", 1.2, 25)
    with pytest.raises(ch.CharacteriseError, match="extracted netlist not found"):
        ch.characterise_static(corner, [clock_generator()], tmp_path, tmp_path, CELLS, tmp_path / "work", 1)


def test_static_deck_starts_from_the_settled_outputs():
    description = clock_generator()
    corner = ch.Corner("ss", "ss", 1.08, 125)
    ports = ("SS1", "SS2", "P1", "P2", "P3", "P4", "VDD", "VSS")
    deck = ch.static_leakage_deck("leak", description, ports, corner, CELLS / "fq_cs_x1/fq_cs_x1.spice", {"SS1": 0, "SS2": 1})
    assert ".nodeset v(p1)=0 v(p2)=0 v(p3)=1.08 v(p4)=1.08" in deck.text.splitlines()
