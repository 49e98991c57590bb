* 16 MHz crystal, the bench model of the external part

* motional arm xa, ma (rm to lm), mb (lm to cm), xb, and the shunt
* A node .ic cannot start the arm, because the operating point leaves it at
* rest (no current in lm, whatever the node voltages). ikick sets the current
* in lm at t = 0 instead and falls to zero in 1 ns. At tt, boost low, the steady
* oscillation carries about 0.65 mA peak in lm (about 650 V peak across cm) with
* about 1.0 V peak to peak on xi and on xo, so ikick=0.65m starts a loop bench
* at its steady amplitude
.subckt crystal xa xb ikick=0
rm xa ma 60
lm ma mb 9.91m
cm mb xb 10f
ikick ma mb pwl(0 {ikick} 1n 0)
xsh xa xb crystal_shunt
.ends crystal

* C0 with pad and package stray: 1.2 pF per pin for pad, ESD and bond,
* 0.8 pF per pin for the package, 0.2 pF pin to pin in the package
.subckt crystal_shunt xa xb
c0 xa xb 3p
cpin xa xb 0.2p
cpada xa 0 1.2p
cpadb xb 0 1.2p
cpkga xa 0 0.8p
cpkgb xb 0 0.8p
.ends crystal_shunt
