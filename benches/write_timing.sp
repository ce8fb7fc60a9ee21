* Write timing at 50 MHz: shifter, starved closing delay, opening edge, gap, window, bottom-to-top skew and supply current
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/channel.spice
.param vdd=3.3 vdd_logic=1.2
* rshunt keeps the cold corners near the CPU time of the others, since the idle cells' nodes have almost no conductance there.
* at 1 Tohm it draws at most 3.6 pA from a node
.options method=gear reltol=1e-4 rshunt=1e12

* supplies
* the shifters, the delay chain and the bias have a supply of their own, so that their current can be measured
Vdd vdd 0 {vdd}
Vtiming vdd_timing 0 {vdd}
Vlogic vddl 0 {vdd_logic}
Iib vdd_timing ib dc 10u

* sequencer outputs
* cell 0 writes in the first slot and cell 1 in the second
Vsel0 logic0 0 pwl(0 0 5n 0 5.1n {vdd_logic} 25n {vdd_logic} 25.1n 0)
Vsel1 logic1 0 pwl(0 0 25n 0 25.1n {vdd_logic} 45n {vdd_logic} 45.1n 0)
Vtopen logic_topen 0 {vdd_logic}
Vwr logic_wr 0 {vdd_logic}
Vrd logic_rd 0 0
Xi0 seln0 logic0 vddl 0 sg13g2_inv_2
Xi1 seln1 logic1 vddl 0 sg13g2_inv_2
Xit topenn_logic logic_topen vddl 0 sg13g2_inv_2
Xiw wrn_logic logic_wr vddl 0 sg13g2_inv_2
Xir rdn_logic logic_rd vddl 0 sg13g2_inv_2

* global level shifters
Xlst topenn_logic topenn topen vddl vdd_timing 0 level_shifter
Xlsw wrn_logic wrn wr vddl vdd_timing 0 level_shifter
Xlsr rdn_logic rdn rd vddl vdd_timing 0 level_shifter

* delay chain, idle cells deselected
Xdc seln0 seln1 vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ topen topenn
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ ib vddl vdd_timing 0 delay_chain

* write and ref lines
Vwl wl_source 0 1.4
Rwl wl_source wl 100
Vrl rl_source 0 1.0
Rrl rl_source rl 100
Rout wl_source out 1k
Rsum rl_source sum 1k

* column, writing
Xcol wl rl out sum
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ wr wrn rd rdn vdd 0 column

* stored levels
* the cells start from written levels, since their plates float in the operating point
.ic v(xcol.xc0.plate)=1.4 v(xcol.xc0.island)=1.0
.ic v(xcol.xc1.plate)=1.4 v(xcol.xc1.island)=1.0
.ic v(xcol.xc2.plate)=1.4 v(xcol.xc2.island)=1.0
.ic v(xcol.xc3.plate)=1.4 v(xcol.xc3.island)=1.0
.ic v(xcol.xc4.plate)=1.4 v(xcol.xc4.island)=1.0
.ic v(xcol.xc5.plate)=1.4 v(xcol.xc5.island)=1.0
.ic v(xcol.xc6.plate)=1.4 v(xcol.xc6.island)=1.0
.ic v(xcol.xc7.plate)=1.4 v(xcol.xc7.island)=1.0
.ic v(xcol.xc8.plate)=1.4 v(xcol.xc8.island)=1.0
.ic v(xcol.xc9.plate)=1.4 v(xcol.xc9.island)=1.0
.ic v(xcol.xc10.plate)=1.4 v(xcol.xc10.island)=1.0
.ic v(xcol.xc11.plate)=1.4 v(xcol.xc11.island)=1.0
.ic v(xcol.xc12.plate)=1.4 v(xcol.xc12.island)=1.0
.ic v(xcol.xc13.plate)=1.4 v(xcol.xc13.island)=1.0
.ic v(xcol.xc14.plate)=1.4 v(xcol.xc14.island)=1.0
.ic v(xcol.xc15.plate)=1.4 v(xcol.xc15.island)=1.0

.tran 100p 50n

* shifter, select to set
.meas tran shift0 trig v(seln0) val={vdd_logic/2} fall=1 targ v(xdc.xc0.set) val={vdd/2} fall=1
.meas tran shift1 trig v(seln1) val={vdd_logic/2} fall=1 targ v(xdc.xc1.set) val={vdd/2} fall=1
.meas tran shift_ns param='max(shift0,shift1)*1e9'

* closing delay, select to bottom gate
.meas tran delay0 trig v(seln0) val={vdd_logic/2} fall=1 targ v(bot0) val={vdd/2} rise=1
.meas tran delay1 trig v(seln1) val={vdd_logic/2} fall=1 targ v(bot1) val={vdd/2} rise=1
.meas tran delay_ns param='max(delay0,delay1)*1e9'

* opening, select to bottom gate, and the bottom gate's fall from 90 to 10 %
.meas tran opening0 trig v(seln0) val={vdd_logic/2} rise=1 targ v(bot0) val={vdd/2} fall=1
.meas tran opening1 trig v(seln1) val={vdd_logic/2} rise=1 targ v(bot1) val={vdd/2} fall=1
.meas tran opening_ns param='max(opening0,opening1)*1e9'
.meas tran fall0 trig v(bot0) val={0.9*vdd} fall=1 targ v(bot0) val={0.1*vdd} fall=1
.meas tran fall1 trig v(bot1) val={0.9*vdd} fall=1 targ v(bot1) val={0.1*vdd} fall=1
.meas tran fall_ns param='max(fall0,fall1)*1e9'

* slot boundary
.meas tran open_bot0 when v(bot0)={vdd/2} fall=1
.meas tran open_top0 when v(top0)={vdd/2} fall=1
.meas tran close_bot1 when v(bot1)={vdd/2} rise=1
.meas tran close_top1 when v(top1)={vdd/2} rise=1
.meas tran close_topn1 when v(topn1)={vdd/2} fall=1
.meas tran open_bot1 when v(bot1)={vdd/2} fall=1
.meas tran open_top1 when v(top1)={vdd/2} fall=1
.meas tran open_topn1 when v(topn1)={vdd/2} rise=1
.meas tran gap_ns param='(min(min(close_bot1,close_top1),close_topn1)-open_bot0)*1e9'
.meas tran window_ns param='(min(min(open_bot1,open_top1),open_topn1)-max(max(close_bot1,close_top1),close_topn1))*1e9'
.meas tran open_topn0 when v(topn0)={vdd/2} rise=1
.meas tran skew_ns param='min(min(open_top0,open_topn0)-open_bot0,min(open_top1,open_topn1)-open_bot1)*1e9'

* one slot of writing
.meas tran timing_current avg i(Vtiming) from=24n to=44n
.meas tran supply_ma param='-timing_current*1e3'

.control
set num_threads=1
.endc
.end
