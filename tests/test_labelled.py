from icspark.flow import LABELS
from icspark.strike import label_mismatches, lumped, read_labels, search


def test_labelled_cases_at_tt_nominal(pool, benches):
    labels = read_labels(LABELS)
    only = {(label.cell, label.vector, label.net) for label in labels}
    cells = sorted({label.cell for label in labels})
    records, failures = search(pool, benches["tt_nominal"], cells, lumped([0.0], only))
    assert failures == []
    mismatches = label_mismatches(records, labels, "tt_nominal")
    report = "; ".join(f"{l.cell} {l.vector} {l.net} labelled {l.outcome}: {why}" for l, why in mismatches)
    assert not mismatches, f"label_mismatch = {len(mismatches)}: {report}"


def test_garbled_label_file_fails(tmp_path):
    import pytest

    bad = tmp_path / "labelled.csv"
    bad.write_text("cell,flavour,vector,net,polarity,outcome\nINVx1,R,A=0,Y,n-hit,maybe\n")
    with pytest.raises(ValueError, match="maybe"):
        read_labels(bad)
    bad.write_text("cell,vector\nINVx1,A=0\n")
    with pytest.raises(ValueError, match="columns"):
        read_labels(bad)
    with pytest.raises(FileNotFoundError):
        read_labels(tmp_path / "missing.csv")


def test_every_struck_configuration_is_labelled(pool, benches):
    from icspark.cells import CELLS, cell
    from icspark.strike import state_job, targets_from_states
    from icspark.topology import topology

    bench = benches["tt_nominal"]
    plans = []
    for name in CELLS:
        found = cell(name)
        topo = topology(bench.text(), found.full_name("R"))
        for vector in found.vectors():
            job, names = state_job(bench, found, vector, topo)
            plans.append((found, vector, topo, job, names))
    struck = set()
    for (found, vector, topo, _, names), outcome in zip(plans, pool.run([p[3] for p in plans])):
        struck |= {(t.cell, t.vector, t.net, t.polarity)
                   for t in targets_from_states(bench, found, vector, topo, outcome, names) if t.struck}
    labelled = {(l.cell, l.vector, l.net, l.polarity) for l in read_labels(LABELS) if l.flavour == "R"}
    assert struck - labelled == set()
    assert labelled - struck == set()
