power while writing: a 1 MHz sine over 0.5 to 2.3 V written at 50 MHz, averaged from every supply over 50 slots after the first lap
.include harness.spice
.include read_rate.spice

.param post_count=2 read_div=25 read_count=16

Aclock_stop [clock_stop] clock_file
.model clock_file d_source(input_file="$ROOT/benches/clock_run.txt")

* reset released before the second clock edge, so writing starts at e1
Vrst rst_n 0 pwl(0 0 25n 0 25.2n {logic_high})
Vin vin_source 0 sin(1.4 0.9 1meg)
Vtrig trigger 0 dc 0
Vreq read_req 0 dc 0
Varm arm 0 dc 0

* bias currents are drawn from vdd, so they are in its current
.save v(vdd) v(vdd_logic) i(vdd) i(vdl)
.tran 0.5n 1.36u
.meas tran power_mw avg par('-1000*(v(vdd)*i(vdd)+v(vdd_logic)*i(vdl))') from=350.1n to=1350.1n
.end
