.subckt delay_cell seln topen topenn bot top topn pbias vddl vdd vss
* level shifter half
* driven at its source by the logic inverter, so it pulls set low while the select is high
XMset set vddl seln vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* weakest device, so that the input wins with 0.2 V of overdrive at sf_cold
XMkeep set bot vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bottom gate
* the starved pull-up ramps the line at about 42 uA, which delays the closing edge. A read opens the
* reset switch on the same clock edge, and the bottom switch must close after it.
XMstarve starve pbias vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMclose bot set starve vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* opens the cell straight from the logic, against the starved current only
XMopen bot seln vss vss sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* top gates
* the nand's pull-up from the bottom gate sets the bottom switch's lead of 0.3 to 0.8 ns
XMlead gate bot vdd vdd sg13_hv_pmos w=1.3u l=0.5u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
XMhold gate topen vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* its source is topenn, so the nand pulls down only while topen is high
XMgate gate bot topenn vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* top before topn, so the nmos half of the gate opens first. The other order added about 1 mV/V of
* gain error to the channel's reads.
XMtop_n top gate vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtop_p top gate vdd vdd sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMtopn_n topn top vss vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtopn_p topn top vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* select and gate line wiring
Xws seln vss cparasitic c=10f
Xwb bot vss cparasitic c=15f
Xwt top vss cparasitic c=15f
Xwn topn vss cparasitic c=15f
.ends delay_cell

.subckt delay_chain
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15
+ topen topenn
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ ib vddl vdd vss
* bias
* 10 uA in the diode, mirrored 4 times into each cell's starved pull-up
XMdiode ib ib vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmirror pbias ib vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpdiode pbias pbias vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cells
Xc0 seln0 topen topenn bot0 top0 topn0 pbias vddl vdd vss delay_cell
Xc1 seln1 topen topenn bot1 top1 topn1 pbias vddl vdd vss delay_cell
Xc2 seln2 topen topenn bot2 top2 topn2 pbias vddl vdd vss delay_cell
Xc3 seln3 topen topenn bot3 top3 topn3 pbias vddl vdd vss delay_cell
Xc4 seln4 topen topenn bot4 top4 topn4 pbias vddl vdd vss delay_cell
Xc5 seln5 topen topenn bot5 top5 topn5 pbias vddl vdd vss delay_cell
Xc6 seln6 topen topenn bot6 top6 topn6 pbias vddl vdd vss delay_cell
Xc7 seln7 topen topenn bot7 top7 topn7 pbias vddl vdd vss delay_cell
Xc8 seln8 topen topenn bot8 top8 topn8 pbias vddl vdd vss delay_cell
Xc9 seln9 topen topenn bot9 top9 topn9 pbias vddl vdd vss delay_cell
Xc10 seln10 topen topenn bot10 top10 topn10 pbias vddl vdd vss delay_cell
Xc11 seln11 topen topenn bot11 top11 topn11 pbias vddl vdd vss delay_cell
Xc12 seln12 topen topenn bot12 top12 topn12 pbias vddl vdd vss delay_cell
Xc13 seln13 topen topenn bot13 top13 topn13 pbias vddl vdd vss delay_cell
Xc14 seln14 topen topenn bot14 top14 topn14 pbias vddl vdd vss delay_cell
Xc15 seln15 topen topenn bot15 top15 topn15 pbias vddl vdd vss delay_cell

* bus wiring
Xwi ib vss cparasitic c=40f
Xwp pbias vss cparasitic c=40f
Xwe topen vss cparasitic c=40f
Xwn topenn vss cparasitic c=40f
.ends delay_chain
