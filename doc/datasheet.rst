Cairn datasheet
===============

Cairn is one channel of voltage-write, voltage-read analog memory for a power-management chip on IHP SG13G2. It keeps the last 16 samples of a supply rail, scaled to 0.5 to 2.3 V, at a 50 MHz write clock. When the brown-out comparator trips, it writes a set number of further samples and freezes, and the housekeeping ADC then reads the record out at 2 MHz. It uses sg13_hv MOS and cap_cmim only, and runs from 3.0 to 3.6 V and -40 to 125 C.

Design
------

Each cell is a 1 pF cap_cmim with a transmission gate on its top plate and an NMOS on its bottom plate. While writing, a two-stage write-line buffer drives the scaled rail onto the top bus and a reference-line buffer holds the bottom bus at vref (1.0 V). In each 20 ns slot one cell is closed onto both buses. Its bottom switch opens first, which fixes the charge on the bottom plate (the island) while the top plate is still driven, and its top gate opens after. The island charge, C·(vin − vref), is the sample.

On read, the cell's bottom plate goes to the summing node of a folded-cascode read amplifier and its top plate to the amplifier's output. The amplifier holds the summing node at vref, so the output returns vin and the gain does not depend on C. The ref line feeds both the bottom plates and the amplifier's positive input, so the ref buffer's offset cancels.

Only the island's charge is read. Charge left on the top plate by the top gate, and the top plate's leakage, never reach the output.

The sequencer is synthesisable SystemVerilog at vdd_logic. Each select leaves it through a kit sg13g2_inv_2 into a delay cell, which shifts it to vdd and turns it into the cell's three gate lines. wr, rd, rst and topen pass level shifters of their own.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Netlist
     - Contents
   * - Write-line buffer
     - analog/write_buffer.spice
     - Complementary NMOS and PMOS input pairs of about 150 um2 a device with a clamp on each tail, folded-cascode summing stage, class-AB output. Two 0.79 pF Miller caps return through the cascodes to the folding nodes, each through a series transistor held in triode
   * - Reference-line buffer
     - analog/ref_buffer.spice
     - 10 pF cap_cmim input filter, PMOS input pair, NMOS output with a current-source load, 0.73 pF Miller compensation through a series NMOS in triode, biased from a replica of the first stage so that its resistance follows the output NMOS
   * - Column
     - analog/column.spice
     - 16 cells (top gate 10 um NMOS and 28 um PMOS, 1 pF cap_cmim, bottom NMOS 12 um) and four global switches eight times the cell's. Drawn, with a dummy cell at each end
   * - Read amplifier
     - analog/read_amp.spice
     - Folded cascode with a 400 um PMOS input pair, a regulated output cascode, fold-node clamps mirrored to the output for slew, 16 um NMOS reset switch, 2 pF load switched in during reset. Drawn as read_amp_core and read_amp_reset
   * - Delay chain
     - analog/delay_chain.spice
     - 16 cells, each a level shifter driven at its source from vdd_logic, a 42 uA starved pull-up that closes the bottom gate slowly, a 24 um NMOS from the logic that opens it, and a NAND with topen and two inverters for the top gates
   * - Level shifter
     - analog/level_shifter.spice
     - Cross-coupled core with one input NMOS driven at its source by the logic driver, and an inverter on each side. Used for wr, rd, rst and topen
   * - Sequencer
     - rtl/sequencer.sv
     - One clock, all outputs registered, trigger capture flip-flop ahead of a two-flop synchroniser

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Value
   * - vin
     - in
     - 0.5 to 2.3 V, from a 1 kOhm source
   * - vref
     - in
     - 1.0 V, from a 10 kOhm source
   * - vout
     - out
     - The cell being read, while adc_sample is high
   * - ib_wb, ib_rb, ib_ra, ib_dl
     - in
     - 10 uA each, sunk by the block
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - vdd_logic
     - supply
     - 1.08 to 1.32 V
   * - clk
     - in
     - 50 MHz
   * - rst_n
     - in
     - Asynchronous reset, active low. After power-up, hold rst_n low until the bias currents and the write buffer have settled, which takes up to 0.87 us from the supplies reaching their range, with the bias currents and vref coming up with vdd (`make startup` on commit 7fd9098, with a 1.4 V input: the last write more than 0.5 mV from the cell's settled sample came 0.68 to 0.87 us after the supplies were in range, at tt, ss_cold and ff_hot, with vdd or vdd_logic first, each from 0 V in 100 ns). Cells written before then are not valid, although full may be high.
   * - trigger
     - in
     - Asynchronous, any width. Its rising edge is captured in a flip-flop of its own, so a trip shorter than a clock period is kept.
   * - read_req, arm
     - in
     - Synchronous. A rising edge counts once it has been high at a rising clock edge.
   * - post_count[3:0]
     - in
     - Slots written after the trigger's rising edge, its two synchroniser slots included, 2 to 15 (lower values act as 2)
   * - read_div[4:0]
     - in
     - Clock cycles a read slot, 10 to 31 (25 gives 2 MHz, 10 gives 5 MHz). It may change while no read slot runs
   * - read_count[4:0]
     - in
     - Cells read for each read request, 1 to 16. It may change while no read slot runs
   * - adc_sample
     - out
     - High while the ADC may track. The ADC must hold within 15 ns of its falling edge.
   * - frozen
     - out
     - High from the end of writing until arm
   * - done
     - out
     - High once a read request has been served, until the next request or arm
   * - full
     - out
     - High once all 16 cells have been written since reset or arm

Operation
---------

Writing
~~~~~~~

After reset or arm the sequencer spends one clock with wr and rd low, then writes. wr and topen are high, and rst holds the read amplifier in unity gain, so its output sits at vref. In each clock one select is high, round the column. A cell closes on its select's rising edge, delayed by its current-starved inverter, and opens on the falling edge, bottom switch first. The write path into a cell has a time constant of at most 1.5 ns, and a cell is closed for at least 16 ns of its slot.

Freezing
~~~~~~~~

The trigger's rising edge sets a capture flip-flop, which two flip-flops synchronise. Writing stops after post_count slots that start after the edge, the two synchroniser slots included. The selects fall after the last slot and wr one clock later, so the last cell opens before the global switches. Reset and arm clear the capture flip-flop.

Reading
~~~~~~~

The read path needs a clock of both wr and rd low, with rst high, before the first read slot. Cells are read oldest first. Each read request reads read_count cells and continues from where the last one stopped. Reading wraps round the cells written since reset or arm, so a column that was frozen before it was full reads only written cells. A read slot of read_div cycles (N) runs as follows, phase p counting from 0.

.. list-table::
   :header-rows: 1

   * - Phase
     - rst
     - select (bottom switch)
     - topen (top gate)
     - adc_sample
   * - 0 to 3
     - high
     - low
     - low
     - low
   * - 4
     - low
     - high
     - low
     - low
   * - 5 to N − 9
     - low
     - high
     - high
     - low
   * - N − 8 to N − 4
     - low
     - high
     - high
     - high (from phase 5 at least)
   * - N − 3
     - low
     - high
     - high
     - low
   * - N − 2
     - low
     - low
     - high
     - low
   * - N − 1
     - low
     - low
     - low
     - low

The reset switch opens first. The bottom switch closes in the same clock on its delayed edge, and the top gate a clock later, so the island's charge is what the loop reads. The reset switch is off 0.61 to 0.91 ns before the bottom switch of a held 0.5 V cell turns on, over the five corners (bench select_read, row read_start_margin, full sign-off run named in the README). adc_sample falls a clock before the bottom switch opens, which is the moment the loop opens. The bottom switch opens first while the loop still holds the island, and the top gate opens after it.

The reset switch is a single NMOS matched to the bottom switch. When the bottom switch closes it takes its channel charge from the island and the summing node. When the reset switch opens just before, it leaves about the same charge there. A read therefore adds little offset. Each read moves the cell's charge, so a second read of a cell differs from the first by up to 3.13 mV (row reread, missed at every corner in the full sign-off run named in the README).

Exposure
--------

The kit rates hv gates to 3.3 V for L of at least 0.6 um (NMOS) and 0.5 um (PMOS), and every gate that swings from rail to rail uses those lengths. From 3.3 to 3.6 V of supply those gates see more than the rated voltage. The table gives the largest magnitude of each device voltage in each block through a short write, trip and read at 3.6 V, at sf_cold and ff_hot (`make device-voltages` on commit 8467cc7, extracted column and read amplifier, the other blocks from their schematics). The 46 devices of the kit's logic cells, which run at vdd_logic, are left out.

.. list-table::
   :header-rows: 1

   * - Block
     - abs(Vgs) sf_cold / ff_hot (V)
     - abs(Vgd) (V)
     - abs(Vds) (V)
   * - level_shifter
     - 3.83 / 3.88
     - 3.88 / 3.90
     - 3.89 / 3.93
   * - delay_chain
     - 3.81 / 3.86
     - 3.81 / 3.86
     - 3.78 / 3.82
   * - write_buffer
     - 3.30 / 3.21
     - 3.40 / 3.37
     - 3.20 / 3.14
   * - ref_buffer
     - 1.61 / 1.61
     - 1.65 / 1.83
     - 2.70 / 2.69
   * - read_amp_core
     - 3.53 / 3.50
     - 2.11 / 2.35
     - 3.67 / 3.66
   * - read_amp_reset
     - 3.53 / 3.42
     - 3.53 / 3.42
     - 2.56 / 2.42
   * - column
     - 3.53 / 3.38
     - 3.52 / 3.38
     - 3.03 / 2.88

The level shifters and the delay cells exceed the supply itself by up to 0.33 V. Each of these figures falls within 1.5 ns after a rising clock edge (the instants are in the run's post log), while the switching nodes overshoot the rails. The column's switch gates, the reset switch and the read amplifier see up to 3.53 V. The buffers' devices stay within 3.40 V. A gate rail held to 3.3 V is the next step once the specification is built.

Results
-------

The figures are in the README's results table, each with the run that made it.
