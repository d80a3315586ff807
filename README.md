# bocsizer

bocsizer sizes the front end of optical-modulator drivers on IHP SG13G2. Its first design is twdriver, a differential distributed amplifier for a segmented Mach-Zehnder modulator. Each stage of twdriver is a pseudo-differential pair of degenerated cascodes, and each emitter is degenerated to ground by a tunable network of a C bank and an R bank. A scan chain loads the two 5-bit codes `ccode` and `rcode`.

This release holds the two tuning-bank cells. The amplifier's unit cell, the whole core, the decoder and scan chain, the benches and the sizing equations come next, and `signoff/pending` lists each of them.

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

All sizes live in the design record, `design/twdriver.toml`. `make` prints the bank values that the tool computes from it, such as the capacitance at `ccode` 0 and 31, the two step sizes, and the resistance at `rcode` 0 and 31.

## Set-up

You need Python 3.11 or later, GNU make, KLayout, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command. Two commands do the rest on a fresh machine.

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

CI runs `.ci/run`, which builds from source, runs the tests, runs the sign-off whole, prints `signoff/pending`, and fails when the sign-off fails.

## Commands

| Command | What it does |
|---|---|
| `bocsizer summary design/twdriver.toml` | checks the design record and prints the bank values |
| `bocsizer netlist design/twdriver.toml --out build/cells` | writes the cell schematics |
| `bocsizer layout design/twdriver.toml twd_cbank` | draws one cell into `build/gds/` with KLayout and the SG13_dev PCells |

A record that cannot be read, has an unknown key, names a kit other than ihp-sg13g2, or breaks a kit rule or a target of its own stops the command with a message that names the problem.

## Repository

| Path | Contents |
|---|---|
| `bocsizer/` | the Python package and its command line |
| `bocsizer/layout/` | the KLayout drawings of the cells |
| `design/twdriver.toml` | the design record |
| `cells/` | committed copies of the generated schematics |
| `signoff/` | the sign-off configuration, the copy of the locked specification, and `pending` |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | the design review table and studies |

Generated schematics begin with a line that names their generator. GDS, waveforms and extraction output are never committed.

## Bench notes

These rules hold for the benches that are still to be written.

- `vinpp` is the differential peak-to-peak voltage delivered to the amplifier's matched 2x50 ohm input. The source's open-circuit voltage is twice it. The R_LM bench prints the level that its source delivers into a matched dummy load as `rlm64.vin_vppd`.
- The R_LM runs record the peak Vce of every npn13G2 as `rlm64.vce_peak_v` and print no `rlm64.rlm` when any exceeds 2.0 V, the top of the model's fitted range. The VCAS drop is chosen for this swing, not only for the 2 Vppd of the swing row.
- The decoder and scan chain are drawn as transistor-level cells on VDDD and placed in `twd_core`. The XSPICE models stay as the reference that the C bank bench compares them with.
