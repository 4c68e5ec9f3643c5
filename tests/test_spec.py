import json

from tedac import spec


def _write(tmp_path, tpd):
    d = tmp_path / "leaf" / "ls_1v8_3v3"
    d.mkdir(parents=True)
    d.joinpath("results.json").write_text(json.dumps({"cell": "ls_1v8_3v3", "figures": [
        {"bench": "ls", "name": "tpd", "schematic": tpd, "schematic_at": "ss", "extracted": tpd - 0.1,
         "extracted_at": "ss"}]}))


def test_every_brief_row_is_listed_and_unmeasured_rows_never_pass(tmp_path):
    rows = spec.load_rows()
    lines, ok = spec.table(tmp_path)
    assert len(lines) == len(rows)
    briefs = " ".join(l[0] for l in lines)
    for fig in ("Peaking time", "Sensitivity", "Baseline recovery", "ENC", "Level shifter", "Standby",
                "Tile area", "Threshold trim range", "Delay code", "Secondaries", "Power"):
        assert fig in briefs
    for l in lines:
        assert l[-1] == "NOT MEASURED"


def test_measured_row_passes_and_fails_on_its_limit(tmp_path):
    _write(tmp_path, 1.5)
    lines, ok = spec.table(tmp_path)
    row = [l for l in lines if l[0] == "Level shifter delay"][0]
    assert row[-1] == "PASS" and ok
    other = tmp_path / "b"
    other.mkdir()
    _write(other, 2.5)
    lines, ok = spec.table(other)
    assert not ok and any(l[-1] == "FAIL" for l in lines)
