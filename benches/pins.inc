* crest-stack pin drive and load, fed from the nodes vdd, refsup and vs

.param enable=1 code=0

vlog vlogic 0 {vlogic}
iref refsup iref 10u

* input through 1 kOhm
rin vs in 1k

* logic pins through 1 kOhm, code in two's complement
ven ens 0 {vlogic * enable}
ren ens en 1k
vt5 t5s 0 {vlogic * (code < 0)}
vt4 t4s 0 {vlogic * (floor((code + 64) / 16) % 2)}
vt3 t3s 0 {vlogic * (floor((code + 64) / 8) % 2)}
vt2 t2s 0 {vlogic * (floor((code + 64) / 4) % 2)}
vt1 t1s 0 {vlogic * (floor((code + 64) / 2) % 2)}
vt0 t0s 0 {vlogic * ((code + 64) % 2)}
rt5 t5s trim5 1k
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* 10 pF load, six MIM plates of 28.72 um
xcl1 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl2 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl3 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl4 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl5 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xcl6 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
