* crest-stack drawn core: first stage and trim DAC

.include crest_trimdac.spice

.subckt crest_core vdd vss in inn o1 vbn vbp vct vcp1 vcp2 vmid dis iref vcd vcn2
+ sel5 sel4 sel3 sel2 sel1 sel0 selb5 selb4 selb3 selb2 selb1 selb0

* The tail's gate follows vbn through 0.5 us, so at an enable edge the fold sources are on before
* the pair draws current; otherwise the pair empties F and the fold sources see most of vdd. At a
* disable edge dis stops the tail at once, for the same reason.
xrtn vbn vbnt vss sky130_fd_pr__res_high_po w=0.35 l=490
xctn vbnt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xtoff vbnt dis vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 40 uA; the cascode holds the sink near 0.2 V VDS and takes the rise of s when disabled
xmt_0 t vbnt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_1 t vbnt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_2 t vbnt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_3 t vbnt vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_0 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_1 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_2 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_3 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_4 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_5 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_6 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtc_7 s vct t t sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, 256 um2 a side for its flicker noise, 8 fingers a side for a common-centroid array;
* gm/ID about 17, gm1 about 320 uS. A larger pair couples the input step through its Cgs and s into
* the opposite fold node and overstresses the fold sources.
xm1a_0 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_1 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_2 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_3 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_4 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_5 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_6 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_7 da in s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_0 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_1 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_2 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_3 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_4 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_5 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_6 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_7 db inn s s sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tracking cascodes, gate on their own pair gate; 60x the W/L of the pair keeps VDS1 near 0.15 V
xm3a_0 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_1 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_2 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_3 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_4 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_5 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_6 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_7 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_8 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_9 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_10 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_11 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_12 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_13 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_14 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_15 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_16 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_17 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_18 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_19 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_20 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_21 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_22 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_23 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_24 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_25 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_26 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_27 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_28 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_29 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_30 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_31 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_32 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_33 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_34 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_35 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_36 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_37 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_38 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_39 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_40 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_41 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_42 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_43 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_44 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_45 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_46 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_47 fr in da da sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_0 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_1 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_2 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_3 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_4 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_5 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_6 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_7 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_8 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_9 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_10 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_11 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_12 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_13 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_14 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_15 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_16 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_17 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_18 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_19 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_20 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_21 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_22 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_23 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_24 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_25 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_26 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_27 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_28 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_29 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_30 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_31 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_32 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_33 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_34 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_35 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_36 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_37 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_38 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_39 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_40 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_41 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_42 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_43 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_44 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_45 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_46 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_47 fl inn db db sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fold sources, 50 uA each; more than the whole tail, so a full slew never empties a fold node.
* The W/L of the bias mirror at L 8 keeps their flicker noise down.
xpsl_0 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_1 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_2 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_3 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_4 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_5 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_6 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_7 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_8 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_9 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_10 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_11 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_12 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_13 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_14 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_15 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_16 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_17 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_18 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_19 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_20 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_21 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_22 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_23 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_24 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_25 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_26 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_27 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_28 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_29 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_30 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_31 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_32 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_33 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_34 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_35 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_36 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_37 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_38 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_39 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_40 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_41 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_42 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_43 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_44 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_45 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_46 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_47 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_48 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_49 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_50 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_51 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_52 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_53 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_54 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsl_55 fl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_0 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_1 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_2 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_3 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_4 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_5 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_6 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_7 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_8 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_9 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_10 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_11 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_12 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_13 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_14 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_15 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_16 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_17 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_18 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_19 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_20 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_21 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_22 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_23 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_24 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_25 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_26 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_27 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_28 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_29 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_30 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_31 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_32 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_33 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_34 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_35 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_36 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_37 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_38 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_39 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_40 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_41 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_42 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_43 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_44 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_45 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_46 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_47 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_48 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_49 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_50 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_51 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_52 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_53 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_54 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsr_55 fr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fold-node capacitors, 0.8 pF each: they hold F against the Cgd of the tracking cascode
* when the input steps 1.3 V in 1 ns, so the fold sources stay under 1.95 V
xcfl fl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcfr fr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* fold-node bleeds, 250 kOhm to vmid: with the fold sources off (disabled, or in a supply ramp)
* they hold F near vmid instead of on leakage, fast enough to follow a 10 us ramp through the
* fold-node capacitance; running, both draw the same 2 uA
xrbl fl vmid vss sky130_fd_pr__res_high_po w=0.35 l=245
xrbr fr vmid vss sky130_fd_pr__res_high_po w=0.35 l=245
* weak pull-ups lift that resting level to about vmid + 0.15 V, so the fold sources keep margin while
* F lags vmid at the end of a supply ramp
xpul fl vmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpur fr vmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fold cascodes at the density of their bias replica; vcp1 places F at V0 - VGS3
xpc1l_0 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1l_1 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1l_2 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1l_3 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1l_4 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1l_5 yl vcp1 fl fl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_0 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_1 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_2 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_3 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_4 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc1r_5 yr vcp1 fr fr sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second cascodes: y sits one VSG above vcp2 and splits F - o1
xpc2l_0 mt vcp2 yl yl sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2l_1 mt vcp2 yl yl sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2l_2 mt vcp2 yl yl sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2r_0 o1 vcp2 yr yr sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2r_1 o1 vcp2 yr yr sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc2r_2 o1 vcp2 yr yr sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode-midpoint bleeds, 1 MOhm to vmid: disabled, they rest y near 1 V instead of on leakage, so the
* fold cascodes do not see F - y near 2 V while F rises at an enable edge
xryl yl vmid vss sky130_fd_pr__res_high_po w=0.35 l=980
xryr yr vmid vss sky130_fd_pr__res_high_po w=0.35 l=980

* self-biased low-voltage cascode mirror, 30 uA a side: the 0.35 V across xrm biases the cascodes
* from the mirror's own current, so the input node never floats while the fold conducts
* (a separate cascode tap lags the fold current in a supply ramp and lets ml rise to vdd)
xrm mt ml vss sky130_fd_pr__res_high_po w=0.69 l=24
xncl_0 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_1 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_2 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_3 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_4 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_5 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_6 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_7 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_8 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_9 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_10 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncl_11 ml mt sl sl sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_0 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_1 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_2 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_3 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_4 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_5 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_6 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_7 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_8 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_9 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_10 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncr_11 o1 mt sr sr sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnml_0 sl ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnml_1 sl ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnml_2 sl ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnml_3 sl ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnml_4 sl ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnml_5 sl ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmr_0 sr ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmr_1 sr ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmr_2 sr ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmr_3 sr ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmr_4 sr ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmr_5 sr ml vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
* trim DAC into the fold nodes
xdac vss iref fl fr vcd vcn2 dis sel5 sel4 sel3 sel2 sel1 sel0 selb5 selb4 selb3 selb2 selb1 selb0
+ crest_trimdac

* wire estimates, 0.1 fF/um of the planned routes
cwfl fl vss 15f
cwfr fr vss 15f
cws s vss 30f
cwda da vss 20f
cwdb db vss 20f
cwyl yl vss 15f
cwyr yr vss 15f
cwmt mt vss 25f
.ends crest_core
