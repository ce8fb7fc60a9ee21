step error: the cell written one slot after a 1.8 V step, against the same cell written with no step, rising and falling
.include harness.spice
.include read_rate.spice

* Each phase resets the sequencer, writes cells 0, 1 and 2, and reads cells 0 and 1. The step
* comes as cell 0 opens, so cell 1 is written one slot after it. Cell 1 holds the step's starting
* level from the phase before, as it would after a lap at that level. The step starts 2 ns after
* the clock edge, so that cell 0 has opened at every corner (1.2 ns after the edge at ss_cold).
*   0  0.5 V, not read
*   1  0.5 V, rising step to 2.3 V
*   2  2.3 V held, the settled reference
*   3  2.3 V, falling step to 0.5 V
*   4  0.5 V held, the settled reference
.param post_count=2 read_div=25 read_count=2
.param first=30.1n phase=1140n start={first+100n}

Aclock_stop [clock_stop] clock_file
.model clock_file d_source(input_file="$ROOT/benches/clock_run.txt")

* reset, released 5 ns before each phase's first clock edge
Vrst rst_n 0 pwl(0 0 {first-5n} 0 {first-4.8n} {logic_high}
+ {start-15n} {logic_high} {start-14.8n} 0 {start-5n} 0 {start-4.8n} {logic_high}
+ {start+1*phase-15n} {logic_high} {start+1*phase-14.8n} 0 {start+1*phase-5n} 0 {start+1*phase-4.8n} {logic_high}
+ {start+2*phase-15n} {logic_high} {start+2*phase-14.8n} 0 {start+2*phase-5n} 0 {start+2*phase-4.8n} {logic_high}
+ {start+3*phase-15n} {logic_high} {start+3*phase-14.8n} 0 {start+3*phase-5n} 0 {start+3*phase-4.8n} {logic_high})

Vin vin_source 0 pwl(0 0.5 {start+22n} 0.5 {start+23n} 2.3
+ {start+2*phase+22n} 2.3 {start+2*phase+23n} 0.5)

* a trip in the first slot of each phase, so that three cells are written
Vtrig trigger 0 pwl(0 0 {first+5n} 0 {first+5.2n} {logic_high} {first+15n} {logic_high} {first+15.2n} 0
+ {start+5n} 0 {start+5.2n} {logic_high} {start+15n} {logic_high} {start+15.2n} 0
+ {start+1*phase+5n} 0 {start+1*phase+5.2n} {logic_high} {start+1*phase+15n} {logic_high} {start+1*phase+15.2n} 0
+ {start+2*phase+5n} 0 {start+2*phase+5.2n} {logic_high} {start+2*phase+15n} {logic_high} {start+2*phase+15.2n} 0
+ {start+3*phase+5n} 0 {start+3*phase+5.2n} {logic_high} {start+3*phase+15n} {logic_high} {start+3*phase+15.2n} 0)
Vreq read_req 0 pulse(0 {logic_high} {start+85n} 0.2n 0.2n 20n {phase})
Varm arm 0 dc 0

* xtrtol back to ngspice's own 1 for decks with XSPICE devices, because at the configuration's 7 the
* solver's long steps across the switch edges moved the figure at ff_hot from 1.11 to 1.74 mV
* (1.07 mV at reltol 1e-4)
.control
set xtrtol=1
set record_step = 0.5n record_stop = 4.68u record_max = 10n
.endc
.include record.spice
.end
