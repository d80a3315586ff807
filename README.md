# bocsizer

bocsizer sizes the front end of optical-modulator drivers on IHP SG13G2. Its first design is twdriver, a differential distributed amplifier for a segmented Mach-Zehnder modulator. Each stage of twdriver is a pseudo-differential pair of degenerated cascodes, and each emitter is degenerated to ground by a tunable network of a C bank and an R bank. A scan chain loads the two 5-bit codes `ccode` and `rcode`.

This release holds the two tuning-bank cells, the control path that loads them as XSPICE models and Verilog, and the C bank bench. The amplifier's unit cell, the whole core, the transistor-level decoder and scan chain, the amplifier benches and the sizing equations come next, and `signoff/pending` lists each of them.

## The tuning banks

| Cell | Contents | Ports |
|---|---|---|
| `twd_cbank` | 15 thermometer MIM units and one small unit, each in series with an sg13_lv_nmos switch to ground. The bottom plates are labelled `cb0` to `cb15`. | `top`, `gnd`, `g0` to `g15` |
| `twd_rbank` | a fixed rppd in parallel with five binary-weighted rppd branches, each switched by an sg13_lv_nmos to ground | `top`, `gnd`, `r0` to `r4` |

The C bank's code has two parts. Bits 4 to 1 of `ccode` feed a 4-to-15 binary-to-thermometer decoder, whose output k drives the thermometer unit drawn k-th in the design record's fill order. Bit 0 drives the small unit, which is drawn at the smallest MIM that the kit's rules allow, with a switch of half the width. Each code step therefore adds either the small unit or a thermometer unit less the small unit, and both steps are positive.

| Gate | Drives | On when |
|---|---|---|
| `g0` to `g14` | thermometer unit k | `ccode >> 1` is greater than k (through the fill order) |
| `g15` | small unit | bit 0 of `ccode` is set |
| `r0` to `r4` | R bank branch k, of width 2^k times bit 0's | bit k of `rcode` is set |

A gate is on at VDDD. The R bank falls from its `rcode` 0 value to its `rcode` 31 value as the branches' conductances add to the fixed resistor's.

## Loading a code

A 10-bit scan chain holds both codes. Each bit passes from a flip-flop, clocked on the rising edge of `sclk`, to an update latch that is transparent while `sle` is high. `srst` resets both flip-flops and latches to the default code, `ccode` 16 and `rcode` 16, without a clock.

| Port | Direction | Function |
|---|---|---|
| `sclk` | in | shift clock, rising edge |
| `sdi` | in | serial data into the first flip-flop |
| `sle` | in | update latch enable, transparent while high |
| `srst` | in | asynchronous reset to `ccode` 16, `rcode` 16 |
| `sdo` | out | the last flip-flop |

The chain runs from `sdi` through `c0` to `c4` and then `k0` to `k4` to `sdo`. To load a code, you shift the word `rcode * 32 + ccode` in with its MSB first, so that `k4` goes in first and ends next to `sdo`, and then pulse `sle`. Hold `srst` while VDDD comes up, because the latches hold no defined code until it has been asserted.

The decoder turns `c1` to `c4` into the 15 thermometer gates, buffers `c0` onto `g15`, and buffers `k0` to `k4` onto `r0` to `r4`. Its truth table, `DECODER_TABLE` in `bocsizer/banks.py`, and the chain order, `SCAN_CHAIN` beside it, are the one source of the control path. The tool writes the XSPICE models of decoder and chain from them, with every delay set to 10 ps. The Verilog in `rtl/` is checked against them under Icarus, and the XSPICE netlist is compared with the Verilog on the same vectors.

All sizes live in the design record, `design/twdriver.toml`. `make` prints the bank values that the tool computes from it, such as the capacitance at `ccode` 0 and 31, the two step sizes, and the resistance at `rcode` 0 and 31.

## Set-up

You need Python 3.11 or later, GNU make, KLayout, ngspice 45 with XSPICE, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command. Two commands do the rest on a fresh machine.

```
make        # installs the package, builds every layout and netlist into build/, prints the bank values
make test   # runs the tests
```

## Sign-off

The project is signed off by the machine's `signoff` command, which the project needs but does not contain.

```
signoff run signoff/twdriver.toml
```

It runs DRC, LVS and extraction on every cell, compares the committed schematics with the built ones, checks the copy of the locked specification, and judges every row of the specification on the extracted netlists at the three corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, a row each, with its reason.

Sign-off also plants each fault of `tests/faults/` in a copy of the project, rebuilds it, and requires the named row to fail there.

| Fault | What the patch does | Row that must fail |
|---|---|---|
| `swapped_decoder` | swaps thermometer outputs 3 and 4 in the decoder's table | cbank_monotonic |

CI runs `.ci/run`, which builds from source, runs the tests, runs the sign-off whole, prints `signoff/pending`, and fails when the sign-off fails.

## The C bank bench

The bench `cbank` holds the extracted `twd_cbank` and the XSPICE scan chain and decoder. In one transient it shifts each of the 32 codes in through the chain, at a 200 ps clock with `rcode` 16, and then measures the bank for 1 ns. Two 10 mV tones at 10 GHz and 70 GHz drive the top plate, and the capacitance at each tone comes from the top current's component in quadrature with it. Each branch is read from its bottom plate's share of the 10 GHz tone. An engaged plate is held near ground by its switch, while an open one follows the capacitive divider at about half the tone. The deck writes one row a code to `cbank.dat`, and `python3 -m bocsizer.post cbank` prints the figures.

| Figure | Meaning |
|---|---|
| `monotonic_errors` | codes at which the capacitance does not rise from the code below at either tone, or the engaged branches differ from the code map |
| `steps_checked` | code steps that were compared |
| `cbank_min_ff`, `cbank_max_ff` | least and greatest capacitance at 10 GHz |
| `cbank_high_min_ff`, `cbank_high_max_ff` | the same at 70 GHz |
| `least_step_ff`, `greatest_step_ff` | least and greatest step at 10 GHz |
| `least_high_step_ff`, `greatest_high_step_ff` | the same at 70 GHz |
| `step_NN_ff`, `high_step_NN_ff` | the step into code NN at each tone |

The code map engages the first `ccode >> 1` thermometer units of the fill order, and the small unit when bit 0 is set. It is computed from that rule, not from the decoder's table, so a decoder that swaps two outputs shows up as branch errors even though the total still rises.

Before it prints anything, the bench reads the applied code back from the gate levels of every window. A gate above 90 % of VDDD is high and one below 10 % is low. If any window applies a code other than the one under test, or a gate is neither high nor low, the bench prints no figure at all.

The chain starts at the first code under test rather than at reset. Leaving the default code switches eight units off at once, and the charge that their switches leave on the bottom plates was still settling 14 ns later, which lowered the next steps by up to 10 %. For the same reason the XSPICE gate drivers ramp in 100 ps, as a real driver does, rather than in 10 ps.

## Commands

| Command | What it does |
|---|---|
| `bocsizer summary design/twdriver.toml` | checks the design record and prints the bank values |
| `bocsizer netlist design/twdriver.toml` | writes the cell schematics into `build/cells/` and the bench decks into `build/benches/` |
| `python3 -m bocsizer.post cbank --data FILE` | prints the C bank bench's figures from its data file |
| `bocsizer layout design/twdriver.toml twd_cbank` | draws one cell into `build/gds/` with KLayout and the SG13_dev PCells |

A record that cannot be read, has an unknown key, names a kit other than ihp-sg13g2, or breaks a kit rule or a target of its own stops the command with a message that names the problem.

## Repository

| Path | Contents |
|---|---|
| `bocsizer/` | the Python package and its command line |
| `bocsizer/layout/` | the KLayout drawings of the cells |
| `design/twdriver.toml` | the design record |
| `cells/` | committed copies of the generated schematics |
| `benches/` | committed copies of the generated bench decks |
| `rtl/` | the Verilog of the scan chain and decoder, and its Icarus testbenches |
| `signoff/` | the sign-off configuration, the copy of the locked specification, and `pending` |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table and studies |

Generated schematics and decks begin with a line that names their generator. GDS, waveforms and extraction output are never committed.

## Bench notes

These rules hold for every bench.

- Every bench reads the applied code back from the switch gates and prints no figure when it differs from the code under test.
- Signoff asks every deck at the specification's corners to use `{vdd}`. The C bank draws nothing from VCC, so the cbank deck holds a VCC source that feeds nothing and only states the corner's supply.

- `vinpp` is the differential peak-to-peak voltage delivered to the amplifier's matched 2x50 ohm input. The source's open-circuit voltage is twice it. The R_LM bench prints the level that its source delivers into a matched dummy load as `rlm64.vin_vppd`.
- The R_LM runs record the peak Vce of every npn13G2 as `rlm64.vce_peak_v` and print no `rlm64.rlm` when any exceeds 2.0 V, the top of the model's fitted range. The VCAS drop is chosen for this swing, not only for the 2 Vppd of the swing row.
- The decoder and scan chain are drawn as transistor-level cells on VDDD and placed in `twd_core`. The XSPICE models stay as the reference that the C bank bench compares them with.
