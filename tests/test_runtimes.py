import os

import pytest

from adcmeasure import runtimes
from adcmeasure.records import RecordError


def stamp(folder, step, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{step}.log.cmd"
    log = folder / f"{step}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_known_answer_and_order(tmp_path):
    base = tmp_path / "adc"
    stamp(base / "spec" / "converter" / "tt", "run", 1000, 1300)
    stamp(base / "spec" / "converter" / "ff_hot", "run", 1000, 1120)
    stamp(base / "spec" / "ota_ac" / "tt", "run", 1000, 1006)
    stamp(base / "spec" / "model" / "tt", "command", 1000, 1600)
    stamp(base / "spec" / "model" / "tt" / "mdac_fast", "run", 1000, 1500)
    stamp(base / "faults" / "cap", "patch", 1000, 1001)
    stamp(base / "faults" / "cap", "run", 1000, 1900)
    stamp(base / "faults" / "cap" / "run" / "spec" / "gain" / "tt", "run", 1000, 1059)
    table = runtimes.collect(str(tmp_path))
    assert sorted(table[("adc", "spec", "converter")]) == [120, 300]
    assert table[("adc", "spec", "model")] == [600]
    assert table[("adc", "faults", "cap")] == [60]
    text, total = runtimes.markdown(table)
    assert total == pytest.approx((420 + 6 + 600 + 60) / 60.0)
    rows = text.splitlines()[2:-1]
    assert [row.split(" | ")[1] for row in rows] == ["model", "converter", "fault cap", "ota_ac"]
    assert "120 to 300 s" in rows[1]


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "adc" / "spec" / "converter" / "tt"
    stamp(folder, "run", 1000, 1100)
    (folder / "run.log").unlink()
    with pytest.raises(RecordError):
        runtimes.collect(str(tmp_path))


def test_log_older_than_command_fails(tmp_path):
    stamp(tmp_path / "adc" / "spec" / "converter" / "tt", "run", 1100, 1000)
    with pytest.raises(RecordError):
        runtimes.collect(str(tmp_path))


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(RecordError):
        runtimes.collect(str(tmp_path))
    assert runtimes.main(["runtimes", str(tmp_path / "nothing")]) == 1
