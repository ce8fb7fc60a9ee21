Design review
=============

The plan was reviewed before design work began, by reviewers who took no part in it and were given only the requirements and the plan. They worked concrete cases through it with the kit's device figures and ran no simulation. A second reading of the plan and the specification later added four cases (R1 to R4), also found without simulation. Every finding below was checked against the plan, the plan was corrected, and no requirement was eased.

The last column names the test or run that covers each finding, and says whether it has been run. "Row" means a row of ``signoff run signoff/cairn.toml``; its figure is in the README's results table.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its state
   * - 1
     - The write path has four switches in series (global write line, cell TG, bottom NMOS, global ref line) and the MIM is 1.1 pF at the slow cap corner. With the first sizes the path time constant is 2.5 ns at fs_hot, so the cell ends several mV short in its window. Above 1.8 V the TG's PMOS carries the cell alone.
     - fatal
     - The path is sized at fs_hot and ss_cold for 1.5 ns or less: cell TG 10 um NMOS and 28 um PMOS, bottom NMOS 12 um, global switches eight times the cell's.
     - Own row ``write_path_settling`` (time constant at 1.4, 1.8 and 2.3 V, every corner), run. Row ``step_error``, run.
   * - 2
     - At read, the bottom switch closes onto the isolated summing node and takes its channel charge from it. The write buffer's offset was missing from the offset budget.
     - serious
     - The write buffer's offset is in the budget. The closing order was changed again by case R1, which supersedes the first fix: the reset switch opens first and is matched to the bottom switch, so that its charge and the bottom switch's share cancel.
     - Rows ``offset`` and ``pedestal_spread`` under mismatch, run. Own row ``reread`` (each cell read twice), run.
   * - 3
     - Holding 100 us with the 50 MHz clock running costs about an hour of CPU a corner, past the 30-minute limit of a run.
     - serious
     - The clock stops while the channel is frozen. Every bench's CPU time is in the README's bench table.
     - Droop bench with the clock stopped, run. A channel transient takes 225 CPU seconds at tt in the bench timing run named in the README, against a target near 180.
   * - 4
     - The write buffer's offset steps where its NMOS and PMOS pairs hand over, and INL under mismatch reaches 2.4 to 2.9 mV at 3 sigma with small devices.
     - serious
     - Input pairs and mirrors of about 150 um2 a device. A block run gives a 2.0 mV sigma step, so the 1 mV target is not met.
     - INL under five seeds as a make target: not built yet (pending). Block run of the step under 30 seeds, run once outside CI.
   * - 5
     - The vref source and the ref buffer were missing from the noise budget.
     - serious
     - A 10 pF cap_cmim at the ref buffer's input. The noise bench simulates the ref buffer and the 10 kOhm source in the write and the read configuration.
     - Row ``noise``, with each term printed, run.
   * - 6
     - Saturation voltages grow about 1.6 times from -40 C to 125 C, so stacks sized cold leave saturation hot and the read amplifier's gain collapses at 2.3 V.
     - serious
     - Stacks and switches are sized at 125 C, and the read amplifier's gain is checked at both ends of the range.
     - Row ``inl`` at every corner, run. Own row ``read_amp_gain`` (0.5 and 2.3 V, every corner), run.
   * - 7
     - The level shifter's rising edge is slow and its falling edge fast. Wired one way the neighbouring cells overlap, wired the other the window shrinks.
     - serious
     - A cell opens on the fast edge and closes on the slow one, delayed again by its current-starved inverter.
     - Own rows on ``write_timing`` (gap, window, bottom-first skew, shifter edges, every corner), run. Row ``step_error``, run.
   * - 8
     - The adc's hold raced the cell's release and the reset on one clock edge, and a switched adc capacitor that keeps its previous sample kicks vout.
     - serious
     - adc_sample lasts five clocks and now ends one clock before the loop is opened (case R2). Every bench that reads carries the adc model.
     - Rows ``function_typical``, ``function_corners`` and ``inl``, run. Own row ``release_margin``, run.
   * - 9
     - Full-swing gates see 3.6 V at ff_hot and sf_cold while the kit rates hv gates to 3.3 V, and no row checks it.
     - serious
     - Rated lengths on every full-swing gate. The exposure above 3.3 V is stated in the datasheet. A 3.3 V gate rail follows once the specification is built.
     - Netlist test of the lengths (pytest), run. The largest gate voltage per block at 3.6 V: not run yet (pending).
   * - 10
     - The channel bench's 24 levels 0.1 V apart span 2.3 V, so some fall outside 0.5 to 2.3 V.
     - serious
     - Levels 75 mV apart, from 0.5 to 2.225 V.
     - Rows ``function_typical`` and ``function_corners``, run.
   * - 11
     - With the two-flop synchroniser, a post_count of 14 or 15 overwrites every sample taken before the trigger.
     - minor
     - post_count counts the synchroniser's two slots, 2 to 15.
     - Own row ``trigger_pulse`` (post counts 1, 2, 4 and 15), run. The self-checking logic bench is not built yet (pending).
   * - 12
     - A reset of a fifth of the read slot is too short at 5 MHz.
     - minor
     - The reset is fixed at four clocks, read_div is 10 to 31, and inl5 reads each level after the opposite extreme.
     - Stretch row ``inl_5mhz``, run.
   * - 13
     - A trigger soon after reset or arm freezes cells that were never written, with no flag.
     - minor
     - The full output, and reading wraps round the cells written since arm.
     - Own row ``reread`` reads a column of three written cells, run. The logic bench is not built yet (pending).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its state
   * - R1
     - With the bottom switch closed while the reset holds the summing node, the reset loop replaces the island's charge, and only the top plate's charge survives. The top TG's channel charge (about +40 fC at 2.3 V and -30 fC at 0.5 V) then enters the read, and every read adds more of it.
     - serious
     - In each read slot rst falls first, the bottom switch closes in the same clock on its delayed edge, and the top TG closes one clock later. At the end the bottom switch opens first, while the loop still holds the island, and the top TG a clock later.
     - Own row ``reread``, run. A block run of the column and read amplifier at tt, outside CI, in the plan's order gave a 63 mV offset and a 12 mV change between 1.4 and 1.85 V written; in the corrected order the offset was +1.2 to -2.8 mV.
   * - R2
     - adc_sample and topen fell on one edge, so an adc slower than topen's shifter and driver samples an output already running off after the loop has opened.
     - serious
     - adc_sample falls one clock before the bottom switch opens. The datasheet states the longest adc aperture delay allowed.
     - Own row ``release_margin`` (every corner), run. In a block run at tt, outside CI, vout ran 20 mV in the 3 ns after the loop opened, so the case held.
   * - R3
     - The step bench compared cell k+1 with cell k+3, both written after the step, so ref-line and switch settling errors cancel in the difference.
     - serious
     - Cell k+1 is compared with itself, written again at the same level with no step, for a rising and a falling step. The step bench resets the sequencer before each burst of three cells, so the cell after the step is always cell 1. Before the step it holds the step's starting level, as after a lap at that level, and before the reference it holds the final level, so its old charge is counted with the step.
     - Row ``step_error``, run.
   * - R4
     - A brown-out trip shorter than one clock period, between two edges, is never sampled by the synchroniser, and writing goes on.
     - serious
     - The trigger clocks a capture flip-flop of its own, cleared by reset and arm, ahead of the synchroniser.
     - Own row ``trigger_pulse`` (pulses of 0.5 to 30 ns at six clock phases), run. Without the capture flop 13 of the 24 pulses were missed.

Second review of the plan
-------------------------

The changes made after the first channel (exact read instant and clock, one INL bench for both read rates, the model on the pedestal runs, the CPU budget, the drawn column and read amplifier with their own configurations) were read by one reviewer who took no part in them, given the specification, the changed plan, the limits and the sign-off command's documentation. It ran two small decks to settle two questions.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its state
   * - 14
     - A seed gives each instance its mismatch draw in the order in which the netlist is expanded, so decks of a block alone draw other numbers than the channel at the same seed (one device drew 9.920 uA alone and 9.652 uA behind an identical one). A model fitted on them is compared with other cells than it was fitted to.
     - serious
     - The model's block runs use the channel's own netlist, instantiated as in the channel deck, and the pedestal command fails when the read amplifier's offset differs between its channel run and its block runs.
     - Row ``model_agreement``: the model is not built yet (pending).
   * - 15
     - The read amplifier's loop bench instantiates read_amp_core and read_amp_reset, never read_amp, so a configuration listing read_amp as the drawn cell ends in an error, and the channel's stability and gain benches would stay on the schematic.
     - serious
     - The read amplifier is drawn as its two leaf cells, each listed in signoff/read_amp.toml and in the channel's configuration. read_amp stays an unlisted wrapper.
     - Row ``read_amp_stability`` in signoff/read_amp.toml on the extracted cells.
   * - 16
     - 4 CPU-hours of simulation on 2 cores fill CI's 120 minutes before the builds, DRC, LVS and extraction.
     - serious
     - 3 CPU-hours of simulation and 30 minutes of .ci/run on 8 cores. The levers are a leaner select path, exact digital edges, shorter simulated time where a row's definition allows, and tolerances set per deck.
     - The README's bench table with its total, and CI's wall time.
   * - 17
     - A cascode-bias fault patched in the schematic alone never reaches the benches once the read amplifier is extracted.
     - moderate
     - The fault's patch changes the schematic and the layout script alike, and its build remakes the GDS.
     - The fault's own test: not built yet (pending, with the model).
   * - 18
     - KLU is refused by .noise, and the configuration's options reach every simulation.
     - moderate
     - KLU is set in benches/fixture.spice, which only the transient decks include.
     - Row ``noise``, run.
   * - 19
     - A figure below 3.2 % of a lone maximum is judged as missing its unit prefix, so a good extracted droop near 60 uV would fail.
     - minor
     - The column's hold bench lists droop_mv in as_printed.
     - Row ``droop`` of signoff/column.toml, run.
   * - 20
     - The Miller-capacitor fault assumes a two-stage Miller buffer, while a new topology was invited for the step error.
     - minor
     - The compensation changed within the two-stage Miller buffer.
     - Row ``write_buffer_stability`` and the planted fault, run.

Review of the landed channel
----------------------------

A review of the landed channel (its netlists, its benches, the channel bench at tt and the pedestal bench at ff_hot) found that several figures measured the bench rather than the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its state
   * - R5
     - Reads were taken at adc_sample's falling edge on the 0.5 ns grid of the record, while the ADC model's switch kicks vout by about 15 mV within 0.5 ns of that edge. Whenever the edge fell just before a grid point the read landed inside the kick. At ff_hot with no mismatch this alone made cells 2, 5 and 13 read about 3 mV high: a read 0.5 ns before the edge gave a spread of 1.19 mV against 4.05 mV on the same record.
     - serious
     - Every read is taken 1 ns before adc_sample falls, which is before the ADC's switch starts to open, and a read fails unless adc_sample was high at that instant.
     - pytest ``test_a_kick_after_the_adc_edge_leaves_the_read``, run. Rows ``pedestal_spread`` and ``offset`` at ff_hot under five seeds, run.
   * - R6
     - The sequencer's clock entered through an adc_bridge, which sees a crossing only at the solver's next time point, so its edges moved by 0.01 to 1 ns from cycle to cycle. Cells opened up to 0.3 ns late and read slots started early or late, which moved cells by about 0.6 mV.
     - serious
     - The benches make the clock in the event-driven domain, a NOR gate fed back through its own 10 ns delay and stopped from a stimulus file, and clk reaches only the logic. The level shifters still see real edges from the kit buffers. The clock also marks its edges as breakpoints, because a step that the solver rejected after the co-simulated sequencer had run past it stopped the run with a time reversal in Icarus.
     - Every channel bench, run. The quiet read cycles now cost about 9 time points instead of 22.
   * - R7
     - The droop bench read different cells after the short and the long holds, so their pedestal differences (up to 3 mV at the hot corners) were counted as droop, and the figure was not monotonic in hold time.
     - serious
     - Each hold has its own phase that resets the sequencer and writes the same cells with the same levels and history, and the droop is the change of each cell's read from the short hold.
     - Rows ``droop`` and ``droop_100us``, run.
   * - R8
     - Against reltol 1e-4, reltol 1e-3 moved pedestal figures at ff_hot by up to 1.4 mV, and in a shortened channel run the write line 15 ns after a step was 2.1 mV lower.
     - serious
     - Each accuracy bench is run once at its worst corner at the configuration's tolerances and at reltol 1e-4 (``make tolerance``), and the README records both. Where they differ by more than a tenth of the row's limit, the deck sets its own tolerances.
     - ``make tolerance``, see the README.
   * - R9
     - The pedestal miss at ff_hot (3.0 to 4.2 mV under five seeds) might be mostly the read artefact of R5.
     - serious
     - The pedestal rows were run again under mismatch after R5 and R6.
     - Rows ``pedestal_spread`` and ``offset`` at tt, ss_cold and ff_hot under five seeds, run.

Review of the changed architecture
----------------------------------

The changes that followed (the write buffer's new compensation, the read amplifier's regulated output cascode, the level shifter merged into the delay cell, the new benches, the drawn core and the CPU levers) were read by one reviewer who took no part in them, given only the specification and the changed plan. It worked cases with its own small decks on the kit: switch charge, finger width, hold voltages, closing order and mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its state
   * - 21
     - The plan's read table has the bottom switch close during reset, while the select path makes the reset switch open first. The two orders differ by the bottom switch's whole turn-on charge, 55 to 85 mV on 1 pF. The race rests on the starved delay alone, and a held 0.5 V cell's bottom switch already conducts 1 uA at 1.46 V on its gate at ff_hot.
     - serious
     - The order of the R1 fix is the design: rst falls and the select rises on the same clock edge, and the starved edge closes the bottom switch after the reset switch is off. The datasheet's read sequence states it. The margin is taken from the reset switch's gate at the summing node's voltage to the bottom gate 0.4 V above a 0.5 V cell's island, and must be at least 0.5 ns.
     - Own row ``read_start_margin`` (bench select_read), every corner, run: 0.61 to 0.91 ns. The sequencer's rst and select relation is left to its logic bench, which is not built yet (pending).
   * - 22
     - The recorded CPU profile sums to 3.4 to 3.6 CPU-hours against 3, before the loop, noise and block benches.
     - moderate
     - The select path, the merged fingers of the drawn blocks and the shorter benches cut it; the README's bench table gives each bench's CPU, its runs in CI and the total.
     - The README's bench table, from the timing runs named there. The total is still above 3 CPU-hours, mostly from the accuracy benches' own xtrtol, and stands in signoff/pending.
   * - 23
     - The kit's hv model is valid to 10 um a finger, and its NMOS current per um falls 4 to 8 % at 32 um and up to 19 % at 100 um cold, so mirrors with unequal or very wide NMOS fingers are off in extraction.
     - moderate
     - The read amplifier is drawn in fingers of 10 um (16 um for the sinks and their diode alike), and the channel simulates the drawn blocks with their parallel fingers merged into multi-finger devices (layout/merge.py), which keeps the device count low. The column's switches keep fingers of up to 24 um (NMOS) and 56 um (PMOS), which carry 1 to 2 % less current per um in triode than 10 um fingers.
     - pytest ``test_merge.py``. Rows ``read_amp_stability`` and ``read_amp_gain_low`` and ``_high`` on the drawn cells, run.
   * - 24
     - The read amplifier's new regulator is a feedback loop of its own, and a break of the main loop does not show whether it is stable.
     - moderate
     - A loop break of the regulator with Tian's method, in reset and read.
     - Own row ``read_amp_regulator_stability`` of signoff/read_amp.toml.
   * - 25
     - With the measured 1.8 mV sigma crossover step, the INL budget's crossover term is 1.5 to 1.6 mV at 3 sigma, and the plan's sum reaches 2.9 to 3.0 mV.
     - moderate
     - The budget is taken with the measured gain terms (read amplifier 0.16 mV, write buffer 0.08 mV), which gives 2.05 to 2.36 mV at 3 sigma. Five seeds cannot confirm a 3-sigma claim; the error model's ramp under mismatch will.
     - ``make inl-mismatch`` (five seeds at three corners), see the README. The model's ramp is not built yet (pending).
   * - 26
     - The write buffer's phase margin was measured with the schematic's 60 fF top bus; the drawn bus is about 224 fF.
     - minor
     - The loop benches run on the drawn column.
     - Rows ``write_buffer_stability`` and ``ref_buffer_stability``, every corner, run.
   * - 27
     - In the step bench, cell 1's read follows a read of cell 0 at the step's starting level, and in the reference at the final level, so the ADC's held sample differs by 1.8 V and its residue counts as step error.
     - minor
     - No fix. The residue leans toward the starting level in both directions, so it can only raise the figure, and the 2 MHz read settles to tens of uV (block bench read_amp_read).
     - Row ``step_error``, run.
   * - 28
     - The INL bench changes read_div between read requests, while the interface calls it static.
     - minor
     - read_div and read_count may change while no read slot runs. The datasheet says so.
     - The sequencer's logic bench, not built yet (pending).

Case from a later run
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its state
   * - 29
     - No listed corner is slow and hot; there a cell written one slot after a falling 1.8 V step read 1.92 mV off.
     - serious
     - A shorter, wider PMOS input pair of the same area.
     - Row ``step_error_slow_hot``, run.
   * - 30
     - The datasheet gave no time from power-up to valid writes, and said a cell can be read again, though row reread is missed.
     - moderate
     - The rst_n row gives the start-up time, and Reading the reread change.
     - ``make startup``, run.
