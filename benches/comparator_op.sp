comparator operating point, preamp gain and node capacitance

vdd vdd 0 {vdd}
vcmc_src vcmc_s 0 1.0
rcmc vcmc_s vcmc 100
ccmc vcmc 0 10n
ibias_src 0 ibias 10u
rbias ibias 0 1meg

* Float the nodes and hold the latch in reset
vph ph1e_b 0 {vdd}
vclk clk_cmp 0 0
vp cmpp cm dc 0 ac 0.5
vn cm cmpn dc 0 ac 0.5
vcm cm 0 1.0
x1 cmpp cmpn vcmc ph1e_b clk_cmp ibias outp outn vdd 0 comparator

.control
op
let supply_ua = -i(vdd)*1e6
let preamp_out_v = v(x1.amp_p)
let tail_vds = v(x1.tail)
let tail_margin_v = v(x1.tail) - @m.x1.xtail.msky130_fd_pr__nfet_01v8[vdsat]
echo "supply_ua = $&supply_ua"
echo "preamp_out_v = $&preamp_out_v"
echo "tail_vds_v = $&tail_vds"
echo "tail_margin_v = $&tail_margin_v"

* Take gain and node capacitance at 1 MHz
ac lin 1 1e6 1e6
let preamp_gain = abs(v(x1.amp_p) - v(x1.amp_n))
let node_cap_ff = -imag(i(vp))/(2*pi*1e6*0.5)*1e15
echo "preamp_gain = $&preamp_gain"
echo "node_cap_ff = $&node_cap_ff"
.endc
.end
