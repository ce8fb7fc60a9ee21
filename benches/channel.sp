channel function: 24 scrambled levels written, frozen by the trigger, 16 cells read back at 2 MHz
.include harness.spice
.include read_rate.spice

.param post_count=4 read_div=25 read_count=16
.param slot=20n e1=30.1n

Aclock_stop [clock_stop] clock_file
.model clock_file d_source(input_file="$ROOT/benches/clock_run.txt")

* reset released before the second clock edge, so writing starts at e1
Vrst rst_n 0 pwl(0 0 25n 0 25.2n {logic_high})

* one level a slot, each taken 4 ns after the previous cell has opened
Vin vin_source 0 pwl(
+ 0 1.025 {e1+1*slot+4n} 1.025 {e1+1*slot+5n} 1.925
+ {e1+2*slot+4n} 1.925 {e1+2*slot+5n} 0.650 {e1+3*slot+4n} 0.650 {e1+3*slot+5n} 1.400
+ {e1+4*slot+4n} 1.400 {e1+4*slot+5n} 2.225 {e1+5*slot+4n} 2.225 {e1+5*slot+5n} 0.500
+ {e1+6*slot+4n} 0.500 {e1+6*slot+5n} 1.625 {e1+7*slot+4n} 1.625 {e1+7*slot+5n} 1.175
+ {e1+8*slot+4n} 1.175 {e1+8*slot+5n} 0.800 {e1+9*slot+4n} 0.800 {e1+9*slot+5n} 2.075
+ {e1+10*slot+4n} 2.075 {e1+10*slot+5n} 1.325 {e1+11*slot+4n} 1.325 {e1+11*slot+5n} 1.775
+ {e1+12*slot+4n} 1.775 {e1+12*slot+5n} 0.575 {e1+13*slot+4n} 0.575 {e1+13*slot+5n} 1.550
+ {e1+14*slot+4n} 1.550 {e1+14*slot+5n} 0.950 {e1+15*slot+4n} 0.950 {e1+15*slot+5n} 2.150
+ {e1+16*slot+4n} 2.150 {e1+16*slot+5n} 1.250 {e1+17*slot+4n} 1.250 {e1+17*slot+5n} 0.725
+ {e1+18*slot+4n} 0.725 {e1+18*slot+5n} 1.850 {e1+19*slot+4n} 1.850 {e1+19*slot+5n} 1.100
+ {e1+20*slot+4n} 1.100 {e1+20*slot+5n} 1.475 {e1+21*slot+4n} 1.475 {e1+21*slot+5n} 2.000
+ {e1+22*slot+4n} 2.000 {e1+22*slot+5n} 0.875 {e1+23*slot+4n} 0.875 {e1+23*slot+5n} 1.700 )

* trip in slot 19, so that with post_count 4 the last cell written is slot 23
Vtrig trigger 0 pwl(0 0 {e1+19*slot+5n} 0 {e1+19*slot+5.5n} {logic_high})
Vreq read_req 0 pwl(0 0 600n 0 600.5n {logic_high})
Varm arm 0 dc 0

.control
set record_step = 0.5n record_stop = 8.62u record_max = 10n
.endc
.include record.spice
.end
