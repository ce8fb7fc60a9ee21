droop at 125 C: a 0.5 V and a 2.3 V cell read after a short hold, after 20 us and after 100 us, each written again with the same level and history, the clock stopped in the holds
.include harness.spice
.include read_rate.spice

* Each phase resets the sequencer, writes cell 0 at 0.5 V and cells 1 and 2 at 2.3 V, and reads
* cells 0 and 1. Phase 0 only gives the next phases the same history. The clock stops from the
* freeze to the end of each long hold, because nothing moves then and its edges would only hold
* the solver to small steps.
*   1  read at once, about 0.5 and 1 us after writing
*   2  read after a 20 us hold
*   3  read after a 100 us hold
.param post_count=2 read_div=25 read_count=2
.param first=30.1n phase=1140n hold2=20000n hold3=100000n
.param phase1={first+phase} phase2={phase1+phase} phase3={phase2+hold2+phase}

Aclock_stop [clock_stop] clock_file
.model clock_file d_source(input_file="$ROOT/benches/droop_clock.txt")

* reset, released 5 ns before each phase's first clock edge
Vrst rst_n 0 pwl(0 0 {first-5n} 0 {first-4.8n} {logic_high}
+ {phase1-15n} {logic_high} {phase1-14.8n} 0 {phase1-5n} 0 {phase1-4.8n} {logic_high}
+ {phase2-15n} {logic_high} {phase2-14.8n} 0 {phase2-5n} 0 {phase2-4.8n} {logic_high}
+ {phase3-15n} {logic_high} {phase3-14.8n} 0 {phase3-5n} 0 {phase3-4.8n} {logic_high})

* 0.5 V for cell 0, then 2.3 V from 5 ns after it opens, back to 0.5 V once cell 2 has opened
Vin vin_source 0 pwl(0 0.5
+ {first+25n} 0.5 {first+26n} 2.3 {first+64n} 2.3 {first+65n} 0.5
+ {phase1+25n} 0.5 {phase1+26n} 2.3 {phase1+64n} 2.3 {phase1+65n} 0.5
+ {phase2+25n} 0.5 {phase2+26n} 2.3 {phase2+64n} 2.3 {phase2+65n} 0.5
+ {phase3+25n} 0.5 {phase3+26n} 2.3 {phase3+64n} 2.3 {phase3+65n} 0.5)

* a trip in the first slot of each phase, so that three cells are written
Vtrig trigger 0 pwl(0 0 {first+5n} 0 {first+5.2n} {logic_high} {first+15n} {logic_high} {first+15.2n} 0
+ {phase1+5n} 0 {phase1+5.2n} {logic_high} {phase1+15n} {logic_high} {phase1+15.2n} 0
+ {phase2+5n} 0 {phase2+5.2n} {logic_high} {phase2+15n} {logic_high} {phase2+15.2n} 0
+ {phase3+5n} 0 {phase3+5.2n} {logic_high} {phase3+15n} {logic_high} {phase3+15.2n} 0)

* each read request 5 ns after the first clock edge that follows the freeze or the hold
Vreq read_req 0 pwl(0 0
+ {first+85n} 0 {first+85.2n} {logic_high} {first+105n} {logic_high} {first+105.2n} 0
+ {phase1+85n} 0 {phase1+85.2n} {logic_high} {phase1+105n} {logic_high} {phase1+105.2n} 0
+ {phase2+hold2+85n} 0 {phase2+hold2+85.2n} {logic_high} {phase2+hold2+105n} {logic_high} {phase2+hold2+105.2n} 0
+ {phase3+hold3+85n} 0 {phase3+hold3+85.2n} {logic_high} {phase3+hold3+105n} {logic_high} {phase3+hold3+105.2n} 0)
Varm arm 0 dc 0

.control
set record_step = 2n record_stop = 124.58u record_max = 100n
.endc
.include record.spice
.end
