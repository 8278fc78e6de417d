import numpy as np
import pytest

from adcmeasure import conversions, post
from adcmeasure.records import RecordError

TCLK = 40e-9
VDD = 1.2
LSB = 1.2 / 1024


def write_run(folder, codes_and_inputs, count=None, drop_column=None, garble=False, vdd=VDD, no_code=()):
    """A code table as the converter decks write it: conversion k starts at
    (39.5 + 100 k) clocks, track is high from its second clock to its 45th and
    the code comes out with valid for one clock from the start of the next."""
    step = TCLK / 8
    n = len(codes_and_inputs)
    time = np.arange(0, (39.5 + 100 * (n + 1) + 3) * TCLK, step)
    valid = np.zeros_like(time)
    track = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    vin = np.zeros_like(time)
    for k, (code, vin_lsb) in enumerate(codes_and_inputs):
        start = (39.5 + 100 * k) * TCLK
        track[(time >= start + TCLK + 3e-9) & (time < start + 45 * TCLK + 3e-9)] = vdd
        vin[time >= start] = vin_lsb * LSB
        window = (time >= start + 100 * TCLK + TCLK + 3e-9) & (time < start + 100 * TCLK + 2 * TCLK + 3e-9)
        if k in no_code:
            continue
        valid[window] = vdd
        for bit in range(10):
            if code >> (9 - bit) & 1:
                bits[bit, window] = vdd
    columns = {"time": time, "v(valid)": valid, "v(track)": track}
    for bit in range(10):
        columns[f"v(d{9 - bit})"] = bits[bit]
    columns["v(vinp_source)"] = 0.6 + vin / 2
    columns["v(vinn_source)"] = 0.6 - vin / 2
    if drop_column:
        del columns[drop_column]
    names = list(columns)
    lines = [" ".join(names)]
    for row in range(len(time)):
        lines.append(" ".join(f"{columns[name][row]:.12e}" for name in names))
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")
    (folder / "timing.txt").write_text(f"tclk {TCLK}\nvdd {vdd}\nconversions {count if count is not None else n}\n"
                                       f"t_first {39.5 * TCLK}\nt_conversion {100 * TCLK}\n")


def figures(text, name):
    return [float(line.split(" = ")[1]) for line in text.splitlines() if line.startswith(name + " = ")]


def run_step(monkeypatch, folder, step, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["post", step])
    return status, capsys.readouterr()


def test_sampling_instant_is_one_clock_before_the_track_edge():
    edge = TCLK / 2 + 100 * TCLK
    assert conversions.sampling_instant(edge + 5e-9, TCLK) == pytest.approx(edge - TCLK + 3e-9)
    assert conversions.sampling_instant(edge + 38e-9, TCLK) == pytest.approx(edge - TCLK + 3e-9)


def test_input_is_read_at_the_sampling_instant(tmp_path):
    # an input that ramps 1 LSB a ns through the end of track of the second conversion
    write_run(tmp_path, [(13, -499.75), (512, 0.0)])
    text = (tmp_path / "codes.txt").read_text().splitlines()
    header = text[0].split()
    rows = [line.split() for line in text[1:]]
    start = (39.5 + 100) * TCLK
    for row in rows:
        t = float(row[0])
        vin = (t - start) / 1e-9 * LSB if t > start else 0.0
        row[header.index("v(vinp_source)")] = f"{0.6 + vin / 2:.12e}"
        row[header.index("v(vinn_source)")] = f"{0.6 - vin / 2:.12e}"
    (tmp_path / "codes.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    found, _ = conversions.read(str(tmp_path))
    instant = start + 44 * TCLK + 3e-9
    assert found[1][0] == pytest.approx(instant)
    assert found[1][2] == pytest.approx((instant - start) / 1e-9, abs=0.01)


def test_converter_judges_every_code_but_the_first(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(13, -499.75), (613, 100.25), (311, -200.75)])
    status, captured = run_step(monkeypatch, tmp_path, "converter", capsys)
    assert status == 0
    assert figures(captured.out, "code") == [613, 311]
    assert figures(captured.out, "code_error_lsb") == pytest.approx([1.0, 0.0])
    assert figures(captured.out, "vin_lsb") == pytest.approx([100.25, -200.75], abs=1e-6)


def test_converter_without_a_code_for_the_first_conversion(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(13, -499.75), (613, 100.25), (311, -200.75)], no_code=(0,))
    status, captured = run_step(monkeypatch, tmp_path, "converter", capsys)
    assert status == 0
    assert figures(captured.out, "code_error_lsb") == pytest.approx([1.0, 0.0])


def test_converter_missing_code_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(13, -499.75), (613, 100.25), (311, -200.75)], no_code=(1,))
    status, _ = run_step(monkeypatch, tmp_path, "converter", capsys)
    assert status == 1


def test_converter_fewer_conversions_than_the_deck_ran_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(13, -499.75), (613, 100.25)], count=3)
    status, _ = run_step(monkeypatch, tmp_path, "converter", capsys)
    assert status == 1


def test_converter_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(13, -499.75), (613, 100.25)], garble=True)
    status, _ = run_step(monkeypatch, tmp_path, "converter", capsys)
    assert status == 1


def test_converter_missing_column_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(13, -499.75), (613, 100.25)], drop_column="v(d3)")
    status, _ = run_step(monkeypatch, tmp_path, "converter", capsys)
    assert status == 1


def test_converter_missing_files_fail(tmp_path, monkeypatch, capsys):
    status, _ = run_step(monkeypatch, tmp_path, "converter", capsys)
    assert status == 1


def test_code_between_logic_levels_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(13, -499.75), (613, 100.25)])
    text = (tmp_path / "timing.txt").read_text().replace(f"vdd {VDD}", "vdd 2.4")
    (tmp_path / "timing.txt").write_text(text)
    status, _ = run_step(monkeypatch, tmp_path, "converter", capsys)
    assert status == 1


def test_sequence_judges_over_range_codes_against_the_end_codes(tmp_path, monkeypatch, capsys):
    over = 0.65 / LSB
    write_run(tmp_path, [(1023, over), (515, 0.25), (2, -over), (509, 0.25)], count=4)
    status, captured = run_step(monkeypatch, tmp_path, "converter_sequence", capsys)
    assert status == 0
    assert figures(captured.out, "code_error_lsb") == pytest.approx([0.0, 3.0, 2.0, -3.0])


def test_sequence_with_fewer_codes_than_required_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(1023, 554.0), (512, 0.25)], count=3)
    status, _ = run_step(monkeypatch, tmp_path, "converter_sequence", capsys)
    assert status == 1


def test_read_rejects_a_table_without_rows(tmp_path):
    (tmp_path / "codes.txt").write_text(" ".join(conversions.COLUMNS) + "\n")
    (tmp_path / "timing.txt").write_text(f"tclk {TCLK}\nvdd {VDD}\nconversions 1\n")
    with pytest.raises(RecordError):
        conversions.read(str(tmp_path))
