Design failures
===============

Each failure met while building the channel, with its cause and its fix. The runs named are block runs at the corner given, unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The write path into a cell had a time constant of 2.5 ns at fs_hot (bench write_path), so a cell would end several mV short in its window.
     - The first switch sizes (top gate 5 um NMOS and 12 um PMOS, bottom NMOS 5 um) are too resistive with hv devices at 125 C, above 1.8 V where the PMOS carries the cell alone.
     - Top gate 10 um and 28 um, bottom switch 12 um, global switches eight times the cell's. The time constant is 1.12 ns at fs_hot.
   * - Each read took about 38 mV off the cell it read, and the first read was 41 mV low (block run at tt).
     - When the bottom switch closes at read, after the reset has opened, its channel charge comes from the island and the summing node. The first reset switch was a transmission gate built to inject nothing, so nothing made up for it.
     - The reset switch is a lone 16 um NMOS, matched to the 12 um bottom switch, so that the charge it leaves as it opens is what the bottom switch takes. The first read is within 2 mV and a second read moves by about 1 mV.
   * - In the plan's read order the TG's charge reached the output as a 12 mV step between 1.4 and 1.85 V, on top of a 63 mV offset (block run at tt).
     - The bottom switch closed while the reset loop held the summing node, so the loop replaced the island's charge, and the top plate's charge, which holds the TG's, was what got read.
     - The reset opens first, then the bottom switch closes, then the top gate. The same block run gives errors of +1.2 to -2.8 mV from 0.5 to 2.3 V.
   * - After the loop opened, vout ran off by 20 mV in 3 ns (block run at tt), and the adc held on the edge on which the loop opened.
     - adc_sample and the top gate fell on the same clock edge.
     - adc_sample falls a clock before the bottom switch opens. The channel bench measures 20.5 ns between them at tt.
   * - The INL bench read 5.7 mV at tt, with reads of 2.3 V about 15 mV high and reads of 0.5 V about 9 mV low.
     - The reads were taken from the adc model's capacitor, which carries its own TG's charge (-11 to +18 mV over the range, from a run of the adc model alone).
     - Reads are taken from vout at the instant the adc is told to hold. The adc's own error is not the channel's.
   * - The write buffer's first cut had a phase margin of about -10 degrees.
     - The 150 um2 mirror puts a pole near 150 MHz, and the gm doubles where both input pairs conduct.
     - Cascode compensation into the folding nodes, a stronger output stage and 1 pF caps, for at least 49 degrees on the real load.
   * - A decoupling cap on the ref line raised the ref line's settling error to 3 to 16 mV.
     - It lowered the ref buffer's phase margin.
     - No decoupling cap. The buffer's loop is fast enough with 0.73 pF of Miller compensation and 800 uA in its output.
   * - The read amplifier slewed at about 18 uA.
     - With the tail larger than a sink, the excess current raised the tail node and turned on the opposite input device.
     - Fold-node clamps, mirrored onto the output for both directions.
   * - The read amplifier's bias stuck at zero current at ss_cold.
     - Every bias leg depended on a cascode gated by the NMOS cascode bias.
     - ib is a plain diode, and the PMOS bias leg is not cascoded.
   * - The first level shifter took 1.5 to 3.3 ns, and a later one 13 to 19 ns to fall at the cold corners.
     - An hv inverter at 1.08 V is slow. Then a strong cross-coupled PMOS held against the source-driven input NMOS.
     - The input NMOS of one side is driven at its source by the logic buffer, with no inverter at vdd_logic, and the cross-coupled PMOS on that side is the weakest device (0.3 um by 1 um).
   * - The first delay chain and level shifters had 657 MOS, more than the rest of the channel, and the 3.2 us reread bench took 6.3 CPU minutes at tt.
     - A starved current sink, two driver stages and a starved skew stage in every cell, and three output stages in every shifter.
     - One current sink shared by all 16 cells, since only one select rises at a time, a NOR that drives the bottom switch directly, the top gates taken from the bottom gate through a NAND and two inverters, and one inverter on each side of the shifter. 386 MOS in all.
   * - The operating point failed at the cold corners, with gmin and source stepping.
     - The plates and islands of open cells, and the buses between open switches, have no path at dc.
     - rshunt of 1 TOhm on every node (1 pA at 1 V), in the configuration's simulator options.
   * - The channel transient stopped at once with "mismatched XSPICE/co-simulator output counts: 24/23".
     - The co-simulation wrapper declared 23 output bits for 16 selects and 8 single outputs.
     - The output vector is 24 bits wide, in the order that the deck lists its nodes.
   * - Short brown-out trips were lost: 13 of 24 sub-clock pulses at six clock phases never froze the memory (trigger bench).
     - The trigger went straight into the two-flop synchroniser, so a pulse that falls before the next clock edge is never sampled.
     - The trigger clocks a capture flip-flop of its own, cleared only by reset and arm, ahead of the synchroniser.
   * - The step and INL benches froze but never read.
     - Their read_req and arm pulses were 10 ns wide and fell between two clock edges, so the sequencer never saw them.
     - Pulses of 30 ns, which span a clock edge.
   * - The droop bench had not finished after 30 minutes.
     - The clock was gated with a behavioural source, but the pulse source behind it kept its edges through the 100 us hold, and ngspice stops at each of them.
     - The clock is three pulse trains of set lengths in series, with no edges in the holds.
   * - The INL bench read 10 mV at ss_cold and 8 mV at ff_hot in the first full sign-off run, with the largest error on the level written just after the opposite extreme.
     - Each level was written in the slot after its opposite extreme, so the write path's 1.8 V step error was counted as nonlinearity.
     - The level is written first in each lap, on a write line that has held it since the last round, and the cells after it take the next level's extreme, which is then read just before that level. INL at tt went from 4.0 to 0.23 mV.
   * - The droop bench read 12 mV at fs_hot and less after 100 us than after 20 us at tt.
     - The first cell of each level was written after a settled line and the others after a 1.8 V step, so the step error differed between the cells compared.
     - Two laps, with cell 15 high, so that every low cell follows a high one and every high cell a low one.
   * - The ref buffer's phase margin was 44.97 degrees at ff_hot in the first full sign-off run.
     - The larger column switches added load on the ref line after the buffer was compensated.
     - Miller cap from 0.6 to 0.73 pF. The margin is then at least 51.5 degrees at every corner, and the ref line's settling error at fs_hot is 0.05 mV (bench ref_buffer_settle).
   * - Reads at ff_hot with no mismatch put cells 2, 5 and 13 about 3 mV above the other 13 (pedestal bench), and the droop figure was not monotonic in hold time.
     - Reads were taken on adc_sample's falling edge on the record's 0.5 ns grid, inside the ADC switch's 15 mV kick whenever the edge fell just before a grid point. The droop bench compared different cells, whose pedestals differ.
     - Reads are taken 1 ns before adc_sample falls. The droop bench writes the same cells again before each hold.
   * - With the clock made in the event-driven domain, channel runs stopped with a time reversal in Icarus at three clock edges of the reread bench.
     - The solver stepped past a clock edge, the co-simulated sequencer ran to it, and the solver then rejected the step. Icarus cannot go back.
     - The bench clock also drives a dac_bridge into a resistor, whose breakpoints land the solver on every clock edge.
   * - The step bench's post script rejected its record at ss_cold, where cell 0 took part of the step.
     - The step started 1 ns after the clock edge, and at ss_cold cell 0's bottom switch opens 1.2 ns after it.
     - The step starts 2 ns after the edge.
   * - The write buffer left the cell 1.5 mV off after a 1.8 V step at tt (block bench write_line_settle).
     - When an input pair switched off, its tail swung to a rail and drove the tail source into triode, which dumped charge into the high-impedance, heavily bypassed bias lines. They recovered over about 50 ns. With ideal bias sources the error was 0.00 mV.
     - Tail clamps that take each pair's current when the input leaves its range. The error is 0.28 to 0.48 mV at every corner.
   * - At ff_hot an overshoot swung the write line by 13 mV for a long time.
     - The NMOS device of the mirror-side floating branch carried 219 of 242 uA, so the branch's cascode collapsed in an overshoot.
     - A weak NMOS and a wide PMOS in that branch, with a bias leg of their own, and more current in the top folding sources.
   * - Drift on the write buffer's cascode gates showed up as an output error.
     - The compensation caps return to the folding nodes, so a drifting cascode gate becomes an error current of the cap times its rate.
     - Larger bypass caps on the cascode and class-AB bias lines.
   * - The write buffer's phase margin was limited by the first stage's lag and by gm doubling where both pairs conduct.
     - The long 150 um2 input devices and the bottom mirror add about 22 degrees of lag at 100 MHz.
     - A series device in each Miller branch, whose zero cancels most of the lag, and the tail clamps, which limit the gm rise to about 1.3 times.
   * - Triode series devices sized for the poly resistor's value at tt left the cell 0.58 mV off after a falling step at fs_hot.
     - A triode device's resistance rises to about 0.9 kOhm at fs_hot (hot, 3.0 V), against a nearly constant poly resistor.
     - The PMOS series device widened to 24 um. Too much series resistance (7.2 um) had made the loop gain cross 0 dB again above the crossover at fs_hot.
   * - The read amplifier's gain was 57.7 to 61.8 dB at 0.5 V out and 66.8 to 69.2 dB at 2.3 V.
     - The sinks sat only 0.03 to 0.05 V above saturation, so their gm/gds was 21 to 25, and the NMOS side set the output conductance at both ends. The kit's hv NMOS reaches only 45 to 110 in gm/gds at 0.25 V, so resizing alone gave 73 dB only with cascodes that cut the margin to 37 degrees.
     - A regulated output cascode. The gain is 75.7 to 89.6 dB at every corner.
   * - The regulated cascode first cost 8 to 15 degrees of margin, and overshot by 17 mV after the ADC kick.
     - Its regulator took fold_left, which carries the signal, as its reference, and it rails while fold_right sits in its clamp.
     - The regulator takes a replica of the sink bias as its reference, with 0.15 pF on its output, and a limit holds its output near the cascode bias.
   * - The extracted read amplifier had 216 devices, and the extracted column 240, against 47 and 70 in the schematics.
     - The extraction keeps each finger as a device of its own, and every device costs about 8 us in each Newton iteration of every channel run.
     - Both blocks drawn with few, wide fingers. With sink fingers of 128 um the margin fell to 52 degrees, because the kit's NMOS current per um falls with finger width and starved the fold cascodes, so the sinks use 32 um fingers, as wide as their diode's.
   * - The first merged select cell raised reread at tt from 3.96 to 6.27 mV.
     - rst went through an inverter onto the shifter's slowest edge, and the bottom gate reached 1.5 V before the reset switch was off.
     - rst keeps a kit buffer, and the bottom gate ramps at 42 uA, which leaves 0.90 to 1.21 ns between them at every corner.
   * - Opening the top gate's PMOS half first added a gain error of about 1 mV/V to the reads and raised reread to 2.84 mV.
     - The order in which the gate's halves release their charge onto the plate and the top bus. The exact path was not isolated.
     - The NAND drives top and top drives topn, so the NMOS half opens first.
   * - With the ref line's real loads in bench ref_buffer_loop, the ref buffer's phase margin was 46.1 degrees at sf_cold and 46.2 at ff_hot, against 60 in the plan.
     - The series NMOS in the Miller branch had its gate on vdd and came to about 1/gm of the output NMOS (252 against 224 Ohm at sf_cold), so it only removed the right half-plane zero. The output pole with the write load, near 500 MHz, was then too close to the 200 MHz crossover. Made larger with its gate on vdd, its resistance moved 1.8 times over the corners with vdd and temperature, which let the zero fall below the crossover with the read load at fs_hot (59.4 degrees).
     - The series NMOS takes the gate-source voltage of a diode biased at 10 uA, whose source is on a replica of the first stage's output, so it stays at 3.5 to 3.7/gm of the output NMOS at every corner. Bench ref_buffer_loop gives 67.5 to 75.1 degrees over the five corners, and ref_buffer_settle 0.24 to 0.45 mV at 14 ns with 1.16 to 1.19 mA of supply.
   * - A second read of a cell differed from its first by up to 3.26 mV at ss_cold (bench reread), against the project's own row of 2 mV. Not fixed.
     - Every read of the 0.5 V cell moves it by the same amount, so the first read is not special. Two terms make the change depend on the level. About 1.3 fF from the summing side to vout's side, besides the cell, holds a charge that each reset throws away (0.7 fF of it is the reset switch's own drain and source strips), which pulls every cell towards a common level by about 1 mV/V for each fF. At the release, the bottom switch's charge splits between the island and the summing node by the top gate's conductance, which is highest at 0.5 V where the NMOS conducts alone. Found with copies of the generated reread decks that save the island and plate nodes.
     - Three attempts, each on a copy of the generated deck, failed: a top gate of 8 um NMOS and 40 um PMOS gave 1.38 mV at tt and 2.86 mV at ss_cold; a slower bottom-gate release (8 um XMopen) gave 3.34 mV at tt; a reset switch of two 16 um NMOS in series lowered the spread over the levels to 2.42 mV but changed its injection by about 26 fC (28 mV a read). The row stays open with its figure.
   * - At ff_hot the cell written one slot after a 1.8 V step read 1.74 mV off (bench step), above the specification's 1.5 mV.
     - The configuration's truncation tolerance (xtrtol 7) lets the solver take long steps across the switch edges, which left 0.6 to 1.0 mV of solver error in the reads of the stepped cell and its reference. The same deck gives 1.11 mV at ngspice's own xtrtol of 1 and 1.07 mV at reltol 1e-4.
     - The step bench sets xtrtol to 1 for itself, which gives 0.50 to 1.11 mV over the five corners and costs 313 CPU seconds at ff_hot instead of 197.
   * - The write buffer's phase margin was 57.3 degrees at ff_hot with 1.7 V in (bench write_buffer_loop), against the plan's 60 at every corner. Not fixed.
     - Where both input pairs conduct, the first stage's gm is 1.23 times that at either end of the range (1.01 against 0.82 mS at ff_hot), which puts the crossover at 108 MHz. There the bottom mirror's pole near 330 MHz costs about 8.5 degrees, because a mirror of a quarter of the area gave 65.9 degrees. More resistance in the series devices lifted the loop gain above the crossover about as much as it added phase (54.7 to 61.6 degrees with the gain margin down to 4.8 dB, ideal resistors of 250 to 600 and 500 to 1200 Ohm).
     - Three attempts failed on the write line's settling at fs_hot (bench write_line_settle), where the falling step slews for most of the window and the larger caps slow it. Miller caps of 0.87 pF gave 61.5 degrees at ff_hot and 0.63 mV instead of 0.50 mV. Caps of 0.94 pF gave 65.3 to 74.8 degrees and 1.45 mV. One cap of 0.94 pF and the other at 0.79 pF gave 61.6 degrees and 0.65 to 0.67 mV. The mirror keeps its area, which is set by the offset step where the pairs hand over. The row write_buffer_stability, at 45 degrees, is met.
   * - The reread run at sf_cold stopped with a time step too small during the reads, at node ib_wb (CI run of commit 046d13b), after the ref buffer's compensation changed.
     - Not isolated. The same deck at ngspice's own xtrtol of 1 runs through.
     - The reread bench sets xtrtol 1 for itself, which gives 2.51 mV at sf_cold and moves ss_cold from 3.26 to 3.08 mV, close to the 3.06 mV of reltol 1e-4.
   * - With slow transistors at 125 C and 3.0 V, the cell written one slot after a falling 1.8 V step read 1.92 mV off (bench step, row step_error_slow_hot, signoff sim on commit 2980397), against the specification's 1.5 mV. No listed corner is slow and hot.
     - The write line settled linearly from about 0.4 V with a 2.2 ns time constant. Near 0.5 V the PMOS input pair works alone, in strong inversion at 0.39 V over threshold, and with the Miller caps at their slow extreme the loop crossed over at 72 MHz there, against 88 MHz at ff_hot.
     - The PMOS pair is shorter and wider at the same area (140 by 1.05 um against 122 by 1.2 um), which raises its gm by about 15 % and the crossover at 0.5 V to 84 MHz. The step bench gives 0.99 mV there and 0.56 to 0.98 mV at the five corners; the write buffer's phase margin at ff_hot falls from 57.3 to 56.1 degrees (signoff sim runs on commit c1e071d).
   * - The datasheet gave no time from power-up to valid writes, and said that a read leaves a cell's charge close to what it was, so a cell can be read again.
     - Neither statement came from a run. No bench started the channel from 0 V, and the reread row is missed at every corner, up to 3.13 mV, more than the INL row's 2.5 mV. After the supplies come up the write line falls to near 0 V for 0.09 to 0.29 us before it rises to the input (bench startup); why the write buffer does so was not isolated.
     - The start-up bench (`make startup` on commit 7fd9098) gives the last write more than 0.5 mV off at 0.68 to 0.87 us after both supplies are in range, while full rises at 0.37 to 0.39 us. The datasheet's rst_n row gives 0.87 us, and Reading gives the reread change.
   * - The kit's latch-up rule LU.b was broken in the column, at the top of the line switches' NMOS at both ends and at the bottom of the bus switch's NMOS at the right end, and the read amplifier's core had two 0.4 um Metal3 drops 0.23 um apart over 3.6 um (M3.e, 0.24 um). The kit's deck, as the sign-off runs it, flagged neither.
     - The line switches' NMOS is 20 um tall and the bus switch's 24 um, with the end cell's ties only between them, so their far ends were up to 21.7 um from a tie, and at the right end, mirrored away from the dummy cell's ties, 25.7 um. The read amplifier's router kept drops 0.62 um apart, centre to centre, which meets the plain space rule (M3.b) only.
     - A tie strip beside each of those NMOS devices at both ends, on the vss line. The router keeps drops 0.64 um apart where they run side by side for more than 0.9 um; two drops moved, and the read amplifier's phase margin at ss_cold stays 62.9 degrees (signoff sim on the cells of commit 55b1f49).
