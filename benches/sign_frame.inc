* One sign decision of the converter front end, with the logic's delays

* The deck includes sar_core, the logic's delays (benches/sar_ctrl.inc) and the sources,
* and drives vinp and vinn. The operating point is the settled track state, so the frame
* starts half a clock before edge 2, with clock edge k crossing at (k - 1.5) tc. Each
* phase leaves the clock edge that launches it by the delay of its bridge in the
* conversion decks, 10 ps in the input bridge and its port group's clock-to-output, and
* takes 100 ps to switch: ph1e falls after edge 2 (the sample, at t_sample), ph1 after
* 2.5, ph2 rises after 3, rst falls after 3.5 and cmp_en rises after 4, so the comparator
* clock rises one inverter and flip-flop delay after edge 4.5. The clock pin takes the
* source through 50 ohm without the bench's kit buffer, and the delays count from its
* crossing. The decision is read just before edge 5, at t_read.
.param t_edge2={0.5*tc + 10p}
.param t_sample={t_edge2 + tco_ph1e + 50p}
.csparam t_read={3.4*tc}
vph1 ph1 0 pwl(0 {vdd} {t_edge2 + 0.5*tc + tco_ph1} {vdd} {t_edge2 + 0.5*tc + tco_ph1 + 100p} 0)
vph1e ph1e 0 pwl(0 {vdd} {t_edge2 + tco_ph1e} {vdd} {t_edge2 + tco_ph1e + 100p} 0)
vph2 ph2 0 pwl(0 0 {t_edge2 + tc + tco_ph2} 0 {t_edge2 + tc + tco_ph2 + 100p} {vdd})
vrst rst 0 pwl(0 {vdd} {t_edge2 + 1.5*tc + tco_rst} {vdd} {t_edge2 + 1.5*tc + tco_rst + 100p} 0)
vcmp_en cmp_en 0 pwl(0 0 {t_edge2 + 2*tc + tco_cmp_en} 0 {t_edge2 + 2*tc + tco_cmp_en + 100p} {vdd})

* Clock the comparator clock flip-flop at edges 2.5 and 4.5
* The operating point may leave the flip-flop in either state. The falling edge 2.5, with
* cmp_en low, clears it while ph1e still holds the comparator nodes.
vclk clk_s 0 pwl(0 {vdd} {1.0*tc - 50p} {vdd} {1.0*tc + 50p} 0 {2.5*tc - 50p} 0 {2.5*tc + 50p} {vdd}
+ {3.0*tc - 50p} {vdd} {3.0*tc + 50p} 0)
rclk clk_s clk 50
vbits bits 0 0

* Converter front end with the DAC held at zero
xcore vinp vinn vrefp vrefn vcm vcmc ibias ph1 ph1e ph2 rst clk cmp_en
+ bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits bits
+ cmp vdd 0 sar_core
