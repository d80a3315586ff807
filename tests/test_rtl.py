# Scan chain and decoder RTL under Icarus

import os
import shutil

import pytest

from bocsizer import banks, rtl

GATES = tuple(f"g{k}" for k in range(16))
RESISTOR_GATES = tuple(f"r{k}" for k in range(5))
PAIRS = [(5, 27), (27, 5), (0, 31), (31, 0)]

# Block of one vectors_for run: reset, shift, sle high, sle low
BLOCK = len(rtl.vectors_for(0, 0))
RELEASED = len(rtl.RESET) - 1
SHIFTED = BLOCK - len(rtl.UPDATE) - 1
UPDATED = BLOCK - 1


def chain_levels(levels):
    return {name: levels[name] for name in banks.SCAN_CHAIN}


def shifted_out(levels, first):
    """The bits at sdo before each rising sclk of a shift that starts at step first."""
    return [levels[first + 3 * bit]["sdo"] for bit in range(len(banks.SCAN_CHAIN))]


def copy_rtl(folder, replace=None):
    """A copy of the RTL with one file's text changed, which must be there to change."""
    copied = folder / "rtl"
    shutil.copytree(rtl.RTL, copied)
    if replace:
        name, old, new = replace
        text = (copied / name).read_text()
        assert old in text, f"{old!r} is not in {name}"
        (copied / name).write_text(text.replace(old, new))
    return copied


# Self-checking testbench

def test_testbench_passes(tmp_path):
    log = rtl.run_testbench(tmp_path)
    checks, errors = map(int, rtl.SUMMARY.findall(log)[-1])
    print(f"tb_twd: {checks} checks, {errors} errors")
    assert errors == 0
    assert checks >= 100


@pytest.mark.parametrize("name, old, new", [
    ("twd_decoder.v", "value > k", "value >= k"),
    ("twd_decoder.v", "assign g15 = c0;", "assign g15 = c1;"),
    ("twd_decoder.v", "{k4, k3, k2, k1, k0};", "{k4, k3, k2, k0, k1};"),
    ("twd_scan.v", "10'b10000_10000", "10'b10000_00000"),
    ("twd_scan.v", "else if (sle)", "else"),
    ("twd_scan.v", "if (srst)\n            held <= DEFAULT_CODE;\n        else if", "if"),
    ("twd_scan.v", "{shift[8:0], sdi}", "{shift[8:1], sdi, shift[0]}"),
    ("twd_scan.v", "shift[9];", "shift[8];"),
])
def test_testbench_catches_a_changed_module(tmp_path, name, old, new):
    changed = copy_rtl(tmp_path, (name, old, new))
    print(f"{name}: {old!r} changed to {new!r}")
    with pytest.raises(rtl.RtlError, match="exited with 1") as failure:
        rtl.run_testbench(tmp_path / "run", changed)
    print(*rtl.SUMMARY.findall(str(failure.value)))


def test_testbench_compile_error_fails(tmp_path):
    changed = copy_rtl(tmp_path, ("twd_decoder.v", "endmodule", ""))
    with pytest.raises(rtl.RtlError, match="could not compile"):
        rtl.run_testbench(tmp_path / "run", changed)


def test_testbench_without_summary_fails(tmp_path, cases):
    changed = copy_rtl(tmp_path)
    shutil.copy(cases / "tb_twd_silent.v", changed / "tb_twd.v")
    with pytest.raises(rtl.RtlError, match="no summary line"):
        rtl.run_testbench(tmp_path / "run", changed)


# Decoder against the tool's table

@pytest.fixture(scope="module")
def every_ccode(tmp_path_factory):
    """One run of every ccode, each with rcode 31 - ccode, in blocks of BLOCK steps."""
    vectors = []
    for ccode in banks.CCODES:
        vectors += rtl.vectors_for(ccode, 31 - ccode)
    return rtl.run_vectors(vectors, tmp_path_factory.mktemp("every_ccode"))


@pytest.mark.parametrize("ccode", banks.CCODES)
def test_decoder_follows_table(every_ccode, real_design, ccode):
    rcode = 31 - ccode
    levels = every_ccode[ccode * BLOCK + UPDATED]
    gates = tuple(levels[name] for name in GATES)
    key = format(ccode >> 1, "04b")
    print(f"ccode {ccode}: decoder input {key}, g0 to g15 {''.join(map(str, gates))}")
    assert "".join(map(str, gates[:15])) == banks.DECODER_TABLE[key]
    assert gates[15] == ccode & 1
    assert gates == banks.gate_levels(real_design, ccode)
    assert tuple(levels[name] for name in RESISTOR_GATES) == tuple(rcode >> k & 1 for k in range(5))
    assert banks.read_code(gates, [levels[name] for name in RESISTOR_GATES]) == (ccode, rcode)


def test_record_fill_order_is_the_rtl_wiring(real_design):
    print(f"fill order {real_design.cbank.fill_order}")
    assert list(real_design.cbank.fill_order) == list(range(15)), "the RTL wires output k to g{k}"


# Shift and update

@pytest.mark.parametrize("ccode, rcode", PAIRS)
def test_shift_and_update(tmp_path, ccode, rcode):
    default = banks.code_bits(banks.DEFAULT_CCODE, banks.DEFAULT_RCODE)
    vectors = rtl.vectors_for(ccode, rcode) + rtl.shift_steps(rcode, ccode) + rtl.UPDATE
    levels = rtl.run_vectors(vectors, tmp_path)
    print(f"ccode {ccode} rcode {rcode}: after update {chain_levels(levels[UPDATED])}")

    # Reset, then shift with sle low
    assert chain_levels(levels[0]) == default
    assert chain_levels(levels[RELEASED]) == default
    assert chain_levels(levels[SHIFTED]) == default
    assert shifted_out(levels, len(rtl.RESET)) == banks.scan_word(banks.DEFAULT_CCODE, banks.DEFAULT_RCODE)

    # Update, then shift the swapped pair out behind it
    assert chain_levels(levels[UPDATED]) == banks.code_bits(ccode, rcode)
    assert chain_levels(levels[UPDATED + len(rtl.shift_steps(0, 0))]) == banks.code_bits(ccode, rcode)
    assert shifted_out(levels, BLOCK) == banks.scan_word(ccode, rcode)
    assert chain_levels(levels[-1]) == banks.code_bits(rcode, ccode)


def test_vectors_timing():
    vectors = rtl.vectors_for(5, 27)
    print(f"{len(vectors)} steps of {rtl.STEP_NS} ns")
    assert len(vectors) == 2 + 3 * 10 + 2
    assert [step[3] for step in vectors].count(1) == 10
    assert [step[1] for step in vectors].count(1) == 1
    assert vectors[0][0] == 1 and all(step[0] == 0 for step in vectors[1:])


# Missing or garbled inputs

def test_vectors_without_reset_fail(tmp_path):
    with pytest.raises(rtl.RtlError, match="line 3 is not 32 levels"):
        rtl.run_vectors(rtl.shift_steps(5, 27), tmp_path)


@pytest.mark.parametrize("vectors", [[], [(1, 0, 0)], [(1, 0, 2, 0)], [(1, 0, 0, 0, 0)]])
def test_bad_vector_steps_fail(tmp_path, vectors):
    with pytest.raises(ValueError):
        rtl.run_vectors(vectors, tmp_path)


@pytest.mark.parametrize("case, line", [("vectors_garbled.txt", 3), ("vectors_long.txt", 2)])
def test_garbled_vectors_file_fails(tmp_path, cases, case, line):
    shutil.copy(cases / case, tmp_path / "vectors.txt")
    with pytest.raises(rtl.RtlError, match=f"line {line} is not four 0/1 characters"):
        rtl.simulate(tmp_path, "tb_vectors")


def test_empty_vectors_file_fails(tmp_path):
    (tmp_path / "vectors.txt").write_text("// srst sle sdi sclk\n")
    with pytest.raises(rtl.RtlError, match="no steps"):
        rtl.simulate(tmp_path, "tb_vectors")


@pytest.mark.parametrize("case, line", [("outputs_unknown.txt", 4), ("outputs_short_line.txt", 3)])
def test_garbled_outputs_fail(cases, case, line):
    with pytest.raises(rtl.RtlError, match=f"line {line} is not 32 levels"):
        rtl.read_outputs(cases / case, 2)


@pytest.mark.parametrize("steps", [1, 3])
def test_outputs_of_wrong_length_fail(cases, steps):
    with pytest.raises(rtl.RtlError, match=f"holds 2 steps, not {steps}"):
        rtl.read_outputs(cases / "outputs_two_steps.txt", steps)


def test_outputs_of_right_length_read(cases):
    levels = rtl.read_outputs(cases / "outputs_two_steps.txt", 2)
    assert [step["sdo"] for step in levels] == [1, 0]
    assert levels[1]["c0"] == 1 and levels[1]["g15"] == 1 and levels[1]["r0"] == 1


def test_missing_outputs_fail(tmp_path):
    with pytest.raises(rtl.RtlError, match="no outputs were written"):
        rtl.read_outputs(tmp_path / "outputs.txt", 1)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rtl.RtlError, match="iverilog and vvp not on PATH"):
        rtl.run_testbench(tmp_path)
    with pytest.raises(rtl.RtlError, match="iverilog and vvp not on PATH"):
        rtl.run_vectors(rtl.vectors_for(5, 27), tmp_path)


def test_missing_vvp_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    os.symlink(shutil.which("iverilog"), tools / "iverilog")
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(rtl.RtlError, match="^vvp not on PATH"):
        rtl.run_testbench(tmp_path)
