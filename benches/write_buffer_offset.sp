Write-line buffer offset at 0.5 and 2.3 V and its step between them, as a follower
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../analog/channel.spice
.param vdd=3.3 vin=1.4
.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9

* supplies and bias
Vdd vdd 0 {vdd}
Iib vdd ib dc 10u

* follower on its column-side wiring
Vin vin_source 0 {vin}
Rin vin_source vin 1k
Xbuffer vin out ib vdd 0 write_buffer
Xwire out 0 cparasitic c=100f

.control
set num_threads=1
* the pmos pair alone at 0.5 V, the nmos pair alone at 2.3 V
alterparam vin = 0.5
reset
op
let low = v(out) - v(vin_source)
set offset_low = "$&low"
alterparam vin = 2.3
reset
op
let high = v(out) - v(vin_source)
set offset_high = "$&high"
let offset_low_mv = 1000*$offset_low
let offset_high_mv = 1000*$offset_high
let step_mv = offset_high_mv - offset_low_mv
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "step_mv = $&step_mv"
.endc
.end
