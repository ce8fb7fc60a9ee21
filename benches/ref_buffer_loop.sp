Reference-line buffer loop gain by Tian's method: worst phase margin over the ref line's loads in write and read
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../analog/channel.spice
.include adc.spice
.param vdd=3.3
.options method=gear reltol=1e-4 rshunt=1e12

.param write=1 cell=1 reading=0 reset=1 level=1.4 wire=60f
.param inject_v=1 inject_i=0

* supplies and bias
Vdd vdd 0 {vdd}
Iib vdd ib dc 10u
Iibw vdd ibw dc 10u
Iibr vdd ibr dc 10u

* inputs through their source impedances
Vref vref 0 1.0
Rref vref ref_in 10k
XCin ref_in 0 cap_cmim w=81.6u l=81.6u
Vin vin 0 {level}
Rin vin in 1k

* buffer with the loop broken at its output
Xamp ref_in feedback rl ib vdd 0 ref_buffer_amp
Vprobe feedback rl dc 0 ac {inject_v}
Iprobe 0 feedback dc 0 ac {inject_i}
Xwire rl 0 cparasitic c={wire}

* column: cell 0 on the buses while writing, or in the read loop
Xcolumn wl rl out sum
+ bot 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ top 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ topn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wr wrn rd rdn vdd 0 column
Vwr wr 0 {write*vdd}
Vwrn wrn 0 {vdd-write*vdd}
Vrd rd 0 {reading*vdd}
Vrdn rdn 0 {vdd-reading*vdd}
Vbot bot 0 {cell*vdd}
Vtop top 0 {cell*vdd}
Vtopn topn 0 {vdd-cell*vdd}

* write buffer on the write line
Xwrite in wl ibw vdd 0 write_buffer
Xwwire wl 0 cparasitic c=40f

* read amplifier, its input on the ref line
Xcore rl sum out ibr vdd 0 read_amp_core
Xreset out sum rst rstn vdd 0 read_amp_reset
Vrst rst 0 {reset*vdd}
Vrstn rstn 0 {vdd-reset*vdd}
Xadc out adc_gate adc_gaten vdd 0 adc_model
Vadc adc_gate 0 {reading*vdd}
Vadcn adc_gaten 0 {vdd-reading*vdd}
Xsum_wire sum 0 cparasitic c=15f
Xout_wire out 0 cparasitic c=30f

* DC path for the read level, since the cell passes no DC; far above the loop's impedances
Vlevel out hold {level-1.0}
Rhold hold sum 1G

.control
set num_threads=1
set worst = 1000
set failures = 0

* cases: write with cell 0 at three levels, write between cells, read slot in reset, cell read
foreach case 1 2 3 4 5 6
  foreach load 60f 300f
    if $case < 5
      alterparam write = 1
      alterparam reading = 0
      alterparam reset = 1
    else
      alterparam write = 0
      alterparam reading = 1
    end
    if $case = 1
      alterparam cell = 1
      alterparam level = 0.5
    end
    if $case = 2
      alterparam cell = 1
      alterparam level = 1.4
    end
    if $case = 3
      alterparam cell = 1
      alterparam level = 2.3
    end
    if $case = 4
      alterparam cell = 0
      alterparam level = 1.4
    end
    if $case = 5
      alterparam cell = 0
      alterparam reset = 1
      alterparam level = 1.0
    end
    if $case = 6
      alterparam cell = 1
      alterparam reset = 0
      alterparam level = 1.4
    end
    alterparam wire = $load

    * every plot is dropped first, so that a failed analysis cannot leave an older result in place
    destroy all

    * voltage injection
    alterparam inject_v = 1
    alterparam inject_i = 0
    reset
    ac dec 40 10k 10g
    let tv = -v(rl)/v(feedback)
    set voltage_plot = $curplot

    * current injection
    alterparam inject_v = 0
    alterparam inject_i = 1
    reset
    ac dec 40 10k 10g
    strcmp same_plot $curplot $voltage_plot
    let ia = -i(vprobe)
    let ti = -ia/(ia + 1)
    let tv = {$voltage_plot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)

    * first unity crossing; the loop must start well above 0 dB
    meas ac crossover when loop_db=0
    meas ac phase find loop_deg when loop_db=0
    let margin = 180 + phase
    let dc_db = loop_db[0]
    let crossover_mhz = crossover/1e6
    set margin_text = "$&margin"
    strcmp missing "$margin_text" ""
    echo "case $case wire $load: dc gain $&dc_db dB, margin $margin_text deg at $&crossover_mhz MHz"
    if $same_plot = 0
      set missing = 0
    end
    if $missing = 0
      let count = $failures + 1
      set failures = "$&count"
      echo "case $case wire $load: no margin measured"
    else
      if dc_db < 20
        let count = $failures + 1
        set failures = "$&count"
        echo "case $case wire $load: loop gain below 20 dB at 10 kHz"
      end
      if margin < $worst
        set worst = "$&margin"
      end
    end
  end
end

if $failures = 0
  echo "phase_margin_deg = $worst"
else
  echo "phase_margin_deg not printed: $failures cases failed"
end
.endc
.end
