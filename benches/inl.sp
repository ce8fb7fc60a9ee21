integral nonlinearity at 2 and 5 MHz: nine levels from 0.5 to 2.3 V, each written into one cell read at 2 MHz and one read at 5 MHz, each read after the opposite extreme
.include harness.spice

* Each round resets the sequencer, so that the same cells take the same roles, and writes two
* bursts of three cells. Cell 0 takes the round's level, and cells 1 and 2 its opposite extreme.
* Cell 0 is read at 2 MHz and cell 1 at 5 MHz. Arm then writes cell 3 with the level and cells 4
* and 5 with the next round's opposite extreme, and cells 3 and 4 are read at 5 MHz. Each level is
* written on a write line that has held it for hundreds of ns, with no step before it. Round 0
* only leaves the first level's opposite extreme on the output.
.param post_count=2 read_count=1
.param slot=20n first=30.1n start={first+340n} round=1500n

Aclock_stop [clock_stop] clock_file
.model clock_file d_source(input_file="$ROOT/benches/clock_run.txt")

* reset, released 5 ns before each round's first clock edge
Vrst rst_n 0 pwl(0 0 {first-5n} 0 {first-4.8n} {logic_high}
+ {start-15n} {logic_high} {start-14.8n} 0 {start-5n} 0 {start-4.8n} {logic_high}
+ {start+1*round-15n} {logic_high} {start+1*round-14.8n} 0 {start+1*round-5n} 0 {start+1*round-4.8n} {logic_high}
+ {start+2*round-15n} {logic_high} {start+2*round-14.8n} 0 {start+2*round-5n} 0 {start+2*round-4.8n} {logic_high}
+ {start+3*round-15n} {logic_high} {start+3*round-14.8n} 0 {start+3*round-5n} 0 {start+3*round-4.8n} {logic_high}
+ {start+4*round-15n} {logic_high} {start+4*round-14.8n} 0 {start+4*round-5n} 0 {start+4*round-4.8n} {logic_high}
+ {start+5*round-15n} {logic_high} {start+5*round-14.8n} 0 {start+5*round-5n} 0 {start+5*round-4.8n} {logic_high}
+ {start+6*round-15n} {logic_high} {start+6*round-14.8n} 0 {start+6*round-5n} 0 {start+6*round-4.8n} {logic_high}
+ {start+7*round-15n} {logic_high} {start+7*round-14.8n} 0 {start+7*round-5n} 0 {start+7*round-4.8n} {logic_high}
+ {start+8*round-15n} {logic_high} {start+8*round-14.8n} 0 {start+8*round-5n} 0 {start+8*round-4.8n} {logic_high})

* read_div 25 (11001) for the read of cell 0, 10 (01010) for every other read
Vdiv4 read_div4 0 pulse(0 {logic_high} {start-12n} 0.2n 0.2n 644n {round})
Vdiv3 read_div3 0 {logic_high}
Vdiv2 read_div2 0 0
Vdiv1 read_div1 0 pulse({logic_high} 0 {start-12n} 0.2n 0.2n 644n {round})
Vdiv0 read_div0 0 pulse(0 {logic_high} {start-12n} 0.2n 0.2n 644n {round})

* the levels, each changed 4 ns after a cell opens
Vin vin_source 0 pwl(0 2.300
+ {first+60n+4n} 2.300 {first+60n+5n} 0.500
+ {start+24n} 0.500 {start+25n} 2.300 {start+64n} 2.300 {start+65n} 0.500 {start+924n} 0.500 {start+925n} 0.500 {start+964n} 0.500 {start+965n} 2.300
+ {start+1*round+24n} 2.300 {start+1*round+25n} 0.500 {start+1*round+64n} 0.500 {start+1*round+65n} 2.300 {start+1*round+924n} 2.300 {start+1*round+925n} 2.300 {start+1*round+964n} 2.300 {start+1*round+965n} 0.725
+ {start+2*round+24n} 0.725 {start+2*round+25n} 2.300 {start+2*round+64n} 2.300 {start+2*round+65n} 0.725 {start+2*round+924n} 0.725 {start+2*round+925n} 0.500 {start+2*round+964n} 0.500 {start+2*round+965n} 2.075
+ {start+3*round+24n} 2.075 {start+3*round+25n} 0.500 {start+3*round+64n} 0.500 {start+3*round+65n} 2.075 {start+3*round+924n} 2.075 {start+3*round+925n} 2.300 {start+3*round+964n} 2.300 {start+3*round+965n} 0.950
+ {start+4*round+24n} 0.950 {start+4*round+25n} 2.300 {start+4*round+64n} 2.300 {start+4*round+65n} 0.950 {start+4*round+924n} 0.950 {start+4*round+925n} 0.500 {start+4*round+964n} 0.500 {start+4*round+965n} 1.850
+ {start+5*round+24n} 1.850 {start+5*round+25n} 0.500 {start+5*round+64n} 0.500 {start+5*round+65n} 1.850 {start+5*round+924n} 1.850 {start+5*round+925n} 2.300 {start+5*round+964n} 2.300 {start+5*round+965n} 1.175
+ {start+6*round+24n} 1.175 {start+6*round+25n} 2.300 {start+6*round+64n} 2.300 {start+6*round+65n} 1.175 {start+6*round+924n} 1.175 {start+6*round+925n} 0.500 {start+6*round+964n} 0.500 {start+6*round+965n} 1.625
+ {start+7*round+24n} 1.625 {start+7*round+25n} 0.500 {start+7*round+64n} 0.500 {start+7*round+65n} 1.625 {start+7*round+924n} 1.625 {start+7*round+925n} 0.500 {start+7*round+964n} 0.500 {start+7*round+965n} 1.400
+ {start+8*round+24n} 1.400 {start+8*round+25n} 0.500 {start+8*round+64n} 0.500 {start+8*round+65n} 1.400 {start+8*round+924n} 1.400 {start+8*round+925n} 2.300 {start+8*round+964n} 2.300 {start+8*round+965n} 1.400)

* a trip in the first slot of each burst, so that three cells are written
Vtrig trigger 0 pwl(0 0 {first+5n} 0 {first+5.2n} {logic_high} {first+15n} {logic_high} {first+15.2n} 0
+ {start+5n} 0 {start+5.2n} {logic_high} {start+15n} {logic_high} {start+15.2n} 0 {start+905n} 0 {start+905.2n} {logic_high} {start+915n} {logic_high} {start+915.2n} 0
+ {start+1*round+5n} 0 {start+1*round+5.2n} {logic_high} {start+1*round+15n} {logic_high} {start+1*round+15.2n} 0 {start+1*round+905n} 0 {start+1*round+905.2n} {logic_high} {start+1*round+915n} {logic_high} {start+1*round+915.2n} 0
+ {start+2*round+5n} 0 {start+2*round+5.2n} {logic_high} {start+2*round+15n} {logic_high} {start+2*round+15.2n} 0 {start+2*round+905n} 0 {start+2*round+905.2n} {logic_high} {start+2*round+915n} {logic_high} {start+2*round+915.2n} 0
+ {start+3*round+5n} 0 {start+3*round+5.2n} {logic_high} {start+3*round+15n} {logic_high} {start+3*round+15.2n} 0 {start+3*round+905n} 0 {start+3*round+905.2n} {logic_high} {start+3*round+915n} {logic_high} {start+3*round+915.2n} 0
+ {start+4*round+5n} 0 {start+4*round+5.2n} {logic_high} {start+4*round+15n} {logic_high} {start+4*round+15.2n} 0 {start+4*round+905n} 0 {start+4*round+905.2n} {logic_high} {start+4*round+915n} {logic_high} {start+4*round+915.2n} 0
+ {start+5*round+5n} 0 {start+5*round+5.2n} {logic_high} {start+5*round+15n} {logic_high} {start+5*round+15.2n} 0 {start+5*round+905n} 0 {start+5*round+905.2n} {logic_high} {start+5*round+915n} {logic_high} {start+5*round+915.2n} 0
+ {start+6*round+5n} 0 {start+6*round+5.2n} {logic_high} {start+6*round+15n} {logic_high} {start+6*round+15.2n} 0 {start+6*round+905n} 0 {start+6*round+905.2n} {logic_high} {start+6*round+915n} {logic_high} {start+6*round+915.2n} 0
+ {start+7*round+5n} 0 {start+7*round+5.2n} {logic_high} {start+7*round+15n} {logic_high} {start+7*round+15.2n} 0 {start+7*round+905n} 0 {start+7*round+905.2n} {logic_high} {start+7*round+915n} {logic_high} {start+7*round+915.2n} 0
+ {start+8*round+5n} 0 {start+8*round+5.2n} {logic_high} {start+8*round+15n} {logic_high} {start+8*round+15.2n} 0 {start+8*round+905n} 0 {start+8*round+905.2n} {logic_high} {start+8*round+915n} {logic_high} {start+8*round+915.2n} 0)

* one cell a request: cell 0, cell 1, then after arm cells 3 and 4
Vreq read_req 0 pwl(0 0 {first+85n} 0 {first+85.2n} {logic_high} {first+105n} {logic_high} {first+105.2n} 0
+ {start+85n} 0 {start+85.2n} {logic_high} {start+105n} {logic_high} {start+105.2n} 0 {start+625n} 0 {start+625.2n} {logic_high} {start+645n} {logic_high} {start+645.2n} 0 {start+985n} 0 {start+985.2n} {logic_high} {start+1005n} {logic_high} {start+1005.2n} 0 {start+1225n} 0 {start+1225.2n} {logic_high} {start+1245n} {logic_high} {start+1245.2n} 0
+ {start+1*round+85n} 0 {start+1*round+85.2n} {logic_high} {start+1*round+105n} {logic_high} {start+1*round+105.2n} 0 {start+1*round+625n} 0 {start+1*round+625.2n} {logic_high} {start+1*round+645n} {logic_high} {start+1*round+645.2n} 0 {start+1*round+985n} 0 {start+1*round+985.2n} {logic_high} {start+1*round+1005n} {logic_high} {start+1*round+1005.2n} 0 {start+1*round+1225n} 0 {start+1*round+1225.2n} {logic_high} {start+1*round+1245n} {logic_high} {start+1*round+1245.2n} 0
+ {start+2*round+85n} 0 {start+2*round+85.2n} {logic_high} {start+2*round+105n} {logic_high} {start+2*round+105.2n} 0 {start+2*round+625n} 0 {start+2*round+625.2n} {logic_high} {start+2*round+645n} {logic_high} {start+2*round+645.2n} 0 {start+2*round+985n} 0 {start+2*round+985.2n} {logic_high} {start+2*round+1005n} {logic_high} {start+2*round+1005.2n} 0 {start+2*round+1225n} 0 {start+2*round+1225.2n} {logic_high} {start+2*round+1245n} {logic_high} {start+2*round+1245.2n} 0
+ {start+3*round+85n} 0 {start+3*round+85.2n} {logic_high} {start+3*round+105n} {logic_high} {start+3*round+105.2n} 0 {start+3*round+625n} 0 {start+3*round+625.2n} {logic_high} {start+3*round+645n} {logic_high} {start+3*round+645.2n} 0 {start+3*round+985n} 0 {start+3*round+985.2n} {logic_high} {start+3*round+1005n} {logic_high} {start+3*round+1005.2n} 0 {start+3*round+1225n} 0 {start+3*round+1225.2n} {logic_high} {start+3*round+1245n} {logic_high} {start+3*round+1245.2n} 0
+ {start+4*round+85n} 0 {start+4*round+85.2n} {logic_high} {start+4*round+105n} {logic_high} {start+4*round+105.2n} 0 {start+4*round+625n} 0 {start+4*round+625.2n} {logic_high} {start+4*round+645n} {logic_high} {start+4*round+645.2n} 0 {start+4*round+985n} 0 {start+4*round+985.2n} {logic_high} {start+4*round+1005n} {logic_high} {start+4*round+1005.2n} 0 {start+4*round+1225n} 0 {start+4*round+1225.2n} {logic_high} {start+4*round+1245n} {logic_high} {start+4*round+1245.2n} 0
+ {start+5*round+85n} 0 {start+5*round+85.2n} {logic_high} {start+5*round+105n} {logic_high} {start+5*round+105.2n} 0 {start+5*round+625n} 0 {start+5*round+625.2n} {logic_high} {start+5*round+645n} {logic_high} {start+5*round+645.2n} 0 {start+5*round+985n} 0 {start+5*round+985.2n} {logic_high} {start+5*round+1005n} {logic_high} {start+5*round+1005.2n} 0 {start+5*round+1225n} 0 {start+5*round+1225.2n} {logic_high} {start+5*round+1245n} {logic_high} {start+5*round+1245.2n} 0
+ {start+6*round+85n} 0 {start+6*round+85.2n} {logic_high} {start+6*round+105n} {logic_high} {start+6*round+105.2n} 0 {start+6*round+625n} 0 {start+6*round+625.2n} {logic_high} {start+6*round+645n} {logic_high} {start+6*round+645.2n} 0 {start+6*round+985n} 0 {start+6*round+985.2n} {logic_high} {start+6*round+1005n} {logic_high} {start+6*round+1005.2n} 0 {start+6*round+1225n} 0 {start+6*round+1225.2n} {logic_high} {start+6*round+1245n} {logic_high} {start+6*round+1245.2n} 0
+ {start+7*round+85n} 0 {start+7*round+85.2n} {logic_high} {start+7*round+105n} {logic_high} {start+7*round+105.2n} 0 {start+7*round+625n} 0 {start+7*round+625.2n} {logic_high} {start+7*round+645n} {logic_high} {start+7*round+645.2n} 0 {start+7*round+985n} 0 {start+7*round+985.2n} {logic_high} {start+7*round+1005n} {logic_high} {start+7*round+1005.2n} 0 {start+7*round+1225n} 0 {start+7*round+1225.2n} {logic_high} {start+7*round+1245n} {logic_high} {start+7*round+1245.2n} 0
+ {start+8*round+85n} 0 {start+8*round+85.2n} {logic_high} {start+8*round+105n} {logic_high} {start+8*round+105.2n} 0 {start+8*round+625n} 0 {start+8*round+625.2n} {logic_high} {start+8*round+645n} {logic_high} {start+8*round+645.2n} 0 {start+8*round+985n} 0 {start+8*round+985.2n} {logic_high} {start+8*round+1005n} {logic_high} {start+8*round+1005.2n} 0 {start+8*round+1225n} 0 {start+8*round+1225.2n} {logic_high} {start+8*round+1245n} {logic_high} {start+8*round+1245.2n} 0)
Varm arm 0 pulse(0 {logic_high} {start+865n} 0.2n 0.2n 20n {round})

* xtrtol back to ngspice's own 1 for decks with XSPICE devices, because at the configuration's 7 the
* INL at ff_hot read 1.55 mV, against 1.25 mV at reltol 1e-4
.control
set xtrtol=1
set record_step = 0.5n record_stop = 13.88u record_max = 10n
.endc
.include record.spice
.end
