import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from flank_quad import characterise as ch
from flank_quad.liberty import find_cell, find_pin, find_timing, read_liberty, read_table
from flank_quad.levels import LevelError, stated_swing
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


def signal_source():
    return read_description(description_path(CELLS, "fq_ss"))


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
    source = signal_source()
    assert (source.inputs, source.outputs) == (("CLK",), ("SS1", "SS2"))
    assert source.bias == {"REF": "lowest_1"}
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


# bias pins

BIASED = GOOD.replace("step_ns = 10", 'step_ns = 10\nbias = {REF = "lowest_1"}')


def test_bias_is_no_input_of_the_functions(tmp_path):
    description = read_description(written(tmp_path, BIASED))
    assert description.bias == {"REF": "lowest_1"}
    assert description.inputs == ("SS1", "SS2")
    assert all("REF" not in (arc.pin, arc.output) for arc in static_arcs(description))


@pytest.mark.parametrize("bias, message", [
    ('{REF = "lowest_one"}', "bias of REF is 'lowest_one', which is not one of highest_0, lowest_1"),
    ('{REF = "vdd"}', "bias of REF is 'vdd', which is not one of"),
    ("{REF = 0.47}", "bias of REF is 0.47, which is not one of"),
    ('"lowest_1"', "bias must be a table of pins and level names"),
    ('{SS2 = "lowest_1"}', "SS2 is a bias and also an input of a function"),
    ('{P1 = "lowest_1"}', "P1 is a bias and also an output"),
])
def test_broken_bias_fails(tmp_path, bias, message):
    text = GOOD.replace("step_ns = 10", f"step_ns = 10\nbias = {bias}")
    with pytest.raises(LogicError, match=message):
        read_description(written(tmp_path, text))


def test_bias_takes_its_level_from_the_stated_swing():
    description = signal_source()
    assert description.bias_levels((0.06, 0.47)) == {"REF": 0.47}
    assert description.bias_levels((0.1, 0.52)) == {"REF": 0.52}
    assert description.bias_levels(stated_swing(ROOT / "signoff/fq.toml")) == {"REF": stated_swing(ROOT / "signoff/fq.toml")[1]}
    with pytest.raises(LogicError, match="REF is held at a stated level, and no stated swing was given"):
        description.bias_levels(None)
    assert clock_generator().bias_levels(None) == {}


def test_bias_pin_is_a_port():
    ordered = with_port_order(signal_source(), ["CLK", "REF", "SS1", "SS2", "VDD", "VSS"])
    assert (ordered.inputs, ordered.outputs, ordered.bias) == (("CLK",), ("SS1", "SS2"), {"REF": "lowest_1"})
    with pytest.raises(LogicError, match="the netlist has no port REF of the logic description"):
        with_port_order(signal_source(), ["CLK", "SS1", "SS2", "VDD", "VSS"])


def test_description_without_functions_fails(tmp_path):
    with pytest.raises(LogicError, match=r"no \[function\] table"):
        read_description(written(tmp_path, GOOD.split("[function]")[0]))


def test_pins_must_be_the_netlist_ports():
    generator = clock_generator()
    ordered = with_port_order(generator, ["SS2", "SS1", "P4", "P3", "P2", "P1", "VDD", "VSS"])
    assert ordered.inputs == ("SS2", "SS1") and ordered.outputs == ("P4", "P3", "P2", "P1")
    with pytest.raises(LogicError, match="the netlist has no port P4 of the logic description"):
        with_port_order(generator, ["SS1", "SS2", "P1", "P2", "P3", "VDD", "VSS"])
    with pytest.raises(LogicError, match="port EN is no input, output or bias"):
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
        output = 1.2 if 11e-9 <= t < 21e-9 else 0.0
        lines.append(f"{t:.6e} 0 {output:g} {current:.6e} 0")
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    result = ch.measure_static_capacitance(tmp_path, description, corner, "A", ())
    supplied = charge * 1.2
    load = 10e-15 * 1.2 ** 2
    # the edges come one step apart, so each window holds its edge and the step's leakage
    assert result["rise_energy"] == pytest.approx(supplied - load, rel=0.02)
    assert result["fall_energy"] == pytest.approx(supplied, rel=0.02)


# settling within the step

def settle_wave(tmp_path, final):
    lines = ["time v(clk) v(ss1) i(vvdd) i(vclk)"]
    for k in range(201):
        t = k * 0.1
        clk = 1.2 if t >= 10.0 else 0.0
        ss1 = final if t >= 12.0 else 0.0
        lines.append(f"{t * 1e-9:.6e} {clk:g} {ss1:g} 0 0")
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


@pytest.mark.parametrize("short, fails", [(0.059, False), (0.061, True)])
def test_output_short_of_its_rail_fails(tmp_path, short, fails):
    description = Description("fq_test", ("CLK",), {"SS1": parse_function("CLK")}, {"SS1": "CLK"},
                              (0.05, 0.15, 0.5), (5.0, 20.0, 60.0), 10.0)
    corner = ch.Corner("tt", "tt", 1.2, 25)
    folder = settle_wave(tmp_path, 1.2 - short)
    if fails:
        with pytest.raises(ch.CharacteriseError, match="SS1 is at 1.139 V at 20 ns, short of its rail at 1.2 V, "
                                                       "so step_ns of 10 is too short"):
            ch.measure_static_edge(folder, description, corner, "CLK", "rise", {"SS1": "rise"}, 20.0)
    else:
        figures = ch.measure_static_edge(folder, description, corner, "CLK", "rise", {"SS1": "rise"}, 20.0)
        assert figures["SS1"]["delay"] > 0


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


def source_result():
    description = with_port_order(signal_source(), SOURCE_PORTS)
    result = ch.StaticResult(description, 36.3, bias={"REF": 0.47})
    for n, arc in enumerate(static_arcs(description)):
        for edge in ("rise", "fall"):
            result.arcs[(arc, edge)] = graded_table(0.2 + 3 * n + (5 if edge == "fall" else 0.0), description)
    result.capacitance = {"CLK": [3.7e-15, 3.7e-15], "REF": [9e-15, 4e-15]}
    result.pin_energy = {"CLK": [{"rise_energy": 100e-15, "fall_energy": 90e-15}]}
    result.leakage = [("!CLK", 2400.0), ("CLK", 2500.0)]
    return result


def source_liberty(tmp_path):
    path = tmp_path / "flank_quad_tt.lib"
    path.write_text(ch.liberty_text(ch.Corner("tt", "tt", 1.2, 25), {"fq_ss": source_result()}))
    return path


def test_bias_pin_has_a_capacitance_and_no_timing(tmp_path):
    cell = find_cell(read_liberty(source_liberty(tmp_path)), "fq_ss")
    ref = find_pin(cell, "REF")
    assert (ref.value("direction"), ref.value("capacitance")) == ("input", "0.006000")
    assert not ref.subgroups("timing") and not ref.subgroups("internal_power")
    for output in ("SS1", "SS2"):
        pin = find_pin(cell, output)
        assert pin.value("function") == "CLK"
        assert [group.value("related_pin") for group in pin.subgroups("timing")] == ["CLK"]
    assert [group.value("when") for group in cell.subgroups("leakage_power")] == ["!CLK", "CLK"]


def test_bias_pin_is_an_input_of_the_model(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    text = model(CELLS / "fq_ss/fq_ss.spice", source_liberty(tmp_path))
    assert "module fq_ss (CLK, REF, SS1, SS2);" in text and "  input CLK, REF;" in text
    assert "  assign SS2 = CLK;" in text
    assert set(specify_paths(text)) == {("CLK", "SS1"), ("CLK", "SS2")}
    (tmp_path / "model.v").write_text(text)
    (tmp_path / "bench.v").write_text(SOURCE_BENCH)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "model.v"), str(tmp_path / "bench.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("clk")]
    assert lines == ["clk 0 ref 0 outputs 00", "clk 0 ref 1 outputs 00", "clk 0 ref z outputs 00",
                     "clk 1 ref 0 outputs 11", "clk 1 ref 1 outputs 11", "clk 1 ref z outputs 11"]


SOURCE_BENCH = """`timescale 1ns/1ps
module bench;
  reg CLK, REF;
  wire SS1, SS2;
  fq_ss dut (.CLK(CLK), .REF(REF), .SS1(SS1), .SS2(SS2));
  integer level;
  initial begin
    for (level = 0; level < 6; level = level + 1) begin
      CLK = level / 3;
      REF = level % 3 == 2 ? 1'bz : level % 3;
      #100 $display("clk %b ref %b outputs %b%b", CLK, REF, SS1, SS2);
    end
    $finish;
  end
endmodule
"""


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


SIGNOFF_BIAS = """[library]
cells = ["fq_inv_t1", "fq_ss"]
[[cell]]
name = "fq_inv_t1"
precharge = "P1"
levels = {{A = [0.06, 0.47], Y = [0.06, 0.47]}}
step_ns = 80
vectors = ["? P1=1 P2=1"]
[[cell]]
name = "fq_ss"
bias = {bias}
"""


def signoff_config(tmp_path, bias):
    config = tmp_path / "signoff" / "fq.toml"
    config.parent.mkdir(exist_ok=True)
    config.write_text(SIGNOFF_BIAS.format(bias=bias))
    return config


def test_static_cell_with_an_entry_of_its_own_is_static(tmp_path):
    config = signoff_config(tmp_path, '{REF = "0.47"}')
    corners, setups = ch.read_config(config, tmp_path, logic_dir=CELLS)
    assert [s.name for s in setups] == ["fq_inv_t1"]
    assert [d.name for d in ch.static_cells(config, CELLS)] == ["fq_ss"]
    with pytest.raises(ch.CharacteriseError, match="cell fq_ss has no precharge"):
        ch.read_config(config, tmp_path, logic_dir=tmp_path)


@pytest.mark.parametrize("bias, message", [
    ('{REF = "0.47"}', None),
    ('{REF = "0.4700005"}', None),
    ('{REF = "0.4700015"}', r"signoff holds fq_ss pin REF at 0.4700015 V, and the characteriser at the lowest_1 of 0.47 V"),
    ('{REF = "0.4699985"}', r"signoff holds fq_ss pin REF at 0.4699985 V, and the characteriser at the lowest_1 of 0.47 V"),
    ('{REF = "vdd - 0.73"}', r"holds fq_ss pin REF at 'vdd - 0.73', which is no number to compare with the lowest_1"),
    ('{REF = "0.47", CLK = "0"}', "holds fq_ss pin CLK at '0', and its logic description gives it no bias"),
    ('{CLK = "0"}', "signoff's bias of fq_ss leaves out REF, which the logic description holds"),
    ('"0.47"', "bias of fq_ss is not a table of pins"),
])
def test_signoff_bias_must_be_the_held_level(tmp_path, bias, message):
    config = signoff_config(tmp_path, bias)
    statics = ch.static_cells(config, CELLS)
    swing = stated_swing(config)
    if message is None:
        ch.check_signoff_bias(config, statics, swing)
    else:
        with pytest.raises(ch.CharacteriseError, match=message):
            ch.check_signoff_bias(config, statics, swing)


def test_signoff_without_a_bias_is_left_to_signoff(tmp_path):
    config = tmp_path / "fq.toml"
    config.write_text('[library]\ncells = ["fq_ss"]\n')
    ch.check_signoff_bias(config, ch.static_cells(config, CELLS), (0.06, 0.47))


def test_missing_static_netlist_fails(tmp_path):
    corner = ch.Corner("tt", "tt", 1.2, 25)
    with pytest.raises(ch.CharacteriseError, match="extracted netlist not found"):
        ch.characterise_static(corner, [clock_generator()], tmp_path, tmp_path, CELLS, tmp_path / "work", 1)


SOURCE_PORTS = ("CLK", "REF", "SS1", "SS2", "VDD", "VSS")


def test_every_deck_holds_the_bias():
    description = with_port_order(signal_source(), SOURCE_PORTS)
    corner = ch.Corner("ss_m40", "ss", 1.08, -40)
    netlist = CELLS / "fq_ss/fq_ss.spice"
    bias = {"REF": 0.47}
    held = "vref ref 0 dc 0.47"
    arcs, _ = ch.static_arc_decks(description, SOURCE_PORTS, corner, netlist, "t", bias)
    pulses, _ = ch.static_capacitance_decks(description, SOURCE_PORTS, corner, netlist, "t", bias)
    assert len(arcs) == 18 and len(pulses) == 1
    for deck in arcs + pulses:
        lines = deck.text.splitlines()
        assert held in lines and "xdut clk ref ss1 ss2 vdd vss fq_ss" in lines
        assert not [line for line in lines if line.startswith("vref") and "pwl" in line]
    leakage = ch.static_leakage_deck("leak", description, SOURCE_PORTS, corner, netlist, {"CLK": 1}, bias)
    assert held in leakage.text.splitlines() and "(-v(ref)*i(vref))" in leakage.text
    small = ch.bias_capacitance_deck("bias", description, SOURCE_PORTS, corner, netlist, {"CLK": 0}, bias)
    assert "vref ref 0 dc 0.47 ac 1" in small.text.splitlines() and small.figures == ("cap_ref",)


def test_deck_without_the_bias_voltage_fails():
    description = with_port_order(signal_source(), SOURCE_PORTS)
    corner = ch.Corner("tt", "tt", 1.2, 25)
    with pytest.raises(ch.CharacteriseError, match="no voltage given for the bias pin REF"):
        ch.static_leakage_deck("leak", description, SOURCE_PORTS, corner, CELLS / "fq_ss/fq_ss.spice", {"CLK": 0})


def test_static_run_without_a_stated_swing_fails(tmp_path):
    corner = ch.Corner("tt", "tt", 1.2, 25)
    with pytest.raises(ch.CharacteriseError, match="REF is held at a stated level, and no stated swing was given"):
        ch.characterise_static(corner, [signal_source()], CELLS / "fq_ss", tmp_path, CELLS, tmp_path / "work", 1)


def test_configuration_without_a_lowest_one_fails(tmp_path):
    config = tmp_path / "fq.toml"
    config.write_text('[library]\ncells = ["fq_ss"]\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(LevelError, match="no cell states levels for Y"):
        stated_swing(config)
    with pytest.raises(SystemExit, match="characterise: .*no cell states levels for Y"):
        ch.main(["--config", str(config), "--schematic-dir", str(CELLS), "--netlist-dir", str(CELLS / "fq_ss"),
                 "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"), "--workers", "1"])
    assert not (tmp_path / "work").exists()


def test_bias_capacitance_runs_on_the_schematic(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    description = with_port_order(signal_source(), SOURCE_PORTS)
    corner = ch.Corner("tt", "tt", 1.2, 25)
    lowest_1 = stated_swing(ROOT / "signoff/fq.toml")[1]
    decks = [ch.bias_capacitance_deck(f"bias{clk}", description, SOURCE_PORTS, corner, CELLS / "fq_ss/fq_ss.spice",
                                      {"CLK": clk}, {"REF": lowest_1}) for clk in (0, 1)]
    figures = [outcome.figures["cap_ref"] for outcome in ch.run_all(decks, tmp_path, 1)]
    # four 0.8 by 0.3 um gates; the bound is a generous 20 fF per square um of gate
    assert all(0 < value < 4 * 0.8 * 0.3 * 20e-15 for value in figures)
    # With CLK low the three devices of the third stack sit on a discharged node and are inverted.
    assert figures[0] > figures[1]


def test_static_deck_starts_from_the_settled_outputs():
    description = clock_generator()
    corner = ch.Corner("ss", "ss", 1.08, 125)
    ports = ("SS1", "SS2", "P1", "P2", "P3", "P4", "VDD", "VSS")
    deck = ch.static_leakage_deck("leak", description, ports, corner, CELLS / "fq_cs_x1/fq_cs_x1.spice", {"SS1": 0, "SS2": 1})
    assert ".nodeset v(p1)=0 v(p2)=0 v(p3)=1.08 v(p4)=1.08" in deck.text.splitlines()
