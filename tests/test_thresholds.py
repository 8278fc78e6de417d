import pytest

from adcmeasure import thresholds
from adcmeasure.records import RecordError
from test_post import figures, run_step


def test_threshold_midpoint():
    assert thresholds.threshold([0.144, 0.148, 0.152, 0.156], [0, 0, 1, 1]) == pytest.approx(0.150)


def test_threshold_order_of_rows_does_not_matter():
    assert thresholds.threshold([0.156, 0.152, 0.148, 0.144], [1, 1, 0, 0]) == pytest.approx(0.150)


def test_threshold_negative_side():
    assert thresholds.threshold([-0.156, -0.152, -0.148], [0, 1, 1]) == pytest.approx(-0.154)


def test_threshold_not_monotonic_fails():
    with pytest.raises(RecordError):
        thresholds.threshold([0.144, 0.148, 0.152, 0.156], [0, 1, 0, 1])


def test_threshold_not_bracketed_fails():
    with pytest.raises(RecordError):
        thresholds.threshold([0.144, 0.148], [1, 1])


def test_threshold_lengths_differ_fails():
    with pytest.raises(RecordError):
        thresholds.threshold([0.144, 0.148], [0])


def decisions_file(folder, hi_threshold, lo_threshold, vdd=1.2):
    rows = []
    for step in range(-4, 5):
        residue = 0.150 + 0.002 * step
        rows.append(f"1 {residue} {vdd if residue > hi_threshold else 0.0} {vdd} {vdd}")
        residue = -0.150 + 0.002 * step
        rows.append(f"-1 {residue} 0.0 {vdd if residue > lo_threshold else 0.0} {vdd}")
    (folder / "decisions.txt").write_text("\n".join(rows) + "\n")


def test_threshold_core_known_answer(tmp_path, monkeypatch, capsys):
    decisions_file(tmp_path, 0.1555, -0.1505)
    status, captured = run_step(monkeypatch, tmp_path, "threshold_core", capsys)
    assert status == 0
    result = figures(captured.out)
    assert result["threshold_hi_mv"] == pytest.approx(155.0, abs=0.01)
    assert result["threshold_lo_mv"] == pytest.approx(-151.0, abs=0.01)
    assert result["threshold_error_mv"] == pytest.approx(5.0, abs=0.01)


def test_threshold_core_takes_the_larger_error_of_either_comparator(tmp_path, monkeypatch, capsys):
    decisions_file(tmp_path, 0.1505, -0.1445)
    _, captured = run_step(monkeypatch, tmp_path, "threshold_core", capsys)
    assert figures(captured.out)["threshold_error_mv"] == pytest.approx(5.0, abs=0.01)


def test_threshold_core_output_between_levels_fails(tmp_path, monkeypatch, capsys):
    decisions_file(tmp_path, 0.1555, -0.1505)
    text = (tmp_path / "decisions.txt").read_text().replace("1.2 1.2 1.2", "0.6 1.2 1.2", 1)
    (tmp_path / "decisions.txt").write_text(text)
    status, _ = run_step(monkeypatch, tmp_path, "threshold_core", capsys)
    assert status == 1


def test_threshold_core_garbled_row_fails(tmp_path, monkeypatch, capsys):
    decisions_file(tmp_path, 0.1555, -0.1505)
    with open(tmp_path / "decisions.txt", "a") as handle:
        handle.write("1 0.150 1.2\n")
    status, _ = run_step(monkeypatch, tmp_path, "threshold_core", capsys)
    assert status == 1


def test_threshold_core_missing_file_fails(tmp_path, monkeypatch, capsys):
    status, _ = run_step(monkeypatch, tmp_path, "threshold_core", capsys)
    assert status == 1
