# Cairn

Cairn is one channel of voltage-write, voltage-read analog memory for a power-management chip, on IHP SG13G2 with sg13_hv MOS and cap_cmim, from 3.0 to 3.6 V and -40 to 125 C. It keeps the last 16 samples of a supply rail, scaled to 0.5 to 2.3 V, at a 50 MHz write clock. When the brown-out comparator trips, it freezes them and reads them out to the housekeeping ADC at 2 MHz. The design, its ports and its sequences are in [doc/datasheet.rst](doc/datasheet.rst).

```
 vin ──► write_buffer ──► write line ─┐            ┌─ top bus ───────────┐
                                      ├─ column ───┤   16 x (TG, MIM, NMOS)
 vref ─► ref_buffer ───► ref line ────┘            └─ bottom bus ────────┘
              │                                    read: top bus = vout, bottom bus = sum
              └────────────────────────► read_amp (+)   sum (-) ◄─ reset switch ─► vout ──► ADC
 clk, trigger, read_req ─► sequencer (1.2 V) ─► delay_chain x16, level_shifter x4 ─► cell and global switches
```

## Results

All figures are from one run: `make test` in a work tree of commit c1e071d (2026-12-22, 24.0 minutes on 8 cores), which ended SIGNOFF OPEN for cairn and SIGNOFF PASS for column and read_amp. `.ci/run` on clean clones of commits 2bfcb21 and ce87012 (the same circuits; since commit 7fd9098 the harness's fixed part is a file of its own) gave the same figures and verdicts, exit 0. Worst is over every corner the row names, and the range runs over its corners and seeds. The netlists column says what the bench simulated: "extracted" where every block in it is drawn (the column and the read amplifier) and simulated from its extracted netlist with merged fingers, "extracted + schematic" where the write buffer, the ref buffer or the select path also come from their schematics. trigger_pulse and post_count come from the sequencer's RTL in Icarus. Rows of the model, the logic bench and the sequencer's flow are not built yet and are listed in signoff/pending.

| Row | What | Limit | Worst | Where | Netlists | Status |
|---|---|---|---|---|---|---|
| function_typical | cells read back within 30 mV, tt | at least 16 | 16 cells | tt | extracted + schematic | met |
| function_corners | the same, every corner | at least 16 | 16 cells | all five | extracted + schematic | met |
| inl | INL, nine levels, 2 MHz | at most 2.5 mV | 1.31 mV (0.59 to 1.31) | ff_hot | extracted + schematic | met |
| pedestal_spread | pedestal spread, five mismatch seeds | at most 2 mV | 0.85 mV (0.30 to 0.85) | ff_hot seed 2 | extracted + schematic | met |
| offset | mean offset, five mismatch seeds | at most 25 mV | 11.35 mV | ff_hot seed 5 | extracted + schematic | met |
| step_error | cell after a 1.8 V step | at most 1.5 mV | 0.98 mV (0.56 to 0.98) | fs_hot | extracted + schematic | met |
| step_error_slow_hot | the same, ss at 125 C and 3.0 V | at most 1.5 mV | 0.99 mV | ss_cold at 125 C | extracted + schematic | met |
| droop | droop after 20 us at 125 C | at most 2 mV | 0.31 mV (0.05 to 0.31) | fs_hot | extracted + schematic | met |
| noise | output noise, an estimate from .noise and kT/C | at most 400 uV | 314 uV (194 to 314) | ff_hot | extracted + schematic | met |
| power | power while writing | at most 15 mW | 13.33 mW | tt | extracted + schematic | met |
| inl_5mhz (stretch) | INL read at 5 MHz | at most 2.5 mV | 2.83 mV (1.00 to 2.83) | ss_cold | extracted + schematic | missed at ss_cold and fs_hot (2.62 mV), gates nothing |
| droop_100us (stretch) | droop after 100 us at 125 C | at most 2 mV | 0.54 mV (0.29 to 0.54) | ff_hot | extracted + schematic | met |
| write_buffer_stability | write buffer phase margin | at least 45 deg | 56.1 deg | ff_hot | extracted + schematic | met |
| ref_buffer_stability | ref buffer phase margin | at least 45 deg | 67.5 deg | ff_hot | extracted + schematic | met |
| read_amp_stability | read amplifier phase margin | at least 45 deg | 64.4 deg | ss_cold | extracted | met |
| write_path_settling | write path time constant | at most 1.5 ns | 1.13 ns | fs_hot | extracted | met |
| write_gap | gap between neighbouring cells | at least 0.5 ns | 2.36 ns | ss_cold | extracted + schematic | met |
| write_window | time a cell is closed in its slot | at least 16 ns | 16.77 ns | ff_hot | extracted + schematic | met |
| bottom_first | bottom switch's lead over the top | 0.3 to 0.8 ns | 0.54 to 0.67 ns | fs_hot | extracted + schematic | met |
| release_margin | adc_sample falling to the cell's release | at least 15 ns | 20.16 ns | ff_hot | extracted + schematic | met |
| read_start_margin | reset switch off before the bottom switch turns on | at least 0.5 ns | 0.61 ns | sf_cold | extracted + schematic | met |
| reread | change between first and second read | at most 2 mV | 3.13 mV (2.15 to 3.13) | ff_hot | extracted + schematic | missed at every corner |
| trigger_pulse | sub-clock trips lost (Icarus) | 0 | 0 | RTL | | met |
| post_count | trips with a wrong number of slots (Icarus) | 0 | 0 | RTL | | met |
| read_amp_gain_low | read amplifier gain at 0.5 V out | at least 70 dB | 79.4 dB | ff_hot | extracted | met |
| read_amp_gain_high | read amplifier gain at 2.3 V out | at least 70 dB | 75.7 dB | fs_hot | extracted | met |
| column: droop | a cell of the extracted column alone, 20 us at 125 C | at most 2 mV | 1.49 mV (0.65 to 1.49) | ff_hot | extracted | met |
| read_amp: read_amp_stability | read amplifier phase margin on its extracted cells | at least 45 deg | 62.9 deg | ss_cold | extracted | met |
| read_amp: read_amp_regulator_stability | the output cascode's regulator loop | at least 45 deg | 71.3 deg | ff_hot | extracted | met |

The column and the read amplifier's two cells are DRC-clean and LVS-matched in the same run, and the planted faults (the write buffer's Miller cap on a wrong node, a missing via on a cell's bottom plate) fail write_buffer_stability and the column's LVS as they must. Two of the kit's rules that the kit's deck, as `signoff` runs it, does not flag on these cells are kept in the drawing: every part of an N+ active outside an NWell lies within 20 um of a substrate tie (LU.b; the column's end switches have a tie strip beside each), and Metal3 lines wider than 0.39 um that run side by side for more than 1 um keep 0.24 um apart (M3.e; the read amplifier's drops). A KLayout reading of both rules' text, run on the cells of commit 55b1f49 and not part of the project, found no part beyond 20 um and no such pair closer than 0.24 um.

## Commands

The whole channel at typical, with the frozen record read back cell by cell:

    make channel

The tests, as CI runs them: the Python tests, then `signoff run` on each configuration in signoff/, then the list of open items:

    make test

`make lock` copies the locked limits of the specification into signoff/. `signoff sim signoff/cairn.toml BENCH --corner CORNER` runs one bench. The column and the read amplifier are drawn by `make layout-column` and `make layout-read-amp` into build/gds/, and `make merged` extracts them (capacitance only) and joins their parallel fingers into the netlists that every channel bench simulates.

The runs that CI does not make are make targets. Their figures are recorded below, each with its run.

| Target | What it runs |
|---|---|
| tolerance | each accuracy bench at its worst corner, at the configuration's tolerances and at reltol 1e-4 |
| crossings | each block's shortest benches at ss_cold, at ff_hot with 3.0 V, and with the passives opposite to the transistors |
| inl-mismatch | the INL bench under five mismatch seeds at tt, ss_cold and ff_hot (SIM_JOBS runs seeds side by side) |
| read-amp-runs | the read amplifier's read settling, gain and loop benches at the crossings, on its drawn cells |
| write-buffer-runs | the write line's settling after a cell closes on a 1.8 V step, and the write buffer's offset, at every corner |
| select-path | the select path's device voltages at 3.6 V and the reset switch's lead at the start of a read |
| device-voltages | the largest abs(Vgs), abs(Vgd) and abs(Vds) of every block at 3.6 V (sf_cold and ff_hot) |
| startup | the time from power-up to valid writes, with vdd or vdd_logic first, at tt, ss_cold and ff_hot (SIM_JOBS runs the two orders side by side) |
| bench-cpu | every bench once at tt, one at a time, with its CPU time |
| column-picture, read-amp-picture | the layout pictures in doc/ from the built GDS |

## Tools

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`). It judges every row of signoff/cairn.toml, which includes the locked limits of the specification, and the drawn blocks' own configurations, signoff/column.toml and signoff/read_amp.toml (DRC, LVS and their rows on the extracted cells). Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in [signoff/pending](signoff/pending), with its reason.

It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (the sequencer runs inside ngspice through d_cosim), KLayout with its Python module (the layout scripts), Magic and Netgen (extraction and LVS, which `signoff` calls), the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with NumPy and pytest. `.ci/run` installs make and the Python packages of requirements.txt, and stops when a tool is missing.

## Benches

Each bench is a plain ngspice deck in benches/ that includes analog/channel.spice. Those that read the memory write a waveform record, which a script of measure/ turns into figures, taking every read 1 ns before adc_sample falls. The sequencer's clock comes from the event-driven domain, so every edge that it sees is exact. CPU is the user time of `signoff sim` at tt (droop at 125 C, pedestal once without mismatch), from `make bench-cpu` on 2026-12-21 (commit 1d77eaf, the pedestal bench on 468b901), taken one bench at a time while up to ten other simulations shared the 8 cores. In `signoff sim` runs earlier that day, on the circuits before the ref buffer's last change and while fewer simulations ran, the same benches took 28 to 48 % less (channel 140 s, inl 377 s), so the load may have raised these figures. Runs is the number of simulations that one CI run makes of the bench.

| Bench | What it runs | Figures | CPU at tt | Runs |
|---|---|---|---|---|
| channel | 24 scrambled levels 75 mV apart written at 50 MHz, a trip, 16 cells read at 2 MHz | cells_correct, release_margin_ns | 225 s | 5 |
| inl | nine levels, each written into two cells in one lap after a cell of the opposite extreme, one cell read at 2 MHz and the other at 5 MHz | inl_mv, inl_5mhz_mv | 564 s at xtrtol 7, 1120 s at ff_hot with its own xtrtol 1 | 5 |
| pedestal | 1.4 V into all 16 cells for two laps, read at 2 MHz | spread_mv, offset_mv | 386 s | 15 |
| step | a rising and a falling 1.8 V step as cell 0 opens, cell 1 read, against cell 1 written at the final level with no step | error_mv | 322 s | 6 (the five corners, and ss_cold at 125 C for step_error_slow_hot) |
| droop | a low and a high cell written again with the same history before each hold, read after 1 us, 20 us and 100 us at 125 C, the clock stopped in the holds | droop_mv, droop_100us_mv | 188 s | 5 |
| reread | three cells written after a trip in the first slot, each read twice | reread_mv | 106 s at xtrtol 7, 157 to 164 s at sf_cold and ss_cold with its own xtrtol 1 | 5 |
| power | a 1 MHz sine written at 50 MHz, supplies averaged over 50 slots | power_mw | 194 s | 1 |
| noise | .noise of the write path and of the read loop, plus write and reset kT/C, an estimate | noise_uv | 28 s | 5 |
| write_buffer_loop | Tian's method on the write buffer, with the column, select on and off, inputs 0.5, 1.4, 1.7 and 2.3 V | phase_margin_deg | 18 s | 10 (5 for its planted fault) |
| ref_buffer_loop | Tian's method on the ref buffer over the ref line's loads in write and read | phase_margin_deg | 68 s | 5 |
| read_amp_loop | Tian's method on the read amplifier, reset and read, adc on and off (in cairn.toml and in read_amp.toml) | phase_margin_deg | 54 s, 120 s | 5 + 5 |
| read_amp_regulator_loop | the output cascode's regulator loop, from the impedance at its output with the loop closed and killed (read_amp.toml) | phase_margin_deg | 103 s | 5 |
| read_amp_gain | open-loop gain at 0.5 and 2.3 V out | gain_low_db, gain_high_db | 10 s | 5 |
| write_timing | two level shifters, the delay chain and the column through one slot boundary | gap_ns, window_ns, skew_ns | 17 s | 5 |
| write_path | time constant of the write path into one cell at 1.4, 1.8 and 2.3 V | tau_ns | 6 s | 5 |
| select_read | the start of a read with a held 0.5 V cell: the reset switch's turn-off against the bottom switch's turn-on | reset_lead_ns | 10 s | 5 |
| column_hold | the extracted column alone, a cell's droop (column.toml) | droop_mv | 7 s | 5 |
| trigger | the sequencer in Icarus, trips of 0.5 to 30 ns at six clock phases | missed_pulses, wrong_post_counts | 2 s | 1 |
| write_buffer_ac, ref_buffer_settle | the buffers' bandwidth, slew and gain, and the ref line's settling (no row, so CI does not run them) | ugb_mhz and others | 20 s, 33 s | 0 |
| startup | both supplies from 0 V in 100 ns, one after the other, reset released 45 ns later, 1.4 V written round the column until 3.4 us (`make startup`, no row) | settle_us, full_us, first_write_us, worst_error_mv | 344 s with vdd first, 350 s with vdd_logic first, side by side with three other simulations (2026-12-22, commit 7fd9098) | 0 |

At these figures the simulations of one CI run add up to about 4.3 CPU-hours before the INL and reread benches set xtrtol 1, against the budget of 3, an open item. The run named under Results, `make test` in a work tree of commit c1e071d with up to two other simulations beside it, took 2.84 CPU-hours of user time in all (10222 s, the builds, DRC, LVS and extraction included) and 24.0 minutes on 8 cores. `.ci/run` on clean clones of commits e00c8f0 and 50e2f57 (2026-12-21), with the same benches but for the step bench's sixth run, took 4.5 and 5.1 CPU-hours (16180 s and 18309 s) and 37.4 and 42.4 minutes; the cause of the difference was not isolated. `.ci/run` on a clean clone of commit 2bfcb21 with an empty HOME (2026-12-22, nothing else running) took 2.61 CPU-hours of user time (9384 s) and 21.5 minutes on 8 cores. On a clean clone of commit 80fa0f9 (2026-12-22, nothing else running, the same figures and verdicts, exit 0) it took 2.77 CPU-hours (9956 s) and 22.8 minutes. On a clean clone of commit ce87012 (the same figures and verdicts, exit 0) it took 2.81 CPU-hours (10105 s) and 23.0 minutes. On a clean clone of commit d1e06eb (2026-12-22, nothing else running, the same figures and verdicts, exit 0) it took 24.2 minutes on 8 cores and 2.96 CPU-hours of user time (10651 s), with little margin left. On a clean clone of commit f7dfca8 with the column's tie strips and the read amplifier's drop spacing (2026-12-24, nothing else running, the same figures and verdicts, exit 0) it took 20.6 minutes and 2.50 CPU-hours (8997 s). The last, on a clean clone of commit 0c0cca5 (2026-12-24, nothing else running, the same figures and verdicts, exit 0), took 20.9 minutes on 8 cores against the aim of 30, and 2.54 CPU-hours of user time (9159 s, nearly all of it simulation) against the budget of 3. The select path was made leaner (the delay cell shifts its own select, the kit's smallest buffers drive it), which cut a channel transient from 542 CPU seconds (commit da260b1) to 225, and the drawn blocks are simulated with their parallel fingers merged. The accuracy of the step, pedestal and INL benches costs the most: they set xtrtol 1, which took the step bench at ff_hot from 197 to 313 CPU seconds.

## Runs outside CI

### Numerical accuracy

CI simulates at reltol 1e-3 and the configuration's xtrtol of 7 (signoff/cairn.toml). Each accuracy bench ran once at its worst corner at those options and at reltol 1e-4, in `signoff sim` runs of 2026-12-21 with the commands of `make tolerance`, several side by side, on the circuits of commit 1d77eaf. Where the two differed by more than a tenth of the row's limit, the bench now sets ngspice's own xtrtol of 1 for itself, and the last column gives its figure with that setting at the configuration's reltol. The step figures at xtrtol 7 and at reltol 1e-4 alone come from runs of the same day on commit 21f9518, before the ref buffer's last change. The offset row reads the pedestal bench, and its difference stays below a tenth of its 25 mV. The reread bench differed by 0.196 mV, just inside a tenth of its 2 mV, and sets xtrtol 1 all the same, because at 7 its run at sf_cold stopped on a time step too small.

| Bench | Corner | Figure | CI options | reltol 1e-4 | Limit | Bench's own setting |
|---|---|---|---|---|---|---|
| inl | ff_hot | inl_mv | 1.55 | 1.25 | 2.5 | xtrtol 1: 1.32 |
| inl | ff_hot | inl_5mhz_mv (stretch) | 1.54 | 1.24 | 2.5 | xtrtol 1: 1.28 |
| pedestal | ff_hot, five seeds | spread_mv | 0.94 to 1.62 | 0.54 to 0.82 | 2 | xtrtol 1: 0.45 to 0.85 |
| pedestal | ff_hot, five seeds | offset_mv | 1.45 to 11.23 | 2.27 to 12.04 | 25 | xtrtol 1: 2.20 to 11.98 |
| step | ff_hot | error_mv | 1.74 | 1.07 | 1.5 | xtrtol 1: 0.85, and 0.94 with reltol 1e-4 as well |
| droop | ss_cold at 125 C | droop_mv | 0.046 | 0.062 | 2 | none |
| reread | ss_cold | reread_mv | 3.26 | 3.06 | 2 | xtrtol 1: 3.08 |

### Crossings of the ranges

`make crossings` (commit 909122a, the ref buffer's four runs again on 468b901 after its compensation changed, and the write buffer's on c1e071d after its input pair changed) ran each block's shortest benches at ss_cold, at ff_hot with a 3.0 V supply, at ss with the passives at their fast extreme (ss_passives_fast) and at ff with the passives at their slow extreme (ff_passives_slow). Every row held at every crossing.

| Row | Worst at the crossings | Where |
|---|---|---|
| write_buffer_stability | 57.84 deg | ff_hot at 3.0 V |
| ref_buffer_stability | 67.78 deg | ff_hot at 3.0 V |
| read_amp_stability | 64.44 deg | ss_cold |
| read_amp_gain_low, read_amp_gain_high | 79.36 dB, 75.19 dB | ff_passives_slow, ff_hot at 3.0 V |
| write_path_settling | 1.04 ns | ss_cold |
| write_gap | 2.27 ns | ss_passives_fast |
| write_window | 16.64 ns | ff_passives_slow |
| bottom_first | 0.55 to 0.66 ns | all four |

### INL under mismatch

`make inl-mismatch` gives the INL of the nine-level bench under five mismatch seeds a corner. Its commands ran on commit c1e071d on 2026-12-22, the three corners side by side, with the INL bench at its own xtrtol of 1.

| Corner | inl_mv, five seeds | inl_5mhz_mv (stretch), five seeds |
|---|---|---|
| tt | 0.82 to 1.06 | 0.62 to 0.89 |
| ss_cold | 0.64 to 0.93 | 1.81 to 3.07 |
| ff_hot | 1.27 to 1.60 | 0.76 to 1.17 |

### Block runs

| Run | Figures |
|---|---|
| make read-amp-runs (commit 909122a) | one read settles to 35 uV at tt and 25 uV at ff_hot by the ADC's 2 MHz sample, and to 0.44 mV and 2.67 mV by a 5 MHz one; gain 75.2 to 89.0 dB and margin 62.9 to 64.4 deg at the crossings |
| make write-buffer-runs (commit c1e071d) | unity-gain bandwidth 80.4 (fs_hot) to 100.5 MHz (sf_cold), slew 256 (ss_cold) to 367 V/us (ff_hot), gain 71.2 to 98.5 dB, the write line 0.28 to 0.47 mV from its final value and the cell 0.28 to 0.50 mV off when a cell opens 20 ns after it closed on a 1.8 V step, offset step where the pairs hand over 0.45 to 1.10 mV without mismatch and 1.56 mV sigma under 30 seeds at tt (the whole target again on commit 5a0437e, which adds the seeds to it, with the same figures) |
| make select-path (commit 468b901) | device voltages of the select path at 3.6 V up to 3.88 V (level shifter) and 3.87 V (delay cell), and the reset switch off 0.61 (sf_cold) to 0.91 ns (tt) before the bottom switch turns on |
| make device-voltages (commit 8467cc7) | the largest device voltages of each block at 3.6 V, in the datasheet's exposure table |
| make startup (commit 7fd9098, SIM_JOBS=2) | with a 1.4 V input, the last write more than 0.5 mV (the write line's share of the step error) from the cell's settled sample came 0.68 (tt, vdd first) to 0.87 us (ss_cold, vdd_logic first) after both supplies were in range, and full rose 0.37 to 0.39 us after the supplies were in range; the datasheet's rst_n row gives 0.87 us |

## Files

| Folder | Contents |
|---|---|
| analog/ | One SPICE subcircuit a block, and channel.spice, the channel top that the benches include |
| layout/ | KLayout scripts that draw the column and the read amplifier's two cells from the kit's PCells, and merge.py, which joins parallel fingers in an extracted netlist |
| rtl/ | The sequencer |
| tb/ | The sequencer's co-simulation wrapper and its trigger testbench |
| benches/ | ngspice benches, the ADC model, the shared bench fixture and harness and the configuration of the read amplifier's own runs |
| measure/ | Measurement scripts that the benches call |
| tests/ | pytest cases of the scripts and the netlists, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations, the locked limits and the open items |
| doc/ | Datasheet, design review, design failures and the layout pictures |
