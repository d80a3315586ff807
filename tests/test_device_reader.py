# Device reader

import cmath
import math

import numpy as np
import pytest
from conftest import CASES, ROOT

from bocsizer import device, stage

LIMITS = ROOT / device.LIMITS
BIAS = device.Bias(nx=4, ic_ma=5.5, vce_v=1.3, emitter_v=0.45)
HZ = (2e9, 52e9, 102e9)
MAGNITUDE_TOLERANCE = 0.03
PHASE_TOLERANCE_DEG = 3.0


def corner(name):
    return {c.name: c for c in device.read_corners(LIMITS)}[name]


def printed_values(**changes):
    """Every value one device prints, as ngspice would print them for prefix q2."""
    values = {name: 1.0 for name in device.point_names(["q2"]) if name.startswith("q2_")}
    values.update({f"q2_{name}": value for name, value in changes.items()})
    return values


# Printed values

def test_all_printed_values_read():
    names = ["q2_gm", "q2_re", "rppd_ohm"]
    values = device.parse_printed("q2_gm = 1.43e-01\nq2_re = 5.5\nother = 3\nrppd_ohm = 1155.4\n", names)
    print(values)
    assert values == {"q2_gm": 0.143, "q2_re": 5.5, "rppd_ohm": 1155.4}


@pytest.mark.parametrize("text, message", [
    ("q2_gm = 0.143\n", "no value for q2_re"),
    ("q2_gm = 0.143\nq2_re = 5.5.1\n", "printed q2_re as 5.5.1"),
    ("q2_gm = nan\nq2_re = 5.5\n", "not finite for q2_gm"),
    ("q2_gm = 0.143\nq2_re = inf\n", "not finite for q2_re"),
])
def test_bad_printed_value_fails(text, message):
    print(f"reading {text!r}")
    with pytest.raises(device.DeviceError, match=message):
        device.parse_printed(text, ["q2_gm", "q2_re"])


# Npn parameters

def test_npn_resistances_at_device_temperature():
    # Ambient 100 C plus a 226.85 K rise is 600 K against tnom 300 K, a ratio of 2
    values = printed_values(rise=226.85, tnom=26.85, re=3.0, xre=2.0, rbx=10.0, xrb=1.0,
                            rcx=5.0, rci=7.0, xrc=3.0, gx=0.02, gm=0.2, gpi=0.002)
    q = device.npn(values, "q2", BIAS, 100.0)
    print(f"{q.temp_c:.2f} C: re {q.re_ohm:.6g}, rbx {q.rbx_ohm:.6g}, rcx {q.rcx_ohm:.6g}, "
          f"rci {q.rci_ohm:.6g}, rbi {q.rbi_ohm:.6g} ohm")
    assert q.temp_c == pytest.approx(326.85)
    assert q.re_ohm == pytest.approx(12.0, rel=1e-9)
    assert q.rbx_ohm == pytest.approx(20.0, rel=1e-9)
    assert q.rcx_ohm == pytest.approx(40.0, rel=1e-9)
    assert q.rci_ohm == pytest.approx(56.0, rel=1e-9)
    assert q.rbi_ohm == pytest.approx(50.0, rel=1e-9)


def test_npn_at_nominal_temperature_keeps_resistances():
    q = device.npn(printed_values(rise=0.0, tnom=27.0, re=3.0, xre=2.0, gx=0.02), "q2", BIAS, 27.0)
    print(f"{q.temp_c:.2f} C: re {q.re_ohm:.6g} ohm")
    assert q.re_ohm == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("gm", [0.0, -0.01])
def test_npn_without_gain_fails(gm):
    print(f"gm {gm} S")
    with pytest.raises(device.DeviceError, match="not forward active"):
        device.npn(printed_values(gm=gm), "q2", BIAS, 27.0)


def test_npn_with_least_gain_reads():
    q = device.npn(printed_values(gm=1e-12), "q2", BIAS, 27.0)
    print(f"gm {q.gm_s} S reads")
    assert q.gm_s == 1e-12


# Corners

def test_project_corners():
    corners = device.read_corners(LIMITS)
    for c in corners:
        print(c)
    found = {c.name: (c.process, c.res, c.vdd, c.vddd, c.temp) for c in corners}
    assert found == {
        "tt": ("tt", "typ", 3.6, 1.2, 27.0),
        "slow_hot": ("ss", "wcs", 3.42, 1.08, 100.0),
        "fast_cold": ("ff", "bcs", 3.78, 1.32, -40.0),
    }


@pytest.mark.parametrize("name, message", [
    ("corners_garbled.toml", "do not read"),
    ("corners_without_vddd.toml", "do not read"),
    ("corners_missing.toml", "is missing"),
])
def test_bad_corner_file_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(device.DeviceError, match=message):
        device.read_corners(CASES / name)


def test_header_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(device.DeviceError, match="PDK_ROOT is not set"):
        device.corner_header(corner("tt"))

    # A kit root that holds no ihp-sg13g2 models
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(device.DeviceError, match="is missing"):
        device.corner_header(corner("tt"))
    print("corner_header fails without PDK_ROOT and on nokit")


# Measurement with ngspice

def measure(folder):
    tt = corner("tt")
    devices, passives = device.measure(device.corner_header(tt), {"q2": BIAS}, tt.vddd, tt.temp, folder)
    return devices["q2"], passives


def test_measure_and_cache(tmp_path, monkeypatch):
    first, passives = measure(tmp_path)
    print(f"ngspice: {first}")
    print(f"passives: {passives}")
    assert first.ic_ma == pytest.approx(5.5, rel=0.01)
    assert first.vce_v == pytest.approx(1.3, rel=1e-3)
    assert 0.1 < first.gm_s < 0.25

    # The off switch against the record's figure, which tests/test_devices.py holds to its own deck
    print(f"off switch {passives.switch_off_ff_um:.4f} fF/um")
    assert passives.switch_off_ff_um == pytest.approx(1.0, rel=0.1)

    # Read the second time from the cache; ngspice must not run
    def no_run(*args):
        raise AssertionError("ngspice ran although the cache holds the deck")

    monkeypatch.setattr(device, "run_ngspice", no_run)
    second, cached = measure(tmp_path)
    print(f"cache: {second}")
    assert (second, cached) == (first, passives)


@pytest.mark.parametrize("text, message", [
    ('{"q2_ic": 0.0055, "q2_gm": ', "does not parse"),
    ('{"q2_ic": 0.0055}', "no value for"),
])
def test_broken_cache_fails(tmp_path, text, message):
    measure(tmp_path)
    stored = next(tmp_path.glob("devices_*.json"))
    stored.write_text(text)
    print(f"cache {stored.name} now holds {text!r}")
    with pytest.raises(device.DeviceError, match=message):
        measure(tmp_path)


# Hybrid-pi against an ngspice AC analysis

def ac_deck(header):
    return header + "\n".join([
        f"Vbase b 0 {BIAS.emitter_v + 0.9:g} ac 1",
        "Ecol c lev e 0 1",
        f"Vlev lev 0 {BIAS.vce_v:g}",
        f"Iem e 0 {BIAS.ic_ma * 1e-3:g}",
        "Cbig e 0 1",
        f"X1 c b e 0 npn13G2 Nx={BIAS.nx}",
        ".control",
        "set num_threads=1",
        "set width=250",
        "op",
        f"ac lin {len(HZ)} {HZ[0]:g} {HZ[-1]:g}",
        "let y11 = -i(Vbase)",
        "let y21 = -i(Vlev)",
        "print real(y11) imag(y11) real(y21) imag(y21)",
        ".endc",
        ".end",
    ]) + "\n"


def read_ac(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 6 and words[0].isdigit():
            hz, y11r, y11i, y21r, y21i = map(float, words[1:])
            rows.append((hz, complex(y11r, y11i), complex(y21r, y21i)))
    if [round(hz) for hz, _, _ in rows] != [round(hz) for hz in HZ]:
        pytest.fail(f"ngspice printed {len(rows)} AC rows, not one at each of {HZ}:\n{text[-2000:]}")
    return rows


def compare(name, hz, simulated, model):
    ratio = abs(model) / abs(simulated) - 1
    phase = math.degrees(cmath.phase(model / simulated))
    print(f"{hz / 1e9:5.0f} GHz {name}: ngspice {simulated * 1e3:.4g} mS, model {model * 1e3:.4g} mS "
          f"({ratio:+.2%}, {phase:+.2f} deg)")
    assert abs(ratio) <= MAGNITUDE_TOLERANCE
    assert abs(phase) <= PHASE_TOLERANCE_DEG


def test_hybrid_pi_against_ngspice(tmp_path):
    q2, _ = measure(tmp_path / "point")
    rows = read_ac(device.run_ngspice(ac_deck(device.corner_header(corner("tt"))), tmp_path / "ac", "ac"))

    # Reduce the model with its emitter grounded
    net = stage.Network()
    net.index("base")
    net.index("collector")
    stage.npn_elements(net, q2, "collector", "base", "0", "q2")
    y = net.reduce(["base", "collector"], np.array(HZ))

    for k, (hz, y11, y21) in enumerate(rows):
        compare("y11", hz, y11, y[k, 0, 0])
        compare("y21", hz, y21, y[k, 1, 0])


def test_npn_without_base_current_fails():
    with pytest.raises(device.DeviceError, match="not forward active"):
        device.npn(printed_values(ib=0.0), "q2", BIAS, 27.0)
