.subckt level_shifter a y yn vddl vdd vss
* cross-coupled core
* the input overdrive is small at sf_cold, so the pull-downs are far wider than the pull-ups
XMn1 n1 a vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMp1 n1 n2 vdd vdd sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* driven at its source by the kit cell ahead of it, so the falling input needs no inverter at vddl
XMn2 n2 vddl a vss sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* weakest device, so that n2 falls fast on a falling input
XMp2 n2 n1 vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* outputs
* each output rises straight from a fast pull-down of the core
XMyn y n1 vss vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMyp y n1 vdd vdd sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMzn yn n2 vss vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMzp yn n2 vdd vdd sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends level_shifter
