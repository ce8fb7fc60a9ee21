# Cairn

Cairn is one channel of voltage-write, voltage-read analog memory for a power-management chip, on IHP SG13G2 with sg13_hv MOS and cap_cmim, from 3.0 to 3.6 V and -40 to 125 C. It keeps the last 16 samples of a supply rail, scaled to 0.5 to 2.3 V, at a 50 MHz write clock. When the brown-out comparator trips, it freezes them and reads them out to the housekeeping ADC at 2 MHz. The design, its ports and its sequences are in [doc/datasheet.rst](doc/datasheet.rst).

```
 vin ──► write_buffer ──► write line ─┐            ┌─ top bus ───────────┐
                                      ├─ column ───┤   16 x (TG, MIM, NMOS)
 vref ─► ref_buffer ───► ref line ────┘            └─ bottom bus ────────┘
              │                                    read: top bus = vout, bottom bus = sum
              └────────────────────────► read_amp (+)   sum (-) ◄─ reset switch ─► vout ──► ADC
 clk, trigger, read_req ─► sequencer (1.2 V) ─► level_shifter x20 ─► delay_chain x16 ─► cell switches
```

## Results

All figures are from one run: CI run 1, `make test` on a clean clone of commit da260b1 (2026-12-20, 83 minutes on 8 cores), which ended SIGNOFF OPEN. Every transistor figure comes from the schematic netlists of analog/ (no block is drawn yet); trigger_pulse and post_count come from the sequencer's RTL in Icarus. Worst is over every corner the row names; the range in brackets runs over its corners and seeds. Rows of the model, the logic bench and the sequencer's flow are not built yet and are listed in signoff/pending.

| Row | What | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| function_typical | cells read back within 30 mV, tt | at least 16 | 16 cells | tt | met |
| function_corners | the same, every corner | at least 16 | 16 cells | all five | met |
| inl | INL, nine levels through one cell, 2 MHz | at most 2.5 mV | 1.35 mV (0.23 at tt) | fs_hot | met |
| pedestal_spread | pedestal spread, five mismatch seeds | at most 2 mV | 4.21 mV (0.71 to 4.21) | ff_hot seed 5 | missed |
| offset | mean offset, five mismatch seeds | at most 25 mV | 5.67 mV | ff_hot seed 3 | met |
| step_error | cell after a 1.8 V step | at most 1.5 mV | 6.15 mV (1.64 to 6.15) | ff_hot | missed |
| droop | droop after 20 us at 125 C | at most 2 mV | 5.70 mV (0.96 to 5.70) | tt | missed |
| noise | output noise, an estimate from .noise and kT/C | at most 400 uV | 280 uV | ff_hot | met |
| power | power while writing | at most 15 mW | 12.78 mW | tt | met |
| inl_5mhz (stretch) | INL read at 5 MHz | at most 2.5 mV | 11.19 mV (4.30 to 11.19) | tt | missed, gates nothing |
| droop_100us (stretch) | droop after 100 us at 125 C | at most 2 mV | 2.54 mV (0.48 to 2.54) | tt | missed, gates nothing |
| write_buffer_stability | write buffer phase margin | at least 45 deg | 45.2 deg | ff_hot | met |
| ref_buffer_stability | ref buffer phase margin | at least 45 deg | 51.5 deg | sf_cold | met |
| read_amp_stability | read amplifier phase margin | at least 45 deg | 58.4 deg | ss_cold | met |
| write_path_settling | write path time constant | at most 1.5 ns | 1.12 ns | fs_hot | met |
| write_gap | gap between neighbouring cells | at least 0.5 ns | 1.37 ns | sf_cold | met |
| write_window | time a cell is closed in its slot | at least 16 ns | 17.2 ns | fs_hot | met |
| bottom_first | bottom switch's lead over the top | 0.3 to 0.8 ns | 0.39 to 0.71 ns | fs_hot | met |
| release_margin | adc_sample falling to the cell's release | at least 15 ns | 20.5 ns | fs_hot | met |
| reread | change between first and second read | at most 2 mV | 2.57 mV (1.32 at tt) | sf_cold | missed |
| trigger_pulse | sub-clock trips lost (Icarus) | 0 | 0 | RTL | met |
| post_count | trips with a wrong number of slots (Icarus) | 0 | 0 | RTL | met |
| read_amp_gain_low | read amplifier gain at 0.5 V out | at least 70 dB | 57.7 dB | ff_hot | missed |
| read_amp_gain_high | read amplifier gain at 2.3 V out | at least 70 dB | 66.8 dB | fs_hot | missed |

## Commands

The whole channel at typical, with the frozen record read back cell by cell:

    make channel

The tests, as CI runs them: the Python tests, then `signoff run` on each configuration in signoff/, then the list of open items:

    make test

`make lock` copies the locked limits of the specification into signoff/. `signoff sim signoff/cairn.toml BENCH --corner CORNER` runs one bench.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`). It judges every row of signoff/cairn.toml, which includes the locked limits of the specification, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in [signoff/pending](signoff/pending), with its reason.

It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 (the sequencer runs inside ngspice through d_cosim), the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, and pytest. `.ci/run` installs the Python packages.

## Benches

Each bench is a plain ngspice deck in benches/ that includes analog/channel.spice. Those that read the memory write a waveform record, which a script of measure/ turns into figures. CPU time is the user time of `signoff sim` at tt (droop at 125 C), from the bench timing run of 2026-12-21 on commit da260b1, in which up to eight simulations ran at once.

| Bench | What it runs | Figures | CPU at tt |
|---|---|---|---|
| channel | 24 scrambled levels 75 mV apart written at 50 MHz, a trip, 16 cells read at 2 MHz | cells_correct, release_margin_ns | 542 s |
| inl | ten laps, each writing one level into cell 0 and the next level's opposite extreme after it, two cells read at 2 MHz | inl_mv | 1477 s |
| inl5 | the same at 5 MHz (read_div 10) | inl_mv | 1250 s |
| pedestal | 1.4 V into all 16 cells for two laps, read at 2 MHz | spread_mv, offset_mv | 546 s a sample |
| step | a rising and a falling 1.8 V step as cell 0 opens, cell 1 read, then read again after two laps at the final level | error_mv | 797 s |
| droop | a low and a high cell read after 1 us, 20 us and 100 us of hold at 125 C, the clock stopped in the holds | droop_mv, droop_100us_mv | 310 s |
| reread | three cells written after a trip in the first slot, each read twice | reread_mv | 173 s |
| power | a 1 MHz sine written at 50 MHz, supplies averaged over 50 slots | power_mw | 450 s |
| noise | .noise of the write path and of the read loop, plus reset kT/C, an estimate | noise_uv | 13 s |
| write_buffer_loop | Tian's method on the write buffer, with the column, at three input levels | phase_margin_deg | 9 s |
| ref_buffer_loop | Tian's method on the ref buffer, with the column | phase_margin_deg | 6 s |
| read_amp_loop | Tian's method on the read amplifier, reset and read, adc on and off | phase_margin_deg | 26 s |
| read_amp_gain | open-loop gain at 0.5 and 2.3 V out | gain_low_db, gain_high_db | 7 s |
| write_timing | two level shifters, the delay chain and the column through one slot boundary | gap_ns, window_ns, skew_ns | 18 s |
| write_path | time constant of the write path into one cell at 1.4, 1.8 and 2.3 V | tau_ns | 2 s |
| trigger | the sequencer in Icarus, trips of 0.5 to 30 ns at six clock phases | missed_pulses, wrong_post_counts | 2 s |
| write_buffer_ac, ref_buffer_settle | the buffers' bandwidth, slew and gain, and the ref line's settling (no row) | ugb_mhz and others | 13 s, 12 s |

A channel transient takes about nine CPU minutes against a target of three, so a whole CI run took 83 minutes on 8 cores (CI run 1). Both are open items. A profile of the channel deck at tt (ngspice `rusage`, time points counted by clock cycle) found about 600 PSP devices at about 9 ms a Newton iteration, 80 % of it in device evaluation. Writing costs about 125 time points a clock cycle, most of them in the 3 ns after each edge while the level shifters, the delay cells and the cell switches move. Reading costs 22 points in a quiet cycle, where the pulse source's four breakpoints restart the time step, and 50 to 70 where the read loop settles. A clock from the XSPICE square model, whose breakpoints do not restart the step, cut a quiet cycle to 12 points but the whole run only from 637 to 579 CPU seconds (two runs of 2026-12-20 of the same copy of the channel deck, taken from an earlier full run before the last changes to the benches), so the benches keep the pulse clock.

The simulator options are in signoff/cairn.toml. reltol is 1e-3 to keep a channel transient near ten minutes. In two `signoff sim` runs of 2026-12-20 that differed only in reltol, the pedestal bench at ff_hot with no mismatch gave a spread of 4.05 mV and an offset of 2.66 mV at 1e-3, and 3.35 mV and 4.03 mV at 1e-4 (CPU 612 s against 1068 s), so figures within about 1.5 mV of a limit are not settled by CI run 1.

The step bench sets xtrtol to 1 for itself. At the configuration's 7 its figure at ff_hot was 1.74 mV, against 1.11 mV at xtrtol 1 and 1.07 mV at reltol 1e-4 (`signoff sim` runs of 2026-12-21), and xtrtol 1 raised its CPU there from 197 to 313 seconds.

## Files

| Folder | Contents |
|---|---|
| analog/ | One SPICE subcircuit a block, and channel.spice, the channel top that the benches include |
| rtl/ | The sequencer |
| tb/ | The sequencer's co-simulation wrapper and its trigger testbench |
| benches/ | ngspice benches, the ADC model and the shared bench harness |
| measure/ | Measurement scripts that the benches call |
| tests/ | pytest cases of the scripts and the netlists |
| signoff/ | The sign-off configuration, the locked limits and the open items |
| doc/ | Datasheet, design review and design failures |
