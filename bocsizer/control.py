# XSPICE scan chain and decoder

from bocsizer import banks

DELAY = "10p"

# Ramp the switch gates as a driver would. A 10 ps edge leaves channel charge on an opened
# C unit's bottom plate, and the unit still read as partly engaged a nanosecond later.
GATE_EDGE = "100p"
SUBCKT = "twd_control_xspice"


def ports(design):
    return (["sclk", "sdi", "sle", "srst", "sdo"] + list(banks.SCAN_CHAIN)
            + [f"g{k}" for k in range(16)] + [f"r{k}" for k in range(design.rbank.bits)])


def bridge_models():
    """Bridges between the scan pins, latches and gate lines and their analog nodes at VDDD."""
    return [
        f".model scan_in adc_bridge(in_low={{0.3*vddd}} in_high={{0.7*vddd}} rise_delay={DELAY} fall_delay={DELAY})",
        f".model scan_out dac_bridge(out_low=0 out_high={{vddd}} out_undef={{0.5*vddd}} input_load=1e-15"
        f" t_rise={DELAY} t_fall={DELAY})",
        f".model gate_out dac_bridge(out_low=0 out_high={{vddd}} out_undef={{0.5*vddd}} input_load=1e-15"
        f" t_rise={GATE_EDGE} t_fall={GATE_EDGE})",
    ]


def gate_models():
    return [
        f".model scan_and d_and(rise_delay={DELAY} fall_delay={DELAY} input_load=1e-15)",
        f".model scan_or d_or(rise_delay={DELAY} fall_delay={DELAY} input_load=1e-15)",
        f".model scan_buffer d_buffer(rise_delay={DELAY} fall_delay={DELAY} input_load=1e-15)",
        ".model scan_low d_pulldown(load=1e-15)",
        ".model scan_high d_pullup(load=1e-15)",
    ]


def state_models(initial):
    """A card for each flip-flop and latch, because the initial state is a model parameter."""
    lines = []
    for name, bit in initial.items():
        lines.append(
            f".model flop_{name} d_dff(clk_delay={DELAY} set_delay={DELAY} reset_delay={DELAY} ic={bit}"
            f" rise_delay={DELAY} fall_delay={DELAY} data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)")
        lines.append(
            f".model latch_{name} d_dlatch(data_delay={DELAY} enable_delay={DELAY} set_delay={DELAY}"
            f" reset_delay={DELAY} ic={bit} rise_delay={DELAY} fall_delay={DELAY} data_load=1e-15"
            f" enable_load=1e-15 set_load=1e-15 reset_load=1e-15)")
    return lines


def models(initial):
    """Model cards with every delay written out, since the XSPICE defaults are 1 ns."""
    return bridge_models() + gate_models() + state_models(initial)


def chain():
    """Flip-flops and update latches in chain order; srst sets the bits whose default is 1."""
    default = banks.code_bits(banks.DEFAULT_CCODE, banks.DEFAULT_RCODE)
    lines = []
    data = "dsdi"
    for name in banks.SCAN_CHAIN:
        set_port, reset_port = ("dsrst", "null") if default[name] else ("null", "dsrst")
        lines.append(f"aflop_{name} {data} dsclk {set_port} {reset_port} q_{name} null flop_{name}")
        lines.append(f"alatch_{name} q_{name} dsle {set_port} {reset_port} d{name} null latch_{name}")
        data = f"q_{name}"
    return lines, data


def decoder(design):
    """The thermometer decoder as a sum of minterms of c4 to c1, taken row by row from the table."""
    lines = []
    inputs = ["dc4", "dc3", "dc2", "dc1"]

    # Form one minterm a row
    for key in banks.DECODER_TABLE:
        literals = [name if bit == "1" else f"~{name}" for name, bit in zip(inputs, key)]
        lines.append(f"aminterm_{key} [{' '.join(literals)}] minterm_{key} scan_and")

    # Join the minterms of each output
    for output in range(banks.THERMOMETER_OUTPUTS):
        terms = [f"minterm_{key}" for key, row in banks.DECODER_TABLE.items() if row[output] == "1"]
        node = f"thermometer_{output}"
        if not terms:
            lines.append(f"athermometer_{output} {node} scan_low")
        elif len(terms) == len(banks.DECODER_TABLE):
            lines.append(f"athermometer_{output} {node} scan_high")
        elif len(terms) == 1:
            lines.append(f"athermometer_{output} {terms[0]} {node} scan_buffer")
        else:
            lines.append(f"athermometer_{output} [{' '.join(terms)}] {node} scan_or")

    # Drive each gate: output k to the unit drawn k-th, c0 to the small unit, k bits to the R bank
    drivers = {design.cbank.fill_order[k]: f"thermometer_{k}" for k in range(banks.THERMOMETER_OUTPUTS)}
    drivers[banks.SMALL_UNIT] = "dc0"
    for gate in range(16):
        lines.append(f"adriver_g{gate} {drivers[gate]} gate_g{gate} scan_buffer")
    for bit in range(design.rbank.bits):
        lines.append(f"adriver_r{bit} dk{bit} gate_r{bit} scan_buffer")
    return lines


def parameter_bits():
    """Each scan bit as an expression of the deck's parameters ccode and rcode."""
    bits = {}
    for code, prefix in (("ccode", "c"), ("rcode", "k")):
        for k in range(5):
            bits[f"{prefix}{k}"] = f"{{floor({code}/{2**k})-2*floor({code}/{2**(k + 1)})}}"
    return bits


def subcircuit(design, initial=None):
    """The XSPICE control path, starting at the code pair initial (the default code when None).

    With initial = "parameters" it starts at the code that the deck's .param ccode and rcode give.
    """
    if initial is None:
        initial = (banks.DEFAULT_CCODE, banks.DEFAULT_RCODE)
    start = parameter_bits() if initial == "parameters" else banks.code_bits(*initial)
    lines = [f".subckt {SUBCKT} {' '.join(ports(design))}"]

    # Bridge the scan inputs
    lines.append("ainputs [sclk sdi sle srst] [dsclk dsdi dsle dsrst] scan_in")

    flops, last = chain()
    lines += flops
    lines.append(f"asdo [{last}] [sdo] scan_out")
    lines += decoder(design)

    # Bridge the latch and gate outputs back to VDDD levels
    digital = [f"d{name}" for name in banks.SCAN_CHAIN]
    lines.append(f"alatches [{' '.join(digital)}] [{' '.join(banks.SCAN_CHAIN)}] scan_out")
    gates = [f"g{k}" for k in range(16)] + [f"r{k}" for k in range(design.rbank.bits)]
    lines.append(f"agates [{' '.join('gate_' + g for g in gates)}] [{' '.join(gates)}] gate_out")

    lines += models(start)
    lines.append(f".ends {SUBCKT}")
    return lines


def reference_path(design, initial):
    """The XSPICE chain and decoder alone, their digital inputs on dsclk, dsdi, dsle and dsrst, starting
    at the code pair initial. Each latch and gate line drives a node of its own name at 0 V or 1 V."""
    lines, _ = chain()
    lines += decoder(design)

    # Bridge the latches and gate lines to bit levels
    digital = [f"d{name}" for name in banks.SCAN_CHAIN]
    lines.append(f"alatches [{' '.join(digital)}] [{' '.join(banks.SCAN_CHAIN)}] bit_level")
    gates = [f"g{k}" for k in range(16)] + [f"r{k}" for k in range(design.rbank.bits)]
    lines.append(f"agates [{' '.join('gate_' + g for g in gates)}] [{' '.join(gates)}] bit_level")
    lines.append(f".model bit_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15"
                 f" t_rise={DELAY} t_fall={DELAY})")
    return lines + gate_models() + state_models(banks.code_bits(*initial))
