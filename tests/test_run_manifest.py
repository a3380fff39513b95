import json

from icspark import flow
from icspark.runinfo import Selection


def test_run_manifest_gives_cpu_minutes(tmp_path, monkeypatch, capsys):
    # the searches are left out, so the manifest is written from no record and no ngspice run
    monkeypatch.setattr(flow, "search", lambda pool, bench, cells, loads, **options: ([], []))
    monkeypatch.setattr(flow, "coarse_ladders", lambda pool, bench, records, layers, **options: ([], [], {}))
    monkeypatch.setattr(flow, "cpu_seconds", lambda: 90.0)
    selection = Selection(cells=("INVx1",), flavours=("R",), corners=("tt_nominal",))
    sample = flow.sample_named("ci").narrowed(selection, "ci")
    build = tmp_path / "build"
    assert flow.run_sample(sample, "ci", selection, 1, build, "test") == 0

    manifest = json.loads((build / "qcrit" / "run.json").read_text())
    assert manifest["cpu_minutes"] == 1.5
    assert (manifest["records"], manifest["runs"], manifest["failed"]) == (0, 0, 0)
    assert manifest["driver"]["configurations"] == 0
    assert manifest["selection"] == "sample ci, cells INVx1, flavours R, corners tt_nominal"
    assert "0 records of the sample ci" in capsys.readouterr().out
