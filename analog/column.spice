.subckt column_cell tbus bbus bot top topn vdd vss
* top switch
* pmos carries the cell alone above about 1.8 V, so it is 2.4 times the nmos
XMtn tbus top plate vss sg13_hv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMtp tbus topn plate vdd sg13_hv_pmos w=28u l=0.5u ng=1 as=9.52p ad=9.52p ps=56.68u pd=56.68u

* storage
* the island sits on the upper plate, which the lower plate shields from the substrate
XCs island plate cap_cmim w=25.8u l=25.8u

* bottom switch
XMb bbus bot island vss sg13_hv_nmos w=12u l=0.6u ng=2 as=2.28p ad=4.08p ps=12.76u pd=25.36u
.ends column_cell

.subckt column wl rl out sum
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ wr wrn rd rdn vdd vss
* cells
Xc0 tbus bbus bot0 top0 topn0 vdd vss column_cell
Xc1 tbus bbus bot1 top1 topn1 vdd vss column_cell
Xc2 tbus bbus bot2 top2 topn2 vdd vss column_cell
Xc3 tbus bbus bot3 top3 topn3 vdd vss column_cell
Xc4 tbus bbus bot4 top4 topn4 vdd vss column_cell
Xc5 tbus bbus bot5 top5 topn5 vdd vss column_cell
Xc6 tbus bbus bot6 top6 topn6 vdd vss column_cell
Xc7 tbus bbus bot7 top7 topn7 vdd vss column_cell
Xc8 tbus bbus bot8 top8 topn8 vdd vss column_cell
Xc9 tbus bbus bot9 top9 topn9 vdd vss column_cell
Xc10 tbus bbus bot10 top10 topn10 vdd vss column_cell
Xc11 tbus bbus bot11 top11 topn11 vdd vss column_cell
Xc12 tbus bbus bot12 top12 topn12 vdd vss column_cell
Xc13 tbus bbus bot13 top13 topn13 vdd vss column_cell
Xc14 tbus bbus bot14 top14 topn14 vdd vss column_cell
Xc15 tbus bbus bot15 top15 topn15 vdd vss column_cell

* write line to the top bus
* eight times the cell switch, so the path stays under its 1.5 ns budget
XMwn wl wr tbus vss sg13_hv_nmos w=80u l=0.6u ng=4 as=15.2p ad=21.2p ps=81.52u pd=122.12u
XMwp wl wrn tbus vdd sg13_hv_pmos w=224u l=0.5u ng=4 as=42.56p ad=59.36p ps=225.52u pd=338.12u

* ref line to the bottom bus
XMr rl wr bbus vss sg13_hv_nmos w=96u l=0.6u ng=4 as=18.24p ad=25.44p ps=97.52u pd=146.12u

* read amplifier output to the top bus
XMon out rd tbus vss sg13_hv_nmos w=80u l=0.6u ng=4 as=15.2p ad=21.2p ps=81.52u pd=122.12u
XMop out rdn tbus vdd sg13_hv_pmos w=224u l=0.5u ng=4 as=42.56p ad=59.36p ps=225.52u pd=338.12u

* summing node to the bottom bus
XMs sum rd bbus vss sg13_hv_nmos w=96u l=0.6u ng=4 as=18.24p ad=25.44p ps=97.52u pd=146.12u
.ends column
