# Design record reader

import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# Kit minimum sizes, from the SG13G2 PCell technology parameters
CMIM_MIN_UM = 1.14
CMIM_MAX_UM = 75.0
CMIM_MIN_AREA_UM2 = 1.30
RPPD_MIN_W_UM = 0.5
RPPD_MIN_L_UM = 0.5
NMOS_MIN_W_UM = 0.15
NMOS_MIN_L_UM = 0.13

# npn13G2 model card: emitter count it scales over
NPN_NX = range(1, 11)

# Tolerances of the record's targets
UNIT_TARGET_TOLERANCE = 0.02
SPAN_TOLERANCE = 0.01
LINE_TOLERANCE = 0.05

SCHEMA = {
    "": {"kit": str},
    "cbank": {
        "units": int,
        "unit_target_ff": float,
        "unit_side_um": float,
        "small_side_um": float,
        "switch_w_um": float,
        "small_switch_w_um": float,
        "switch_l_um": float,
        "fill_order": list,
    },
    "rbank": {
        "bits": int,
        "span_ohm": list,
        "fixed_w_um": float,
        "fixed_l_um": float,
        "branch_w_um": float,
        "branch_l_um": float,
        "switch_w_um": float,
        "switch_l_um": float,
        "finger_w_um": float,
    },
    "devices": {
        "switch_on_ohm_um": float,
        "switch_off_ff_per_um": float,
    },
    "cell": {
        "q1_nx": int,
        "q2_nx": int,
        "damp_w_um": float,
        "damp_l_um": float,
        "decoupling_side_um": float,
        "emitter_path_ph": float,
    },
    "amplifier": {
        "stages": int,
        "iref_ma": float,
        "replica_nx": int,
        "follower_nx": int,
        "pulldown_ohm": float,
        "decoupling_pf": float,
        "vcas_drop_v": float,
    },
    "logic": {
        "nmos_w_um": float,
        "pmos_w_um": float,
        "l_um": float,
        "rise_target_ns": float,
        "taper": float,
        "bus_um": float,
        "wire_ff_per_um": float,
        "gate_ff_per_um": float,
        "pmos_sat_ua_per_um": float,
    },
    "line": {
        "base_l_ph": float,
        "collector_l_ph": float,
        "series_ohm": float,
        "base_c_ff": float,
        "collector_c_ff": float,
        "padding_ff": float,
        "stage_input_ff": float,
        "stage_output_ff": float,
        "z0_ohm": float,
        "coupling_pf": float,
    },
}


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Section:
    name: str
    values: dict

    def __getattr__(self, key):
        try:
            return self.values[key]
        except KeyError:
            raise AttributeError(f"[{self.name}] has no key {key}") from None


@dataclass(frozen=True)
class Design:
    path: Path
    kit: str
    cbank: Section
    rbank: Section
    devices: Section
    cell: Section
    amplifier: Section
    logic: Section
    line: Section


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design record") from None
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design record ({error.strerror})") from None
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not a readable TOML record ({error})") from None
    return parse(raw, path)


def parse(raw, path=Path("<record>")):
    sections = {}
    for name, keys in SCHEMA.items():
        table = raw if name == "" else raw.get(name)
        where = "the top level" if name == "" else f"[{name}]"
        if table is None:
            raise DesignError(f"{path}: {where} is missing")
        if not isinstance(table, dict):
            raise DesignError(f"{path}: {where} must be a table")
        values = {}
        for key, kind in keys.items():
            if key not in table:
                raise DesignError(f"{path}: {where} has no {key}")
            values[key] = _typed(table[key], kind, f"{path}: {where} {key}")
        sections[name] = values
    for key in raw:
        known = key in SCHEMA[""] or (key != "" and key in SCHEMA)
        if not known:
            raise DesignError(f"{path}: unknown key {key} at the top level")
    for name in SCHEMA:
        if name == "":
            continue
        for key in raw[name]:
            if key not in SCHEMA[name]:
                raise DesignError(f"{path}: unknown key {key} in [{name}]")
    design = Design(
        path=path,
        kit=sections[""]["kit"],
        cbank=Section("cbank", sections["cbank"]),
        rbank=Section("rbank", sections["rbank"]),
        devices=Section("devices", sections["devices"]),
        cell=Section("cell", sections["cell"]),
        amplifier=Section("amplifier", sections["amplifier"]),
        logic=Section("logic", sections["logic"]),
        line=Section("line", sections["line"]),
    )
    check(design)
    return design


def _typed(value, kind, where):
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{where} must be {kind.__name__}, not {type(value).__name__}")
    if kind is float and not math.isfinite(value):
        raise DesignError(f"{where} must be finite")
    return value


def _at_least(value, least, where):
    if value < least:
        raise DesignError(f"{where} is {value:g}, below the minimum of {least:g}")


def check(design):
    from bocsizer import banks

    path = design.path
    if design.kit != KIT:
        raise DesignError(f"{path}: kit {design.kit} is not supported; only {KIT} is")

    # Check device figures before the values that use them
    for key, value in design.devices.values.items():
        if value <= 0:
            raise DesignError(f"{path}: [devices] {key} must be positive")

    # C bank geometry
    c = design.cbank
    if c.units != 15:
        raise DesignError(f"{path}: [cbank] units is {c.units}; the 4-to-15 decoder needs 15")
    if not all(type(k) is int for k in c.fill_order) or sorted(c.fill_order) != list(range(c.units)):
        raise DesignError(f"{path}: [cbank] fill_order must hold each unit 0 to {c.units - 1} once")
    for key in ("unit_side_um", "small_side_um"):
        _at_least(c.values[key], CMIM_MIN_UM, f"{path}: [cbank] {key}")
        if c.values[key] > CMIM_MAX_UM:
            raise DesignError(f"{path}: [cbank] {key} is {c.values[key]:g}, above the maximum of {CMIM_MAX_UM:g}")
        _at_least(c.values[key] ** 2, CMIM_MIN_AREA_UM2, f"{path}: [cbank] the area of a {key} square")
    for key in ("switch_w_um", "small_switch_w_um"):
        _at_least(c.values[key], NMOS_MIN_W_UM, f"{path}: [cbank] {key}")
    _at_least(c.switch_l_um, NMOS_MIN_L_UM, f"{path}: [cbank] switch_l_um")
    if not math.isclose(c.small_switch_w_um, c.switch_w_um / 2, rel_tol=1e-9):
        raise DesignError(f"{path}: [cbank] small_switch_w_um must be half of switch_w_um")

    # C bank values
    unit = banks.cmim_ff(c.unit_side_um, c.unit_side_um)
    if abs(unit / c.unit_target_ff - 1) > UNIT_TARGET_TOLERANCE:
        raise DesignError(
            f"{path}: [cbank] a unit of {c.unit_side_um:g} um gives {unit:.3f} fF, "
            f"more than {UNIT_TARGET_TOLERANCE:.0%} from unit_target_ff {c.unit_target_ff:g}")
    small, large = banks.step_sizes(design)
    if small <= 0 or large <= 0:
        raise DesignError(
            f"{path}: [cbank] the code steps are {small:.3f} fF and {large:.3f} fF; both must be positive")

    # R bank geometry
    r = design.rbank
    if r.bits != 5:
        raise DesignError(f"{path}: [rbank] bits is {r.bits}; rcode has 5 bits")
    for key in ("fixed_w_um", "branch_w_um"):
        _at_least(r.values[key], RPPD_MIN_W_UM, f"{path}: [rbank] {key}")
    for key in ("fixed_l_um", "branch_l_um"):
        _at_least(r.values[key], RPPD_MIN_L_UM, f"{path}: [rbank] {key}")
    _at_least(r.switch_w_um, NMOS_MIN_W_UM, f"{path}: [rbank] switch_w_um")
    _at_least(r.switch_l_um, NMOS_MIN_L_UM, f"{path}: [rbank] switch_l_um")
    _at_least(r.finger_w_um, NMOS_MIN_W_UM, f"{path}: [rbank] finger_w_um")

    # R bank span
    numbers = [v for v in r.span_ohm if isinstance(v, (int, float)) and not isinstance(v, bool)]
    if len(r.span_ohm) != 2 or len(numbers) != 2:
        raise DesignError(f"{path}: [rbank] span_ohm must be two numbers, [rcode 31, rcode 0]")
    low, high = r.span_ohm
    if not 0 < low < high:
        raise DesignError(f"{path}: [rbank] span_ohm must rise, from rcode 31 to rcode 0")
    for code, target in ((0, high), (2**r.bits - 1, low)):
        value = banks.rbank_ohm(design, code)
        if abs(value / target - 1) > SPAN_TOLERANCE:
            raise DesignError(
                f"{path}: [rbank] rcode {code} gives {value:.3f} ohm, "
                f"more than {SPAN_TOLERANCE:.0%} from {target:g} ohm")

    # Unit cell devices
    cell = design.cell
    for key in ("q1_nx", "q2_nx"):
        if cell.values[key] not in NPN_NX:
            raise DesignError(f"{path}: [cell] {key} is {cell.values[key]}; npn13G2 takes 1 to 10 emitters")
    _at_least(cell.damp_w_um, RPPD_MIN_W_UM, f"{path}: [cell] damp_w_um")
    _at_least(cell.damp_l_um, RPPD_MIN_L_UM, f"{path}: [cell] damp_l_um")
    _at_least(cell.decoupling_side_um, CMIM_MIN_UM, f"{path}: [cell] decoupling_side_um")
    if cell.decoupling_side_um > CMIM_MAX_UM:
        raise DesignError(f"{path}: [cell] decoupling_side_um is {cell.decoupling_side_um:g}, above the maximum of {CMIM_MAX_UM:g}")

    if cell.emitter_path_ph < 0:
        raise DesignError(f"{path}: [cell] emitter_path_ph must not be negative")

    # Amplifier and bias
    amp = design.amplifier
    if amp.stages < 1:
        raise DesignError(f"{path}: [amplifier] stages must be at least 1")
    if amp.iref_ma <= 0:
        raise DesignError(f"{path}: [amplifier] iref_ma must be positive")
    for key in ("replica_nx", "follower_nx"):
        if amp.values[key] not in NPN_NX:
            raise DesignError(f"{path}: [amplifier] {key} is {amp.values[key]}; npn13G2 takes 1 to 10 emitters")
    if cell.q2_nx % amp.replica_nx:
        raise DesignError(
            f"{path}: [amplifier] replica_nx {amp.replica_nx} must divide [cell] q2_nx {cell.q2_nx}, "
            "because the replica's emitter resistor is that many R banks in series")
    for key in ("pulldown_ohm", "decoupling_pf", "vcas_drop_v"):
        if amp.values[key] <= 0:
            raise DesignError(f"{path}: [amplifier] {key} must be positive")

    # Digital cells and gate drivers
    logic = design.logic
    _at_least(logic.nmos_w_um, NMOS_MIN_W_UM, f"{path}: [logic] nmos_w_um")
    _at_least(logic.pmos_w_um, NMOS_MIN_W_UM, f"{path}: [logic] pmos_w_um")
    _at_least(logic.l_um, NMOS_MIN_L_UM, f"{path}: [logic] l_um")
    for key in ("rise_target_ns", "wire_ff_per_um", "gate_ff_per_um", "pmos_sat_ua_per_um"):
        if logic.values[key] <= 0:
            raise DesignError(f"{path}: [logic] {key} must be positive")
    if logic.bus_um < 0:
        raise DesignError(f"{path}: [logic] bus_um must not be negative")
    if logic.taper <= 1:
        raise DesignError(f"{path}: [logic] taper must be above 1")

    # Line model
    line = design.line
    for key in ("base_l_ph", "collector_l_ph", "z0_ohm", "coupling_pf"):
        if line.values[key] <= 0:
            raise DesignError(f"{path}: [line] {key} must be positive")
    for key in ("series_ohm", "base_c_ff", "collector_c_ff", "padding_ff", "stage_input_ff", "stage_output_ff"):
        if line.values[key] < 0:
            raise DesignError(f"{path}: [line] {key} must not be negative")

    # Line impedance of each section on its tap
    taps = (("base", line.base_l_ph, line.stage_input_ff + line.base_c_ff),
            ("collector", line.collector_l_ph, line.stage_output_ff + line.collector_c_ff + line.padding_ff))
    for name, l_ph, tap_ff in taps:
        if tap_ff <= 0:
            raise DesignError(f"{path}: [line] the {name} line has no tap capacitance")
        impedance = math.sqrt(l_ph / tap_ff * 1e3)
        if abs(impedance / line.z0_ohm - 1) > LINE_TOLERANCE:
            raise DesignError(
                f"{path}: [line] the {name} line gives {impedance:.2f} ohm ({l_ph:g} pH on {tap_ff:g} fF), "
                f"more than {LINE_TOLERANCE:.0%} from z0_ohm {line.z0_ohm:g}")


def replica_ratio(design):
    """Stage current over IREF: the replica's emitter resistor is this many R banks in series."""
    return design.cell.q2_nx // design.amplifier.replica_nx


def stage_ma(design):
    return design.amplifier.iref_ma * replica_ratio(design)


def changed(design, section, **values):
    """A copy of the record with some values of one section replaced, checked as a loaded record is."""
    old = getattr(design, section)
    unknown = [key for key in values if key not in old.values]
    if unknown:
        raise DesignError(f"[{section}] has no key {' '.join(unknown)}")
    new = dataclasses.replace(design, **{section: Section(section, {**old.values, **values})})
    check(new)
    return new
