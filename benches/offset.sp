sar_adc input-referred offset of the coupling block and comparator

.param rate=5e6
.param tc={1/(24*rate)}
.param vdiff=0
.csparam tc={tc}
.csparam half={vdd/2}
.include $ROOT/cells/sar_core.spice
.include $ROOT/benches/sar_ctrl.inc

.include $ROOT/benches/sources.inc

* Held differential input
vinp_src vinp_s 0 {0.9 + vdiff/2}
vinn_src vinn_s 0 {0.9 - vdiff/2}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* One sign decision in the frame order, with the logic's delays
* The operating point is the settled track state, so the frame starts half a clock before
* edge 2, with clock edge k crossing at (k - 1.5) tc. Each phase leaves the clock edge that
* launches it by the delay of its bridge in the conversion decks (benches/sar_ctrl.inc),
* 10 ps in the input bridge and its port group's clock-to-output, and takes 100 ps to
* switch: ph1e falls after edge 2, ph1 after 2.5, ph2 rises after 3, rst falls after 3.5
* and cmp_en rises after 3.5, so the comparator clock rises one flip-flop delay after edge
* 4. The clock pin takes the source through 50 ohm without the bench's kit buffer, and the
* delays count from its crossing. The decision is read just before edge 5.
.param t_edge2={0.5*tc + 10p}
vph1 ph1 0 pwl(0 {vdd} {t_edge2 + 0.5*tc + tco_ph1} {vdd} {t_edge2 + 0.5*tc + tco_ph1 + 100p} 0)
vph1e ph1e 0 pwl(0 {vdd} {t_edge2 + tco_ph1e} {vdd} {t_edge2 + tco_ph1e + 100p} 0)
vph2 ph2 0 pwl(0 0 {t_edge2 + tc + tco_ph2} 0 {t_edge2 + tc + tco_ph2 + 100p} {vdd})
vrst rst 0 pwl(0 {vdd} {t_edge2 + 1.5*tc + tco_rst} {vdd} {t_edge2 + 1.5*tc + tco_rst + 100p} 0)
vcmp_en cmp_en 0 pwl(0 0 {t_edge2 + 1.5*tc + tco_cmp_en} 0 {t_edge2 + 1.5*tc + tco_cmp_en + 100p} {vdd})

* Clock the comparator clock flip-flop at 0 and at edge 4
* The operating point may leave the flip-flop in either state. The edge at 0, with cmp_en
* low, clears it while ph1e still holds the comparator nodes.
vclk clk_s 0 pwl(0 0 100p {vdd} {1.0*tc - 50p} {vdd} {1.0*tc + 50p} 0 {2.5*tc - 50p} 0 {2.5*tc + 50p} {vdd})
rclk clk_s clk 50
vbits bits 0 0

* Converter front end with the DAC held at zero
xcore vinp vinn vrefp vrefn vcm vcmc ibias ph1 ph1e ph2 rst clk cmp_en
+ bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits
+ cmp vdd 0 sar_core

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
