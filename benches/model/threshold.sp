sar_adc comparator threshold after each decision, for the model

.param rate=5e6
.param tc={1/(24*rate)}
.param prior=3m
.param probe=0
.param edge=100p
.param tstop={7*tc}
.csparam tc={tc}
.csparam half={vdd/2}
.csparam tstop={tstop}

.include $ROOT/benches/sources.inc
.include $ROOT/benches/sar_ctrl.inc

* Plate steps
* A decision of either sign at 4 tc, then the probe, decided at 6 tc. The probe arrives as
* the DAC lines do in the frame, tco_dac after the capture edge half a clock after the
* decision, while clk_cmp is still high. The last decision moves the threshold, so it is
* searched after each sign of a 3 mV decision, the residue that the last bits of a
* conversion follow, and of a 0.9 V one, the sign decision of a near full-scale input
* that the bit-8 decision follows.
* The plates step through 1 kohm with a 100 ps edge, ahead of the converter's nodes,
* which follow the DAC tops through the switch drivers; the shift after a large decision
* is therefore smaller here than in the converter at the slow corners.
.param probe_at={4.5*tc + tco_dac}
vplate_p plate_p_s 0 pwl(0 0.9 {2.5*tc} 0.9 {2.5*tc + edge} {0.9 + prior/2}
+ {probe_at} {0.9 + prior/2} {probe_at + edge} {0.9 + probe/2})
vplate_n plate_n_s 0 pwl(0 0.9 {2.5*tc} 0.9 {2.5*tc + edge} {0.9 - prior/2}
+ {probe_at} {0.9 - prior/2} {probe_at + edge} {0.9 - probe/2})
rplate_p plate_p_s plate_p 1k
rplate_n plate_n_s plate_n 1k

* Coupling capacitors, as in the sampler
xcouple_p cmpp plate_p sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
xcouple_n cmpn plate_n sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* Phase and latch clock drivers
vph1e_b ph1e_b_s 0 pwl(0 0 {2*tc} 0 {2*tc + edge} {vdd})
rph1e_b ph1e_b_s ph1e_b_r 50
xph1e_b ph1e_b_r 0 0 vdd vdd ph1e_b sky130_fd_sc_hd__buf_2
vconn conn_b 0 0
vclk clk_s 0 pulse(0 {vdd} {4*tc} {edge} {edge} {tc - edge} {2*tc})
rclk clk_s clk_r 50
xclk clk_r 0 0 vdd vdd clk_cmp sky130_fd_sc_hd__buf_2

* Comparator with its loads in the core
xcompare cmpp cmpn vcmc ph1e_b conn_b clk_cmp ibias outp outn vdd 0 comparator
xcmp_buf outn 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
xload_p outp 0 0 vdd vdd outp_load sky130_fd_sc_hd__buf_2

.ic v(outp)={vdd} v(outn)=0
.save v(cmpp) v(cmpn) v(clk_cmp) v(cmp)

.control
* Search the node level at which the second decision flips, after each first decision
* The nodes follow the plates, and cmp is high for a level below the threshold. Eleven
* halvings of the 8 mV plate window leave about 4 uV, and the node level of the last probe
* is the threshold.
echo "* prior_v prior_cmp threshold_node_v" > threshold.txt
let t_read = 7*tc - 100p
foreach prior 0.003 -0.003 0.9 -0.9
  alterparam prior = $prior
  let low = -4m
  let high = 4m
  let passes = 0
  while passes lt 11
    let middle = (low + high)/2
    alterparam probe = $&middle
    reset
    tran 10p $&tstop 0 20p
    meas tran decision find v(cmp) at=$&t_read
    if decision gt half
      let low = middle
    else
      let high = middle
    end
    let passes = passes + 1
  end
  let node = v(cmpp) - v(cmpn)
  let t_edge = 6*tc
  meas tran first find v(cmp) at=5*tc
  meas tran level find node at=$&t_edge
  let prior_cmp = first gt half
  echo "$prior $&prior_cmp $&level" >> threshold.txt
end
.endc

.end
