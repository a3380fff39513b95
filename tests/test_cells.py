import pytest

from icspark.cells import CELLS, cell, parse_vector, split_full_name, vector_text


def test_truth_tables():
    assert [CELLS["NAND2xp5"].evaluate(v) for v in CELLS["NAND2xp5"].vectors()] == [1, 1, 1, 0]
    assert [CELLS["XOR2xp5"].evaluate(v) for v in CELLS["XOR2xp5"].vectors()] == [0, 1, 1, 0]
    assert CELLS["AOI21xp5"].evaluate({"A1": 1, "A2": 1, "B": 0}) == 0
    assert CELLS["AOI21xp5"].evaluate({"A1": 1, "A2": 0, "B": 0}) == 1
    assert CELLS["MAJIxp5"].evaluate({"A": 1, "B": 0, "C": 1}) == 0
    assert CELLS["MAJIxp5"].evaluate({"A": 1, "B": 0, "C": 0}) == 1
    assert CELLS["BUFx8"].evaluate({"A": 1}) == 1


def test_vector_text_round_trip():
    vector = {"A": 0, "B": 1}
    assert vector_text(vector) == "A=0 B=1"
    assert parse_vector("A=0 B=1") == vector


@pytest.mark.parametrize("text", ["", "A=2", "A", "=1"])
def test_garbled_vector_fails(text):
    with pytest.raises(ValueError):
        parse_vector(text)


def test_names():
    assert cell("INVx1").full_name("SL") == "INVx1_ASAP7_75t_SL"
    assert split_full_name("XOR2xp5_ASAP7_75t_L")[1] == "L"
    with pytest.raises(ValueError):
        cell("nokit_cell")
    with pytest.raises(ValueError):
        cell("INVx1").full_name("nokit")
    with pytest.raises(ValueError):
        CELLS["NAND2xp5"].evaluate({"A": 1})
