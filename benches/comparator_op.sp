comparator operating point, preamp gain and node capacitance

.include $ROOT/benches/sources.inc

* Float the nodes and hold the latch in reset
vph ph1e_b 0 {vdd}
vconn conn_b 0 0
vclk clk_cmp 0 0

* Drive the nodes at the comparator common mode
* Ideal sources set both nodes directly, because the AC current into them gives the node
* capacitance.
vp cmpp cm dc 0 ac 0.5
vn cm cmpn dc 0 ac 0.5
vnode cm 0 1.0
x1 cmpp cmpn vcmc ph1e_b conn_b clk_cmp ibias outp outn vdd 0 comparator

.control
op
let supply_ua = -i(vdd)*1e6
let preamp_out_v = v(x1.amp_p)
let tail_vds = v(x1.tail)
let tail_margin_v = v(x1.tail) - @m.x1.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_ua = @m.x1.xtail.msky130_fd_pr__nfet_01v8[id]*1e6

* Take each load from its drop at half the tail current
* The dummies and the neutralizing devices carry no current, so each load carries half the tail.
let load_kohm = (vdd - v(x1.amp_p))/(tail_ua/2)*1e3
echo "supply_ua = $&supply_ua"
echo "preamp_out_v = $&preamp_out_v"
echo "tail_vds_v = $&tail_vds"
echo "tail_margin_v = $&tail_margin_v"
echo "tail_ua = $&tail_ua"
echo "load_kohm = $&load_kohm"

* Take gain and node capacitance at 1 MHz
ac lin 1 1e6 1e6
let preamp_gain = abs(v(x1.amp_p) - v(x1.amp_n))
let node_cap_ff = -imag(i(vp))/(2*pi*1e6*0.5)*1e15
echo "preamp_gain = $&preamp_gain"
echo "node_cap_ff = $&node_cap_ff"
.endc
.end
