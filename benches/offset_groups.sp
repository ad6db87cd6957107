sar_adc offset of the coupling block and comparator alone

.param rate=5e6
.param tc={1/(24*rate)}
.param edge=100p
.param vdiff=0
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

.save v(cmp)
.option klu

.control
* Search the input at which the sign decision flips
* Eleven halvings of the 80 mV window leave a bracket of 39 uV.
* cmp high means the held input is above the DAC level, so the threshold lies below.
let low = -0.04
let high = 0.04
let t_read = 3.4*tc
let t_stop = 3.5*tc
let passes = 0
while passes lt 11
  let middle = (low + high)/2
  alterparam vdiff = $&middle
  reset
  tran 20p $&t_stop 0 50p
  meas tran decision find v(cmp) at=$&t_read
  if decision gt half
    let high = middle
  else
    let low = middle
  end
  destroy
  let passes = passes + 1
end

let offset_mv = 1e3*(low + high)/2
let bracket_mv = 1e3*(high - low)
echo "offset_mv = $&offset_mv"
echo "offset_bracket_mv = $&bracket_mv"
.endc
.end
