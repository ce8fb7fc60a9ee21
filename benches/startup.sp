start-up: both supplies from 0 V, one after the other, then a 1.4 V input written round the column until every cell holds a settled sample
.include fixture.spice
.include read_rate.spice

.param post_count=4 read_div=25 read_count=16

* Each supply ramps from 0 V in 100 ns, the second after the first: vdd first with vdd_first = 1,
* vdd_logic first with 0. The bias currents and the reference source come up with vdd, as from a
* bias generator and a bandgap on the same supply. The input is the scaled rail, already there.
.param vdd_first=1 ramp=100n
.param vdd_at={ramp*(1-vdd_first)} logic_at={ramp*vdd_first}
Vdd vdd 0 pulse(0 {vdd} {vdd_at} {ramp} 1n 1 2)
Vdl vdd_logic 0 pulse(0 {vdd_logic} {logic_at} {ramp} 1n 1 2)
Iwb vdd ib_wb pulse(0 10u {vdd_at} {ramp} 1n 1 2)
Irb vdd ib_rb pulse(0 10u {vdd_at} {ramp} 1n 1 2)
Ira vdd ib_ra pulse(0 10u {vdd_at} {ramp} 1n 1 2)
Idl vdd ib_dl pulse(0 10u {vdd_at} {ramp} 1n 1 2)
Vref vref_source 0 pulse(0 1.0 {vdd_at} {ramp} 1n 1 2)
Vin vin_source 0 dc 1.4

Aclock_stop [clock_stop] clock_file
.model clock_file d_source(input_file="$ROOT/benches/clock_run.txt")

* reset released 45 ns after both supplies are up and 5 ns before a clock edge, so that the column is
* written from 250 ns on while the blocks settle; no trip, so writing goes round the column to the end
Vrst rst_n 0 pwl(0 0 {2*ramp+45.1n} 0 {2*ramp+45.3n} {logic_high})
Vtrig trigger 0 dc 0
Vreq read_req 0 dc 0
Varm arm 0 dc 0

* xtrtol back to ngspice's own 1, as in the other benches that judge a cell to a fraction of a millivolt
.control
set num_threads=1
set xtrtol=1
save vdd vdd_logic vin_source full xchan.wr xchan.wl xchan.rl
+ xchan.bot0 xchan.bot1 xchan.bot2 xchan.bot3 xchan.bot4 xchan.bot5 xchan.bot6 xchan.bot7
+ xchan.bot8 xchan.bot9 xchan.bot10 xchan.bot11 xchan.bot12 xchan.bot13 xchan.bot14 xchan.bot15
+ xchan.xcolumn.xc0_plate xchan.xcolumn.xc0_island xchan.xcolumn.xc1_plate xchan.xcolumn.xc1_island
+ xchan.xcolumn.xc2_plate xchan.xcolumn.xc2_island xchan.xcolumn.xc3_plate xchan.xcolumn.xc3_island
+ xchan.xcolumn.xc4_plate xchan.xcolumn.xc4_island xchan.xcolumn.xc5_plate xchan.xcolumn.xc5_island
+ xchan.xcolumn.xc6_plate xchan.xcolumn.xc6_island xchan.xcolumn.xc7_plate xchan.xcolumn.xc7_island
+ xchan.xcolumn.xc8_plate xchan.xcolumn.xc8_island xchan.xcolumn.xc9_plate xchan.xcolumn.xc9_island
+ xchan.xcolumn.xc10_plate xchan.xcolumn.xc10_island xchan.xcolumn.xc11_plate xchan.xcolumn.xc11_island
+ xchan.xcolumn.xc12_plate xchan.xcolumn.xc12_island xchan.xcolumn.xc13_plate xchan.xcolumn.xc13_island
+ xchan.xcolumn.xc14_plate xchan.xcolumn.xc14_island xchan.xcolumn.xc15_plate xchan.xcolumn.xc15_island
tran 0.5n 3.4u 0 10n
set wr_singlescale
set wr_vecnames
* the record at the solver's own points; each cell's sample is its plate less its island
let vin = v(vin_source)
let wr = v(xchan.wr)
let supply = v(vdd)
let logic_supply = v(vdd_logic)
let full_flag = v(full)
let wl = v(xchan.wl)
let rl = v(xchan.rl)
let bot0 = v(xchan.bot0)
let bot1 = v(xchan.bot1)
let bot2 = v(xchan.bot2)
let bot3 = v(xchan.bot3)
let bot4 = v(xchan.bot4)
let bot5 = v(xchan.bot5)
let bot6 = v(xchan.bot6)
let bot7 = v(xchan.bot7)
let bot8 = v(xchan.bot8)
let bot9 = v(xchan.bot9)
let bot10 = v(xchan.bot10)
let bot11 = v(xchan.bot11)
let bot12 = v(xchan.bot12)
let bot13 = v(xchan.bot13)
let bot14 = v(xchan.bot14)
let bot15 = v(xchan.bot15)
let cell0 = v(xchan.xcolumn.xc0_plate) - v(xchan.xcolumn.xc0_island)
let cell1 = v(xchan.xcolumn.xc1_plate) - v(xchan.xcolumn.xc1_island)
let cell2 = v(xchan.xcolumn.xc2_plate) - v(xchan.xcolumn.xc2_island)
let cell3 = v(xchan.xcolumn.xc3_plate) - v(xchan.xcolumn.xc3_island)
let cell4 = v(xchan.xcolumn.xc4_plate) - v(xchan.xcolumn.xc4_island)
let cell5 = v(xchan.xcolumn.xc5_plate) - v(xchan.xcolumn.xc5_island)
let cell6 = v(xchan.xcolumn.xc6_plate) - v(xchan.xcolumn.xc6_island)
let cell7 = v(xchan.xcolumn.xc7_plate) - v(xchan.xcolumn.xc7_island)
let cell8 = v(xchan.xcolumn.xc8_plate) - v(xchan.xcolumn.xc8_island)
let cell9 = v(xchan.xcolumn.xc9_plate) - v(xchan.xcolumn.xc9_island)
let cell10 = v(xchan.xcolumn.xc10_plate) - v(xchan.xcolumn.xc10_island)
let cell11 = v(xchan.xcolumn.xc11_plate) - v(xchan.xcolumn.xc11_island)
let cell12 = v(xchan.xcolumn.xc12_plate) - v(xchan.xcolumn.xc12_island)
let cell13 = v(xchan.xcolumn.xc13_plate) - v(xchan.xcolumn.xc13_island)
let cell14 = v(xchan.xcolumn.xc14_plate) - v(xchan.xcolumn.xc14_island)
let cell15 = v(xchan.xcolumn.xc15_plate) - v(xchan.xcolumn.xc15_island)
wrdata record.txt vin wr supply logic_supply full_flag wl rl
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15
.endc
.end
