Reference-line buffer settling after a cell takes 1.8 pC: ref line error 14 ns after the switches close, and the buffer's supply current
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../analog/channel.spice
.param vdd=3.3
.options method=gear reltol=1e-4 rshunt=1e12

* supplies and bias; the ref buffer has a supply of its own for its current
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Iib vdd_ref ib dc 10u
Iibw vdd ibw dc 10u
Iibr vdd ibr dc 10u

* vref through its source resistance
Vref vref 0 1.0
Rref vref ref_in 10k

* vin from 1 kOhm with 1 ns edges into the write buffer
* 0.5 V while cell 0 is first written, 2.3 V for the rising case, back to 0.5 V for the falling case
Vin vin_source 0 pwl(0 0.5 25n 0.5 26n 2.3 65n 2.3 66n 0.5)
Rin vin_source vin 1k
Xwrite vin wl ibw vdd 0 write_buffer
Xwwire wl 0 cparasitic c=40f

* cell 0 switches, 0.5 ns edges through 200 Ohm, bottom opening 0.5 ns before the top
* they close again at 40 ns (cell held 0.5 V, line at 2.3 V) and at 80 ns (held 2.3 V, line at 0.5 V)
Vbot bot_source 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 40n 0 40.5n {vdd} 60n {vdd} 60.5n 0 80n 0 80.5n {vdd})
Vtop top_source 0 pwl(0 {vdd} 20.5n {vdd} 21n 0 40n 0 40.5n {vdd} 60.5n {vdd} 61n 0 80n 0 80.5n {vdd})
Vtopn topn_source 0 pwl(0 0 20.5n 0 21n {vdd} 40n {vdd} 40.5n 0 60.5n 0 61n {vdd} 80n {vdd} 80.5n 0)
Rbot bot_source bot 200
Rtop top_source top 200
Rtopn topn_source topn 200

* ref buffer, the ref line and its wiring
Xbuffer ref_in rl ib vdd_ref 0 ref_buffer
Xrwire rl 0 cparasitic c=60f

* column writing, with the global switches closed
Xcolumn wl rl out sum
+ bot 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ top 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ topn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 0 vdd vdd 0 column

* read amplifier in reset, its input on the ref line
Xcore rl sum out ibr vdd 0 read_amp_core
Xreset out sum vdd 0 vdd 0 read_amp_reset
Xsum_wire sum 0 cparasitic c=15f
Xout_wire out 0 cparasitic c=30f

.control
set num_threads=1
save v(rl) v(wl) i(vdd_ref)
tran 20p 100n

* a measure that fails keeps no value, so each one starts from a marker that cannot be a voltage
let idle = 1
let before_rise = -10
let after_rise = -10
let before_fall = -10
let after_fall = -10
let kick_rise = -10
let kick_fall = -10
meas tran idle avg i(vdd_ref) from=30n to=40n
meas tran before_rise find v(rl) at=39.9n
meas tran after_rise find v(rl) at=54n
meas tran before_fall find v(rl) at=79.9n
meas tran after_fall find v(rl) at=94n
meas tran kick_rise max v(rl) from=40n to=54n
meas tran kick_fall min v(rl) from=80n to=94n

let measured = (idle lt 0) and (before_rise gt 0) and (after_rise gt 0) and (before_fall gt 0) and (after_fall gt 0)
let measured = measured and (kick_rise gt 0) and (kick_fall gt 0)
if measured
  let error_rise = abs(after_rise - before_rise)*1000
  let error_fall = abs(after_fall - before_fall)*1000
  let error = max(error_rise, error_fall)
  let supply = -idle*1000
  let kick_up = (kick_rise - before_rise)*1000
  let kick_down = (before_fall - kick_fall)*1000
  echo "error rising $&error_rise mV, falling $&error_fall mV; kick $&kick_up mV up, $&kick_down mV down"
  echo "settle_error_mv = $&error"
  echo "supply_ma = $&supply"
else
  echo "settle_error_mv and supply_ma not printed: a measure found nothing"
end
.endc
.end
