.subckt read_amp_core inp inn out ib vdd vss
* folded cascode, pmos input pair, regulated output cascode

* bias
XMreference ib ib vss vss sg13_hv_nmos w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMbias_p bias_p ib vss vss sg13_hv_nmos w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XMbias_p_diode bias_p bias_p vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMcascode_p_sink cascode_p ib vss vss sg13_hv_nmos w=14u l=1u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
* narrow diode, so the mirror tops (0.07 V) and the cascodes (0.16 V) both stay saturated at 2.3 V out, fs_hot
XMcascode_p_diode cascode_p cascode_p vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcascode_n_source cascode_n bias_p vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* narrow diode, so the sinks sit about 0.08 V above saturation at every corner
XMcascode_n_diode cascode_n cascode_n vss vss sg13_hv_nmos w=2.6u l=1.5u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u

* sink bias leg
* the sinks get their own cascoded leg and 2 pF, because fold swings on large steps
* kicked a shared gate and left a slow tail in the settling. Its low node is the
* replica of the fold nodes that the regulator holds fold_right to.
XMbias_n_source bias_n bias_p vdd vdd sg13_hv_pmos w=17u l=2u ng=1 as=5.78p ad=5.78p ps=34.68u pd=34.68u
XMbias_n_cascode bias_n cascode_n bias_n_low vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMbias_n_diode bias_n_low bias_n vss vss sg13_hv_nmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XCbias_n bias_n vss cap_cmim w=36.5u l=36.5u
XCcascode_n cascode_n vss cap_cmim w=14.1u l=14.1u
XCbias_p vdd bias_p cap_cmim w=14.1u l=14.1u
XCcascode_p vdd cascode_p cap_cmim w=14.1u l=14.1u

* tail and input pair
* the tail is 1.45 times a sink, so on a large step the driven fold node rises into its clamp
XMtail tail bias_p vdd vdd sg13_hv_pmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XMinput_p fold_left inp tail tail sg13_hv_pmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
XMinput_n fold_right inn tail tail sg13_hv_pmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* sinks and nmos cascodes
* short cascodes at about 40 uA keep the fold poles near 400 MHz
XMsink_left fold_left bias_n vss vss sg13_hv_nmos w=256u l=1u ng=16 as=53.44p ad=48.64p ps=294.68u pd=262.08u
XMsink_right fold_right bias_n vss vss sg13_hv_nmos w=256u l=1u ng=16 as=53.44p ad=48.64p ps=294.68u pd=262.08u
XMcascode_left mirror cascode_n fold_left vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMcascode_right out cascode_reg fold_right vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* pmos cascode mirror
XMcascode_mirror mirror cascode_p top_left vdd sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMcascode_out out cascode_p top_right vdd sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMtop_left top_left mirror vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMtop_right top_right mirror vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* output cascode regulator
* At 0.5 V out hot a sink 0.07 V above saturation has a gm/gds near 50, and a plain cascode
* reached 73 dB only at 240/2, whose fold poles cut the phase margin to 37 degrees. The regulator
* holds fold_right at the replica node and raises the output resistance by about 30 dB. Its
* reference is the replica and not fold_left, because fold_left carries the signal and fed it
* back through the regulator's slow pole.
XMregulator_tail regulator_tail bias_p vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMregulator_ref regulator_mirror bias_n_low regulator_tail vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMregulator_sense cascode_reg fold_right regulator_tail vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMregulator_diode regulator_mirror regulator_mirror vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMregulator_load cascode_reg regulator_mirror vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* sets the regulator's unity gain near 100 MHz, between the loop's crossing and the fold pole
XCregulator cascode_reg vss cap_cmim w=10u l=10u

* regulator limit
* While fold_right sits in its clamp the regulator pulls cascode_reg to ground, and the
* output overshot by 17 mV as it came back. The limit follower holds cascode_reg within
* about 0.3 V below the cascode bias. Its replica runs on about 0.1 uA, so it leaks little
* into cascode_reg at rest.
XMlimit_bias limit_gate bias_p vdd vdd sg13_hv_pmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlimit_reference limit_gate limit_gate cascode_n vss sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMlimit vdd limit_gate cascode_reg vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* slew boost
* each fold node clamps in a diode that is mirrored onto the output, so the 4 pF ADC kick is
* recovered well above the class A current. Down, the left clamp is mirrored eight times. Up,
* a sense device twice the right clamp takes two thirds of the excess into a mirror of 7.5, since
* the tail of 236 uA leaves less excess than a 5 MHz read needs. Both legs are off at rest.
XMclamp_left fold_left fold_left vss vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMclamp_right fold_right fold_right vss vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMboost_down out fold_left vss vss sg13_hv_nmos w=128u l=1u ng=8 as=29.12p ad=24.32p ps=163.64u pd=131.04u
XMboost_sense boost_p fold_right vss vss sg13_hv_nmos w=32u l=1u ng=2 as=10.88p ad=6.08p ps=66.72u pd=33.52u
XMboost_diode boost_p boost_p vdd vdd sg13_hv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* keeper pulls the boost gate to vdd, since a diode left at zero current recovers too slowly
XMboost_keeper boost_p bias_p vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMboost_up out boost_p vdd vdd sg13_hv_pmos w=120u l=0.5u ng=6 as=31.2p ad=22.8p ps=162.6u pd=122.3u
.ends read_amp_core

.subckt read_amp_reset out inn rst rstn vdd vss
* reset switch from out to inn
* a lone nmos, sized against the cell's 12 um bottom switch: the charge it leaves on the summing
* node as it opens is what the bottom switch takes from the island when it closes, so a read
* neither offsets nor rewrites the cell
XMreset_n out rst inn vss sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* reset-mode load
* 2 pF hangs on the output only while rst is high, because reset feedback has twice the loop
* gain of a read. Reads then need no output capacitor and settle faster.
XMload_n out rst reset_load vss sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMload_p out rstn reset_load vdd sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XCreset_load reset_load vss cap_cmim w=36.5u l=36.5u
.ends read_amp_reset

.subckt read_amp inp inn out rst rstn ib vdd vss
Xcore inp inn out ib vdd vss read_amp_core
Xreset out inn rst rstn vdd vss read_amp_reset
.ends read_amp
