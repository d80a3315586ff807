# bocsizer

bocsizer sizes the front end of optical-modulator drivers on IHP SG13G2. Its first design is twdriver, a differential distributed amplifier for a segmented Mach-Zehnder modulator. Each stage of twdriver is a pseudo-differential pair of degenerated cascodes, and each emitter is degenerated to ground by a tunable network of a C bank and an R bank. A scan chain loads the two 5-bit codes `ccode` and `rcode`.

This release holds the two tuning-bank cells, the amplifier's unit cell, the scan chain and decoder as transistor-level cells (with XSPICE models and Verilog of the same control path as references), the C bank bench, the scan and drive benches of the control cells, the amplifier's AC bench, and the sizing tool that predicts the amplifier's gain and bandwidth. The whole core, the top cell that places the control beside it, and the large-signal benches come next, and `signoff/pending` lists each of them.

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

## The unit cell

`twd_cell` is one stage of the amplifier. Each half is a cascode of two npn13G2: Q2 takes the input on its base, and Q1, with its base on VCAS, delivers the output current on its collector. Q2's emitter is degenerated to ground by its own C bank and R bank, both on the same gates as the other half's. Each Q1 base has its own damping resistor from VCAS and its own decoupling MIM to ground, so the two halves share nothing at the cascode bases. A half inverts, so the half driven by `inp` feeds `outn`, and `outp` follows `inp`.

| Port | Function |
|---|---|
| `inp`, `inn` | bases of the two Q2, on the base lines |
| `outp`, `outn` | collectors of the two Q1, on the collector lines |
| `vcas` | cascode bias, through each half's damping resistor |
| `gnd` | emitter return of both banks, the substrate and the decoupling MIMs |
| `g0` to `g15` | C bank gates of both halves |
| `r0` to `r4` | R bank gates of both halves |

The layout stacks the two halves about a horizontal axis, with every bank's gates facing it, so each gate of one half meets its twin across the axis. Each half's C bank and R bank sit side by side, and Q2 sits against the R bank's top bus, with its emitter joined to the C bank's top plates by a TopMetal1 strap. The cell measures 127.7 um by 51.0 um and is extracted with wiring resistance (`parasitics = "rc"`). The design record estimates the emitter path at 28 pH, from its drawn length.

| Record entry | Value |
|---|---|
| Q2 and Q1 | npn13G2, Nx = 4 |
| damping resistor | rppd 10 um by 0.5 um, 20 ohm |
| decoupling MIM | cap_cmim 14 um square, 0.30 pF |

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

## The control cells

`twd_scan` and `twd_decoder` are the drawn control path. Both are built on VDDD from sg13_lv_nmos and sg13_lv_pmos PCells at the kit's least length, with ntap1 and ptap1 under the rails, and neither uses a kit standard cell. `bocsizer/logic.py` describes them as transistor netlists. The tool writes each schematic from that description, and `bocsizer/layout/digital.py` draws each layout from the same description, so the two always agree.

| Cell | What it is |
|---|---|
| `twd_inv` | inverter, nmos 0.5 um and pmos 1.0 um |
| `twd_nand2` | NAND2 with its series nmos doubled |
| `twd_nor2` | NOR2 with its series pmos doubled |
| `twd_tgate` | transmission gate that passes `a` to `y` while `en` is high and `enb` low |
| `twd_latch` | transparent while `en` is high. A transmission gate passes `d`, a second one closes the loop through two NOR2, `set` forces `q` high and `reset` forces it low and wins |
| `twd_flop` | master-slave flip-flop on the rising edge of `clk`, two latches with the same `set` and `reset`, and its own clock inverter |
| `twd_driveN` | inverter of N fingers of the unit widths, for drivers and buffers |

Each cell is drawn once and placed as an instance. A cell of transistors is a row cell with `gnd` on Metal1 at the bottom, the nmos, the pmos in an NWell strip and `vddd` on Metal1 at the top, 6.27 um high. A cell of instances abuts its children and runs its nets in a channel above them, a Metal3 track a net and a Metal2 column a pin, with nets whose spans do not overlap sharing a track. Its ports leave at its top edge, so it is again a row cell.

`twd_scan` holds ten flip-flops in the order `SCAN_CHAIN` and ten update latches. A bit whose default is 1 takes the buffered `srst` on its `set` input, and the others take it on `reset`. The clock, reset and update enable are each buffered once for all ten bits by two inverters of 3 and 12, 2 and 6, and 4 and 4 units, because each line carries 120 fF to 210 fF of wiring. With unit buffers the extracted chain failed the scan bench at tt and slow_hot. `sdo` is the last flip-flop through two unit inverters.

`twd_decoder` buffers each input by two unit inverters, which also give the complement. Each thermometer output is the least sum of products of its column of `DECODER_TABLE`, found by Quine-McCluskey and built from NAND2, NOR2 and inverters, with common products shared. A patch of the table therefore changes the decoder's schematic and layout together. Output k drives `g` of the unit that `fill_order` names k-th, `c0` drives `g15`, and `k0` to `k4` drive `r0` to `r4`.

| Cell | Size | Area | Transistors (fingers) | Wiring |
|---|---|---|---|---|
| `twd_scan` | 247.7 um by 12.4 um | 3079 um^2 | 396 (446) | 865 fF |
| `twd_decoder` | 205.4 um by 16.0 um | 3276 um^2 | 284 (568) | 844 fF |

The areas and wiring are signoff's figures from the run of `signoff run signoff/twdriver.toml --only drc,lvs,pex` that drew these layouts.

### Gate drivers

Each of the 21 outputs ends in a tapered chain of inverters with an even count of stages. The last stage is sized by the tool so that C V / I is `rise_target_ns`, 0.5 ns, where C is the line's full load and I is the pmos saturation current at slow_hot. The full load is the switch gates that the line drives in every stage's two banks, and on `r0` to `r4` also in the replica's four R bank copies, plus a bus of 1000 um at 0.2 fF a micrometre. That allows for a line along the whole core with a tap at each stage. Each earlier stage is smaller by at most the `taper` of 4.

| Lines | Stages, in unit inverters | Full load | Rise at slow_hot |
|---|---|---|---|
| `g0` to `g14` | 2, 5 | 276 fF | 588 ps to 594 ps |
| `g15` | 2, 5 | 238 fF | 510 ps |
| `r0` | 2, 5 | 251 fF | 535 ps |
| `r1` | 2, 6 | 301 fF | 538 ps |
| `r2` | 3, 8 | 402 fF | 509 ps |
| `r3` | 3, 11 | 604 fF | 526 ps |
| `r4` | 2, 4, 9, 19 | 1009 fF | 477 ps |

The rises are from the bench `drive` on the extracted `twd_decoder`, in the run `signoff sim signoff/twdriver.toml drive -j 3`. The bench steps every input high at once, so that all 21 lines rise, with each line on its real switch gates in every bank and an ideal 200 fF capacitor for the bus. `python -m bocsizer.benches drive` reads each line's rise from 10 % to 90 % of VDDD and prints `rise_max_ns`, the slowest, with `lines_checked`, the count of lines read, and each line's `rise_NAME_ns`. The project's own rows decoder_rise (at most 1 ns) and decoder_lines (at least 21) hold them at every corner. The slowest line rose in 394 ps at tt and 260 ps at fast_cold.

A second run of the same deck times a code update. It starts at `ccode` 15 and `rcode` 16 and updates the `ccode` to 16 and back, 3.5 ns apart. The update from 15 to 16 flips `c0` to `c4` together, and 19 lines should keep their level through each update. The bench reads, for each update, every line's settling time from the input edge to its last exit from the band of its final level, and the extreme level of every line that should hold.

| Figure | Meaning |
|---|---|
| `hold_errors` | line and update pairs where a holding line leaves its band, below 90 % of VDDD holding high or above 10 % holding low |
| `hold_pairs_checked` | line and update pairs read, 38 |
| `hold_high_min_v`, `hold_low_max_v` | least level of a line holding high, greatest of a line holding low |
| `hold_BEFORE_AFTER_NAME_v` | each holding line's extreme in one update |
| `update_settle_max_ns`, `settle_BEFORE_AFTER_NAME_ns` | the slowest settling time, and each line's |

The project's rows decoder_update_hold (`hold_errors` at most 0) and decoder_update_coverage (at least 38) hold them. In the run `signoff sim signoff/twdriver.toml drive -j 3`, decoder_update_hold failed at every corner, and it stands in `signoff/pending`. In the update from 16 to 15, `g8`, which holds low, rose to 0.84 V at tt, 0.72 V at slow_hot and 1.13 V at fast_cold, where `g9` and `g10` left the band as well. The lines settled within 1.55 ns, 2.49 ns and 1.09 ns. The skew between the decoder's input buffers lets a thermometer output glitch while `c1` to `c4` change together. These figures are for inputs that change together. Driven by `twd_scan`, whose update latches rise before they fall, the decoder passes through a false code, and `g8` to `g14` switch fully. The row therefore waits for `twd_top`, whose control path is to decode ahead of the update latches. The update run steps at 10 ps, the coarsest step whose figures kept within 5 mV and 10 ps of a run at 5 ps at every corner, while the rise run keeps 5 ps.

`tests/test_decoder.py` runs the same deck on the schematic at slow_hot, where `g0` rose in 581 ps. That is 1.18 times the hand figure C V / I of 494 ps, because the pmos current falls as the line rises, and the test holds the ratio between 0.8 and 1.4. The record's gate charge of 1.58 fF a micrometre and pmos current of 120.6 uA a micrometre are held to ngspice within 2 % by `tests/test_drivers.py`. The model gives less gate charge a micrometre to switches of several fingers (1.23 fF at 8 fingers), so the upper R bank lines carry some margin. The same test module runs the decoder schematic at slow_hot by operating points at its 16 inputs and compares all 21 outputs with the XSPICE decoder.

## Set-up

You need Python 3.11 or later, GNU make, KLayout, ngspice 45 with XSPICE, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command. Two commands do the rest on a fresh machine.

```
make        # installs the package, builds every layout and netlist into build/, prints the bank values
make test   # runs the tests
```

`make` installs the package into the clone's own virtual environment, `build/venv`, and never into the Python you start it with. The environment takes numpy and KLayout from your system where it has them, and every target and test runs from it. To run the tool by hand, you call `build/venv/bin/bocsizer`, or you enter the environment with `. build/venv/bin/activate` and call `bocsizer`. A second clone on the same machine builds its own `build/venv`, and `make` in a copied clone replaces the copied environment with one of its own. To build with another Python, you remove `build/venv` and run `make PYTHON=/usr/bin/python3`, for example.

## Sign-off

The project is signed off by the machine's `signoff` command, which the project needs but does not contain.

```
signoff run signoff/twdriver.toml
```

It runs DRC, LVS and extraction on every cell, compares the committed schematics with the built ones, checks the copy of the locked specification, and judges every row of the specification on the extracted netlists at the three corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, a row each, with its reason.

Each bench's post line and the agreement bench's command call `build/venv/bin/python`, so sign-off runs them in the clone's own environment. Sign-off also plants each fault of `tests/faults/` in a copy of the project, rebuilds it, and requires the named row to fail there. The copy takes the project's `build/venv` with its paths pointed at the copy, and `make` there keeps it as long as it imports the copy's own package.

| Fault | What the patch does | Row that must fail |
|---|---|---|
| `swapped_decoder` | swaps thermometer outputs 3 and 4 in the decoder's table | cbank_monotonic |
| `miswired_decoder` | wires thermometer outputs 3 and 4 of the drawn decoder to each other's lines, leaving the table | decoder_agreement |
| `scan_reset_default` | resets scan bit `c0` to 1 instead of its default 0, in both the flip-flop and the latch | scan_errors |
| `weak_r4_driver` | gives the `r4` line a driver of 2 and 6 unit inverters, as `r1` has, in place of 2, 4, 9 and 19 | decoder_rise |

The two decoder faults fail different rows. `swapped_decoder` changes the table, from which both the XSPICE decoder and `twd_decoder` are built, so the two still agree and decoder_agreement holds. The engaged branches at `ccode` 8 and 9 then differ from the code map, which comes from the thermometer rule and the fill order, and cbank_monotonic fails. `miswired_decoder` leaves the table alone, so the drawn lines differ from the XSPICE lines at `ccode` 8 and 9 and decoder_agreement fails. The same branches also break the code map, so cbank_monotonic would fail too, but the fault check runs only the row that the fault names.

CI runs `.ci/run`, which builds from source, runs the tests, runs the sign-off whole, prints `signoff/pending`, and fails when the sign-off fails.

## The C bank bench

The bench `cbank` reads the extracted `twd_cbank` at each of the 32 codes that the XSPICE scan chain loads, through the extracted `twd_decoder`. Its deck runs two circuits in one ngspice session.

1. The XSPICE chain and decoder alone, which the deck's control section builds with `circbyline`, shift in the 32 codes at a 100 ps clock and latch each with an `sle` pulse. The scan inputs are digital events that an XSPICE `d_source` reads from `build/benches/cbank_scan.txt`, which `make` writes beside the deck. A slot's `rcode` equals its `ccode`, so that every R bank gate goes both high and low. The chain starts at the complement of the first code, so that no slot reads right without being shifted. The deck averages each latch and each XSPICE gate line over the last 100 ps of its 1.5 ns slot. This circuit holds no device of the kit and its delays are fixed, so it gives the same words at every corner.
2. The deck's own circuit holds `twd_decoder`, with each line on its full load, and `twd_cbank`, with its gates on sources of their own. A `g` line carries the switch gates of all twelve C banks and an `r` line those of the twelve R banks and the replica's four copies, as sg13_lv_nmos instances, and every line carries the 200 fF bus estimate. Each decoder input is a B-source at VDDD times its latch's level in the slot that the source `Vslot` selects. A DC sweep of `Vslot` over the slots gives every line's level at every code, each point starting from the one before.
3. The decoder is then powered down, and for each slot the bank's gate sources take the levels that the drawn lines had. An AC analysis at 10 GHz, 40 GHz and 70 GHz reads the bank. The capacitance at 10 GHz and at 70 GHz comes from the top current's part in quadrature with the top voltage. Each branch is read from its bottom plate's share of the top voltage at 10 GHz. An engaged plate is held near ground by its switch, while an open one follows the capacitive divider at about half the top voltage.

The deck writes one row a code to `cbank.dat`, and `python -m bocsizer.benches cbank` prints the figures.

| Figure | Meaning |
|---|---|
| `decoder_mismatches` | decoder lines that failed the comparison below, over all codes |
| `decoder_outputs_checked` | C bank lines compared, 16 at each code |
| `decoder_rbank_outputs_checked` | R bank lines compared, 5 at each code |
| `monotonic_errors` | codes at which the capacitance does not rise from the code below at either frequency, or the engaged branches differ from the code map |
| `steps_checked` | code steps that were compared |
| `cbank_min_ff`, `cbank_max_ff` | least and greatest capacitance at 10 GHz |
| `cbank_high_min_ff`, `cbank_high_max_ff` | the same at 70 GHz |
| `least_step_ff`, `greatest_step_ff` | least and greatest step at 10 GHz |
| `least_high_step_ff`, `greatest_high_step_ff` | the same at 70 GHz |
| `step_NN_ff`, `high_step_NN_ff` | the step into code NN at each frequency |

A drawn line reads high above 90 % of VDDD and low below 10 %, and an XSPICE line or a latch reads 1 above 0.9 V and 0 below 0.1 V. A line is a mismatch when the drawn one reads neither, when it differs from the XSPICE line, or when the XSPICE line differs from the decoder's table at the code under test. The R bank lines count in `decoder_mismatches` like the C bank lines, but they are counted apart in `decoder_rbank_outputs_checked`, so that `decoder_outputs_checked` counts only the 512 C bank lines that the project's row decoder_coverage asks for. The row decoder_agreement holds `decoder_mismatches` to 0.

The code map engages the first `ccode >> 1` thermometer units of the fill order, and the small unit when bit 0 is set. It is computed from that rule, not from the decoder's table, so a decoder that swaps two outputs shows up as branch errors even though the total still rises.

The bench reads the code back twice. First it reads the word that the chain latched in each slot, and prints no figure at all when a latch reads neither 0 nor 1 or the word differs from the code under test. A missing event file fails there, because ngspice reports it and runs on with the chain at its first state, and so does a word writer that sends the bits in the wrong order. Then it prints the decoder's figures and reads the code from the drawn lines, and prints no figure of the bank when that code differs from the code under test.

In the run `signoff sim signoff/twdriver.toml cbank -j 3` on the deck of this section, the rows decoder_agreement, decoder_coverage, cbank_monotonic and cbank_coverage were met at the three corners. The capacitance at 10 GHz ran from 39.15 fF to 73.86 fF at tt, 41.40 fF to 79.67 fF at slow_hot and 37.04 fF to 67.75 fF at fast_cold, with steps of 1.05 fF to 1.15 fF at tt.

`tests/test_benches_cbank.py` runs the deck on the schematic at tt with `ccode` 0 to 4. The 10 GHz steps lie within 10 % of the hand calculation and the totals within 3 % of an AC analysis of `twd_cbank` alone with the gates set from the table. It also runs the deck on event files from a copy of the package whose word writer sends the bits in chain order, `tests/cases/reversed_scan_word.patch`. The chain then latches `ccode` 1 as 16 and 2 as 8, the drawn lines apply the same wrong codes, and the bench prints no figure.

The bank is read with the decoder unpowered because every AC analysis begins with an operating point from scratch. On the extracted decoder that took about 68 Newton iterations with source stepping, about 0.5 s at slow_hot, and with the decoder unpowered it takes about 5. The gate sources hold the levels that the drawn lines had, and at slow_hot the totals and plate shares read within 0.14 % of an earlier deck that read the bank on the decoder's own lines. A code update's timing is the drive bench's.

## The scan bench

The bench `scan` holds the extracted `twd_scan` and the XSPICE chain on the same `sclk`, `sdi`, `sle` and `srst` sources, with a 2 ns clock at 50 % duty. It runs this pattern.

1. `srst` is high from the start and is then released.
2. Word A, `ccode` 13 and `rcode` 18, is shifted in and latched with an `sle` pulse.
3. Its complement is shifted in and latched, while `sdo` shows A.
4. A is shifted in again with `sle` low, while `sdo` shows the complement. The latches must keep the complement, which differs from A in every bit.
5. `srst` is pulsed from that state.
6. Ten clocks with `sdi` and `sle` low shift the flip-flops' reset word out at `sdo`.

Each sample is a level's mean over the 100 ps before its time. The deck reads the ten latch outputs after each update, after the shift with `sle` low and after the reset, and `sdo` before each clock of the last three shifts, and writes a row a sample to `scan.dat`. `python -m bocsizer.benches scan` counts a bit as an error when the chain under test reads neither above 90 % nor below 10 % of VDDD, when it differs from the XSPICE chain, or when the XSPICE chain differs from the pattern that the tool computes. It prints a line for each failing bit.

| Figure | Meaning |
|---|---|
| `errors` | bits that failed the check |
| `bits_checked` | bits compared, 40 latch bits and 30 `sdo` bits |

The rows scan_errors (at most 0) and scan_coverage (at least 60) of the project's own hold these figures at every corner. The run `signoff sim signoff/twdriver.toml scan -j 3` gave 0 errors in 70 bits at tt, slow_hot and fast_cold. A clock of 1 ns a bit failed at slow_hot after extraction, and 1.5 ns passed, so 2 ns leaves margin.

## The amplifier bench

The bench `ac` joins six extracted `twd_cell` stages with line sections, as the amplifier will be built. Each stage taps both base lines and both collector lines. A section is a series inductance and resistance with shunt capacitance at each tap, and the collector taps are padded so that a collector section has the delay of a base section. The source is AC-coupled through 2x50 ohm. The base lines end in 50 ohm on the bias node, and the collector lines have a 50 ohm back termination and the 50 ohm load, both to VCC.

| Line entry | Value |
|---|---|
| base and collector inductance | 70 pH a section |
| series resistance | 0.5 ohm a section |
| stage input, stage output | 28 fF, 11.8 fF |
| collector padding | 16.2 fF a tap |
| impedance, delay, cutoff | 50 ohm, 1.40 ps, 227 GHz |

The stage capacitances are the sizing tool's figures for the extracted cell at tt and the default code, at 50 GHz. `bocsizer summary` prints the line figures from the record.

A beta-helper replica sets the bias node. IREF, 1.5 mA, feeds a replica half-stage of Nx = 1 devices whose emitter resistor is four copies of the R bank in series, on the same gates, so a stage of Nx = 4 carries four times IREF. The replica has its own cascode on VCAS, so that its Q2 sits at the stage's Vce. Two emitter followers drive the bias node from the replica's collector, the node `reference`. Each has an rppd pull-down on its emitter, and a diode-connected npn13G2 feeds the second one's collector. The table names every element of the network. VCAS is a source at VCC less 1.35 V.

| Element | Device | Collector, or first end | Base | Emitter, or second end |
|---|---|---|---|---|
| IREF | current source, 1.5 mA | VCC | | `reference` |
| replica cascode | npn13G2, Nx = 1 | `reference` | VCAS | `replica_middle` |
| replica Q2 | npn13G2, Nx = 1 | `replica_middle` | `bias` | four R bank copies to ground |
| level follower | npn13G2, Nx = 1 | VCC | `reference` | `level` |
| level pull-down | rppd, 2 kohm | `level` | | ground |
| bias follower | npn13G2, Nx = 1 | `follower` | `level` | `bias` |
| collector diode | npn13G2, Nx = 1 | VCC | VCC | `follower` |
| bias pull-down | rppd, 2 kohm | `bias` | | ground |
| decoupling | capacitor, 100 pF | `bias` | | ground |

The collector diode keeps the bias follower's collector from swinging, so that the loop through the replica, both followers and the decoupled bias node rings down after a kick (see the kick bench below). It also holds the bias follower's Vce to the level follower's. The replica's transistors and resistors are kit devices in the bench, and `twd_core` will hold them. IREF, the bias node's decoupling and the 100 pF input coupling capacitors are ideal elements of the bench.

The bench starts the XSPICE chain at the code under test with `sle` high, runs one operating point and one sweep from 2 GHz to 300 GHz, and `python -m bocsizer.benches ac` prints the figures after the code readback.

| Figure | Meaning |
|---|---|
| `gain_db` | magnitude of Sdd21 at 2 GHz, the sweep's first point |
| `bw_ghz` | first frequency above 2 GHz where Sdd21 is 3 dB below its 2 GHz value, interpolated in dB over log frequency |
| `peaking_db` | highest Sdd21 below the 3-dB frequency over its 2 GHz value |
| `power_w` | power from VCC, VCAS (counted at VCC) and VDDD, load terminations included |
| `stage_ma`, `stage_min_ma`, `stage_max_ma` | mean, least and greatest half-stage collector current |
| `stage_over_iref` | mean half-stage current over IREF |
| `q1_vce_min_v`, `q1_vce_max_v` | least and greatest resting Vce of Q1 |
| `applied_ccode`, `applied_rcode` | the code that the gates apply |

The run `signoff sim signoff/twdriver.toml ac -j 2` on the extracted cells, with the 70 pH lines and the bias network above, gave these figures.

| Corner | ccode, rcode | Gain | Bandwidth | Peaking | Power | Stage current | Q1 Vce |
|---|---|---|---|---|---|---|---|
| tt | 0, 0 | 13.33 dB | 150.6 GHz | 1.43 dB | 0.249 W | 5.49 mA | 1.40 V |
| tt | 0, 31 | 14.59 dB | 131.5 GHz | 0.00 dB | 0.249 W | 5.50 mA | 1.40 V |
| tt | 31, 0 | 13.34 dB | 146.9 GHz | 1.89 dB | 0.249 W | 5.49 mA | 1.40 V |
| tt | 31, 31 | 14.59 dB | 130.1 GHz | 0.25 dB | 0.249 W | 5.50 mA | 1.40 V |
| slow_hot | 0, 0 | 12.04 dB | 106.9 GHz | 0.30 dB | 0.233 W | 5.39 mA | 1.38 V |
| slow_hot | 0, 31 | 13.12 dB | 91.5 GHz | 0.00 dB | 0.232 W | 5.38 mA | 1.38 V |
| slow_hot | 31, 0 | 12.05 dB | 105.9 GHz | 0.67 dB | 0.233 W | 5.39 mA | 1.38 V |
| slow_hot | 31, 31 | 13.12 dB | 93.0 GHz | 0.00 dB | 0.232 W | 5.38 mA | 1.38 V |
| fast_cold | 0, 0 | 14.61 dB | 194.9 GHz | 3.18 dB | 0.262 W | 5.52 mA | 1.43 V |
| fast_cold | 0, 31 | 16.02 dB | 192.9 GHz | 1.23 dB | 0.263 W | 5.53 mA | 1.43 V |
| fast_cold | 31, 0 | 14.61 dB | 193.2 GHz | 3.51 dB | 0.262 W | 5.52 mA | 1.43 V |
| fast_cold | 31, 31 | 16.02 dB | 190.7 GHz | 1.62 dB | 0.263 W | 5.53 mA | 1.43 V |

The greatest peaking, 3.51 dB at fast_cold, lies near 115 GHz, above the bandwidth row and below the lines' 227 GHz cutoff. With the earlier 62.5 pH lines it was 2.90 dB there.

The stages carry 3.59 to 3.69 times IREF rather than four times. The extracted cell adds about 0.9 ohm of emitter wiring and 1.6 ohm of ground return to each R bank, and the replica's copies of the R bank are schematic resistors without that wiring.

## The kick bench

The bench `kick` checks that the bias loop rings down. It is the ac bench's amplifier with both source inputs pulsed together, 0.1 V for 30 ps at 1 ns, so that only the common mode and the bias loop move. A transient runs to 40 ns at a 20 ps maximum step with KLU, and `python -m bocsizer.benches kick` reads the node `reference`, the replica's collector, where the loop swings most.

| Figure | Meaning |
|---|---|
| `reference_early_mv`, `reference_middle_mv`, `reference_late_mv` | peak-to-peak swing of `reference` from 3 ns to 8 ns, 18 ns to 23 ns and 35 ns to 40 ns |
| `decay` | the late swing over the middle one, and 0 when the late swing is under 2 uV, where the loop has settled |
| `common_late_mv` | peak-to-peak swing of the outputs' common mode from 35 ns to 40 ns |
| `bias_vce_min_v`, `bias_vce_max_v` | least and greatest resting Vce of the bias network's npn13G2, the collector diode included |
| `applied_ccode`, `applied_rcode` | the code that the gates apply |

The bench stops with an error when the kick moves `reference` by less than 1 mV from 3 ns to 8 ns, since it would then be reading a node that the loop does not move. The project's own rows hold its figures.

| Row | Figure | Limit | Where |
|---|---|---|---|
| bias_decay | `decay` | at most 0.5 | every corner, `ccode` 0, `rcode` 0 and 31 |
| bias_decay_mc | `decay` | at most 0.5 | tt with VCC 3.42 V and VDDD 1.08 V, the Monte Carlo's supplies, code 16, 16 |
| bias_vce | `bias_vce_max_v` | at most 2.0 V | as bias_decay |
| bias_vce_floor | `bias_vce_min_v` | at least 0.4 V | as bias_decay |

The run `signoff sim signoff/twdriver.toml kick -j 4` gave these figures.

| Corner | ccode, rcode | 3 to 8 ns | 18 to 23 ns | 35 to 40 ns | decay | Bias Vce |
|---|---|---|---|---|---|---|
| tt | 0, 0 | 14.86 mV | 0.0360 mV | 0.0047 mV | 0.131 | 0.85 V to 1.76 V |
| tt | 0, 31 | 22.61 mV | 0.0359 mV | 0.0046 mV | 0.128 | 0.85 V to 1.78 V |
| slow_hot | 0, 0 | 20.15 mV | 0.0387 mV | 0.0053 mV | 0.136 | 0.82 V to 1.64 V |
| slow_hot | 0, 31 | 24.95 mV | 0.0389 mV | 0.0052 mV | 0.134 | 0.82 V to 1.66 V |
| fast_cold | 0, 0 | 6.42 mV | 0.0297 mV | 0.0034 mV | 0.116 | 0.90 V to 1.87 V |
| fast_cold | 0, 31 | 9.70 mV | 0.0302 mV | 0.0035 mV | 0.116 | 0.89 V to 1.90 V |
| tt, 3.42 V | 16, 16 | 31.50 mV | 0.0364 mV | 0.0049 mV | 0.135 | 0.85 V to 1.59 V |

The ring, at 2.0 GHz to 3.1 GHz, falls at least twofold a nanosecond at every point, and by 18 ns only a slow tail of a few tens of microvolts is left. The greatest bias Vce is the level follower's, and the collector diode holds the bias follower's within 6 mV of it. The least is the diode's own, its Vbe.

The planted fault `undamped_bias` puts a 2 kohm rppd in place of the collector diode. The bias follower's collector then swings, and the loop holds an oscillation. In the run `signoff sim signoff/twdriver.toml kick -j 4` with that patch, `reference` swung 55.85 mV peak to peak at 1.94 GHz from 35 ns to 40 ns at slow_hot with `rcode` 31, and 89.45 mV at the Monte Carlo's supplies, where `decay` read 1.0015 and 0.999. The faults check runs it against bias_decay_mc, which takes one run.

## The sizing tool

The tool predicts the amplifier's response without a circuit simulator. It reads the small-signal parameters of npn13G2 from one ngspice operating point of single devices at the stage's predicted bias, with the kit's models at the corner, and builds each half-stage from them as a hybrid-pi network of Q2 under Q1, with its emitter network and the cascode's damping and decoupling. The half-stages then sit between the base and collector line sections of the ac bench, with its source, coupling and terminations, and the tool solves that network at each frequency. Gain and bandwidth are read from the response as the bench's post script reads them.

The emitter network is modelled branch by branch. Each R bank branch is its rppd in series with its switch, and each C bank unit its MIM in series with its switch. A closed switch is its on-resistance at the corner. An open one is the off switch's capacitance in series with its resistance, which the device run reads from one sg13_lv_nmos at 10 GHz with its drain at the Q2 emitter's level. The device run also measures the drawn R bank at the code, and the tool scales every rppd of the bank by one factor so that the branches give that resistance at DC. With an extracted netlist, the tool takes the emitter side as drawn instead. It reads every wiring resistor and capacitor between the two Q2 emitters, the banks' own nets, the gate lines and `gnd`, with every rppd, MIM and switch there, stamps them on their extracted nets, and reduces that network of both halves to the admittance that one emitter sees in differential mode. Return paths that both halves share drop out of that admittance, as they do in the bench.

The emitter side is linear, so the tool reduces it once a corner and code for every frequency. The extracted emitter side has 325 to 431 nets, by code. The tool first condenses the 143 nets that have no capacitance with one solve of the conductances. It then factors the rest at a real shift, G + s0 C at 50 GHz, and diagonalises C in that factor's metric, so that the emitters' admittance at any frequency is a sum over 182 to 288 modes. A direct reduction, which solves the inner nets at each of the 110 frequencies, made a prediction take 2.3 s to 4.2 s on one thread, and the modal form 0.06 s to 0.11 s, for the same twelve predictions at each corner with `ccode` 0 and `rcode` 31 or `ccode` 31 and `rcode` 0 at R bank scales 0.8 and 1.25, run one after the other on one core. The tool keeps the stamped network of each corner and code, with the rppd under a weight of their own, so that another R bank scale only reweights them before the modal step. `tests/test_reduction.py` holds the modal form to a direct solve of a small network at three frequencies, and to the direct reduction on the extracted `twd_cell` at each corner, at `ccode` 0 with `rcode` 31 and `ccode` 31 with `rcode` 0, at R bank scales 0.8 and 1.25, with and without the emitter path's inductance. There the gain, bandwidth and peaking agree within 0.01 dB and 0.1 %.

| Module | What it computes |
|---|---|
| `bocsizer/line.py` | line impedance and cutoff (Equations 3.1-2 and 3.1-3), delay a section, padding for equal delay, reflection and return loss of a termination (3.1-4 and the corrected 3.1-5) |
| `bocsizer/stage.py` | input capacitance and conductance of the plain and the degenerated stage (3.1-6 to 3.1-9, corrected), effective gm with its pole (3.1-10 and 3.1-11), the RC-degenerated gm (3.1-12), and the nodal networks with the modal form of a network of conductances and capacitances |
| `bocsizer/device.py` | npn13G2 parameters and the corner's rppd, switch, off switch and MIM values from one ngspice operating point, cached by the deck's text |
| `bocsizer/extracted.py` | the extracted cell's wiring capacitances on the half-circuit, its emitter side element by element, and the resistance from each Q2 emitter to ground through the drawn R bank |
| `bocsizer/amplifier.py` | the stage bias from the replica, the emitter network, the half-stage two-port, the amplifier's response, midband gain and 3-dB bandwidth |
| `bocsizer/sizing.py` | the report at every corner and extreme code, and the proposal |
| `bocsizer/benchmark.py` | the tool against ngspice's ac bench at the record and other design points, with the time of each |

The stage current follows from the replica. The Q2 base sits at the replica's Vbe plus its emitter current through four R bank copies, and the stage current moves from four times IREF by what the emitter wiring and the base currents' drop along the base line take, over the stage's dynamic resistance. The replica device runs beside the stage's devices at the same Vce, and the same run measures the R bank at the code under test and the damping resistor, as the schematic draws them, at the corner.

Run `bocsizer size design/twdriver.toml` from the project's root to print, at each corner and extreme code, the device parameters, the degeneration and its zero, the effective gm, the stage's input capacitance and conductance, the line impedance and cutoff, and the predicted gain, bandwidth and peaking. Each stage figure is printed beside the thesis equation's value for comparison. With `--netlist build/extracted/twd_cell.spice`, after `signoff extract signoff/twdriver.toml twd_cell`, the tool adds the extracted cell's parasitics.

The report ends with a proposal beside the record's values, which the command never writes back. The proposal sizes as the thesis does. It matches both lines to 50 ohm with the stage's input capacitance at tt and the default code (3.1-2), pads the collector taps to the base taps' capacitance so that both lines have one delay, and takes the least stage count whose gain keeps 1.5 dB of margin at every corner and extreme code. IREF stays at the record's value unless a row is missed, and then the nearest of 0.7 to 1.3 times it that meets both the margin and the bandwidth row is taken. The report also gives the R bank scales from 0.8 to 1.25 that keep both rows, as a usable span.

`bocsizer size --thesis` reproduces the worked sizing of the thesis, and `tests/cases/thesis.toml` holds each number as a test case.

| Step | Result |
|---|---|
| 28 pH and 23 pH lines at 50 ohm (3.1-2, 3.1-3) | 11.2 fF and 9.2 fF |
| 30 ohm on a 50 ohm line (3.1-4, corrected 3.1-5) | reflection -0.25, return loss 12.04 dB |
| seven stages for 14.9 dB (3.1-1 at 50 ohm) | 31.77 mS a unit cell |
| Q2 of six emitters at 6 mA and 1.2 V, tt | gm 168 mS, Cpi 51.5 fF, rb 14.2 ohm, re 4.6 ohm |
| 15 ohm and 64.1 fF of degeneration | zero at 165.5 GHz, gm pole (3.1-11) at 393 GHz, effective gm (3.1-12) 39.1 mS at 2 GHz |

The thesis gives no bias for Q2, so the example takes the plan's 6 mA at a Vce of 1.2 V. The model's emitter resistance is added to the 15 ohm of degeneration in the pole and the effective gm.

The bench `agreement` runs the tool as a signoff command on the extracted `twd_cell` at each corner, with `ccode` and `rcode` at 16. It predicts gain and bandwidth with the extracted parasitics, simulates the ac bench on the same netlist, and prints both with `gain_error_db` and `bw_error_pct` as magnitudes. The run `signoff sim signoff/twdriver.toml agreement -j 3` on the code of commit d4ca858 gave these figures.

| Corner | Gain, tool | Gain, ngspice | Error | Bandwidth, tool | Bandwidth, ngspice | Error | Stage current, tool | Stage current, ngspice |
|---|---|---|---|---|---|---|---|---|
| tt | 13.95 dB | 14.06 dB | 0.10 dB | 142.4 GHz | 139.8 GHz | 1.9 % | 5.49 mA | 5.50 mA |
| slow_hot | 12.57 dB | 12.66 dB | 0.09 dB | 100.9 GHz | 99.7 GHz | 1.2 % | 5.38 mA | 5.39 mA |
| fast_cold | 15.30 dB | 15.43 dB | 0.12 dB | 194.2 GHz | 192.7 GHz | 0.8 % | 5.52 mA | 5.53 mA |

Before the tool modelled each R bank branch and took the emitter side as drawn, its bandwidth error at tt was 6.7 %.

The tool placed the lines. The record had 62.5 pH sections, sized from the schematic cell's 25 fF of input capacitance, and signoff measured a worst bandwidth of 84.4 GHz at slow_hot with `ccode` 0 and `rcode` 31. With the extracted cell, the tool as it then was read 28.0 fF of input capacitance and 11.8 fF of output capacitance at tt and the default code, so it proposed 70 pH sections with 16.2 fF of padding, six stages and the same IREF. The record now holds 70 pH. Signoff then measured 91.5 GHz there, so the bandwidth_stretch row of 90 GHz is met too, and the worst gain stayed at 12.04 dB. The greatest peaking rose from 2.90 dB to 3.51 dB at fast_cold. The tool now reads 29.3 fF and 11.8 fF, so its proposal would be 73.2 pH sections with 17.5 fF of padding, for a predicted worst bandwidth of 94.6 GHz against 92.7 GHz at the record's 70 pH, with six stages and the same IREF. Its usable R bank span is scales 0.8 to 1.1 of the record's, 9.6 ohm to 17.6 ohm. At fast_cold the report shows a negative input conductance of the stage at 50 GHz, down to -0.53 mS with `ccode` 31 and `rcode` 0, which capacitive degeneration gives the base. The amplifier misses the stability row at fast_cold, where a common-mode resonance near the lines' cutoff takes mu below 1, and the stab bench is not written yet. The whole report with the extracted netlist took 176 s of one thread on this machine at d4ca858, its device runs included. With the modal reduction and the device runs cached, it took 14.4 s on one core at 5df82b2, the median of three runs, and printed the same report as the code before it.

The emitter path adds inductance that extraction leaves out. `bocsizer size --emitter-path` puts the record's `emitter_path_ph`, 28 pH, in series with each Q2 emitter and prints the worst bandwidth with and without it. With the extracted netlist, the worst bandwidth fell from 92.7 GHz to 62.6 GHz, at slow_hot with `ccode` 0 and `rcode` 31, where it was 95.2 GHz without the inductance. The gain did not move. Signoff's benches have no emitter inductance, so the option is off unless you ask for it.

`make bench` compares the tool with ngspice at the record and at five other design points, and `doc/tool_agreement.md` reports the run. Its run on the code of commit d4ca858 kept all 72 runs within the project's bounds of 1.0 dB and 10 %. The worst gain error was -0.16 dB and the worst bandwidth error +9.6 %, at seven stages on 80 pH lines at fast_cold with `ccode` 0 and `rcode` 31. The peaking followed ngspice within 0.31 dB wherever ngspice peaked by less than 3 dB. The run on the code of commit 5df82b2, with the modal reduction, printed every figure the same to its last digit. The tool took 7.96 s for the 72 predictions and ngspice 5888 s, 740 times longer, where the run of d4ca858 gave 123 s against 3562 s. At the record's point the run of 5df82b2 printed these figures. Each time is one thread, the tool's with its device runs cached and its reduction made afresh, and the tool took 1.28 s for its twelve predictions against 742 s for ngspice.

| Corner | ccode, rcode | Gain, tool | Gain, ngspice | Bandwidth, tool | Bandwidth, ngspice | Peaking, tool | Peaking, ngspice | Tool | ngspice |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0, 0 | 13.20 dB | 13.33 dB | 153.8 GHz | 150.6 GHz | 1.63 dB | 1.43 dB | 0.129 s | 8.3 s |
| tt | 0, 31 | 14.50 dB | 14.59 dB | 139.5 GHz | 131.5 GHz | 0.00 dB | 0.00 dB | 0.088 s | 8.6 s |
| tt | 31, 0 | 13.21 dB | 13.34 dB | 147.1 GHz | 146.9 GHz | 2.06 dB | 1.89 dB | 0.064 s | 8.7 s |
| tt | 31, 31 | 14.50 dB | 14.59 dB | 130.5 GHz | 130.1 GHz | 0.31 dB | 0.25 dB | 0.055 s | 8.0 s |
| slow_hot | 0, 0 | 11.93 dB | 12.04 dB | 109.6 GHz | 106.9 GHz | 0.48 dB | 0.30 dB | 0.090 s | 85.4 s |
| slow_hot | 0, 31 | 13.04 dB | 13.12 dB | 95.2 GHz | 91.5 GHz | 0.00 dB | 0.00 dB | 0.074 s | 73.5 s |
| slow_hot | 31, 0 | 11.93 dB | 12.05 dB | 106.0 GHz | 105.9 GHz | 0.83 dB | 0.67 dB | 0.164 s | 84.0 s |
| slow_hot | 31, 31 | 13.05 dB | 13.12 dB | 92.7 GHz | 93.0 GHz | 0.00 dB | 0.00 dB | 0.157 s | 78.3 s |
| fast_cold | 0, 0 | 14.45 dB | 14.61 dB | 197.3 GHz | 194.9 GHz | 3.40 dB | 3.18 dB | 0.154 s | 97.5 s |
| fast_cold | 0, 31 | 15.92 dB | 16.02 dB | 195.1 GHz | 192.9 GHz | 1.50 dB | 1.23 dB | 0.116 s | 94.3 s |
| fast_cold | 31, 0 | 14.46 dB | 14.61 dB | 194.3 GHz | 193.2 GHz | 3.44 dB | 3.51 dB | 0.106 s | 93.7 s |
| fast_cold | 31, 31 | 15.92 dB | 16.02 dB | 191.7 GHz | 190.7 GHz | 1.58 dB | 1.62 dB | 0.082 s | 101.2 s |


## Commands

The `python -m` commands run in the environment that `make` builds, so you enter it first with `. build/venv/bin/activate`.

| Command | What it does |
|---|---|
| `bocsizer summary design/twdriver.toml` | checks the design record and prints the bank values |
| `bocsizer netlist design/twdriver.toml` | writes the cell schematics into `build/cells/` and the bench decks, with the C bank bench's scan events, into `build/benches/` |
| `python -m bocsizer.benches BENCH --data FILE` | prints a bench's figures from its data file, as signoff's post line does after each run; the AC bench also reads the operating point file beside it |
| `bocsizer layout design/twdriver.toml twd_scan` | draws one cell into `build/gds/` with KLayout and the SG13_dev PCells |
| `bocsizer size design/twdriver.toml` | prints the sizing report and the proposal; `--netlist`, `--corner` and `--no-search` narrow it, and `--emitter-path` adds the emitter path's inductance |
| `bocsizer size --thesis` | reproduces the thesis's worked sizing |
| `python -m bocsizer.agreement` | the agreement bench's command, run by signoff with its environment |
| `make bench` | compares and times the tool against ngspice at the record and the design points of `tests/cases/points/`, at every corner and extreme code, with `JOBS` ngspice runs at once (4 unless you set it) |

A record that cannot be read, has an unknown key, names a kit other than ihp-sg13g2, or breaks a kit rule or a target of its own stops the command with a message that names the problem. One such target is the line. Each section's inductance over its tap capacitance, the stage input and the base padding on the base line and the stage output and the collector padding on the collector line, must give an impedance within 5 % of `z0_ohm`.

## Repository

| Path | Contents |
|---|---|
| `bocsizer/` | the Python package and its command line |
| `bocsizer/benches/` | the bench decks and their figure readers, one module a bench, and `common.py` with what several benches share |
| `bocsizer/layout/` | the KLayout drawings of the cells |
| `design/twdriver.toml` | the design record |
| `cells/` | committed copies of the generated schematics |
| `benches/` | committed copies of the generated bench decks and of the C bank bench's scan events |
| `rtl/` | the Verilog of the scan chain and decoder, and its Icarus testbenches |
| `signoff/` | the sign-off configuration, the copy of the locked specification, and `pending` |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table and studies |

Generated schematics and decks begin with a line that names their generator. GDS, waveforms and extraction output are never committed.

## Bench notes

These rules hold for every bench.

- Every bench reads the applied code back from the switch gates and prints no figure of what it measures when that code differs from the code under test. The C bank bench prints its decoder figures all the same, since they judge the gates themselves, as long as the chain latched the code under test.
- ngspice ties every node named `gnd` to ground, even a subcircuit's port. Copies of `twd_rbank` cannot be stacked for that reason, so the bias replica uses its own copy of the R bank with a `bottom` port.
- ngspice lowercases a `circbyline` line, and with it the path of the C bank bench's scan events, so the cbank runs fail with "cannot open file" when the project's path holds a capital letter. Clone the project into a path in lower case.
- Signoff asks every deck at the specification's corners to use `{vdd}`. The C bank draws nothing from VCC, so the cbank deck holds a VCC source that feeds nothing and only states the corner's supply.

- `vinpp` is the differential peak-to-peak voltage delivered to the amplifier's matched 2x50 ohm input. The source's open-circuit voltage is twice it. The R_LM bench prints the level that its source delivers into a matched dummy load as `rlm64.vin_vppd`.
- The R_LM runs record the peak Vce of every npn13G2 as `rlm64.vce_peak_v` and print no `rlm64.rlm` when any exceeds 2.0 V, the top of the model's fitted range. The VCAS drop is chosen for this swing, not only for the 2 Vppd of the swing row.
- The decoder and scan chain are drawn as transistor-level cells on VDDD. The XSPICE models stay as the references of the scan and C bank benches, and as the code source of the amplifier benches.

## Design notes

Each step of a CI run is timed when it lands. The CI budget below gives the time of one run of each bench on one thread at each corner and how many runs a CI run makes of it. The times come from the run decks of the CI run of 6c886f8, which ngspice ran again one at a time on one otherwise idle core, from `signoff sim signoff/twdriver.toml agreement -j 1` on the code of fe3acb9, pinned to one core, for the agreement bench, and from the kick bench's run above, four runs at once on four cores, for the kick bench. The faults check runs only the row that a fault names, in the patched copy, so a bench that a fault guards runs three more times for each such fault.

| Bench | tt | slow_hot | fast_cold | Runs in the spec check | Runs in the faults check |
|---|---|---|---|---|---|
| cbank | 16.0 s | 16.6 s | 16.4 s | 3 | 6, for `swapped_decoder` and `miswired_decoder` |
| ac, a run at each of 4 codes | 8.6 s to 10.1 s | 70.6 s to 87.2 s | 96.9 s to 119.5 s | 12 | none |
| agreement | 7.4 s of ngspice and 0.60 s of the tool | 83.4 s and 1.02 s | 99.3 s and 0.92 s | 3 | none |
| scan | 109.0 s | 89.3 s | 113.4 s | 3 | 3, for `scan_reset_default` |
| drive | 39.9 s | 40.4 s | 33.8 s | 3 | 3, for `weak_r4_driver` |
| kick, a run at each of 2 codes, and the Monte Carlo's supplies at tt | 35 s to 49 s | 42 s to 48 s | 141 s to 274 s | 7 | 1, for `undamped_bias` |

The whole CI run of 8eb0d03 on a clean clone, held to 2 cores by `taskset -c 0,1` with an empty HOME, took 1194 s and ended SIGNOFF OPEN. The tests took 198 s, the build with an externally managed python3 27 s, the spec check 683 s and the faults check 254 s. The kick runs in it took 28 s to 44 s at tt and slow_hot and 118 s and 239 s at fast_cold. The run of fe3acb9, before the kick bench, took 1416 s, with 256 s for the tests, 700 s for the spec check and 371 s for the faults check. The run of 6c886f8 took 1593 s, with 236 s for the tests, 853 s for the spec check and 401 s for the faults check. The run of ad42c25, whose C bank bench still ran the transient through the extracted decoder, took 2098 s, with 865 s for the spec check and 1005 s for the faults check. The spec check is now mostly the ac bench at slow_hot and fast_cold, the scan bench and the agreement bench, and concurrent runs on this machine slow one another. In the CI run of 6c886f8 the ac runs took 78 s to 114 s at slow_hot and fast_cold with two runs sharing the 2 cores.

| Step | Measured |
|---|---|
| one cbank run, 32 codes on the extracted `twd_cbank` and `twd_decoder` | 17.2 s at slow_hot, the median of three whole-process runs pinned to one core, against 209 s for the deck of ad42c25 timed the same way |
| one transient of six extracted stages, 1.3 ns at a 1 ps maximum step | 114 s of one thread at tt |
| the same transient on the schematic | 11.6 s of one thread at tt |
| drc, lvs and pex of all five cells | 39 s, 36 s and 36 s in the CI run of 6c886f8 |
| `make setup`, the clone's own `build/venv` | 10 s to 12 s on a fresh clone and 9 s to 11 s in a copy made with `cp -a`, which `make` replaces; in the faults check's copies, whose environment signoff points at the copy, `make` kept it and installed nothing |

The ac deck runs one operating point and one sweep, because every analysis of the extracted amplifier repeats its operating point, which needs gmin stepping at slow_hot and fast_cold. An earlier deck with a separate 2 GHz analysis took 76 s. The transient was the ac deck at tt with a 10 GHz sine in place of the AC source and `tran 1p 1.3n 0 1p` in place of the analyses, run once outside CI on signoff's extracted netlist.

The C bank bench costs a tenth of its former time. Its deck of ad42c25 ran the 32 codes through a 164 ns transient of the chain, the extracted `twd_decoder` and the bank, and then an operating point and an AC analysis at each code, and every `ac` in ngspice repeats its operating point from scratch. Magic extracts `twd_decoder` as 568 transistors, one a finger, so a Newton iteration costs about 8 ms at slow_hot, and an operating point from scratch about 68 iterations with source stepping. The present deck runs the XSPICE chain alone, steps the drawn decoder through the codes with a DC sweep at about 35 iterations a code, powers the decoder down so that each AC analysis's operating point converges in about 5 iterations, and saves only the nodes that it reads. At slow_hot, in one run on one core, the DC sweep took 10.6 s, the 32 AC analyses 3.6 s and the chain and the parsing of the netlist the rest.

The drive bench's update run added about 25 s a corner. It runs at a 10 ps maximum step after the rise run's 3 ns at 5 ps.

The amplifier's transient does not fit the plan's budget. An R_LM run of the 64-symbol pattern with its warm-up covers about 2 ns, which is about 175 s at 88 s a nanosecond. The 12 R_LM runs and the 40 Monte Carlo samples then need about 76 minutes on 2 cores, against 17 minutes planned, and `signoff/pending` holds that as `release:budget:transient`.
