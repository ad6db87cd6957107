sar_adc leakage of the floating nodes over one conversion

.param rate=5e6
.param tclk={1/(24*rate)}
.param edge=100p
.param top_level=1.4
.param top_on=1
.param node_on=1
.param alpha_design=0.86
.param top_swing={top_on*(top_level - 0.9)}
.param x_swing={node_on*alpha_design*(top_level - 0.9)}
.param t_begin=1n
.param t_end={t_begin + 20*tclk}
.param t_step={t_end + 200p}
.csparam t_begin={t_begin}
.csparam t_end={t_end}
.csparam t_after={t_end + 3n}
.csparam t_stop={t_end + 4n}

.include $ROOT/benches/sources.inc
.include $ROOT/cells/sar_core.spice

* Held inputs at the top levels
vinp_src vinp_s 0 {top_level}
vinn_src vinn_s 0 {1.8 - top_level}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* Hold the conversion state
* ph2 stays closed through a conversion, so the Cc plates and DAC tops form one node.
* Every other switch on a floating node is open and the comparator clock is low.
vph1 ph1 0 0
vph1e ph1e 0 0
vph2 ph2 0 {vdd}
vrst rst 0 0
vcmp_en cmp_en 0 0

* Clear the comparator clock flip-flop
* Its operating point may hold either state, so one falling clock edge with cmp_en low
* clears it, and the window opens 1 ns later, at t_begin.
vclk clk 0 pwl(0 {vdd} {edge} {vdd} {2*edge} 0)
vup8 up8 0 0
vup7 up7 0 0
vup6 up6 0 0
vup5 up5 0 0
vup4 up4 0 0
vup3 up3 0 0
vup2 up2 0 0
vup1 up1 0 0
vup0 up0 0 0
vdn8 dn8 0 0
vdn7 dn7 0 0
vdn5 dn5 0 0
vdn4 dn4 0 0
vdn3 dn3 0 0
vdn2 dn2 0 0
vdn1 dn1 0 0
vdn0 dn0 0 0

* Step bit 6 after the window to read alpha
* The positive top falls and the negative top rises by about 50 mV, and the comparator
* nodes follow by alpha, on the same circuit and corner as the drift.
vdn6 dn6 0 pwl(0 0 {t_step} 0 {t_step + edge} {vdd})

xcore vinp vinn vrefp vrefn vcm vcmc ibias ph1 ph1e ph2 rst clk cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp vdd 0 sar_core

* Start the floating nodes at their levels
* The positive top sits at the held input (top_on) and the negative node X at its highest
* level, vcmc plus alpha times the input swing (node_on). In a conversion the top peaks
* in the last cycles and X in the first, so the deck runs each alone as well as both
* together.
.ic v(xcore.dacp)={0.9 + top_swing} v(xcore.dacn)={0.9 - top_swing}
+ v(xcore.cmpp)={1.0 - x_swing} v(xcore.cmpn)={1.0 + x_swing}

* Resolve microvolts of drift on the floating nodes
.options reltol=1e-4

.control
save v(xcore.dacp) v(xcore.dacn) v(xcore.cmpp) v(xcore.cmpn)
echo "* top_level case top_p_drift top_n_drift x_p_drift x_n_drift alpha" > leakage.txt

* Sweep the top level, each with both peaks, the top alone and X alone
let levels = vector(21)*0.025 + 1.0
let count = 3*length(levels)
let index = 0
while index lt count
  let level = levels[floor(index/3)]
  let case_index = index - 3*floor(index/3)
  let top_on = case_index ne 2
  let node_on = case_index ne 1
  set case = both
  if node_on eq 0
    set case = top
  end
  if top_on eq 0
    set case = node
  end
  echo "run: top level $&level V, case $case"
  alterparam top_level=$&level
  alterparam top_on=$&top_on
  alterparam node_on=$&node_on
  reset
  tran 50p $&t_stop 0 500p

  * Read each node at the start and end of the conversion
  meas tran top_p_start find v(xcore.dacp) at=$&t_begin
  meas tran top_p_end find v(xcore.dacp) at=$&t_end
  meas tran top_n_start find v(xcore.dacn) at=$&t_begin
  meas tran top_n_end find v(xcore.dacn) at=$&t_end
  meas tran x_p_start find v(xcore.cmpp) at=$&t_begin
  meas tran x_p_end find v(xcore.cmpp) at=$&t_end
  meas tran x_n_start find v(xcore.cmpn) at=$&t_begin
  meas tran x_n_end find v(xcore.cmpn) at=$&t_end

  * Take alpha from the bit 6 step
  let top_diff = v(xcore.dacp) - v(xcore.dacn)
  let x_diff = v(xcore.cmpp) - v(xcore.cmpn)
  meas tran top_diff_after find top_diff at=$&t_after
  meas tran x_diff_after find x_diff at=$&t_after
  let top_step = top_diff_after - (top_p_end - top_n_end)
  let x_step = x_diff_after - (x_p_end - x_n_end)
  let alpha = x_step/top_step

  * Write the drifts as differences, to keep their microvolts in the text
  let top_p_drift = top_p_end - top_p_start
  let top_n_drift = top_n_end - top_n_start
  let x_p_drift = x_p_end - x_p_start
  let x_n_drift = x_n_end - x_n_start
  echo "$&level $case $&top_p_drift $&top_n_drift $&x_p_drift $&x_n_drift $&alpha" >> leakage.txt
  let index = index + 1
end
.endc
.end
