Write-line buffer loop gain by Tian's method: worst phase margin over column loads and input levels
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../analog/channel.spice
.param vdd=3.3 vin=1.4 select=1
.options method=gear reltol=1e-4 rshunt=1e12

* supplies and bias
Vdd vdd 0 {vdd}
Iib1 vdd ib1 dc 10u
Iib2 vdd ib2 dc 10u
Iibr1 vdd ibr1 dc 10u
Iibr2 vdd ibr2 dc 10u

* inputs through their source impedances
Vin vin 0 {vin}
Rin1 vin in1 100
Rin2 vin in2 100
Vref vref 0 1.0
Rref1 vref ref_in1 10k
Rref2 vref ref_in2 10k

* cell 0 selected when select=1, write mode
Vtop top 0 {select*vdd}
Vtopn topn 0 {vdd-select*vdd}

* The two runs of Tian's method are two identical copies of the loop, so one AC analysis
* serves both: copy 1 carries the series voltage probe, copy 2 the shunt current probe.
Xamp1 in1 fb1 wl1 ib1 vdd 0 write_buffer_amp
Vprobe1 wl1 fb1 dc 0 ac 1
Iprobe1 0 wl1 dc 0 ac 0
Xwire1 wl1 0 cparasitic c=100f
Xcolumn1 wl1 rl1 out1 sum1
+ top 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ top 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ topn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 0 vdd vdd 0 column
Xref1 ref_in1 rl1 ibr1 vdd 0 ref_buffer
Xrwire1 rl1 0 cparasitic c=300f

Xamp2 in2 fb2 wl2 ib2 vdd 0 write_buffer_amp
Vprobe2 wl2 fb2 dc 0 ac 0
Iprobe2 0 wl2 dc 0 ac 1
Xwire2 wl2 0 cparasitic c=100f
Xcolumn2 wl2 rl2 out2 sum2
+ top 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ top 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ topn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 0 vdd vdd 0 column
Xref2 ref_in2 rl2 ibr2 vdd 0 ref_buffer
Xrwire2 rl2 0 cparasitic c=300f

.control
set num_threads=1
set worst = 1000
foreach sel 1 0
  foreach level 0.5 1.4 1.7 2.3
    alterparam select = $sel
    alterparam vin = $level
    reset
    ac dec 40 10k 10g
    let loop = -1/(1 - 1/(2*(i(Vprobe1)*v(wl2) - v(wl1)*i(Vprobe2)) + v(wl1) + i(Vprobe2)))
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac crossover when loop_db=0
    meas ac phase find loop_deg when loop_db=0
    let margin = 180 + phase
    let crossover_mhz = crossover/1e6
    echo "select $sel, input $level V: margin $&margin deg at $&crossover_mhz MHz"
    if margin < $worst
      set worst = "$&margin"
    end
  end
end
echo "phase_margin_deg = $worst"
.endc
.end
