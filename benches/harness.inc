* crest-stack bench harness: the buffer between its pins and the tester

.param vset=1.65

* supplies, and the reference current from a rail of its own so that i(vsup) is the macro's
vsup vdd 0 {vdd}
vrefsup refsup 0 {vdd}

* input
vin vs 0 {vset}

* pin drive and load
.include pins.inc
