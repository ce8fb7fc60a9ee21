.include write_buffer.spice
.include ref_buffer.spice
.include read_amp.spice
.include column.spice
.include delay_chain.spice
.include level_shifter.spice

.subckt channel vin vref vout ib_wb ib_rb ib_ra ib_dl vdd vss vdd_logic
+ clk rst_n trigger read_req arm
+ post_count3 post_count2 post_count1 post_count0
+ read_div4 read_div3 read_div2 read_div1 read_div0
+ read_count4 read_count3 read_count2 read_count1 read_count0
+ adc_sample frozen done full
* sequencer
* clk is an event-driven node that only the logic sees, so every clock edge is exact. An analog clock
* through a bridge is seen only at the solver's next time point, which moved the edges by up to 1 ns.
* bridges switch at half of vdd_logic within tens of ps, because their 1 ns defaults would eat the write window
Ain [rst_n trigger read_req arm post_count3 post_count2 post_count1 post_count0
+ read_div4 read_div3 read_div2 read_div1 read_div0 read_count4 read_count3 read_count2 read_count1 read_count0]
+ [drst_n dtrigger dread_req darm dpost3 dpost2 dpost1 dpost0 ddiv4 ddiv3 ddiv2 ddiv1 ddiv0 dcount4 dcount3 dcount2 dcount1 dcount0] logic_in
Aseq [clk drst_n dtrigger dread_req darm dpost3 dpost2 dpost1 dpost0 ddiv4 ddiv3 ddiv2 ddiv1 ddiv0 dcount4 dcount3 dcount2 dcount1 dcount0]
+ [dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 dwr drd drst dtopen dadc dfrozen ddone dfull] sequencer
Aout [dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13 dsel14 dsel15 dwr drd drst dtopen dadc dfrozen ddone dfull]
+ [lsel0 lsel1 lsel2 lsel3 lsel4 lsel5 lsel6 lsel7 lsel8 lsel9 lsel10 lsel11 lsel12 lsel13 lsel14 lsel15 lwr lrd lrst ltopen ladc frozen done full] logic_out
.model logic_in adc_bridge(in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=10p fall_delay=10p)
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=10p)
* an unknown output is taken low, so the operating point finds every level shifter settled
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} out_undef=0 t_rise=50p t_fall=50p)

* logic drivers at vdd_logic
* inverters rather than buffers, since the shifters take either polarity and an inverter has half the devices
Xisel0 seln0 lsel0 vdd_logic vss sg13g2_inv_2
Xisel1 seln1 lsel1 vdd_logic vss sg13g2_inv_2
Xisel2 seln2 lsel2 vdd_logic vss sg13g2_inv_2
Xisel3 seln3 lsel3 vdd_logic vss sg13g2_inv_2
Xisel4 seln4 lsel4 vdd_logic vss sg13g2_inv_2
Xisel5 seln5 lsel5 vdd_logic vss sg13g2_inv_2
Xisel6 seln6 lsel6 vdd_logic vss sg13g2_inv_2
Xisel7 seln7 lsel7 vdd_logic vss sg13g2_inv_2
Xisel8 seln8 lsel8 vdd_logic vss sg13g2_inv_2
Xisel9 seln9 lsel9 vdd_logic vss sg13g2_inv_2
Xisel10 seln10 lsel10 vdd_logic vss sg13g2_inv_2
Xisel11 seln11 lsel11 vdd_logic vss sg13g2_inv_2
Xisel12 seln12 lsel12 vdd_logic vss sg13g2_inv_2
Xisel13 seln13 lsel13 vdd_logic vss sg13g2_inv_2
Xisel14 seln14 lsel14 vdd_logic vss sg13g2_inv_2
Xisel15 seln15 lsel15 vdd_logic vss sg13g2_inv_2
Xiwr wrn_logic lwr vdd_logic vss sg13g2_inv_2
Xird rdn_logic lrd vdd_logic vss sg13g2_inv_2
Xitopen topenn_logic ltopen vdd_logic vss sg13g2_inv_2
* rst keeps a buffer and the shifter's slower output edge to open the reset switch, because the read
* amplifier's charge balance at read was set with that edge
Xbrst rst_logic lrst vdd_logic vss sg13g2_buf_2
* adc_sample leaves the channel, so it keeps its polarity
Xbadc adc_sample ladc vdd_logic vss sg13g2_buf_2

* global level shifters, outputs swapped where the input is inverted
Xlwr wrn_logic wrn wr vdd_logic vdd vss level_shifter
Xlrd rdn_logic rdn rd vdd_logic vdd vss level_shifter
Xlrst rst_logic rst rstn vdd_logic vdd vss level_shifter
Xltopen topenn_logic topenn topen vdd_logic vdd vss level_shifter

* select timing
* each cell shifts its own select, so the selects reach the chain at vdd_logic
Xdelay seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15
+ topen topenn
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ ib_dl vdd_logic vdd vss delay_chain

* cells
Xcolumn wl rl vout sum
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ wr wrn rd rdn vdd vss column

* line drivers and read amplifier
Xwrite vin wl ib_wb vdd vss write_buffer
Xref vref rl ib_rb vdd vss ref_buffer
Xread rl sum vout rst rstn ib_ra vdd vss read_amp

* lines from the buffers to the column
Xwwl wl vss cparasitic c=40f
Xwrl rl vss cparasitic c=60f
Xwsum sum vss cparasitic c=15f
Xwout vout vss cparasitic c=30f
.ends channel
