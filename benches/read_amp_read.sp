* read amplifier settling of one read, cell 0 in the loop and the ADC holding the opposite extreme, at 2 and 5 MHz slot timing
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=3.3
.options method=gear reltol=1e-4 rshunt=1e12
.include ../analog/channel.spice
.include adc.spice

* written level, the ADC's previous sample, and the cycle in which adc_sample rises (17 at 2 MHz, 5 at 5 MHz)
.param level=2.3 previous=0.5 adc_phase=17
.param cycle=20n edge=0.5n
.param slot={8*cycle} top_close={slot+5*cycle} adc_rise={slot+adc_phase*cycle}

* supplies, bias, and vref through the ref buffer
Vdd vdd 0 {vdd}
Ira vdd ib_ra dc 10u
Irb vdd ib_rb dc 10u
Vref vref_source 0 dc 1.0
Rref vref_source vref 10k
Xref vref rl ib_rb vdd 0 ref_buffer
Xwrl rl 0 cparasitic c=60f

* write line from a 1 kOhm source
Vwl wl_source 0 {level}
Rwl wl_source wl 1k

* read amplifier as its two cells, the column and the ADC
Xcore rl sum vout ib_ra vdd 0 read_amp_core
Xreset vout sum rst rstn vdd 0 read_amp_reset
Xcolumn wl rl vout sum
+ bot0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ top0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ topn0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wr wrn rd rdn vdd 0 column
Xadc vout adc_gate adc_gaten vdd 0 adc_model
Xwsum sum 0 cparasitic c=15f
Xwout vout 0 cparasitic c=30f

* gate drives, 0.5 ns edges through 200 Ohm
* cell 0 is written in cycles 2 to 5, its bottom switch opening 1 ns before the top, and wr falls in cycle 7.
* The read slot starts in cycle 8: rst for four cycles, the bottom switch 1 ns after rst falls, the top a
* cycle later. adc_sample stays high to the end, and the figures are read where it would fall.
Vwr wr_drive 0 pwl(0 0 {cycle} 0 {cycle+edge} {vdd} {7*cycle} {vdd} {7*cycle+edge} 0)
Vwrn wrn_drive 0 pwl(0 {vdd} {cycle} {vdd} {cycle+edge} 0 {7*cycle} 0 {7*cycle+edge} {vdd})
Vrd rd_drive 0 pwl(0 0 {slot} 0 {slot+edge} {vdd})
Vrdn rdn_drive 0 pwl(0 {vdd} {slot} {vdd} {slot+edge} 0)
Vrst rst_drive 0 pwl(0 {vdd} {slot+4*cycle} {vdd} {slot+4*cycle+edge} 0)
Vrstn rstn_drive 0 pwl(0 0 {slot+4*cycle} 0 {slot+4*cycle+edge} {vdd})
Vbot bot_drive 0 pwl(0 0 {2*cycle} 0 {2*cycle+edge} {vdd} {6*cycle} {vdd} {6*cycle+edge} 0
+ {slot+4*cycle+1n} 0 {slot+4*cycle+1n+edge} {vdd})
Vtop top_drive 0 pwl(0 0 {2*cycle} 0 {2*cycle+edge} {vdd} {6*cycle+1n} {vdd} {6*cycle+1n+edge} 0
+ {top_close} 0 {top_close+edge} {vdd})
Vtopn topn_drive 0 pwl(0 {vdd} {2*cycle} {vdd} {2*cycle+edge} 0 {6*cycle+1n} 0 {6*cycle+1n+edge} {vdd}
+ {top_close} {vdd} {top_close+edge} 0)
Vadc adc_drive 0 pwl(0 0 {adc_rise} 0 {adc_rise+edge} {vdd})
Vadcn adcn_drive 0 pwl(0 {vdd} {adc_rise} {vdd} {adc_rise+edge} 0)
Rwr wr_drive wr 200
Rwrn wrn_drive wrn 200
Rrd rd_drive rd 200
Rrdn rdn_drive rdn 200
Rrst rst_drive rst 200
Rrstn rstn_drive rstn 200
Rbot bot_drive bot0 200
Rtop top_drive top0 200
Rtopn topn_drive topn0 200
Radc adc_drive adc_gate 200
Radcn adcn_drive adc_gaten 200

.ic v(xadc.hold)={previous}

.control
set num_threads=1
let read_settle_ns = 0
let settle_2mhz_ns = 0
let error_2mhz_uv = 0
let settle_5mhz_ns = 0
let error_5mhz_uv = 0
let offset_mv = 0
let failed = 0

* 2.3 V read after a 0.5 V sample and the reverse, at 2 MHz, then at 5 MHz
foreach case 0 1 2 3
  if $case = 0
    set written = 2.3
    set previous = 0.5
    alterparam adc_phase = 17
  end
  if $case = 1
    set written = 0.5
    set previous = 2.3
  end
  if $case = 2
    set written = 2.3
    set previous = 0.5
    alterparam adc_phase = 5
  end
  if $case = 3
    set written = 0.5
    set previous = 2.3
  end
  alterparam level = $written
  alterparam previous = $previous
  if $case < 2
    let rise = 500e-9
    let open = 599e-9
  else
    let rise = 260e-9
    let open = 299e-9
  end
  reset
  tran 50p 860n 0 0.1n

  * final value from the tail of the track, 300 ns after the slowest instant read
  let final = -1
  meas tran final avg v(vout) from=820n to=850n
  let at_open = -1
  meas tran at_open find v(vout) at=$&open
  if final < 0
    let failed = 1
  end
  if at_open < 0
    let failed = 1
  end

  * last instant outside 0.1 mV of the final value, from adc_sample's rise
  let index = vector(length(time))
  let outside = (abs(v(vout) - final) gt 1e-4) * (time lt 819n)
  let last = vecmax(outside*index)
  let settle_ns = 1e9*(time[last] - rise)
  let error_uv = abs(1e6*(at_open - final))

  if $case < 2
    let before_adc = -1
    meas tran before_adc find v(vout) at=499n
    if before_adc < 0
      let failed = 1
    end
    let outside_read = (abs(v(vout) - before_adc) gt 1e-4) * (time lt 499n)
    let last_read = vecmax(outside_read*index)
    let read_ns = 1e9*(time[last_read] - 260e-9)
    let offset = abs(1000*(final - $written))
    let read_settle_ns = (read_ns gt read_settle_ns)*read_ns + (read_ns le read_settle_ns)*read_settle_ns
    let settle_2mhz_ns = (settle_ns gt settle_2mhz_ns)*settle_ns + (settle_ns le settle_2mhz_ns)*settle_2mhz_ns
    let error_2mhz_uv = (error_uv gt error_2mhz_uv)*error_uv + (error_uv le error_2mhz_uv)*error_2mhz_uv
    let offset_mv = (offset gt offset_mv)*offset + (offset le offset_mv)*offset_mv
  else
    let settle_5mhz_ns = (settle_ns gt settle_5mhz_ns)*settle_ns + (settle_ns le settle_5mhz_ns)*settle_5mhz_ns
    let error_5mhz_uv = (error_uv gt error_5mhz_uv)*error_uv + (error_uv le error_5mhz_uv)*error_5mhz_uv
  end
  echo case $case level $written previous $previous final $&final at_open $&at_open settle_ns $&settle_ns error_uv $&error_uv
end

if failed = 0
  print read_settle_ns settle_2mhz_ns error_2mhz_uv settle_5mhz_ns error_5mhz_uv offset_mv
else
  echo a measure failed, no figure printed
end
.endc
.end
