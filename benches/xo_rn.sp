* xo_rn: negative resistance seen by the motional arm at 16 MHz
.include benches/crystal.spice

vdd vdd 0 {vdd}
.param boosted=0
vboost bsrc 0 {vdd*boosted}
rboost bsrc boost 100

xbias ixo_b iota vdd 0 bias
vixo ixo_b ixo 0
iextra vdd ixo 0
xiota iota iota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* own supply, so the amplifier's current can be read
vamp vdd vdd_xo 0
xdut xi xo boost ixo vdd_xo 0 xo_core
xcomp xo clk_ref vdd 0 xo_comparator
xsh xi xo crystal_shunt

* 1 A into xi out of xo, so v(xi) - v(xo) is the impedance
iprobe xo xi dc 0 ac 1

.option method=trap
.control
set num_threads=1

op
let ibias = i(vixo)
set ibias = $&ibias
let i_steady = i(vamp) * 1e6
set i_steady = $&i_steady
ac lin 1 16meg 16meg
let rn_steady = -real(v(xi) - v(xo))
set rn_steady = $&rn_steady

* gm alone: ixo raised by the boost ratio, loads unchanged
let iadd = 18 * $ibias
alter iextra dc = iadd
op
ac lin 1 16meg 16meg
let rn_gm = -real(v(xi) - v(xo))
set rn_gm = $&rn_gm

alterparam boosted=1
reset
alter iextra dc = 0
op
let i_boost = i(vamp) * 1e6
set i_boost = $&i_boost
ac lin 1 16meg 16meg
let rn_boost = -real(v(xi) - v(xo))

let growth = (rn_boost - 60) / ($rn_steady - 60)
let growth_gm = (rn_boost - 60) / ($rn_gm - 60)
echo "rn_steady_ohm = $rn_steady"
echo "rn_gm_only_ohm = $rn_gm"
echo "rn_boost_ohm = $&rn_boost"
echo "growth_ratio = $&growth"
echo "growth_ratio_gm = $&growth_gm"
echo "i_steady_ua = $i_steady"
echo "i_boost_ua = $i_boost"
.endc
.end
