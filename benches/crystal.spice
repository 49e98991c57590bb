* 16 MHz crystal, the bench model of the external part

* motional arm and shunt; steady oscillation at tt (xo_start, schematic) puts
* about 3.1 V peak across cm, that is between nodes xcr.mb and xb, with the arm
* current 3.1 mA peak
.subckt crystal xa xb
rm xa ma 60
lm ma mb 9.91m
cm mb xb 10f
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
