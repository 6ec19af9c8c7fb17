* crest-stack top cell

.subckt crest vdd vss vlogic in out iref trim5 trim4 trim3 trim2 trim1 trim0 en
xloop vdd vss vlogic in out out iref trim5 trim4 trim3 trim2 trim1 trim0 en crest_loop
.ends crest

* the same wiring with the feedback input as a port, for loop-gain benches
.subckt crest_loop vdd vss vlogic in inn out iref trim5 trim4 trim3 trim2 trim1 trim0 en
xmid vdd vss vmid crest_midrail
xctl vlogic vss en trim5 trim4 trim3 trim2 trim1 trim0 ena enb sel5 sel4 sel3 sel2 sel1 sel0
+ selb5 selb4 selb3 selb2 selb1 selb0 crest_trim_ctrl
xbias vdd vss vlogic vmid ena dis vbn vbp vct vcn2 vcn3 vcd vcp1 vcp2 vcp3 crest_bias
xcore vdd vss in inn o1 vbn vbp vct vcp1 vcp2 vmid dis iref vcd vcn2
+ sel5 sel4 sel3 sel2 sel1 sel0 selb5 selb4 selb3 selb2 selb1 selb0 crest_core
xs2 vdd vss vlogic o1 out vmid ena vbp vcn3 vcp3 crest_stage2

* wire estimates, 0.1 fF/um of metal 2 over the planned routes
cwin in vss 20f
cwinn inn vss 30f
cwout out vss 40f
cwo1 o1 vss 20f
cwmid vmid vss 30f
cwref iref vss 20f
.ends crest_loop
