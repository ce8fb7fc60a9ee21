Write line settling: cell 1 written after a 1.8 V input step, against the same cell written with no step
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/channel.spice
.param vdd=3.3 vdd_logic=1.2
.param old=0.5 new=2.3
.options method=gear reltol=1e-4 rshunt=1e12

* supplies and bias
Vdd vdd 0 {vdd}
Vlogic vddl 0 {vdd_logic}
Iwb vdd ib_wb dc 10u
Irb vdd ib_rb dc 10u
Ira vdd ib_ra dc 10u
Idl vdd ib_dl dc 10u

* input and reference through their source impedances
* the input steps from old to new with a 1 ns edge as cell 0 opens and cell 1 closes
Vin vin_source 0 pwl(0 {old} 25n {old} 26n {new})
Rin vin_source vin 1k
Vref vref_source 0 dc 1.0
Rref vref_source vref 10k

* sequencer outputs: cell 0 in the first slot, cell 1 in the second
Vsel0 logic0 0 pwl(0 0 5n 0 5.1n {vdd_logic} 25n {vdd_logic} 25.1n 0)
Vsel1 logic1 0 pwl(0 0 25n 0 25.1n {vdd_logic} 45n {vdd_logic} 45.1n 0)
Vtopen logic_topen 0 {vdd_logic}
Vwr logic_wr 0 {vdd_logic}
Vrd logic_rd 0 0
Vrst logic_rst 0 0
Xi0 seln0 logic0 vddl 0 sg13g2_inv_2
Xi1 seln1 logic1 vddl 0 sg13g2_inv_2
Xit topenn_logic logic_topen vddl 0 sg13g2_inv_2
Xiw wrn_logic logic_wr vddl 0 sg13g2_inv_2
Xir rdn_logic logic_rd vddl 0 sg13g2_inv_2
Xis rstn_logic logic_rst vddl 0 sg13g2_inv_2

* global level shifters, outputs swapped for the inverted input
Xlst topenn_logic topenn topen vddl vdd 0 level_shifter
Xlsw wrn_logic wrn wr vddl vdd 0 level_shifter
Xlsr rdn_logic rdn rd vddl vdd 0 level_shifter
Xlss rstn_logic rstn rst vddl vdd 0 level_shifter

* delay chain, idle cells deselected
Xdc seln0 seln1 vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ topen topenn
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ ib_dl vddl vdd 0 delay_chain

* write path as in the channel, the read amplifier idle on its output
Xwrite vin wl ib_wb vdd 0 write_buffer
Xref vref rl ib_rb vdd 0 ref_buffer
Xread rl sum vout rst rstn ib_ra vdd 0 read_amp
Xcol wl rl vout sum
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ wr wrn rd rdn vdd 0 column
Xwwl wl 0 cparasitic c=40f
Xwrl rl 0 cparasitic c=60f
Xwsum sum 0 cparasitic c=15f
Xwout vout 0 cparasitic c=30f

* stored levels
* every cell holds the old level, as after 16 slots of it, since the plates float in the operating point
.ic v(xcol.xc0.plate)={old} v(xcol.xc0.island)=1.0
.ic v(xcol.xc1.plate)={old} v(xcol.xc1.island)=1.0
.ic v(xcol.xc2.plate)={old} v(xcol.xc2.island)=1.0
.ic v(xcol.xc3.plate)={old} v(xcol.xc3.island)=1.0
.ic v(xcol.xc4.plate)={old} v(xcol.xc4.island)=1.0
.ic v(xcol.xc5.plate)={old} v(xcol.xc5.island)=1.0
.ic v(xcol.xc6.plate)={old} v(xcol.xc6.island)=1.0
.ic v(xcol.xc7.plate)={old} v(xcol.xc7.island)=1.0
.ic v(xcol.xc8.plate)={old} v(xcol.xc8.island)=1.0
.ic v(xcol.xc9.plate)={old} v(xcol.xc9.island)=1.0
.ic v(xcol.xc10.plate)={old} v(xcol.xc10.island)=1.0
.ic v(xcol.xc11.plate)={old} v(xcol.xc11.island)=1.0
.ic v(xcol.xc12.plate)={old} v(xcol.xc12.island)=1.0
.ic v(xcol.xc13.plate)={old} v(xcol.xc13.island)=1.0
.ic v(xcol.xc14.plate)={old} v(xcol.xc14.island)=1.0
.ic v(xcol.xc15.plate)={old} v(xcol.xc15.island)=1.0

.control
set num_threads=1
save v(wl) v(rl) v(vin) v(bot1) v(top1) v(xcol.xc1.plate) v(xcol.xc1.island)

* runs: rising step, its reference, falling step, its reference
* a reference run holds the new level from the start, in the input and in every cell
set cases = ( rise rise_ref fall fall_ref )
set olds = ( 0.5 2.3 2.3 0.5 )
set news = ( 2.3 2.3 0.5 0.5 )
let index = 1
foreach case $cases
  alterparam old = $olds[$&index]
  alterparam new = $news[$&index]
  reset
  tran 20p 60n
  let cell = v(xcol.xc1.plate) - v(xcol.xc1.island)

  * bottom switch of cell 1 opening, the end of its window
  meas tran opened when v(bot1)={vdd/2} fall=1 from=30n
  * line levels a fixed 0.5 ns before that edge, because the edge kicks both lines
  let before = opened - 0.5n
  meas tran wl_end find v(wl) at=$&before
  meas tran rl_end find v(rl) at=$&before
  * stored level, read once both switches have opened
  meas tran stored find cell at=58n
  meas tran top_opened when v(top1)={vdd/2} fall=1 from=30n
  * peak of the write line after cell 1 closes
  meas tran wl_max max v(wl) from=26n to=44n
  meas tran wl_min min v(wl) from=26n to=44n
  set stored_$case = "$&stored"
  set wl_$case = "$&wl_end"
  set rl_$case = "$&rl_end"
  let opened_ns = opened*1e9
  let top_ns = top_opened*1e9
  echo "$case: bottom opens at $&opened_ns ns, top at $&top_ns ns; write line $&wl_end V, ref line $&rl_end V, line from $&wl_min to $&wl_max V, cell $&stored V"
  let index = index + 1
end

let error_rise = 1000*($stored_rise - $stored_rise_ref)
let error_fall = 1000*($stored_fall - $stored_fall_ref)
let wl_rise = 1000*($wl_rise - $wl_rise_ref)
let wl_fall = 1000*($wl_fall - $wl_fall_ref)
let rl_rise = 1000*($rl_rise - $rl_rise_ref)
let rl_fall = 1000*($rl_fall - $rl_fall_ref)
echo "rising step: cell error $&error_rise mV, write line $&wl_rise mV, ref line $&rl_rise mV"
echo "falling step: cell error $&error_fall mV, write line $&wl_fall mV, ref line $&rl_fall mV"
let error_mv = max(abs(error_rise), abs(error_fall))
let wl_deviation_mv = max(abs(wl_rise), abs(wl_fall))
let rl_deviation_mv = max(abs(rl_rise), abs(rl_fall))
echo "error_mv = $&error_mv"
echo "wl_deviation_mv = $&wl_deviation_mv"
echo "rl_deviation_mv = $&rl_deviation_mv"
.endc
.end
