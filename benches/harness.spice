* the channel's bench fixture with its supplies, bias currents and reference source at their
* corner's values
* supplies and bias
Vdd vdd 0 {vdd}
Vdl vdd_logic 0 {vdd_logic}
Iwb vdd ib_wb dc 10u
Irb vdd ib_rb dc 10u
Ira vdd ib_ra dc 10u
Idl vdd ib_dl dc 10u

* reference source
Vref vref_source 0 dc 1.0

.include fixture.spice
