import pytest

from doc import crossings_table

ROWS = ["integ1_settling", "clock_gap"]
DOC = """# Block benches at the corner crossings

## Results

| Row | Limit | Unit | ss_hot_lv | ff_hot_lv | Status |
|---|---|---|---|---|---|
| integ1_settling | <= 25 | ns | 19.85 |  | met on the schematic |
| clock_gap | >= 0.8 | ns | 1.464 | 1.224 | met on the schematic |
| not_a_row | <= 1 | ns | 3 | 4 | missed |
"""


def test_earlier_document_gives_values_and_verdicts(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text(DOC)
    values, status = crossings_table.read_document(path, ROWS)
    assert values == {
        ("integ1_settling", "ss_hot_lv"): (19.85, "schematic"),
        ("clock_gap", "ss_hot_lv"): (1.464, "schematic"),
        ("clock_gap", "ff_hot_lv"): (1.224, "schematic"),
    }
    assert status == {"integ1_settling": "met on the schematic", "clock_gap": "met on the schematic"}


def test_document_without_table_fails(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text("# Block benches at the corner crossings\n\nNo run yet.\n")
    with pytest.raises(ValueError):
        crossings_table.read_document(path, ROWS)


def test_missing_document_fails(tmp_path):
    code = crossings_table.main(["--from-doc", str(tmp_path / "gone.md"), "--command", "make crossings",
                                 "--out", str(tmp_path / "out.md")])
    assert code == 1
    assert not (tmp_path / "out.md").exists()
