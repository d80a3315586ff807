# Device parameters from ngspice

import hashlib
import json
import math
import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bocsizer import banks

LIMITS = Path("signoff/twdriver.limits.toml")
ZERO_CELSIUS_K = 273.15

# Reference devices that scale the record's R bank and switch values to a corner
REFERENCE_RPPD = (1.0, 4.225)
REFERENCE_SWITCH = (4.0, 0.13)
REFERENCE_CMIM_UM = 1.64
SWITCH_DRAIN_V = 0.01
OFF_SWITCH_HZ = 10e9
OFF_SWITCH_NAMES = ("switch_off_f", "switch_off_ohm")

NPN_VALUES = ("ic", "ib", "gm", "go", "gpi", "gmu", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")
NPN_MODEL = ("re", "rcx", "rci", "rbx", "cbeo", "cbco", "xre", "xrb", "xrc", "tnom")


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    hbt: str
    vdd: float
    vddd: float
    temp: float


@dataclass(frozen=True)
class Bias:
    """Where one npn13G2 sits: its current, its collector-emitter voltage and its emitter's level."""
    nx: int
    ic_ma: float
    vce_v: float
    emitter_v: float


@dataclass(frozen=True)
class Npn:
    """Small-signal parameters of one npn13G2 at its bias, resistances at the device's temperature."""
    nx: int
    ic_ma: float
    ib_ma: float
    vce_v: float
    vbe_v: float
    temp_c: float
    gm_s: float
    go_s: float
    gpi_s: float
    gmu_s: float
    rbi_ohm: float
    rbx_ohm: float
    re_ohm: float
    rci_ohm: float
    rcx_ohm: float
    cbe_ff: float
    cbex_ff: float
    cbc_ff: float
    cbcx_ff: float
    cbep_ff: float
    ccs_ff: float
    cbeo_ff: float
    cbco_ff: float
    rsub_ohm: float
    csub_ff: float

    @property
    def beta(self):
        """Small-signal current gain, gm over gpi."""
        return self.gm_s / self.gpi_s

    @property
    def beta_dc(self):
        return self.ic_ma / self.ib_ma

    @property
    def rb_ohm(self):
        return self.rbx_ohm + self.rbi_ohm

    @property
    def cpi_ff(self):
        return self.cbe_ff + self.cbex_ff

    @property
    def cmu_ff(self):
        return self.cbc_ff + self.cbcx_ff + self.cbep_ff + self.cbco_ff


@dataclass(frozen=True)
class Passives:
    """Corner values of the record's rppd, switch and MIM, against the values at which the record states them."""
    rppd_ohm: float
    rppd_scale: float
    switch_on_ohm_um: float
    cmim_ff: float
    cmim_scale: float
    resistors: dict = field(default_factory=dict)
    switch_off_ff_um: float = 0.0
    switch_off_ohm_um: float = 0.0


@dataclass(frozen=True)
class Point:
    corner: str
    q2: Npn
    q1: Npn
    replica: Npn
    passives: Passives



def read_corners(path=LIMITS):
    """Corners of the specification, with the kit libraries each one names."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path} is missing")
    try:
        with path.open("rb") as stream:
            raw = tomllib.load(stream)
        corners = []
        for entry in raw["corner"]:
            corners.append(Corner(
                name=entry["name"], process=entry["process"], res=entry.get("res", "typ"),
                cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ"), vdd=float(entry["vdd"]),
                vddd=float(entry["params"]["vddd"]), temp=float(entry["temp"])))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise DeviceError(f"{path}: the corners do not read ({error})") from None
    if not corners:
        raise DeviceError(f"{path} names no corner")
    return corners


def corner_header(corner):
    """Model lines for one corner, written as signoff writes them."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise DeviceError("PDK_ROOT is not set")
    models = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise DeviceError(f"{models} is missing")
    return "\n".join([
        f"* {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".param vddd={corner.vddd:g}",
    ]) + "\n"


def point_deck(header, biases, gate_v, resistors=None):
    """One deck: each npn13G2 held at its bias by an emitter current and a collector that follows the emitter.

    Each entry of resistors holds deck lines that place one resistive network between node NAME_top
    and ground, whose resistance the deck measures at a small voltage. The off switch's drain sits at
    the Q2 emitter's level, where an open bank branch rests.
    """
    resistors = resistors or {}
    lines = ["* device parameters", header.strip(), ""]
    for name, bias in biases.items():
        base = bias.emitter_v + 0.9
        lines += [
            f"Vbase_{name} base_{name} 0 {base:.6g}",
            f"Ecollector_{name} collector_{name} level_{name} emitter_{name} 0 1",
            f"Vlevel_{name} level_{name} 0 {bias.vce_v:.6g}",
            f"Iemitter_{name} emitter_{name} 0 {bias.ic_ma * 1e-3:.6g}",
            f"X{name} collector_{name} base_{name} emitter_{name} 0 npn13G2 Nx={bias.nx}",
        ]
    w, l = REFERENCE_RPPD
    sw, sl = REFERENCE_SWITCH
    off_v = biases["q2"].emitter_v if "q2" in biases else SWITCH_DRAIN_V
    lines += [
        f"Vrppd rppd 0 {SWITCH_DRAIN_V}",
        f"Xrppd rppd 0 0 rppd w={w}u l={l}u",
        f"Vgate gate 0 {gate_v:.6g}",
        f"Vdrain drain 0 {SWITCH_DRAIN_V}",
        f"Xswitch drain gate 0 0 sg13_lv_nmos w={sw}u l={sl}u",
        f"Voff off_drain 0 {off_v:.6g} ac 1",
        f"Xoff off_drain 0 0 0 sg13_lv_nmos w={sw}u l={sl}u",
        f"Xcmim plate 0 cap_cmim w={REFERENCE_CMIM_UM}u l={REFERENCE_CMIM_UM}u",
        "Vplate plate 0 0",
    ]
    for name, network in resistors.items():
        lines += [f"Vresistor_{name} {name}_top 0 {SWITCH_DRAIN_V}", *network]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for name in biases:
        instance = f"@q.x{name}.qnpn13g2"
        model = f"@x{name}:npn13g2_nx_vbic"
        lines += [f"let {name}_{v} = {instance}[{v}]" for v in NPN_VALUES]
        lines += [f"let {name}_{v} = {model}[{v}]" for v in NPN_MODEL]
        lines += [
            f"let {name}_vce = v(collector_{name}) - v(emitter_{name})",
            f"let {name}_terminal = v(base_{name}) - v(emitter_{name})",
            f"let {name}_rise = v(x{name}.t)",
            f"let {name}_rsub = @r.x{name}.rsub[resistance]",
            f"let {name}_csub = @c.x{name}.csub[capacitance]",
        ]
    lines += [
        f"let rppd_ohm = -{SWITCH_DRAIN_V} / i(Vrppd)",
        f"let switch_ohm = -{SWITCH_DRAIN_V} / i(Vdrain)",
        "let cmim_f = @c.xcmim.c1[capacitance]",
    ]
    lines += [f"let {name}_ohm = -{SWITCH_DRAIN_V} / i(Vresistor_{name})" for name in resistors]
    lines += [f"print {name}" for name in point_names(biases, resistors) if name not in OFF_SWITCH_NAMES]

    # Read the off switch as a capacitance in series with a resistance, after the printed operating point
    lines += [
        f"ac lin 1 {OFF_SWITCH_HZ:g} {OFF_SWITCH_HZ:g}",
        f"let switch_off_f = -imag(i(Voff)) / (2 * pi * {OFF_SWITCH_HZ:g})",
        "let switch_off_ohm = -real(i(Voff)) / imag(i(Voff))^2",
        *[f"print {name}" for name in OFF_SWITCH_NAMES],
    ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def point_names(devices, resistors=()):
    names = [f"{name}_ohm" for name in resistors]
    for q in devices:
        names += [f"{q}_{v}" for v in NPN_VALUES + NPN_MODEL]
        names += [f"{q}_vce", f"{q}_terminal", f"{q}_rise", f"{q}_rsub", f"{q}_csub"]
    return names + ["rppd_ohm", "switch_ohm", "cmim_f", *OFF_SWITCH_NAMES]


def parse_printed(text, names):
    """Values that ngspice printed as 'name = number', each required once."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise DeviceError(f"ngspice printed {words[0]} as {words[2]}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise DeviceError(f"ngspice printed no value for {' '.join(missing[:6])}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise DeviceError(f"ngspice printed a value that is not finite for {' '.join(bad)}")
    return values


def npn(values, prefix, bias, ambient_c):
    """An Npn from the printed values, its series resistances scaled to the device's own temperature."""
    v = {name[len(prefix) + 1:]: value for name, value in values.items() if name.startswith(prefix + "_")}
    device_c = ambient_c + v["rise"]
    ratio = (device_c + ZERO_CELSIUS_K) / (v["tnom"] + ZERO_CELSIUS_K)
    if v["gx"] <= 0 or v["gm"] <= 0 or v["gpi"] <= 0 or v["ib"] <= 0:
        raise DeviceError(f"{prefix}: the operating point is not forward active (gm {v['gm']:g} S)")
    return Npn(
        nx=bias.nx, ic_ma=v["ic"] * 1e3, ib_ma=v["ib"] * 1e3, vce_v=v["vce"], vbe_v=v["terminal"], temp_c=device_c,
        gm_s=v["gm"], go_s=v["go"], gpi_s=v["gpi"], gmu_s=v["gmu"], rbi_ohm=1 / v["gx"],
        rbx_ohm=v["rbx"] * ratio ** v["xrb"], re_ohm=v["re"] * ratio ** v["xre"],
        rci_ohm=v["rci"] * ratio ** v["xrc"], rcx_ohm=v["rcx"] * ratio ** v["xrc"],
        cbe_ff=v["cbe"] * 1e15, cbex_ff=v["cbex"] * 1e15, cbc_ff=v["cbc"] * 1e15, cbcx_ff=v["cbcx"] * 1e15,
        cbep_ff=v["cbep"] * 1e15, ccs_ff=v["cbcp"] * 1e15, cbeo_ff=v["cbeo"] * 1e15, cbco_ff=v["cbco"] * 1e15,
        rsub_ohm=v["rsub"], csub_ff=v["csub"] * 1e15)


def passives(values, resistors=()):
    w, l = REFERENCE_RPPD
    if min(values["rppd_ohm"], values["switch_ohm"], values["cmim_f"], values["switch_off_f"],
           values["switch_off_ohm"]) <= 0:
        raise DeviceError("the reference rppd, switch, off switch or MIM reads a value that is not positive")
    for name in resistors:
        if values[f"{name}_ohm"] <= 0:
            raise DeviceError(f"the {name} network reads {values[f'{name}_ohm']:g} ohm")
    cmim = values["cmim_f"] * 1e15
    return Passives(
        rppd_ohm=values["rppd_ohm"], rppd_scale=values["rppd_ohm"] / banks.rppd_ohm(w, l),
        switch_on_ohm_um=values["switch_ohm"] * REFERENCE_SWITCH[0],
        cmim_ff=cmim, cmim_scale=cmim / banks.cmim_ff(REFERENCE_CMIM_UM, REFERENCE_CMIM_UM),
        resistors={name: values[f"{name}_ohm"] for name in resistors},
        switch_off_ff_um=values["switch_off_f"] * 1e15 / REFERENCE_SWITCH[0],
        switch_off_ohm_um=values["switch_off_ohm"] * REFERENCE_SWITCH[0])


def run_ngspice(deck, folder, name):
    """Run one deck in folder on one thread and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    # Load the kit's compiled models from its own start-up file, unless signoff has set one up
    environment = dict(os.environ, PDK="ihp-sg13g2")
    if not environment.get("SPICE_USERINIT_DIR"):
        kit = environment.get("PDK_ROOT")
        start = Path(kit or "") / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not kit or not start.is_file():
            raise DeviceError(f"the kit's ngspice start-up file {start} is missing")
        shutil.copyfile(start, folder / ".spiceinit")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=600)
    except FileNotFoundError:
        raise DeviceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DeviceError(f"{path} ran past 600 s") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DeviceError(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")
    return result.stdout


def measure(header, biases, gate_v, ambient_c, folder, cache=True, resistors=None):
    """Npn parameters of each bias and the corner's passives, cached in folder by the deck's text."""
    resistors = resistors or {}
    deck = point_deck(header, biases, gate_v, resistors)
    names = point_names(biases, resistors)
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    stored = Path(folder) / f"devices_{key}.json"
    if cache and stored.is_file():
        try:
            values = json.loads(stored.read_text())
        except json.JSONDecodeError:
            raise DeviceError(f"{stored} does not parse; delete it") from None
        values = parse_printed("\n".join(f"{k} = {v!r}" for k, v in values.items()), names)
    else:
        values = parse_printed(run_ngspice(deck, folder, f"devices_{key}"), names)
        stored.parent.mkdir(parents=True, exist_ok=True)
        stored.write_text(json.dumps(values, indent=1) + "\n")
    devices = {name: npn(values, name, bias, ambient_c) for name, bias in biases.items()}
    return devices, passives(values, resistors)

