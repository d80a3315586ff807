# Command line tests

import os
import subprocess
import tempfile

import pytest

from bocsizer import banks, cli


def test_summary_prints_bank_values(real_design, record_path, capsys):
    assert cli.main(["summary", str(record_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert f"design record {record_path} for ihp-sg13g2" in out
    assert "C bank" in out
    assert "R bank" in out
    assert f"{banks.cbank_ff(real_design, 0):.2f} fF to {banks.cbank_ff(real_design, 31):.2f} fF" in out
    assert "32.11 fF to 66.60 fF" in out
    assert f"{banks.rbank_ohm(real_design, 0):.3f} ohm to {banks.rbank_ohm(real_design, 31):.3f} ohm" in out
    assert "15.997 ohm to 12.015 ohm" in out
    for bit in range(5):
        assert f"bit {bit} " in out

    # Line figures by hand: 70 pH on 28 fF is 50 ohm, 1.4 ps, and 1 / (pi * 1.4 ps) = 227 GHz
    assert "6 mA a half-stage" in out
    assert "base line          70 pH on 28 fF: 50.0 ohm, 1.400 ps, cutoff 227 GHz" in out
    assert "collector line     70 pH on 28 fF: 50.0 ohm" in out


def test_summary_of_nokit_record_fails(cases, capsys):
    path = cases / "nokit.toml"
    assert cli.main(["summary", str(path)]) == 2
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert captured.err.startswith(f"error: {path}: kit nokit is not supported")
    assert len(captured.err.splitlines()) == 1


def test_summary_of_missing_record_fails(tmp_path, capsys):
    path = tmp_path / "absent.toml"
    assert cli.main(["summary", str(path)]) == 2
    assert capsys.readouterr().err.startswith(f"error: {path}: no such design record")


def test_netlist_writes_cells_and_benches(record_path, tmp_path, capsys):
    out = tmp_path / "cells"
    benches = tmp_path / "benches"
    assert cli.main(["netlist", str(record_path), "--out", str(out), "--bench-out", str(benches)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    for cell in ("twd_cbank", "twd_rbank"):
        path = out / f"{cell}.spice"
        assert path.is_file()
        assert f"wrote {path}" in printed
    assert f"wrote {benches / 'cbank.sp'}" in printed


def test_netlist_writes_only_the_bench_named(record_path, tmp_path, capsys):
    out = tmp_path / "cells"
    benches = tmp_path / "benches"
    assert cli.main(["netlist", str(record_path), "--out", str(out), "--bench-out", str(benches),
                     "--bench", "cbank"]) == 0
    assert (benches / "cbank.sp").read_text().startswith("* cbank bench of twd_cbank")
    assert not out.exists()


def test_netlist_of_unknown_bench_fails(record_path, tmp_path, capsys):
    with pytest.raises(SystemExit):
        cli.main(["netlist", str(record_path), "--bench-out", str(tmp_path), "--bench", "nobench"])
    assert "invalid choice" in capsys.readouterr().err



def test_each_drawing_gets_a_temporary_folder_of_its_own(real_design, tmp_path, monkeypatch):
    seen = []

    def run(command, env, **options):
        folder = env["TMPDIR"]
        seen.append((folder, os.path.isdir(folder)))
        (tmp_path / f"{len(seen)}.gds").write_text("")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(cli.subprocess, "run", run)
    for index in (1, 2):
        cli.draw(real_design, "twd_rbank", tmp_path / f"{index}.gds")
    print(seen)
    assert all(present for _, present in seen)
    assert seen[0][0] != seen[1][0]
    assert tempfile.gettempdir() not in (folder for folder, _ in seen)
    assert not any(os.path.exists(folder) for folder, _ in seen)
