* read amplifier open-loop gain at 0.5 and 2.3 V out, supply current and unity-gain offset
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3
.options method=gear reltol=1e-4
.include ../analog/channel.spice

.param level=1.0

* open loop, with the output held at the level by a DC path that is open at 10 Hz
* The path is an inductor, since rshunt leaks 1 pA from every internal gate node, and the forty
* of the drawn input pair moved the output 41 mV off its level through the 1 GOhm resistor it replaces.
Vdd_open vdd_open 0 {vdd}
Iib_open vdd_open ib_open dc 10u
Vref_open ref_open 0 1.0 ac 1
Xopen ref_open inn_open out_open ib_open vdd_open 0 read_amp_core
Vlevel out_open hold {level-1.0}
Lhold hold inn_open 1e9
Chold inn_open 0 1

* unity gain, for current and offset
Vdd vdd 0 {vdd}
Iib vdd ib dc 10u
Vref ref 0 1.0
Xunity ref out out ib vdd 0 read_amp_core

.control
set num_threads=1

* gain at the low end, kept only if the output really sits at 0.5 V
alterparam level = 0.5
reset
op
if abs(v(out_open) - 0.5) < 5e-3
  ac lin 1 10 10
  let gain = vdb(out_open)
  set gain_low = "$&gain"
end

* gain at the high end
alterparam level = 2.3
reset
op
if abs(v(out_open) - 2.3) < 5e-3
  ac lin 1 10 10
  let gain = vdb(out_open)
  set gain_high = "$&gain"
end

* supply current and offset, averaged over the end of a settled transient
tran 1n 1u 0.8u
let supply_ma = -1000*mean(i(vdd))
let offset_mv = 1000*(mean(v(out)) - 1.0)

if $?gain_low
  let gain_low_db = $gain_low
  print gain_low_db
end
if $?gain_high
  let gain_high_db = $gain_high
  print gain_high_db
end
print supply_ma
print offset_mv
.endc
.end
