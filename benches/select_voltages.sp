* Select path device voltages: largest |Vgs|, |Vgd| and |Vds| of every device through two write slots and a read slot
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/channel.spice
.param vdd=3.3 vdd_logic=1.2
.options method=gear reltol=1e-4 rshunt=1e12

* supplies
Vdd vdd 0 {vdd}
Vtiming vdd_timing 0 {vdd}
Vlogic vddl 0 {vdd_logic}
Iib vdd_timing ib dc 10u

* sequencer outputs
* cells 0 and 1 written, then cell 1 read in a short read slot: reset, bottom switch, top switch, release
Vsel0 logic0 0 pwl(0 0 5n 0 5.1n {vdd_logic} 25n {vdd_logic} 25.1n 0)
Vsel1 logic1 0 pwl(0 0 25n 0 25.1n {vdd_logic} 45n {vdd_logic} 45.1n 0
+ 90n 0 90.1n {vdd_logic} 150n {vdd_logic} 150.1n 0)
Vtopen logic_topen 0 pwl(0 {vdd_logic} 50n {vdd_logic} 50.1n 0 110n 0 110.1n {vdd_logic} 170n {vdd_logic} 170.1n 0)
Vwr logic_wr 0 pwl(0 {vdd_logic} 50n {vdd_logic} 50.1n 0)
Vrd logic_rd 0 pwl(0 0 70n 0 70.1n {vdd_logic})
Vrst logic_rst 0 pwl(0 {vdd_logic} 90n {vdd_logic} 90.1n 0 170n 0 170.1n {vdd_logic})
Xi0 seln0 logic0 vddl 0 sg13g2_inv_2
Xi1 seln1 logic1 vddl 0 sg13g2_inv_2
Xitopen topenn_logic logic_topen vddl 0 sg13g2_inv_2
Xiwr wrn_logic logic_wr vddl 0 sg13g2_inv_2
Xird rdn_logic logic_rd vddl 0 sg13g2_inv_2
Xbrst rst_logic logic_rst vddl 0 sg13g2_buf_2

* global level shifters
Xlstopen topenn_logic topenn topen vddl vdd_timing 0 level_shifter
Xlswr wrn_logic wrn wr vddl vdd_timing 0 level_shifter
Xlsrd rdn_logic rdn rd vddl vdd_timing 0 level_shifter
Xlsrst rst_logic rst rstn vddl vdd_timing 0 level_shifter
* the reset switch of the read amplifier
Xwrst rst 0 cparasitic c=60f
Xwrstn rstn 0 cparasitic c=20f

* delay chain, idle cells deselected
Xdc seln0 seln1 vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ topen topenn
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ ib vddl vdd_timing 0 delay_chain

* write, ref, read and summing lines
Vwl wl_source 0 2.3
Rwl wl_source wl 100
Vrl rl_source 0 1.0
Rrl rl_source rl 100
Rout wl_source out 1k
Rsum rl_source sum 1k

* column
Xcol wl rl out sum
+ bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ topn0 topn1 topn2 topn3 topn4 topn5 topn6 topn7 topn8 topn9 topn10 topn11 topn12 topn13 topn14 topn15
+ wr wrn rd rdn vdd 0 column

* stored levels
.ic v(xcol.xc0.plate)=2.3 v(xcol.xc0.island)=1.0
.ic v(xcol.xc1.plate)=2.3 v(xcol.xc1.island)=1.0
.ic v(xcol.xc2.plate)=0.5 v(xcol.xc2.island)=1.0
.ic v(xcol.xc3.plate)=0.5 v(xcol.xc3.island)=1.0
.ic v(xcol.xc4.plate)=0.5 v(xcol.xc4.island)=1.0
.ic v(xcol.xc5.plate)=0.5 v(xcol.xc5.island)=1.0
.ic v(xcol.xc6.plate)=0.5 v(xcol.xc6.island)=1.0
.ic v(xcol.xc7.plate)=0.5 v(xcol.xc7.island)=1.0
.ic v(xcol.xc8.plate)=0.5 v(xcol.xc8.island)=1.0
.ic v(xcol.xc9.plate)=0.5 v(xcol.xc9.island)=1.0
.ic v(xcol.xc10.plate)=0.5 v(xcol.xc10.island)=1.0
.ic v(xcol.xc11.plate)=0.5 v(xcol.xc11.island)=1.0
.ic v(xcol.xc12.plate)=0.5 v(xcol.xc12.island)=1.0
.ic v(xcol.xc13.plate)=0.5 v(xcol.xc13.island)=1.0
.ic v(xcol.xc14.plate)=0.5 v(xcol.xc14.island)=1.0
.ic v(xcol.xc15.plate)=0.5 v(xcol.xc15.island)=1.0

.control
set num_threads=1
tran 50p 190n

* every device as name, drain, gate and source; the lists run in parallel
* delay cells 0 and 1, which are written and read, and the bias
set names = ( bias.XMdiode bias.XMmirror bias.XMpdiode )
set drains = ( ib xdc.pbias xdc.pbias )
set gates = ( ib ib xdc.pbias )
set sources = ( 0 0 vdd_timing )
foreach cell 0 1
  set names = ( $names cell{$cell}.XMset cell{$cell}.XMkeep cell{$cell}.XMstarve cell{$cell}.XMclose cell{$cell}.XMopen )
  set names = ( $names cell{$cell}.XMlead cell{$cell}.XMhold cell{$cell}.XMgate )
  set names = ( $names cell{$cell}.XMtop_n cell{$cell}.XMtop_p cell{$cell}.XMtopn_n cell{$cell}.XMtopn_p )
  set drains = ( $drains xdc.xc{$cell}.set xdc.xc{$cell}.set xdc.xc{$cell}.starve bot$cell bot$cell )
  set drains = ( $drains xdc.xc{$cell}.gate xdc.xc{$cell}.gate xdc.xc{$cell}.gate top$cell top$cell topn$cell topn$cell )
  set gates = ( $gates vddl bot$cell xdc.pbias xdc.xc{$cell}.set seln$cell )
  set gates = ( $gates bot$cell topen bot$cell xdc.xc{$cell}.gate xdc.xc{$cell}.gate top$cell top$cell )
  set sources = ( $sources seln$cell vdd_timing vdd_timing xdc.xc{$cell}.starve 0 )
  set sources = ( $sources vdd_timing vdd_timing topenn 0 vdd_timing 0 vdd_timing )
end
set delay_count = 27

* global level shifters
* inputs inverted and outputs swapped for topen, wr and rd; rst as it is
foreach line topen wr rd rst
  set input = {$line}n_logic
  set y = {$line}n
  set yn = $line
  if $line eq rst
    set input = rst_logic
    set y = rst
    set yn = rstn
  end
  set names = ( $names {$line}.XMn1 {$line}.XMp1 {$line}.XMn2 {$line}.XMp2 )
  set names = ( $names {$line}.XMyn {$line}.XMyp {$line}.XMzn {$line}.XMzp )
  set drains = ( $drains xls{$line}.n1 xls{$line}.n1 xls{$line}.n2 xls{$line}.n2 $y $y $yn $yn )
  set gates = ( $gates $input xls{$line}.n2 vddl xls{$line}.n1 xls{$line}.n1 xls{$line}.n1 xls{$line}.n2 xls{$line}.n2 )
  set sources = ( $sources 0 vdd_timing $input vdd_timing 0 vdd_timing 0 vdd_timing )
end
set shifter_count = 59

* kit inverters at vdd_logic
set names = ( $names i0.N i0.P i1.N i1.P itopen.N itopen.P iwr.N iwr.P ird.N ird.P )
set drains = ( $drains seln0 seln0 seln1 seln1 topenn_logic topenn_logic wrn_logic wrn_logic rdn_logic rdn_logic )
set gates = ( $gates logic0 logic0 logic1 logic1 logic_topen logic_topen logic_wr logic_wr logic_rd logic_rd )
set sources = ( $sources 0 vddl 0 vddl 0 vddl 0 vddl 0 vddl )
set names = ( $names brst.N0 brst.P0 brst.N1 brst.P1 )
set drains = ( $drains xbrst.net1 xbrst.net1 rst_logic rst_logic )
set gates = ( $gates logic_rst logic_rst xbrst.net1 xbrst.net1 )
set sources = ( $sources 0 vddl 0 vddl )
set logic_count = 73

* per device, then the worst of each block
let worst = vector(9)*0
let k = 1
repeat $logic_count
  set d = $drains[$&k]
  set g = $gates[$&k]
  set s = $sources[$&k]
  let vg = v($g)
  let vd = vg*0
  let vs = vg*0
  if $d ne 0
    let vd = v($d)
  end
  if $s ne 0
    let vs = v($s)
  end
  let vgs = vecmax(abs(vg - vs))
  let vgd = vecmax(abs(vg - vd))
  let vds = vecmax(abs(vd - vs))
  echo "device $names[$&k] vgs $&vgs vgd $&vgd vds $&vds"
  let block = 0
  if k > $delay_count
    let block = 3
  end
  if k > $shifter_count
    let block = 6
  end
  if vgs > worst[block]
    let worst[block] = vgs
  end
  if vgd > worst[block+1]
    let worst[block+1] = vgd
  end
  if vds > worst[block+2]
    let worst[block+2] = vds
  end
  let k = k + 1
end

let delay_vgs_v = worst[0]
let delay_vgd_v = worst[1]
let delay_vds_v = worst[2]
let shifter_vgs_v = worst[3]
let shifter_vgd_v = worst[4]
let shifter_vds_v = worst[5]
let logic_vgs_v = worst[6]
let logic_vgd_v = worst[7]
let logic_vds_v = worst[8]
print delay_vgs_v delay_vgd_v delay_vds_v
print shifter_vgs_v shifter_vgd_v shifter_vds_v
print logic_vgs_v logic_vgd_v logic_vds_v
.endc
.end
