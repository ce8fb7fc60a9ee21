column hold: a 0.5 V and a 2.3 V cell written through the column's own switches, then opened and held for 20 us
.include ../analog/column.spice

.param edge=1n

* supply, lines and read amplifier side
* wl and rl come from the line buffers, out and sum sit at vref as in the read amplifier's reset
Vdd vdd 0 {vdd}
Vwl wl_source 0 pwl(0 1.4 5n 1.4 {5n+edge} 0.5 29n 0.5 {29n+edge} 2.3)
Rwl wl_source wl 100
Vrl rl_source 0 1.0
Rrl rl_source rl 100
Vref out_source 0 1.0
Rout out_source out 1k
Rsum out_source sum 1k

* global switches: writing from the start, wr falls 20 ns after the last cell opens
Vwr wr_source 0 pwl(0 {vdd} 68n {vdd} {68n+edge} 0)
Vwrn wrn_source 0 pwl(0 0 68n 0 {68n+edge} {vdd})
Rwr wr_source wr 500
Rwrn wrn_source wrn 500
Rrd 0 rd 500
Rrdn vdd rdn 500

* cell 7 takes 0.5 V, cell 8 takes 2.3 V; each bottom switch opens 0.5 ns before its top switch
Vbot7 bot7_source 0 pwl(0 0 8n 0 {8n+edge} {vdd} 26n {vdd} {26n+edge} 0)
Vtop7 top7_source 0 pwl(0 0 8n 0 {8n+edge} {vdd} 26.5n {vdd} {26.5n+edge} 0)
Vtopn7 topn7_source 0 pwl(0 {vdd} 8n {vdd} {8n+edge} 0 26.5n 0 {26.5n+edge} {vdd})
Vbot8 bot8_source 0 pwl(0 0 32n 0 {32n+edge} {vdd} 48n {vdd} {48n+edge} 0)
Vtop8 top8_source 0 pwl(0 0 32n 0 {32n+edge} {vdd} 48.5n {vdd} {48.5n+edge} 0)
Vtopn8 topn8_source 0 pwl(0 {vdd} 32n {vdd} {32n+edge} 0 48.5n 0 {48.5n+edge} {vdd})
Rbot7 bot7_source bot7 500
Rtop7 top7_source top7 500
Rtopn7 topn7_source topn7 500
Rbot8 bot8_source bot8 500
Rtop8 top8_source top8 500
Rtopn8 topn8_source topn8 500

* the other 14 cells hold 1.4 V: written at the operating point, opened at 2 ns
Vbot_idle bot_idle 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0)
Vtop_idle top_idle 0 pwl(0 {vdd} 2.5n {vdd} {2.5n+edge} 0)
Vtopn_idle topn_idle 0 pwl(0 0 2.5n 0 {2.5n+edge} {vdd})
Rbot0 bot_idle bot0 500
Rbot1 bot_idle bot1 500
Rbot2 bot_idle bot2 500
Rbot3 bot_idle bot3 500
Rbot4 bot_idle bot4 500
Rbot5 bot_idle bot5 500
Rbot6 bot_idle bot6 500
Rbot9 bot_idle bot9 500
Rbot10 bot_idle bot10 500
Rbot11 bot_idle bot11 500
Rbot12 bot_idle bot12 500
Rbot13 bot_idle bot13 500
Rbot14 bot_idle bot14 500
Rbot15 bot_idle bot15 500
Rtop0 top_idle top0 500
Rtop1 top_idle top1 500
Rtop2 top_idle top2 500
Rtop3 top_idle top3 500
Rtop4 top_idle top4 500
Rtop5 top_idle top5 500
Rtop6 top_idle top6 500
Rtop9 top_idle top9 500
Rtop10 top_idle top10 500
Rtop11 top_idle top11 500
Rtop12 top_idle top12 500
Rtop13 top_idle top13 500
Rtop14 top_idle top14 500
Rtop15 top_idle top15 500
Rtopn0 topn_idle topn0 500
Rtopn1 topn_idle topn1 500
Rtopn2 topn_idle topn2 500
Rtopn3 topn_idle topn3 500
Rtopn4 topn_idle topn4 500
Rtopn5 topn_idle topn5 500
Rtopn6 topn_idle topn6 500
Rtopn9 topn_idle topn9 500
Rtopn10 topn_idle topn10 500
Rtopn11 topn_idle topn11 500
Rtopn12 topn_idle topn12 500
Rtopn13 topn_idle topn13 500
Rtopn14 topn_idle topn14 500
Rtopn15 topn_idle topn15 500

Xcol wl rl out sum
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ wr wrn rd rdn vdd 0 column

.control
set num_threads=1
* the hold is read from 100 ns, once the kick of wr falling has settled, to 20.1 us
save v(xcol.xc7.plate) v(xcol.xc7.island) v(xcol.xc8.plate) v(xcol.xc8.island) v(wl) v(rl) v(wr)
tran 100n 20.1u
let low = v(xcol.xc7.plate) - v(xcol.xc7.island)
let high = v(xcol.xc8.plate) - v(xcol.xc8.island)
meas tran low_start find low at=100n
meas tran low_end find low at=20.1u
meas tran high_start find high at=100n
meas tran high_end find high at=20.1u
let low_change = abs(low_end - low_start)
let high_change = abs(high_end - high_start)
let droop_mv = 1000*max(low_change, high_change)
let stored_low_v = low_start
let stored_high_v = high_start
print stored_low_v stored_high_v
print droop_mv
.endc
.end
