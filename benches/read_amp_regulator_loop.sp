* read amplifier output-cascode regulator phase margin, worst of reset and read feedback with the ADC switch on and off
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3
.options method=gear reltol=1e-4 rshunt=1e12
.include ../analog/channel.spice
.include adc.spice

.param reading=0 adc_on=0 sum_extra=1e-18 level=1.0
.param kill=1e-18

* supplies, bias and reference
Vdd vdd 0 {vdd}
Iib vdd ib dc 10u
Vref ref 0 1.0
Vwrite wl 0 1.0

* amplifier with its main loop closed
Xcore ref sum out ib vdd 0 read_amp_core
Xreset out sum rst rstn vdd 0 read_amp_reset

* regulator loop probes on the inner nets
* The regulator's loop (cascode_reg, the cascode's gate, fold_right, the sense gate) runs only through
* inner nets of read_amp_core, so no series probe fits from outside. Its return difference is taken from
* the impedance at cascode_reg instead, with and without fold_right held at AC ground:
* 1 + T = Z(killed) / Z(closed).
Iinject 0 xcore.cascode_reg dc 0 ac 1
Ckill xcore.fold_right 0 {kill}

* column in read, cell 0 selected when reading
Xcolumn wl ref out sum
+ bot0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ top0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ topn0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd vdd 0 vdd 0 column
Vrst rst 0 {vdd*(1-reading)}
Vrstn rstn 0 {vdd*reading}
Vbot bot0 0 {vdd*reading}
Vtop top0 0 {vdd*reading}
Vtopn topn0 0 {vdd*(1-reading)}

* switch junctions of three more channels on the summing node
Xextra sum 0 cparasitic c={sum_extra}

* ADC sampling switch and its held sample
Xadc out adc_gate adc_gaten vdd 0 adc_model
Vadc adc_gate 0 {vdd*adc_on}
Vadcn adc_gaten 0 {vdd*(1-adc_on)}

* DC path that sets the read level, open above 10 Hz
* an inductor rather than a resistor, since rshunt leaks from every gate on the summing node
Vlevel out hold_dc {level-1.0}
Lhold hold_dc sum 1e9

.control
set num_threads=1
set worst = 1000
foreach reading 0 1
  if $reading = 0
    set levels = ( 1.0 )
  else
    set levels = ( 0.5 1.0 2.3 )
  end
  foreach level $levels
    foreach adc 0 1
      foreach extra 1e-18 300e-15

        * operating point, kept only with the output at its level and fold_right at the replica
        alterparam reading = $reading
        alterparam level = $level
        alterparam adc_on = $adc
        alterparam sum_extra = $extra
        alterparam kill = 1e-18
        reset
        op
        let out_error_mv = 1000*(v(out) - $level)
        let fold_error_mv = 1000*(v(xcore.fold_right) - v(xcore.bias_n_low))
        let biased = (abs(out_error_mv) lt 5)*(abs(fold_error_mv) lt 20)
        set bias_plot = $curplot

        * closed regulator loop
        ac dec 30 100k 5G
        let closed = v(xcore.cascode_reg)
        set closed_plot = $curplot

        * regulator loop killed at fold_right
        alterparam kill = 1
        reset
        ac dec 30 100k 5G
        let killed = v(xcore.cascode_reg)
        let closed = {$closed_plot}.closed
        let out_error_mv = {$bias_plot}.out_error_mv
        let fold_error_mv = {$bias_plot}.fold_error_mv
        let biased = {$bias_plot}.biased

        * margin at every unity crossing, interpolated in dB
        let loop = killed/closed - 1
        let loop_db = db(loop)
        let loop_phase = 180/pi*cph(loop)
        let points = length(loop_db)
        let penultimate = points - 2
        let final = points - 1
        let db_low = loop_db[0,$&penultimate]
        let db_high = loop_db[1,$&final]
        let phase_low = loop_phase[0,$&penultimate]
        let phase_high = loop_phase[1,$&final]
        let frequency_low = real(frequency[0,$&penultimate])
        let frequency_high = real(frequency[1,$&final])
        let crossing = (db_low ge 0)*(db_high lt 0) + (db_low lt 0)*(db_high ge 0)
        let fraction = crossing*db_low/((db_low - db_high)*crossing + 1 - crossing)
        let margins = 180 + phase_low + fraction*(phase_high - phase_low)
        let margin = vecmin(margins*crossing + 1e4*(1 - crossing))
        let crossings = mean(crossing)*length(crossing)
        let falling = (db_low ge 0)*(db_high lt 0)*vector(length(crossing))
        let last = vecmax(falling)
        let unity_hz = frequency_low[$&last]*(frequency_high[$&last]/frequency_low[$&last])^fraction[$&last]
        let dc_gain_db = loop_db[0]

        * no figure without bias, gain at the low end, negative feedback there and a crossing below 5 GHz
        let valid = biased*(loop_db[0] gt 0)*(abs(loop_phase[0]) lt 45)*(loop_db[$&final] lt 0)
        let valid = valid*(crossings gt 0)*(margin gt -360)*(margin lt 360)
        if valid = 0
          let margin = -1000
        end
        echo case reading $reading level $level adc $adc extra $extra out_error_mv $&out_error_mv fold_error_mv $&fold_error_mv dc_gain_db $&dc_gain_db crossings $&crossings unity_hz $&unity_hz margin_deg $&margin
        if margin < $worst
          set worst = "$&margin"
        end
      end
    end
  end
end
let phase_margin_deg = $worst
print phase_margin_deg
.endc
.end
