# Scan bench figures

import pytest

from bocsizer import banks, bench, post

SUPPLY = 1.08


def data(cases, name, folder):
    """A case file without its title line, as the deck writes it."""
    lines = [line for line in (cases / name).read_text().splitlines() if not line.startswith("#")]
    path = folder / bench.SCAN_DATA
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path):
    rows = post.read_table(path, bench.scan_columns())
    values, failures = post.scan_figures(rows)
    for failure in failures:
        print(failure)
    return dict(values), failures


def failed(failures):
    """Sample and signal of each failing bit."""
    found = []
    for failure in failures:
        sample = int(failure.split(",")[0].split()[1])
        signal = failure.split(": ")[1].split()[0]
        found.append((sample, signal))
    return found


# Pattern

def test_expected_pattern_follows_the_codes():
    expected = post.scan_expected()
    word, other = bench.SCAN_CODE, bench.complement(bench.SCAN_CODE)
    default = (banks.DEFAULT_CCODE, banks.DEFAULT_RCODE)
    assert word != default and other != default
    latches = [bits for bits in expected if len(bits) > 1]
    shifted = [bits["sdo"] for bits in expected if len(bits) == 1]
    print(f"{len(latches)} latch samples, {len(shifted)} sdo samples")
    assert latches == [banks.code_bits(*word), banks.code_bits(*other), banks.code_bits(*other),
                       banks.code_bits(*default)]
    assert shifted == banks.scan_word(*word) + banks.scan_word(*other) + banks.scan_word(*default)
    assert len(expected) == len(bench.scan_pattern().samples)


# Clean and faulty runs

def test_clean_run_has_no_error(cases, tmp_path):
    values, failures = figures(data(cases, "scan_clean.dat", tmp_path))
    assert failures == []
    assert values == {"errors": 0, "bits_checked": 70}


def test_stuck_latch_is_counted(cases, tmp_path):
    values, failures = figures(data(cases, "scan_stuck.dat", tmp_path))
    assert values == {"errors": 2, "bits_checked": 70}
    assert failed(failures) == [(11, "k2"), (22, "k2")]


def test_levels_at_the_thresholds(cases, tmp_path):
    values, failures = figures(data(cases, "scan_thresholds.dat", tmp_path))
    assert 0.9721 >= post.GATE_HIGH * SUPPLY > 0.9719
    assert 0.1079 <= post.GATE_LOW * SUPPLY < 0.1081
    assert values["errors"] == 2
    assert failed(failures) == [(0, "c4"), (4, "sdo")]
    assert "0.108 V (neither high nor low) on twd_scan" in failures[0]


def test_reference_off_the_pattern_is_counted(cases, tmp_path):
    values, failures = figures(data(cases, "scan_reference.dat", tmp_path))
    assert values["errors"] == 3
    assert failed(failures) == [(5, "sdo"), (23, "c4"), (30, "sdo")]
    assert "1.080 V (high) on twd_scan and 1.080 V (high) on the reference, 0 expected" in failures[0]


def test_main_prints_failures_and_figures(cases, tmp_path, capsys):
    path = data(cases, "scan_stuck.dat", tmp_path)
    assert post.main(["scan", "--data", str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "scan: sample 11, latches after the update of the second shift: k2 reads" in out
    assert out.endswith("errors = 2\nbits_checked = 70\n")


def test_main_reads_the_run_folder(cases, tmp_path, capsys, monkeypatch):
    data(cases, "scan_clean.dat", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["scan"]) == 0
    assert capsys.readouterr().out == "errors = 0\nbits_checked = 70\n"


# Files that must fail

def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["scan", "--data", str(tmp_path / bench.SCAN_DATA)]) == 2
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("scan_garbled.dat", "line 8 does not parse"),
    ("scan_missing_column.dat", "lacks the columns ref_k3"),
    ("scan_short.dat", "holds 33 samples, the bench takes 34"),
])
def test_bad_file_fails(cases, tmp_path, capsys, name, message):
    path = data(cases, name, tmp_path)
    assert post.main(["scan", "--data", str(path)]) == 2
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert message in captured.err


def test_header_only_fails(cases, tmp_path, capsys):
    path = data(cases, "scan_clean.dat", tmp_path)
    path.write_text(path.read_text().splitlines()[0] + "\n")
    assert post.main(["scan", "--data", str(path)]) == 2
    assert "no data rows" in capsys.readouterr().err


@pytest.mark.parametrize("column, shift, message", [
    ("at_ns", 0.5, "row 1 is sample 1 at {late:g} ns, the bench takes sample 1 at {at:g} ns"),
    ("sample", 1.0, "row 1 is sample 2 at"),
    ("supply", -1.08, "VDDD reads 0.0 V at sample 1"),
])
def test_rows_off_the_schedule_fail(cases, tmp_path, column, shift, message):
    rows = post.read_table(data(cases, "scan_clean.dat", tmp_path), bench.scan_columns())
    at = bench.scan_pattern().samples[1].time * 1e9
    assert rows[1]["at_ns"] == pytest.approx(at)
    rows[1][column] += shift
    with pytest.raises(post.BenchError, match=message.format(late=at + 0.5, at=at)):
        post.scan_figures(rows)
