device voltages: every node of the blocks' devices through four writes of alternate extremes, a trip and four reads at 2 MHz
.include harness.spice
.include read_rate.spice

* a trip in the first slot leaves four cells written since reset
.param post_count=3 read_div=25 read_count=4
.param slot=20n e1=30.1n

Aclock_stop [clock_stop] clock_file
.model clock_file d_source(input_file="$ROOT/benches/clock_run.txt")

* reset released before the second clock edge, so writing starts at e1
Vrst rst_n 0 pwl(0 0 25n 0 25.2n {logic_high})

* 2.3, 0.5, 2.3 and 0.5 V, so that the write line and the reads swing the whole range both ways
Vin vin_source 0 pwl(0 2.3 {e1+1*slot+4n} 2.3 {e1+1*slot+5n} 0.5
+ {e1+2*slot+4n} 0.5 {e1+2*slot+5n} 2.3 {e1+3*slot+4n} 2.3 {e1+3*slot+5n} 0.5)
Vtrig trigger 0 pwl(0 0 {e1+5n} 0 {e1+5.2n} {logic_high})
Vreq read_req 0 pwl(0 0 {e1+105n} 0 {e1+105.2n} {logic_high})
Varm arm 0 dc 0

* Every floating node starts at a level that it holds in operation: the cells at the opposite of
* what the run writes into cells 0 to 3, and the buses at vref, as a read burst leaves them. Left to
* the operating point, the cells held 3.4 V, which lifted each plate to 4.0 V on its first write,
* and the top bus sat at 3.5 V until then.
.ic v(xchan.xcolumn.tbus)=1.0 v(xchan.xcolumn.bbus)=1.0
.ic v(xchan.xcolumn.xc0_plate)=0.5 v(xchan.xcolumn.xc0_island)=1.0
.ic v(xchan.xcolumn.xc1_plate)=2.3 v(xchan.xcolumn.xc1_island)=1.0
.ic v(xchan.xcolumn.xc2_plate)=0.5 v(xchan.xcolumn.xc2_island)=1.0
.ic v(xchan.xcolumn.xc3_plate)=2.3 v(xchan.xcolumn.xc3_island)=1.0
.ic v(xchan.xcolumn.xc4_plate)=0.5 v(xchan.xcolumn.xc4_island)=1.0
.ic v(xchan.xcolumn.xc5_plate)=2.3 v(xchan.xcolumn.xc5_island)=1.0
.ic v(xchan.xcolumn.xc6_plate)=0.5 v(xchan.xcolumn.xc6_island)=1.0
.ic v(xchan.xcolumn.xc7_plate)=2.3 v(xchan.xcolumn.xc7_island)=1.0
.ic v(xchan.xcolumn.xc8_plate)=0.5 v(xchan.xcolumn.xc8_island)=1.0
.ic v(xchan.xcolumn.xc9_plate)=2.3 v(xchan.xcolumn.xc9_island)=1.0
.ic v(xchan.xcolumn.xc10_plate)=0.5 v(xchan.xcolumn.xc10_island)=1.0
.ic v(xchan.xcolumn.xc11_plate)=2.3 v(xchan.xcolumn.xc11_island)=1.0
.ic v(xchan.xcolumn.xc12_plate)=0.5 v(xchan.xcolumn.xc12_island)=1.0
.ic v(xchan.xcolumn.xc13_plate)=2.3 v(xchan.xcolumn.xc13_island)=1.0
.ic v(xchan.xcolumn.xc14_plate)=0.5 v(xchan.xcolumn.xc14_island)=1.0
.ic v(xchan.xcolumn.xc15_plate)=2.3 v(xchan.xcolumn.xc15_island)=1.0

.control
set num_threads=1

* every node of a device of the blocks, by block
set nodes = ( vdd vdd_logic vin vout vref ib_wb ib_rb ib_ra ib_dl )
set nodes = ( $nodes xchan.wl xchan.rl xchan.sum xchan.wr xchan.wrn xchan.rd xchan.rdn xchan.rst xchan.rstn )
set nodes = ( $nodes xchan.topen xchan.topenn xchan.wrn_logic xchan.rdn_logic xchan.rst_logic xchan.topenn_logic )
foreach node bias_p cascode_n cascode_p clamp_n clamp_p class_ab_n class_ab_p comp_bottom comp_top
+ fold_bottom1 fold_bottom2 fold_top1 fold_top2 gate_n gate_p replica_n replica_p replica_s
+ sum_bias sum_bottom sum_top tail_n tail_p
  set nodes = ( $nodes xchan.xwrite.xamp.$node )
end
foreach node bias_p first first_replica mirror tail zero zero_gate
  set nodes = ( $nodes xchan.xref.xamp.$node )
end
foreach node bias_n bias_n_low bias_p boost_p cascode_n cascode_p cascode_reg fold_left fold_right
+ limit_gate mirror regulator_mirror regulator_tail tail top_left top_right
  set nodes = ( $nodes xchan.xread.xcore.$node )
end
set nodes = ( $nodes xchan.xread.xreset.reset_load xchan.xcolumn.tbus xchan.xcolumn.bbus xchan.xdelay.pbias )
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set nodes = ( $nodes xchan.seln{$cell} xchan.bot{$cell} xchan.top{$cell} xchan.topn{$cell} )
  set nodes = ( $nodes xchan.xcolumn.xc{$cell}_plate xchan.xcolumn.xc{$cell}_island )
  set nodes = ( $nodes xchan.xdelay.xc{$cell}.set xchan.xdelay.xc{$cell}.starve xchan.xdelay.xc{$cell}.gate )
end
foreach shifter xlwr xlrd xlrst xltopen
  set nodes = ( $nodes xchan.{$shifter}.n1 xchan.{$shifter}.n2 )
end
save $nodes

* every time point the solver took, since a peak between them would be lost. Saved from the
* release of reset on: at the operating point the logic's outputs are still unknown and taken low,
* so the read amplifier starts with its reset switch open and vout at vdd, and settles by then.
tran 0.5n 2.2u 25n 10n
set wr_singlescale
set wr_vecnames
wrdata record.txt $nodes
.endc
.end
