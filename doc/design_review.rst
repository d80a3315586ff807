Design review table
===================

This table follows every finding of the design review of the twdriver plan, and every case of the second review, to the part of the project that covers it. Where the covering part is not built yet, the row says so, and the part stands in ``signoff/pending`` until it is.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The CI budget did not close. One schematic-level R_LM run with a shift-in and 127 symbols took 2 to 3 minutes, so 40 Monte Carlo samples alone needed 40 to 60 minutes on 2 cores.
     - high
     - Benches start the chain at the code under test, the pattern is a 64-symbol de Bruijn sequence of order 3, the transient step is 1 ps at 64 GBd, and the swing comes from one ramped run.
     - The time of every CI run, which ``.ci/run`` prints on its last line, and the README's design notes. One transient of the six extracted stages, 1.3 ns at a 1 ps maximum step, took 114 s of one thread at tt, against 11.6 s on the schematic. At that rate the 12 R_LM runs and 40 Monte Carlo samples need about 76 minutes on 2 cores against 17 planned, so the budget does not close yet and stands in ``signoff/pending`` as ``release:budget:transient``.
   * - DR-2
     - The source, not the replica, set the stage bias. A DC-coupled base line let the source hold the stages off, and a 1 mA replica gave 3.84 mA instead of 6 mA a half-stage.
     - high
     - The input is AC-coupled, and a beta-helper replica on IREF = 1.5 mA with a 4x copy of the R bank sets the bias node.
     - The ac bench prints ``stage_over_iref``. On the extracted cells it read 3.66 at tt, 3.59 at slow_hot and 3.68 at fast_cold, against 4, because the extracted emitter wiring and ground return add about 2.5 ohm to each stage's R bank that the replica's schematic copies lack. The gain row is met at slow_hot with ``rcode`` 0 (12.04 dB) and 31 (13.12 dB). ``tests/test_benches_ac.py`` holds the schematic bench's stage current within 5 % of four times IREF. The first replica, without its own cascode, ran 0.5 V higher than the stage's Q2 and gave 3.4 mA at tt, so the replica now has its own cascode on VCAS.
   * - DR-3
     - Q1 rested above BVceo with VCAS from a ratio divider, 1.87 V at fast_cold and 2.37 V at the top of the swing, and nothing checked device voltages.
     - high
     - VCAS follows VCC at a fixed drop from a buffer that can sink current, and the row safe_operating_area holds the largest Vce to 2.0 V.
     - The safe_operating_area row, pending until the swing bench is written. The ac bench prints Q1's resting Vce, which read 1.40 V to 1.41 V at tt, 1.38 V to 1.39 V at slow_hot and 1.43 V to 1.44 V at fast_cold on the extracted cells, with VCAS at VCC less 1.35 V from a bench source.
   * - DR-4
     - The stability row could not see the likely oscillation. With 20 pH in series with the Q1 base the cascode's output conductance turned negative near 100 GHz, and far more so through a shared cascode base network in common mode.
     - high
     - Each Q1 base has its own damping and decoupling. The stability row takes mu of the differential and the common-mode two-port up to 300 GHz, and a study sweeps 0 pH to 40 pH at each Q1 base.
     - ``twd_cell`` gives each Q1 base its own 20 ohm damping resistor and 0.30 pF decoupling MIM, and ``tests/test_netlist.py`` checks that the halves share neither. The stability row and the stability study are pending until the stab bench exists. The design record states the emitter path as about 28 pH from its drawn length, for the study to add.
   * - DR-5
     - The code under test might never reach the banks. An update latch with ``sle`` low starts at 0 whatever the flip-flops hold, and a monotonic check with no compared steps passes.
     - medium
     - Flip-flops and latches both start at the code, every digital delay is written out, every bench reads the code back from the switch gates, and the row cbank_coverage requires 31 compared steps.
     - The cbank_coverage row, met at the three corners by the cbank bench with 31 compared steps. ``tests/test_benches_cbank.py`` runs the cbank deck on the schematic with ccode 3 and then 5 shifted in while the bench expects 4 for the second code, and the bench prints no figure, because the chain latched 5. The same module feeds the readback wrong latches, single wrong gates, wrong R bank bits, and latch and gate levels just past their 10 % and 90 % thresholds. The cbank chain starts at the complement of the first code, so that no slot reads right without being shifted. ``tests/test_control.py`` checks that every XSPICE model writes its delays and that flip-flops and latches both start at a given code. The ac bench starts the chain at the code of the deck's ``ccode`` and ``rcode`` parameters with ``sle`` high, and ``tests/test_benches_ac.py`` runs it on the schematic started at code 31 while the readback expects 30, and the bench prints no figure.
   * - DR-6
     - Committed generated netlists would break the fault runs, because a patched design record rebuilds a layout that no longer matches a committed schematic.
     - medium
     - Sign-off reads the schematics that ``make`` builds into ``build/cells/``, and ``[[rebuilt]]`` holds the committed copies in ``cells/`` equal to them. Both fault patches edit sources.
     - The lvs, rebuilt and faults checks of ``signoff run``. The bench decks and the C bank bench's scan events are built into ``build/benches/`` too, and ``[[rebuilt]]`` holds the copies in ``benches/`` equal to them. The swapped-decoder patch edits the decoder's table in ``bocsizer/banks.py``, ``make`` rebuilds the cbank deck from it, and the faults check finds cbank_monotonic failing. The halved-emitter patch waits for ``twd_core``.
   * - DR-7
     - The gain margin at slow_hot was 0.6 dB with five stages and the R bank near 20 ohm, and each ohm of emitter wiring costs about 0.25 dB.
     - medium
     - Six stages to start, the tool keeps 1.5 dB of margin, the R bank spans 12 ohm to 16 ohm, and the stage cells are extracted with ``parasitics = "rc"``.
     - The span is in the design record and is checked to 1 % at ``rcode`` 0 and 31 when the record loads. ``twd_cell`` is extracted with ``parasitics = "rc"``, and the gain row on that netlist is met at every corner and extreme code, least 12.04 dB at slow_hot with ``rcode`` 0. That is 2.04 dB of margin with six stages, where five would leave about 0.5 dB, and the design record states the choice. The sizing tool reads the emitter wiring from the extracted netlist, 2.4 ohm to each emitter with both sides conducting and 2.0 ohm in differential mode, and the agreement bench holds its gain within 0.13 dB of ngspice at every corner.
   * - DR-8
     - The half-size C unit could not be drawn, and the switch's off-capacitance makes the steps unequal.
     - low
     - Fifteen units of about 4.3 fF and a small unit at the cap_cmim minimum with a half-width switch, with both step sizes computed by the tool.
     - ``banks.step_sizes`` and ``tests/test_banks.py``, which compare the C bank with a hand calculation, ``tests/test_devices.py``, which compares it with ngspice, and ``tests/test_benches_cbank.py``, which holds the cbank bench's 10 GHz steps within 10 % of the hand calculation and its totals within 3 % of an AC analysis with ideal gate sources. The cbank_monotonic row is met at the three corners.

Project findings while building the banks
-----------------------------------------

The kit's DRC deck refuses a MIM of 1.14 um square, because rule MIM.f asks for 1.30 um\ :sup:`2` of area a device and 1.14 um squared is 1.2996 um\ :sup:`2`. The small unit is therefore drawn at 1.145 um, and the design record's checks refuse a side whose square is under 1.30 um\ :sup:`2`.

At the small size the cmim PCell draws its TopMetal1 plate 0.06 um beyond the MIM. The TopMetal1 bar that joins the top plates is drawn over the full extent of every plate, or rule TM1.a fails on the sliver.

The review quotes the switch's off-capacitance as 0.73 fF a micrometre of width. An AC analysis of one sg13_lv_nmos at tt with its drain at 0 V gives about 1.0 fF a micrometre, and the design record uses that figure. With it the two C bank steps are 1.114 fF and 1.112 fF (``bocsizer summary`` on the design record).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Status
   * - R2-1
     - The decoder and scan chain exist only as ideal XSPICE models. No cell holds them, so every row can pass while the delivered layout has no ``sclk``, ``sdi``, latch or decoder.
     - Draw transistor-level decoder and scan-chain cells on VDDD, with layout, LVS and extraction, place them in ``twd_core``, and run the C bank bench through them with XSPICE kept as the reference.
     - Partly built. ``twd_scan`` and ``twd_decoder`` are drawn from sg13_lv_nmos and sg13_lv_pmos PCells and are clean in drc, lvs and pex in ``signoff run``. The scan bench runs the extracted ``twd_scan`` against the XSPICE chain at every corner, under the rows scan_errors and scan_coverage. The C bank bench takes its gates from the extracted ``twd_decoder`` on its full load, with the XSPICE decoder beside it as the reference, under the rows decoder_agreement and decoder_coverage. The cells are placed in no top cell yet (``release:cell:twd_top``).
   * - R2-2
     - The rated 0.5 Vppd input gives about 2.6 Vppd at the output, which may drive Q1 past 2.0 V at fast_cold, while Vce is checked only at 2 Vppd.
     - Record the peak Vce of every npn13G2 in the R_LM runs and withhold ``rlm64.rlm`` above 2.0 V, and set the VCAS drop for that swing.
     - Still open. The project's sign-off configuration holds the row rlm64_vce_peak, which is pending until the rlm64 bench exists. The study ``doc/studies/q1_vce_swing.sp`` drives one half stage with an imposed collector swing at fast_cold. Q1 rests at 1.37 V and peaks at 1.83 V for 0.5 V peak and 1.96 V for 0.65 V peak. With the collector 0.05 V higher, as a 10 % lower back termination gives, the peak is 2.01 V, so the case holds by a small margin. In the same study a VCAS drop of 1.33 V instead of 1.35 V kept the peak at 1.99 V. The gain of 5.2 is assumed there, not simulated.
   * - R2-3
     - ``vinpp`` = 0.5 can be read as the source's open-circuit voltage, which halves the drive of the R_LM and yield rows.
     - ``vinpp`` is the differential peak-to-peak voltage delivered to a matched 2x50 ohm input, so the source EMF is twice it, and the bench checks that level on a matched dummy load.
     - Not built yet. The definition is in the README's bench notes, and the project's sign-off configuration holds the row rlm64_input_level, which is pending until the rlm64 bench exists.

Cases of the review of the control-cell change
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Status
   * - C-1
     - The control path of the delivered block was in no extracted bench. A wrong buffer input or two swapped lines in the wiring of ``twd_top`` is clean in LVS and passes every row, and a driver of inverter size rises in 4.98 ns into the r4 line at slow_hot.
     - A control-path bench on the extracted ``twd_top`` sets the latches to walking-one and walking-zero codes, compares all 21 gate lines with the code map at the farthest bank, and holds the slowest line's rise after an update to 1 ns.
     - Waits for ``twd_core`` and ``twd_top``. The rows control_path, control_coverage and control_rise stand in ``signoff/pending``. The drivers are sized now. ``logic.driver_stages`` sizes each from its line's full load, and the bench ``drive`` steps every input of the extracted ``twd_decoder`` with each output on its real switch gates in every bank and a 200 fF bus estimate. The project's rows decoder_rise (at most 1 ns) and decoder_lines (21 lines) hold it at every corner, and the slowest line rose from 10 % to 90 % in 594 ps at slow_hot. On the schematic, g0's 581 ps lies within 0.8 to 1.4 times the hand figure C V / I of 494 ps (``tests/test_decoder.py``). The rise on the drawn lines of ``twd_top``, after an update through ``sle``, is not measured yet.
   * - C-2
     - The rated input level was printed with no limit, so a source set to 0.5 V open-circuit would give the amplifier 0.25 Vppd and pass.
     - ``rlm64.vin_vppd`` is held to 0.495 Vppd to 0.505 Vppd, and the ``mc`` and ``eye100`` benches print and hold the same figure.
     - Waits for the rlm64, mc and eye100 benches. The row rlm64_input_level is in ``signoff/twdriver.toml`` and stands in ``signoff/pending`` with ``release:row:mc_input_level`` and ``release:row:eye100_input_level``.
   * - C-3
     - No fixed VCAS drop keeps Q1's peak under 2.0 V at fast_cold and its trough out of saturation at slow_hot.
     - The drop tracks Q1's Vbe, and the PAM-4 benches print Q1's least Vce against a floor from the model's fT at the operating current.
     - Waits for the rlm64 bench and the re-sizing. The rows rlm64_vce_peak and rlm64_vce_floor stand in ``signoff/pending``.
   * - C-4
     - After extraction the decoder's output nets can be renamed or split, and a comparison that pairs no outputs prints 0 mismatches.
     - The C bank bench prints ``cbank.decoder_outputs_checked``, held to at least 512.
     - Built. The C bank bench compares the 21 lines of the extracted ``twd_decoder`` with the XSPICE decoder at each of the 32 codes, counts the 16 C bank lines in ``decoder_outputs_checked`` and the 5 R bank lines apart, and the rows decoder_agreement and decoder_coverage hold the figures at every corner. ``tests/test_benches_cbank.py`` shows that 31 codes give 496 compared lines. On the schematic, ``tests/test_decoder.py`` compares all 21 outputs with the XSPICE decoder at the 16 inputs of ``c1`` to ``c4``, 336 readings at slow_hot, and fails unless every reading is either high or low. The scan bench counts its compared bits in the same way, and the row scan_coverage holds that count to at least 60.


Cases of the review of the budget and bench-cost change
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Status
   * - B-1
     - A 16-symbol Monte Carlo pattern leaves the symbol two back unbalanced, so a second post-cursor of 1 % moves R_LM by 0.04 and could pass a design whose 64-symbol yield fails.
     - The Monte Carlo keeps the 64-symbol pattern of the R_LM row.
     - Waits for the mc bench, which stands in ``signoff/pending`` as mc_yield with its stretch rows.
   * - B-2
     - The corrected budget did not close, and it left out the drive bench's update runs, their fault reruns and a virtual environment in each fault copy.
     - The README's budget table gives each bench's time a run at each corner and how often a CI run makes it, and each landing gives its CI time on 2 cores. What passes 60 minutes stays pending as ``release:budget:transient``.
     - Built for the benches that exist. The README's CI budget table gives the time of one run of each bench on one thread at each corner, the count of runs in the spec and faults checks, and the CI time on 2 cores with ``taskset -c 0,1``. The C bank bench took 17.2 s at slow_hot, the median of three whole-process runs on one core, against 209 s for the deck before it, and CI on 2 cores took 1593 s at 6c886f8 against 2098 s at ad42c25. ``release:budget:transient`` stays pending for the PAM-4 and Monte Carlo runs.
   * - B-3
     - With the latches set directly, a word writer that reverses the bit order would pass the C bank bench, the scan bench and every bench that sets latches by ``.nodeset``.
     - The C bank bench shifts every code through the XSPICE chain in a run of the chain alone, holds the word that the chain latched, and reads the bank at each corner's operating point from it. A test reverses the writer's bit order and sees the readback fail.
     - Built. The cbank deck runs the XSPICE chain and decoder in a circuit of their own, and the word that the chain latched in each slot drives the extracted ``twd_decoder``. The bench prints no figure when a slot's latched word differs from the code under test. ``tests/test_benches_cbank.py`` applies ``tests/cases/reversed_scan_word.patch`` to a copy of the package, writes the scan events with it and runs the deck on the schematic. The chain latches ``ccode`` 1 as 16 and 2 as 8, the drawn lines apply the same wrong codes, and the bench prints no figure. The rows cbank_monotonic and cbank_coverage are met at the three corners.
   * - B-4
     - Once the C bank bench reads operating points only, a decoder whose ``c4`` path is one gate slower, holding lines low for 2 ns at slow_hot, would pass every row.
     - The drive bench steps the updates from ``ccode`` 15 to 16 and back at every corner, and the project's row decoder_update_hold counts held lines that leave the 90 % and 10 % bands.
     - Built, and failing as expected. The drive bench prints every line's settling time and every holding line's extreme in both updates. decoder_update_hold stands in ``signoff/pending``: in the update from 16 to 15, ``g8``, which holds low, rose to 0.72 V at slow_hot, 0.84 V at tt and 1.13 V at fast_cold. decoder_update_coverage, 38 line and update pairs, is met. ``tests/test_benches_drive.py`` compares the reader's extremes with ngspice's own ``meas`` of the same waveforms on the schematic at slow_hot.
   * - B-5
     - A comparison of the faster emitter reduction at R bank scale 1 cannot see a reused part that multiplies the rppd conductance by the scale instead of dividing it.
     - The old and new reductions are compared at both ends of the scale search, at ``ccode`` 0 and 31, at each corner.
     - Built. The tool keeps the stamped emitter side of each corner and code with the rppd under a weight of their own, and each R bank scale reweights them before the modal reduction. ``tests/test_reduction.py`` predicts the extracted ``twd_cell`` at each corner, at ``ccode`` 0 with ``rcode`` 31 and ``ccode`` 31 with ``rcode`` 0, at scales 0.8 and 1.25, with and without the emitter path's 28 pH, once with the modal reduction and once with a direct reduction of the same stamped network at each frequency, whose rppd the test weights by its own scale. It fails when the gain or peaking differ by more than 0.01 dB or the bandwidth by more than 0.1 %. In its run on one core the largest differences were 3.5e-12 dB of gain, 4.9e-11 % of bandwidth and 3.1e-12 dB of peaking. The same file checks that the weight divides the rppd conductance at both scales on a small network.

Faults found in the built amplifier
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Fault
     - Fix
     - Status
   * - A-1
     - With 2 kohm in the bias follower's collector, the bias loop oscillated near 2 GHz at slow_hot and at minimum supplies.
     - A diode-connected npn13G2 replaces the resistor.
     - Built. bias_decay and bias_decay_mc are met, and the fault ``undamped_bias`` misses bias_decay_mc.
   * - A-2
     - At fast_cold, with the ac bench's terminations as ports, a common-mode resonance near the lines' cutoff takes mu below 1.
     - None yet.
     - Open. The stability row stands in ``signoff/pending``.
