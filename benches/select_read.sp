* Read slot start: the reset switch opening against the bottom switch closing, both from one clock edge
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/channel.spice
.param vdd=3.3 vdd_logic=1.2
.options method=gear reltol=1e-4 rshunt=1e12

* supplies
Vdd vdd 0 {vdd}
Vlogic vddl 0 {vdd_logic}
Iib vdd ib dc 10u

* sequencer outputs
* phase 4 of a read slot: rst falls and cell 0's select rises on the same edge, with rd high and topen low
Vsel0 logic0 0 pwl(0 0 5n 0 5.1n {vdd_logic})
Vrst logic_rst 0 pwl(0 {vdd_logic} 5n {vdd_logic} 5.1n 0)
Vtopen logic_topen 0 0
Vwr logic_wr 0 0
Vrd logic_rd 0 {vdd_logic}
Xi0 seln0 logic0 vddl 0 sg13g2_inv_2
Xbrst rst_logic logic_rst vddl 0 sg13g2_buf_2
Xitopen topenn_logic logic_topen vddl 0 sg13g2_inv_2
Xiwr wrn_logic logic_wr vddl 0 sg13g2_inv_2
Xird rdn_logic logic_rd vddl 0 sg13g2_inv_2

* global level shifters
Xlsrst rst_logic rst rstn vddl vdd 0 level_shifter
Xlstopen topenn_logic topenn topen vddl vdd 0 level_shifter
Xlswr wrn_logic wrn wr vddl vdd 0 level_shifter
Xlsrd rdn_logic rdn rd vddl vdd 0 level_shifter

* delay chain, idle cells deselected
Xdc seln0 vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ topen topenn
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ ib vddl vdd 0 delay_chain

* read amplifier output and summing node, held at vref by the reset loop
Vout out_source 0 1.0
Rout out_source out 100
Rsum out_source sum 10k
Xreset out sum rst rstn vdd 0 read_amp_reset
Vwl wl 0 1.0
Vrl rl 0 1.0

* column, reading
Xcol wl rl out sum
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ wr wrn rd rdn vdd 0 column
* a held 0.5 V cell rests with its island near 0.8 V, where its bottom switch turns on earliest
.ic v(xcol.xc0.plate)=0.3 v(xcol.xc0.island)=0.8

.tran 50p 12n

* reset switch off once its gate is at the summing node's 1.0 V. The bottom switch passes 1 uA from
* about 0.65 V above its island at ff_hot and more at the other corners, so 0.4 V above it counts as on.
.meas tran reset_off when v(rst)=1.0 fall=1
.meas tran bottom_on when v(bot0)=1.2 rise=1
.meas tran reset_lead_ns param='(bottom_on-reset_off)*1e9'

* the same at half swing
.meas tran reset_half when v(rst)={vdd/2} fall=1
.meas tran bottom_half when v(bot0)={vdd/2} rise=1
.meas tran half_lead_ns param='(bottom_half-reset_half)*1e9'

.control
set num_threads=1
.endc
.end
