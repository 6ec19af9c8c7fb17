* crest-stack trim DAC

.subckt trimdac vss iref fl fr vcd sel5 sel4 sel3 sel2 sel1 sel0 selb5 selb4 selb3 selb2 selb1 selb0

* reference diode, 10 uA from iref; 167 x the unit density gives about 60 nA a unit
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=83.5 l=20 ad=24.21 as=24.21 pd=167.6 ps=167.6

* cascodes on their own tap hold the switch nodes near 0.8 V
xcasl fl vcd bl bl sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasr fr vcd br br sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 5, 32 units; sel5 high steers it to fr
xswr5 br sel5 a5 a5 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswl5 bl selb5 a5 a5 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu5_0 a5 iref vss dac_unit
xu5_1 a5 iref vss dac_unit
xu5_2 a5 iref vss dac_unit
xu5_3 a5 iref vss dac_unit
xu5_4 a5 iref vss dac_unit
xu5_5 a5 iref vss dac_unit
xu5_6 a5 iref vss dac_unit
xu5_7 a5 iref vss dac_unit
xu5_8 a5 iref vss dac_unit
xu5_9 a5 iref vss dac_unit
xu5_10 a5 iref vss dac_unit
xu5_11 a5 iref vss dac_unit
xu5_12 a5 iref vss dac_unit
xu5_13 a5 iref vss dac_unit
xu5_14 a5 iref vss dac_unit
xu5_15 a5 iref vss dac_unit
xu5_16 a5 iref vss dac_unit
xu5_17 a5 iref vss dac_unit
xu5_18 a5 iref vss dac_unit
xu5_19 a5 iref vss dac_unit
xu5_20 a5 iref vss dac_unit
xu5_21 a5 iref vss dac_unit
xu5_22 a5 iref vss dac_unit
xu5_23 a5 iref vss dac_unit
xu5_24 a5 iref vss dac_unit
xu5_25 a5 iref vss dac_unit
xu5_26 a5 iref vss dac_unit
xu5_27 a5 iref vss dac_unit
xu5_28 a5 iref vss dac_unit
xu5_29 a5 iref vss dac_unit
xu5_30 a5 iref vss dac_unit
xu5_31 a5 iref vss dac_unit

* bit 4, 16 units; sel4 high steers it to fr
xswr4 br sel4 a4 a4 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswl4 bl selb4 a4 a4 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu4_0 a4 iref vss dac_unit
xu4_1 a4 iref vss dac_unit
xu4_2 a4 iref vss dac_unit
xu4_3 a4 iref vss dac_unit
xu4_4 a4 iref vss dac_unit
xu4_5 a4 iref vss dac_unit
xu4_6 a4 iref vss dac_unit
xu4_7 a4 iref vss dac_unit
xu4_8 a4 iref vss dac_unit
xu4_9 a4 iref vss dac_unit
xu4_10 a4 iref vss dac_unit
xu4_11 a4 iref vss dac_unit
xu4_12 a4 iref vss dac_unit
xu4_13 a4 iref vss dac_unit
xu4_14 a4 iref vss dac_unit
xu4_15 a4 iref vss dac_unit

* bit 3, 8 units; sel3 high steers it to fr
xswr3 br sel3 a3 a3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswl3 bl selb3 a3 a3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3_0 a3 iref vss dac_unit
xu3_1 a3 iref vss dac_unit
xu3_2 a3 iref vss dac_unit
xu3_3 a3 iref vss dac_unit
xu3_4 a3 iref vss dac_unit
xu3_5 a3 iref vss dac_unit
xu3_6 a3 iref vss dac_unit
xu3_7 a3 iref vss dac_unit

* bit 2, 4 units; sel2 high steers it to fr
xswr2 br sel2 a2 a2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswl2 bl selb2 a2 a2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2_0 a2 iref vss dac_unit
xu2_1 a2 iref vss dac_unit
xu2_2 a2 iref vss dac_unit
xu2_3 a2 iref vss dac_unit

* bit 1, 2 units; sel1 high steers it to fr
xswr1 br sel1 a1 a1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswl1 bl selb1 a1 a1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1_0 a1 iref vss dac_unit
xu1_1 a1 iref vss dac_unit

* bit 0, 1 unit; sel0 high steers it to fr
xswr0 br sel0 a0 a0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswl0 bl selb0 a0 a0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu0_0 a0 iref vss dac_unit

.ends trimdac

* one unit sink, W/L 0.025, 20 um long for matching (a shorter W=0.42 device at L=20 has no valid ss model bin)
.subckt dac_unit d g s
xm d g s s sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dac_unit
