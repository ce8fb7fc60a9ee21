.subckt ref_buffer_amp inp inn out ib vdd vss
* bias from ib
XMb0 ib ib vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb1 bias_p ib vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb2 bias_p bias_p vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* small devices, because the read path cancels this offset
XMt tail bias_p vdd vdd sg13_hv_pmos w=128u l=1u ng=8 as=29.12p ad=24.32p ps=163.64u pd=131.04u
XMp1 mirror inn tail vdd sg13_hv_pmos w=96u l=0.5u ng=6 as=23.04p ad=18.24p ps=130.88u pd=98.28u
XMp2 first inp tail vdd sg13_hv_pmos w=96u l=0.5u ng=6 as=23.04p ad=18.24p ps=130.88u pd=98.28u
XMm1 mirror mirror vss vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMm2 first mirror vss vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* output stage
XMo1 out bias_p vdd vdd sg13_hv_pmos w=320u l=1u ng=16 as=66.8p ad=60.8p ps=366.68u pd=326.08u
XMo2 out first vss vss sg13_hv_nmos w=48u l=0.6u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* compensation
XCc out zero cap_cmim w=22u l=22u
* in triode at about 3.6/gm of XMo2, so the zero sits under the output pole with the write load and
* stays above the crossover with the read load
XMz zero zero_gate first vss sg13_hv_nmos w=6.8u l=0.6u ng=1 as=2.312p ad=2.312p ps=14.28u pd=14.28u

* zero bias
* XMz has the gate-source voltage of the diode XMzd, whose source is on a replica of first, so its
* resistance follows 1/gm of XMo2. With its gate on vdd the product moved 1.8 times over the corners.
* 10 uA from bias_p
XMzb zero_gate bias_p vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 by 2 um holds the product flat from -40 to 125 C
XMzd zero_gate zero_gate first_replica vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* at the mirror's current density, so it sits within 10 mV of first, where a narrower one sat 80 mV low when cold
XMzr first_replica first_replica vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ref_buffer_amp

.subckt ref_buffer in out ib vdd vss
* input filter
* 10 pF cap_cmim from in to vss filters the vref source (10 kOhm in the bench)
XCin in vss cap_cmim w=81.6u l=81.6u
Xamp in out out ib vdd vss ref_buffer_amp
.ends ref_buffer
