import itertools
import re
from pathlib import Path

import pytest

from icspark.cells import CELLS
from icspark.synth import (MAX_INPUTS, SynthError, check_log, map_design, netlist_instances,
                           read_eval, read_stat, read_timing, same_function, time_design,
                           truth_table)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
C17 = CASES / "c17.v"
LIBERTY = ROOT / "samples" / "icspark_R_tt_nominal.lib"
MODELS = sorted((ROOT / "verilog").glob("*.v"))
LIBRARY = {model.full_name("R") for model in CELLS.values()}
NAND = "NAND2xp5_ASAP7_75t_R"
LOG = Path("nokit.log")

STAT = """
5. Printing statistics.

=== c17 ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
       11        - wires
        7        - ports
        6     0.36 cells
        4     0.24   NAND2xp5_ASAP7_75t_R
        2     0.12   AOI21xp5_ASAP7_75t_R

   Chip area for module '\\c17': 0.360000
"""

REPORT = """icspark-liberty-read
icspark-linked
icspark-report
Startpoint: N6 (input port clocked by virtual)
Endpoint: N22 (output port clocked by virtual)
Path Group: virtual
Path Type: max

   Delay     Time   Description
-----------------------------------------------
   0.000    0.000 v N6 (in)
  16.481   16.481 ^ _4_/Y (NAND2xp5_ASAP7_75t_R)
  28.176   44.657 ^ _9_/Y (NAND2xp5_ASAP7_75t_R)
            44.657   data arrival time

          1000.000   data required time
           -44.657   data arrival time
-----------------------------------------------
           955.343   slack (MET)

icspark-end
"""


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return map_design(C17, "c17", LIBERTY, tmp_path_factory.mktemp("c17"))


def nand(a, b):
    return 1 - (a & b)


def c17_outputs(n1, n2, n3, n6, n7):
    n10, n11 = nand(n1, n3), nand(n3, n6)
    n16, n19 = nand(n2, n11), nand(n11, n7)
    return nand(n10, n16), nand(n16, n19)


# c17 on the sample liberty

def test_c17_maps_onto_library_cells(mapped):
    text = mapped.netlist.read_text()
    assert mapped.cells == sum(mapped.cell_types.values()) > 0
    assert set(mapped.cell_types) <= LIBRARY
    assert "$_" not in text and "assign" not in text
    assert netlist_instances(text, LIBRARY, mapped.netlist) == mapped.cell_types


def test_c17_truth_table_follows_its_equations():
    table = truth_table([C17], "c17")
    assert table == {vector: c17_outputs(*vector)
                     for vector in itertools.product((0, 1), repeat=5)}


def test_mapped_c17_has_the_same_function(mapped):
    assert same_function(C17, mapped.netlist, MODELS, "c17") == []


def test_swapped_nand_input_is_caught(mapped, tmp_path):
    text = mapped.netlist.read_text()
    instance = re.search(rf"{NAND} \S+ \(\s*\.A\((\w+)\),\s*\.B\((\w+)\)", text)
    assert instance, f"no {NAND} in {mapped.netlist}"
    inputs = instance.group(1, 2)
    other = next(port for port in ("N1", "N2", "N3", "N6", "N7") if port not in inputs)
    edited = tmp_path / "c17_edited.v"
    start = instance.start()
    edited.write_text(text[:start] + text[start:].replace(f".A({inputs[0]})", f".A({other})", 1))
    differing = same_function(C17, edited, MODELS, "c17", tmp_path)
    assert 0 < len(differing) < 32


def test_c17_worst_path(mapped, tmp_path):
    timing = time_design(mapped.netlist, "c17", LIBERTY, tmp_path)
    assert timing.arrival_ps > 0
    assert timing.endpoint in ("N22", "N23")
    assert timing.startpoint in ("N1", "N2", "N3", "N6", "N7")


# refusals

def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(SynthError, match="Liberty missing: .*nokit.lib"):
        map_design(C17, "c17", tmp_path / "nokit.lib", tmp_path)
    with pytest.raises(SynthError, match="Liberty missing: .*nokit.lib"):
        time_design(C17, "c17", tmp_path / "nokit.lib", tmp_path)


def test_garbled_liberty_is_refused(tmp_path):
    garbled = tmp_path / "nokit.lib"
    garbled.write_text("library (nokit) {\n  time_unit : \"1ps\";\n")
    with pytest.raises(SynthError, match="no cell groups found"):
        map_design(C17, "c17", garbled, tmp_path)
    with pytest.raises(SynthError, match="^sta"):
        time_design(C17, "c17", garbled, tmp_path)


def test_yosys_warning_is_refused():
    check_log("ABC: Warning: The network is combinational.\nEnd of script.\n", LOG)
    for line in ("Warning: Replacing memory \\m with list of registers.",
                 "c17.v:5: Warning: Identifier `\\N10' is implicitly declared.",
                 "Warnings: 1 unique messages, 1 total"):
        with pytest.raises(SynthError, match=re.escape(f"{line!r}, see nokit.log")):
            check_log(f"1. Executing Verilog-2005 frontend.\n{line}\nEnd of script.\n", LOG)


def test_yosys_warning_stops_a_run(tmp_path):
    with pytest.raises(SynthError, match="implicitly declared"):
        truth_table([CASES / "c17_implicit.v"], "c17", tmp_path)


def test_missing_design_file_is_refused(tmp_path):
    with pytest.raises(SynthError, match="Verilog missing: .*nokit.v"):
        truth_table([tmp_path / "nokit.v"], "c17")


def test_unknown_top_fails_in_yosys(tmp_path):
    with pytest.raises(SynthError, match="yosys exited with code 1"):
        truth_table([C17], "nokit", tmp_path)


def test_wide_design_is_refused(tmp_path):
    with pytest.raises(SynthError, match=f"13 inputs, more than the {MAX_INPUTS}"):
        truth_table([CASES / "parity13.v"], "parity13", tmp_path)


# stat

def test_stat_is_read():
    assert read_stat(STAT, "c17", LOG) == (6, {NAND: 4, "AOI21xp5_ASAP7_75t_R": 2})
    assert read_stat(STAT.replace("0.24", "   ").replace("0.12", "   "), "c17", LOG)[0] == 6


@pytest.mark.parametrize("text, message", [
    (STAT.replace("6     0.36 cells", "7     0.36 cells"), "list 6 cells by type and 7 in all"),
    (STAT.replace("2     0.12   AOI21", "2     0.12   AOI21 extra"), "list 4 cells by type and 6"),
    (STAT.replace("=== c17 ===", "=== nokit ==="), "no cell count"),
    (STAT.replace(" cells\n", " cels\n"), "no cell count"),
    ("", "no cell count"),
])
def test_garbled_stat_is_refused(text, message):
    with pytest.raises(SynthError, match=message):
        read_stat(text, "c17", LOG)


@pytest.mark.parametrize("line, message", [
    ("  assign N22 = ~(_1_ & _3_);", "logic left in an assign"),
    ("  \\$_NAND_  _4_ (", "is not a cell of the Liberty"),
    ("  INVx1_ASAP7_75t_L _4_ (", "is not a cell of the Liberty"),
])
def test_stray_logic_in_netlist_is_refused(line, message):
    with pytest.raises(SynthError, match=message):
        netlist_instances(f"module c17(N1, N22);\n  assign N23 = N22;\n{line}\nendmodule\n",
                          LIBRARY, LOG)


# eval results

def test_eval_results_are_read():
    text = "".join(f"Eval result: \\Y = 1'{bit}.\n" for bit in (1, 0, 0, 1))
    assert read_eval(text, "xnor", ["Y"], 2, LOG) == {(0, 0): (1,), (0, 1): (0,), (1, 0): (0,),
                                                      (1, 1): (1,)}


@pytest.mark.parametrize("bits, message", [
    ("100", "3 eval results where 4"),
    ("10010", "5 eval results where 4"),
    ("10x1", "undefined"),
])
def test_garbled_eval_results_are_refused(bits, message):
    text = "".join(f"Eval result: \\Y = 1'{bit}.\n" for bit in bits)
    with pytest.raises(SynthError, match=message):
        read_eval(text, "xnor", ["Y"], 2, LOG)


# sta report

def test_timing_report_is_read():
    timing = read_timing(REPORT, LOG)
    assert (timing.startpoint, timing.endpoint, timing.arrival_ps) == ("N6", "N22", 44.657)


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("icspark-end\n", ""), "marker icspark-end missing"),
    (REPORT.replace("icspark-linked\n", ""), "marker icspark-linked missing"),
    (REPORT.replace("icspark-linked\n", "icspark-linked\nWarning: c17_mapped.v line 3, "
                                        "module nokit not found.\n"), "module nokit not found"),
    (REPORT.replace("icspark-end\n", "Error: nokit\nicspark-end\n"), "Error: nokit"),
    (REPORT.replace("Endpoint: N22", "Endpoint: N22\nEndpoint: N23"), "2 end points"),
    (REPORT.replace("data arrival time", "arrival"), "0 arrivals"),
    (REPORT.replace("Startpoint:", "Start:"), "0 start points"),
])
def test_garbled_timing_report_is_refused(text, message):
    with pytest.raises(SynthError, match=message):
        read_timing(text, LOG)


STAGE = re.compile(r"^\s*([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+[0-9.]+\s+([v^])\s+(\S+)/Y \((\S+)\)$")
PIN = re.compile(r"^\s*([0-9.]+)\s+0\.000\s+[0-9.]+\s+([v^])\s+(\S+)/(\w+) \((\S+)\)$")


def sample_table(cell_name: str, pin: str, table: str):
    import liberty.parser

    from icspark.nldm import Table

    cell = liberty.parser.parse_liberty(LIBERTY.read_text()).get_group("cell", cell_name)
    [output] = [group for group in cell.get_groups("pin") if group.args[0] == "Y"]
    [timing] = [group for group in output.get_groups("timing") if str(group["related_pin"]).strip('"') == pin]
    values = timing.get_group(table)
    return Table(tuple(values.get_array("index_1")[0]), tuple(values.get_array("index_2")[0]),
                 tuple(tuple(row) for row in values.get_array("values")))


def test_worst_path_is_the_sum_of_its_table_lookups(tmp_path):
    mapped = map_design(C17, "c17", LIBERTY, tmp_path)
    timing = time_design(mapped.netlist, "c17", LIBERTY, tmp_path)
    stages, pins = [], {}
    for line in timing.log.read_text().splitlines():
        pin = PIN.match(line)
        if pin:
            pins[pin.group(3)] = (float(pin.group(1)), pin.group(4))
        stage = STAGE.match(line)
        if stage:
            stages.append((stage.group(5), float(stage.group(1)), float(stage.group(3)),
                           stage.group(4), stage.group(6)))
    assert len(stages) >= 2

    # each cell's delay is its table at the input slew and the load that OpenSTA reports. The
    # output slews are not compared, because OpenSTA keeps the worst slew of every arc into a pin
    total = 0.0
    for instance, load, delay, edge, cell_name in stages:
        input_slew, pin = pins[instance]
        table = "cell_rise" if edge == "^" else "cell_fall"
        other = "cell_fall" if edge == "^" else "cell_rise"
        expected = sample_table(cell_name, pin, table).at(input_slew, load)
        # the report rounds loads and slews to 1e-3, which moves a lookup by a few 1e-3 ps
        assert delay == pytest.approx(expected, abs=0.01)
        assert abs(sample_table(cell_name, pin, other).at(input_slew, load) - delay) > 0.2
        total += delay
    assert timing.arrival_ps == pytest.approx(total, abs=0.01)
