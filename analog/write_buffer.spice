.subckt write_buffer_amp inp inn out ib vdd vss
* bias from ib
XMb0 ib ib vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb1 bias_p ib vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb2 cascode_p ib vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb3 class_ab_p ib vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMb4 bias_p bias_p vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb5 cascode_n bias_p vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb6 class_ab_n bias_p vdd vdd sg13_hv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMb13 sum_bias ib vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMb14 clamp_n bias_p vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb15 clamp_p bias_p vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode bias
XMb7 cascode_p cascode_p vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb8 cascode_n cascode_n vss vss sg13_hv_nmos w=1u l=2.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* class AB bias, scaled replicas of the output and floating devices
XMb9 replica_p replica_p vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb10 class_ab_p class_ab_p replica_p vdd sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMb11 replica_n replica_n vss vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMb12 class_ab_n class_ab_n replica_n vss sg13_hv_nmos w=5u l=0.6u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* summing branch bias
* a narrow diode puts sum_bias below class_ab_p, so that XMc1 stays saturated at 125 C
XMb16 replica_s replica_s vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMb17 sum_bias sum_bias replica_s vdd sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* tail clamp levels
* long diodes in strong inversion hold 1.70 to 1.85 V and 1.12 to 1.15 V over the corners
XMb18 clamp_n clamp_n vss vss sg13_hv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb19 clamp_p clamp_p vss vss sg13_hv_nmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pairs
* about 150 um2 a device, as in the mirror below, for the offset step where the pairs hand over.
* The PMOS pair alone settles a falling step near 0.5 V, in strong inversion, so it is short and
* wide for its gm: with slow transistors at 125 C and 3.0 V and the Miller caps at their largest,
* the loop crosses over at 84 MHz there
XMn1 fold_top1 inn tail_n vss sg13_hv_nmos w=62u l=2.4u ng=4 as=16.43p ad=11.78p ps=95.12u pd=63.52u
XMn2 fold_top2 inp tail_n vss sg13_hv_nmos w=62u l=2.4u ng=4 as=16.43p ad=11.78p ps=95.12u pd=63.52u
XMn3 tail_n ib vss vss sg13_hv_nmos w=144u l=2u ng=12 as=30.96p ad=27.36p ps=173.16u pd=148.56u
XMp1 fold_bottom1 inn tail_p vdd sg13_hv_pmos w=140u l=1.05u ng=8 as=31.85p ad=26.6p ps=178.64u pd=143.04u
XMp2 fold_bottom2 inp tail_p vdd sg13_hv_pmos w=140u l=1.05u ng=8 as=31.85p ad=26.6p ps=178.64u pd=143.04u
XMp3 tail_p bias_p vdd vdd sg13_hv_pmos w=144u l=1u ng=12 as=30.96p ad=27.36p ps=173.16u pd=148.56u

* tail clamps
* each takes its pair's tail current where the other pair has the input, so that a tail never
* swings to a rail and kicks the bias of its current source, and the gm rises only about 1.3 times
* between the clamp levels instead of doubling
XMcn vdd clamp_n tail_n vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMcp vss clamp_p tail_p vdd sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* folded cascode summing stage
* the top sources carry about 130 uA more than the nmos tail, so the mirror branch keeps its current in an overshoot
XMt1 fold_top1 bias_p vdd vdd sg13_hv_pmos w=196u l=1u ng=14 as=41.44p ad=37.24p ps=229.92u pd=201.32u
XMt2 fold_top2 bias_p vdd vdd sg13_hv_pmos w=196u l=1u ng=14 as=41.44p ad=37.24p ps=229.92u pd=201.32u
XMc1 sum_top cascode_p fold_top1 vdd sg13_hv_pmos w=150u l=0.5u ng=10 as=33p ad=28.5p ps=184.4u pd=153.8u
XMc2 gate_p cascode_p fold_top2 vdd sg13_hv_pmos w=150u l=0.5u ng=10 as=33p ad=28.5p ps=184.4u pd=153.8u
XMd1 sum_bottom cascode_n fold_bottom1 vss sg13_hv_nmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
XMd2 gate_n cascode_n fold_bottom2 vss sg13_hv_nmos w=120u l=0.6u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
XMm1 fold_bottom1 sum_bottom vss vss sg13_hv_nmos w=110u l=1.4u ng=10 as=24.2p ad=20.9p ps=136.4u pd=113.8u
XMm2 fold_bottom2 sum_bottom vss vss sg13_hv_nmos w=110u l=1.4u ng=10 as=24.2p ad=20.9p ps=136.4u pd=113.8u

* summing branch and class AB control
* the branch current runs through the pmos, and the nmos is kept small: a strong one held its
* current while the branch current fell and pulled sum_top down by 0.5 V at ff_hot
XMf1 sum_bottom sum_bias sum_top vdd sg13_hv_pmos w=150u l=0.5u ng=6 as=36p ad=28.5p ps=202.88u pd=152.28u
XMf2 sum_top class_ab_n sum_bottom vss sg13_hv_nmos w=16u l=0.6u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMf3 gate_n class_ab_p gate_p vdd sg13_hv_pmos w=100u l=0.5u ng=4 as=26.5p ad=19p ps=152.12u pd=101.52u
XMf4 gate_p class_ab_n gate_n vss sg13_hv_nmos w=32u l=0.6u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u

* output stage
XMo1 out gate_p vdd vdd sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
XMo2 out gate_n vss vss sg13_hv_nmos w=160u l=0.6u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u

* bias bypass
* a kick on a cascode gate moves the folding node, and the compensation cap turns its drift into an
* output error, so these caps are large: the error falls with the square of the cap
XCbias bias_p vdd cap_cmim w=40u l=40u
XCcascp cascode_p vdd cap_cmim w=50u l=50u
XCcascn cascode_n vss cap_cmim w=50u l=50u
XCabp class_ab_p vdd cap_cmim w=30u l=30u
XCabn class_ab_n vss cap_cmim w=30u l=30u
XCsum sum_bias vdd cap_cmim w=30u l=30u
XCclampn clamp_n vss cap_cmim w=40u l=40u
XCclampp clamp_p vss cap_cmim w=40u l=40u

* compensation
* Miller caps returned through the cascodes to the folding nodes, each through a series mos held
* in triode, whose zero cancels the phase lag of the input pairs and the bottom mirror. The blocks
* use no poly resistor, so the mos stands in for one.
XCc1 out comp_top cap_cmim w=23u l=23u
* 0.21 to 0.46 kohm over the corners. It is wide because at 12u, 0.9 kohm at fs_hot, a cell
* written after a 1.8 V step there was 0.58 mV off.
XMz1 comp_top vss fold_top2 vdd sg13_hv_pmos w=24u l=0.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XCc2 out comp_bottom cap_cmim w=23u l=23u
* 0.44 to 0.94 kohm over the corners. More resistance in either device adds margin but lifts the
* loop gain above the crossover, which came within 1 dB of 0 dB at fs_hot with 9.6u and 2.9u.
XMz2 comp_bottom vdd fold_bottom2 vss sg13_hv_nmos w=3.6u l=0.6u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
.ends write_buffer_amp

.subckt write_buffer in out ib vdd vss
Xamp in out out ib vdd vss write_buffer_amp
.ends write_buffer
