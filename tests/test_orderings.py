import pytest

from icspark.orderings import (HELD, MISSED, NOT_JUDGED, Ordering, check_orderings, describe,
                               for_flavour, read_orderings)
from icspark.strike import Record

HEADER = "cell,flavour,net,polarity,stronger,weaker\n"
PAIR = Ordering("NAND2xp5", "R", "Y", "n-hit", "A=0 B=0", "A=0 B=1")


def record(vector, charge, status="flip", net="Y", polarity="n-hit", corner="tt_nominal",
           load=0.0, model="lumped", cell="NAND2xp5"):
    return Record(cell=cell, flavour="R", corner=corner, process="tt", vdd=0.7, temp=25.0,
                  extrapolated=False, vector=vector, net=net, state="high", net_voltage=0.7,
                  device="NM0", node="N_M0_d", polarity=polarity,
                  layer="" if model == "lumped" else "M3", length_um=0.0 if model == "lumped" else 100.0,
                  model=model, load_ff=load, status=status, charge_fc=charge, amplitude_ua=None,
                  lower_fc=charge, upper_fc=charge, net_extreme_v=0.2, runs=13, deck_hash="0" * 64)


def write(tmp_path, text):
    path = tmp_path / "orderings.csv"
    path.write_text(text)
    return path


# judging

def test_unequal_charges_in_both_orders():
    (held,) = check_orderings([record("A=0 B=0", 12.0), record("A=0 B=1", 8.0)], [PAIR])
    assert held.outcome == HELD and held.corner == "tt_nominal"
    assert held.stronger.charge_fc == 12.0 and held.weaker.charge_fc == 8.0
    (missed,) = check_orderings([record("A=0 B=0", 8.0), record("A=0 B=1", 12.0)], [PAIR])
    assert missed.outcome == MISSED
    assert "8.000 fC" in describe(missed) and "12.000 fC" in describe(missed)


def test_one_pair_holds_and_one_misses_in_one_call():
    other = Ordering("NAND2xp5", "R", "Y", "n-hit", "A=0 B=0", "A=1 B=0")
    records = [record("A=0 B=0", 12.0), record("A=0 B=1", 8.0), record("A=1 B=0", 15.0)]
    results = check_orderings(records, [other, PAIR])
    assert [(r.ordering.weaker, r.outcome) for r in results] == [("A=0 B=1", HELD),
                                                                ("A=1 B=0", MISSED)]


def test_a_masked_side_outranks_a_flip():
    (held,) = check_orderings([record("A=0 B=0", None, "masked"), record("A=0 B=1", 8.0)], [PAIR])
    assert held.outcome == HELD and held.reason == "stronger masked"
    (missed,) = check_orderings([record("A=0 B=0", 12.0), record("A=0 B=1", None, "masked")], [PAIR])
    assert missed.outcome == MISSED and missed.reason == "weaker masked"
    (both,) = check_orderings([record("A=0 B=0", None, "masked"), record("A=0 B=1", None, "masked")],
                              [PAIR])
    assert both.outcome == NOT_JUDGED


def test_missing_or_unconfirmed_side_is_not_judged():
    (unconfirmed,) = check_orderings([record("A=0 B=0", 12.0), record("A=0 B=1", 8.0, "unconfirmed")],
                                     [PAIR])
    assert unconfirmed.outcome == NOT_JUDGED and "weaker unconfirmed" in unconfirmed.reason
    (beyond,) = check_orderings([record("A=0 B=0", None, "beyond"), record("A=0 B=1", 8.0)], [PAIR])
    assert beyond.outcome == NOT_JUDGED
    (missing,) = check_orderings([record("A=0 B=0", 12.0)], [PAIR])
    assert missing.outcome == NOT_JUDGED and missing.weaker is None
    assert "no receiver-alone record of weaker" in missing.reason
    (swapped,) = check_orderings([record("A=0 B=0", 12.0), record("A=0 B=1", 8.0, polarity="p-hit")],
                                 [PAIR])
    assert swapped.outcome == NOT_JUDGED and "struck as p-hit" in swapped.reason


def test_loaded_and_wire_records_are_ignored():
    records = [record("A=0 B=0", 12.0), record("A=0 B=1", 20.0, load=1.0),
               record("A=0 B=1", 30.0, model="ladder")]
    (result,) = check_orderings(records, [PAIR])
    assert result.outcome == NOT_JUDGED and result.weaker is None


def test_every_corner_is_judged_and_no_records_is_not_judged():
    records = [record("A=0 B=0", 12.0, corner=corner) for corner in ("ss_low", "tt_nominal")]
    results = check_orderings(records, [PAIR])
    assert [r.corner for r in results] == ["ss_low", "tt_nominal"]
    (alone,) = check_orderings([], [PAIR])
    assert alone.outcome == NOT_JUDGED and "no records" in alone.reason


# reading

def test_vectors_are_put_in_input_order(tmp_path):
    path = write(tmp_path, "# restoring networks\n" + HEADER + "NAND2xp5,R,Y,n-hit,B=0 A=0,B=1 A=0\n")
    (ordering,) = read_orderings(path)
    assert ordering == PAIR
    (result,) = check_orderings([record("A=0 B=0", 12.0), record("A=0 B=1", 8.0)], [ordering])
    assert result.outcome == HELD


@pytest.mark.parametrize("text, words", [
    (HEADER + "NAND2xp5,R,Y,x-hit,A=0 B=0,A=0 B=1\n", "line 2"),
    (HEADER + "NAND2xp5,R,Y,n-hit,A=0 B=2,A=0 B=1\n", "line 2"),
    ("cell,flavour,net,polarity,stronger\nNAND2xp5,R,Y,n-hit,A=0 B=0\n", "weaker"),
    (HEADER + "# note\nNAND2xp5,R,Y,n-hit,A=0 C=0,A=0 B=1\n", "line 3"),
    (HEADER + "NAND2xp5,R,Y,n-hit,A=0,A=0 B=1\n", "line 2"),
    (HEADER + "NAND2xp5,R,Y,n-hit,B=0 A=0,A=0 B=0\n", "same vector"),
    (HEADER + "NAND3xp33,R,Y,n-hit,A=0 B=0,A=0 B=1\n", "unknown cell"),
    (HEADER + "NAND2xp5,Q,Y,n-hit,A=0 B=0,A=0 B=1\n", "unknown flavour"),
    (HEADER, "no orderings"),
    ("# only a comment\n", "empty"),
])
def test_garbled_files_fail(tmp_path, text, words):
    path = write(tmp_path, text)
    with pytest.raises(ValueError, match=words) as caught:
        read_orderings(path)
    assert str(path) in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_orderings(tmp_path / "orderings.csv")


def test_rows_of_r_are_copied_to_another_flavour():
    low = Ordering("NAND2xp5", "L", "Y", "n-hit", "A=1 B=0", "A=1 B=1")
    assert for_flavour([PAIR, low], "SL") == [Ordering("NAND2xp5", "SL", "Y", "n-hit",
                                                       "A=0 B=0", "A=0 B=1")]
