sar_adc preamp gain of the coupling block and comparator at the decision

.param rate=5e6
.param tc={1/(24*rate)}
.param edge=100p
.param vdiff=2m
.csparam tc={tc}
.csparam half={vdd/2}

.include $ROOT/benches/sources.inc

* Held differential input
vinp_src vinp_s 0 {0.9 + vdiff/2}
vinn_src vinn_s 0 {0.9 - vdiff/2}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* Phases of one sign decision
* The edges are those of offset.sp, driven straight onto the block pins: ph1e falls at
* 0.5 tc, ph1 at 1.0, ph2 rises at 1.5, rst falls at 2.0 and clk_cmp rises at 2.5. conn_b
* is the NOR of ph1e and rst_b, so it falls two edges after rst, once the top floats.
vph1 ph1 0 pwl(0 {vdd} {1.0*tc} {vdd} {1.0*tc + edge} 0)
vph1_b ph1_b 0 pwl(0 0 {1.0*tc} 0 {1.0*tc + edge} {vdd})
vph1e_b ph1e_b 0 pwl(0 0 {0.5*tc} 0 {0.5*tc + edge} {vdd})
vph2 ph2 0 pwl(0 0 {1.5*tc} 0 {1.5*tc + edge} {vdd})
vph2_b ph2_b 0 pwl(0 {vdd} {1.5*tc} {vdd} {1.5*tc + edge} 0)
vrst rst 0 pwl(0 {vdd} {2.0*tc} {vdd} {2.0*tc + edge} 0)
vrst_b rst_b 0 pwl(0 0 {2.0*tc} 0 {2.0*tc + edge} {vdd})
vconn conn_b 0 pwl(0 0 {0.5*tc} 0 {0.5*tc + edge} {vdd} {2.0*tc + 2*edge} {vdd} {2.0*tc + 3*edge} 0)
vclk clk_cmp 0 pulse(0 {vdd} {2.5*tc} {edge} {edge} {tc} {2*tc})

* DAC tops with every plate at vcm
* The 512 units of one half stand as one MIM with their matching area, next to the top
* reset of cdac_half and the 15 fF + 20 fF of top and route wiring.
xtop_p dacp vcm sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=512 m=512
xtop_n dacn vcm sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=512 m=512
ctop_p dacp 0 35f
ctop_n dacn 0 35f
xreset_pn dacp rst vcm 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xreset_pp dacp rst_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xreset_nn dacn rst vcm 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xreset_np dacn rst_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* Coupling block and comparator
xsample vinp vinn dacp dacn cmpp cmpn ph1 ph1_b ph2 ph2_b vdd 0 sampler
xcompare cmpp cmpn vcmc ph1e_b conn_b clk_cmp ibias outp outn vdd 0 comparator
xcmp_buf outn 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
xoutp_load outp 0 0 vdd vdd outp_load sky130_fd_sc_hd__buf_2

.save v(cmp) v(clk_cmp) v(xcompare.amp_p) v(xcompare.amp_n) v(xcompare.latch_p)
+ v(xcompare.latch_n) v(xcompare.gate_p) v(xcompare.gate_n)
.option klu

.control
* Gain from the held input to the preamp output
* The input steps by 2 mV either way about the offset, so the difference of the two runs
* is the gain to 4 mV and the offset drops out. It is read at the rise of clk_cmp, when
* the latch starts to sample the preamp, and at the decision, when the latch nodes are
* half the supply apart, and the gain to the preamp gates gives the share of the
* coupling block. The coupling block inverts, so each gain is taken with its sign turned.
let t_stop = 3.5*tc
let sides = 0
while sides lt 2
  if sides eq 0
    alterparam vdiff = 2m
  else
    alterparam vdiff = -2m
  end
  reset
  tran 10p $&t_stop 0 20p
  let amp = v(xcompare.amp_p) - v(xcompare.amp_n)
  let gate = v(xcompare.gate_p) - v(xcompare.gate_n)
  let spread = abs(v(xcompare.latch_p) - v(xcompare.latch_n))
  meas tran t_clock when v(clk_cmp)=$&half rise=1
  meas tran t_decide when spread=$&half rise=1 from=$&t_clock
  meas tran amp_clock find amp at=$&t_clock
  meas tran amp_decide find amp at=$&t_decide
  meas tran gate_clock find gate at=$&t_clock
  * Keep the figures of this side in variables, which destroy leaves
  if sides eq 0
    set amp_clock_up = "$&amp_clock"
    set amp_decide_up = "$&amp_decide"
    set gate_clock_up = "$&gate_clock"
    let t_up = t_decide - t_clock
    set t_up = "$&t_up"
  else
    set amp_clock_down = "$&amp_clock"
    set amp_decide_down = "$&amp_decide"
    set gate_clock_down = "$&gate_clock"
    let t_down = t_decide - t_clock
    set t_down = "$&t_down"
  end
  destroy
  let sides = sides + 1
end

let gain_clock = ($amp_clock_down - $amp_clock_up)/4e-3
let gain_decide = ($amp_decide_down - $amp_decide_up)/4e-3
let coupling = ($gate_clock_down - $gate_clock_up)/4e-3
let decide_ps = 1e12*($t_up + $t_down)/2
echo "preamp_gain_clock = $&gain_clock"
echo "preamp_gain_decide = $&gain_decide"
echo "coupling_gain = $&coupling"
echo "decision_ps = $&decide_ps"
.endc
.end
