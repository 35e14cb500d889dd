import pytest

from records import write as records


def sample(folder, bench, number, text):
    path = folder / "spec" / bench / f"fast_hot_sample_{number}"
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_samples_in_order_with_a_failure(tmp_path):
    sample(tmp_path, "trim", 10, "trim: code 40\noffset_uv=20.5\ncode=40\n")
    sample(tmp_path, "trim", 2, "error: the simulation did not converge\n")
    sample(tmp_path, "trim", 1, "offset_uv=160\ncode=63\n")
    rows = records.samples(tmp_path, "trim")
    assert [row[0] for row in rows] == ["fast_hot_sample_1", "fast_hot_sample_2", "fast_hot_sample_10"]
    assert rows[0][1] == {"offset_uv": 160.0, "code": 63.0}
    assert rows[1][2] == "error: the simulation did not converge"
    text = records.summary(rows)
    assert "2 of 3 samples gave figures, 1 failed" in text
    assert "worst offset_uv 160 (1 over 150)" in text
    assert "(1 at an end of the range)" in text
    table = records.table(rows, ["code", "offset_uv"])
    assert "Sample 2 failed" in table
    assert "10     40     20.5" in table


def test_garbled_figure_fails(tmp_path):
    sample(tmp_path, "trim", 1, "offset_uv=abc\n")
    with pytest.raises(records.RecordError, match="unparsed"):
        records.samples(tmp_path, "trim")


def test_no_samples_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no sample folders"):
        records.samples(tmp_path, "trim")


def test_log_record_needs_its_file(tmp_path):
    with pytest.raises(records.RecordError, match="no file"):
        records.write_logs(tmp_path / "out.rst", "Crossings", "intro", [("a", "cmd", tmp_path / "none")])
