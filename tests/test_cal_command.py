import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tamebeam import cal, sensitivity

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "channel_tt_vectors.txt"


def api_words():
    records = sensitivity.read_record(CASE)
    solutions = cal.solve_ranges({high: sensitivity.tester_measurement(record) for high, record in records.items()})
    return cal.table_words(high=solutions[1], low=solutions[0])


def run_command(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "tamebeam.cal", *map(str, arguments)], cwd=cwd,
                          capture_output=True, text=True)


def test_recorded_case_gives_the_api_table(tmp_path):
    table = tmp_path / "table.hex"
    result = run_command(CASE, "-o", table)
    assert result.returncode == 0, result.stderr
    lines = table.read_text().splitlines()
    assert len(lines) == 32
    assert all(len(line) == 3 for line in lines)
    assert [int(line, 16) for line in lines] == api_words()
    # the printed table carries the same words in the same order
    printed = [line.split()[2] for line in result.stdout.splitlines()[1:33]]
    assert printed == lines


def test_record_reading_keeps_range_and_polarity(tmp_path):
    measurements = cal.record_measurements(CASE)
    records = sensitivity.read_record(CASE)
    for high in (0, 1):
        expected = sensitivity.tester_measurement(records[high])
        assert measurements[high].vectors == pytest.approx(expected.vectors)
        assert measurements[high].zero == pytest.approx(expected.zero)
    assert not np.allclose(measurements[0].vectors, measurements[1].vectors)
    assert not np.allclose(measurements[0].vectors[:, 0], measurements[0].vectors[:, 1])


def refused(tmp_path, text, words):
    record = tmp_path / "record.txt"
    record.write_text(text)
    table = tmp_path / "table.hex"
    table.write_text("kept\n")
    assert cal.main([str(record), "-o", str(table)]) == 1
    assert table.read_text() == "kept\n"
    return words


def test_garbled_records_fail_and_write_nothing(tmp_path, capsys):
    lines = CASE.read_text().splitlines()
    cases = {
        "not a number": "\n".join(lines[:40] + ["0 2 0 0 0 24e9 one two"] + lines[40:]),
        "fields": "\n".join(lines[:40] + ["0 2 0 0 0 24e9 0.1"] + lines[40:]),
        "no reading": "\n".join(line for line in lines if not line.startswith("1 0 1 0 1 ")),
        "second reading": "\n".join(lines + [lines[-1]]),
        "out of range": "\n".join(lines + ["2 4 0 0 0 2.4e+10 0.1 0.1"]),
    }
    for reason, text in cases.items():
        refused(tmp_path, text + "\n", reason)
        assert reason in capsys.readouterr().err


def test_missing_record_fails(tmp_path):
    result = run_command(tmp_path / "absent.txt", "-o", tmp_path / "table.hex")
    assert result.returncode == 1
    assert "absent.txt" in result.stderr
    assert not (tmp_path / "table.hex").exists()


def test_physically_wrong_record_is_refused(tmp_path, capsys):
    # the Q vector's inverted readings turned by 120 deg, so its polarities are 60 deg apart
    out = []
    for line in CASE.read_text().splitlines():
        fields = line.split()
        if not line.startswith("#") and fields[3] != "0" and fields[4] == "1":
            value = complex(float(fields[6]), float(fields[7])) * np.exp(1j * np.radians(120.0))
            fields[6:] = [f"{value.real:.9e}", f"{value.imag:.9e}"]
            line = " ".join(fields)
        out.append(line)
    refused(tmp_path, "\n".join(out) + "\n", "polarities")
    assert "polarities" in capsys.readouterr().err
