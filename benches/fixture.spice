* the channel with its sources, settings, clock and loads; harness.spice and the start-up bench
* add the supplies, bias currents and reference source
.include ../analog/channel.spice
.include adc.spice

* KLU here only, because .noise refuses it and the configuration's options reach every analysis
.options klu

.func bit(value, index) {floor(value/pow(2, index)) - 2*floor(value/pow(2, index+1))}
.param logic_high={vdd_logic}

* reference and input source impedances
Rref vref_source vref 10k
Rin vin_source vin 1k

* static settings
Vpost3 post_count3 0 {logic_high*bit(post_count, 3)}
Vpost2 post_count2 0 {logic_high*bit(post_count, 2)}
Vpost1 post_count1 0 {logic_high*bit(post_count, 1)}
Vpost0 post_count0 0 {logic_high*bit(post_count, 0)}
Vcount4 read_count4 0 {logic_high*bit(read_count, 4)}
Vcount3 read_count3 0 {logic_high*bit(read_count, 3)}
Vcount2 read_count2 0 {logic_high*bit(read_count, 2)}
Vcount1 read_count1 0 {logic_high*bit(read_count, 1)}
Vcount0 read_count0 0 {logic_high*bit(read_count, 0)}

* 50 MHz clock in the event-driven domain: a NOR gate fed back through its own 10 ns delay, so that
* every edge is exact. Its stop input comes from the bench's file. A stop that rises within a high
* phase ends the clock after that pulse, and one that falls at 0.1 ns past a multiple of 20 ns
* starts it with a rising edge 10 ns later, so every rising edge lies at 10.1 ns plus a multiple of 20 ns.
Aclock [clock_stop clk] clk clock_gate
.model clock_gate d_nor(rise_delay=10n fall_delay=10n)

* clock edges as breakpoints
* Without them the solver could step past an edge, run the sequencer there, and then reject the step,
* which Icarus cannot undo (it stops with a time reversal).
Aclock_mark [clk] [clock_mark] clock_mark
.model clock_mark dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
Rclock_mark clock_mark 0 1meg

* channel
Xchan vin vref vout ib_wb ib_rb ib_ra ib_dl vdd 0 vdd_logic
+ clk rst_n trigger read_req arm
+ post_count3 post_count2 post_count1 post_count0
+ read_div4 read_div3 read_div2 read_div1 read_div0
+ read_count4 read_count3 read_count2 read_count1 read_count0
+ adc_sample frozen done full channel

* housekeeping adc, on a supply of its own so that the channel's power excludes it
Vdda vdd_adc 0 {vdd}
Xadcshift adc_sample adc_gate adc_gaten vdd_logic vdd_adc 0 level_shifter
Xadc vout adc_gate adc_gaten vdd_adc 0 adc_model

* logic output loads
Xwframe frozen 0 cparasitic c=10f
Xwdone done 0 cparasitic c=10f
Xwfull full 0 cparasitic c=10f
