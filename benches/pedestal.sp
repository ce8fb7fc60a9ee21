pedestal spread and mean offset: 1.4 V written into all 16 cells, read back at 2 MHz
.include harness.spice
.include read_rate.spice

.param post_count=2 read_div=25 read_count=16
.param slot=20n e1=30.1n

Aclock_stop [clock_stop] clock_file
.model clock_file d_source(input_file="$ROOT/benches/clock_run.txt")

* reset released before the second clock edge, so writing starts at e1
Vrst rst_n 0 pwl(0 0 25n 0 25.2n {logic_high})
Vin vin_source 0 dc 1.4

* two laps, so that every cell is written from 1.4 V, and a trip in slot 29 ends writing with
* cell 15; then all 16 are read
Vtrig trigger 0 pwl(0 0 {e1+29*slot+5n} 0 {e1+29*slot+5.2n} {logic_high})
Vreq read_req 0 pwl(0 0 {e1+665n} 0 {e1+665.2n} {logic_high})
Varm arm 0 dc 0

* xtrtol back to ngspice's own 1 for decks with XSPICE devices, because at the configuration's 7 the
* spread at ff_hot under mismatch read 0.94 to 1.62 mV, against 0.54 to 0.82 mV at reltol 1e-4
.control
set xtrtol=1
set record_step = 0.5n record_stop = 8.75u record_max = 10n
.endc
.include record.spice
.end
