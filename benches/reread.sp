second read of a cell: three cells written at 0.5, 2.3 and 1.4 V, each read twice at 2 MHz
.include harness.spice
.include read_rate.spice

* a trip in the first slot leaves three cells written since reset, and reading wraps round them
.param post_count=2 read_div=25 read_count=6
.param slot=20n e1=30.1n

Aclock_stop [clock_stop] clock_file
.model clock_file d_source(input_file="$ROOT/benches/clock_run.txt")

* reset released before the second clock edge, so writing starts at e1
Vrst rst_n 0 pwl(0 0 25n 0 25.2n {logic_high})

Vin vin_source 0 pwl(0 0.5 {e1+1*slot+4n} 0.5 {e1+1*slot+5n} 2.3 {e1+2*slot+4n} 2.3 {e1+2*slot+5n} 1.4)
Vtrig trigger 0 pwl(0 0 {e1+5n} 0 {e1+5.2n} {logic_high})
Vreq read_req 0 pwl(0 0 {e1+85n} 0 {e1+85.2n} {logic_high})
Varm arm 0 dc 0

* xtrtol back to ngspice's own 1 for decks with XSPICE devices, because at the configuration's 7 the
* run at sf_cold stopped with a time step too small during the reads
.control
set xtrtol=1
set record_step = 0.5n record_stop = 3.16u record_max = 10n
.endc
.include record.spice
.end
