sar_adc comparator decision time for the model

.param rate=5e6
.param tc={1/(24*rate)}
.param large=30m
.param edge=100p
.param decisions=8
.param tstop={(2*decisions + 3.5)*tc}
.csparam tc={tc}
.csparam half={vdd/2}
.csparam tstop={tstop}
.csparam decisions={decisions}
.csparam edge={edge}

.include $ROOT/benches/sources.inc
.include $ROOT/benches/sar_ctrl.inc

* Plate steps
* The nodes float from 2 tc and the comparator fires one inverter and flip-flop delay
* after 4.5, 6.5, 8.5 ... tc. The plate difference steps tco_dac after each odd edge, where
* the logic's up and dn reach the DAC, while clk_cmp is still high. The eight
* decisions give the decision time at 1 mV and 10 mV for each edge of cmp, each after a
* large decision of the other sign.
.param p1={-large}
.param p2=1m
.param p3={-large}
.param p4=10m
.param p5={large}
.param p6=-1m
.param p7={large}
.param p8=-10m
vplate_p plate_p_s 0 pwl(0 0.9 {2.5*tc} 0.9 {2.5*tc + edge} {0.9 + p1/2}
+ {5*tc + tco_dac} {0.9 + p1/2} {5*tc + tco_dac + edge} {0.9 + p2/2}
+ {7*tc + tco_dac} {0.9 + p2/2} {7*tc + tco_dac + edge} {0.9 + p3/2}
+ {9*tc + tco_dac} {0.9 + p3/2} {9*tc + tco_dac + edge} {0.9 + p4/2}
+ {11*tc + tco_dac} {0.9 + p4/2} {11*tc + tco_dac + edge} {0.9 + p5/2}
+ {13*tc + tco_dac} {0.9 + p5/2} {13*tc + tco_dac + edge} {0.9 + p6/2}
+ {15*tc + tco_dac} {0.9 + p6/2} {15*tc + tco_dac + edge} {0.9 + p7/2}
+ {17*tc + tco_dac} {0.9 + p7/2} {17*tc + tco_dac + edge} {0.9 + p8/2})
vplate_n plate_n_s 0 pwl(0 0.9 {2.5*tc} 0.9 {2.5*tc + edge} {0.9 - p1/2}
+ {5*tc + tco_dac} {0.9 - p1/2} {5*tc + tco_dac + edge} {0.9 - p2/2}
+ {7*tc + tco_dac} {0.9 - p2/2} {7*tc + tco_dac + edge} {0.9 - p3/2}
+ {9*tc + tco_dac} {0.9 - p3/2} {9*tc + tco_dac + edge} {0.9 - p4/2}
+ {11*tc + tco_dac} {0.9 - p4/2} {11*tc + tco_dac + edge} {0.9 - p5/2}
+ {13*tc + tco_dac} {0.9 - p5/2} {13*tc + tco_dac + edge} {0.9 - p6/2}
+ {15*tc + tco_dac} {0.9 - p6/2} {15*tc + tco_dac + edge} {0.9 - p7/2}
+ {17*tc + tco_dac} {0.9 - p7/2} {17*tc + tco_dac + edge} {0.9 - p8/2})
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
vclk clk_s 0 pulse(0 {vdd} {2*tc} {edge} {edge} {tc/2 - edge} {tc})
rclk clk_s clk_r 50
xclk clk_r 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Comparator clock flip-flop, as in the core
* cmp_en is low over the falling clock edges at 2.5 and 3.5 tc, which clear the flip-flop,
* and high over 4.5, 6.5, 8.5 ... tc, as the logic sets it on the rising edge before.
ven en_s 0 pulse(0 {vdd} {4*tc} {edge} {edge} {tc - edge} {2*tc})
ren en_s cmp_en 50
xinv clk 0 0 vdd vdd clk_n sky130_fd_sc_hd__clkinv_2
xflop clk_n cmp_en 0 0 vdd vdd clk_cmp sky130_fd_sc_hd__dfxtp_4
.nodeset v(clk_cmp)=0
cclk_cmp clk_cmp 0 10f

* Comparator with its loads in the core
xcompare cmpp cmpn vcmc ph1e_b conn_b clk_cmp ibias outp outn vdd 0 comparator
xcmp_buf outn 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
xload_p outp 0 0 vdd vdd outp_load sky130_fd_sc_hd__buf_2

* Start the output latch in a known state, since the operating point can leave it metastable
.ic v(outp)={vdd} v(outn)=0

.save v(cmpp) v(cmpn) v(clk) v(clk_cmp) v(cmp)
.tran 10p {tstop} 0 20p

.control
run

* Time the comparator clock from the clock net
* The clock falls at 2.5, 3.5 and 4.5 tc, and the first comparator clock follows the third
* falling edge.
meas tran clock_to_output trig v(clk) val=$&half fall=3 targ v(clk_cmp) val=$&half rise=1
let clock_to_output_ns = 1e9*clock_to_output
echo "clock_to_output_ns = $&clock_to_output_ns" > clock.txt

* Node difference and cmp after each decision, and the time cmp took to change
* cmp is high when cmpn is above cmpp. A decision that leaves cmp where it was has no edge
* and is written with time -1.
let node = v(cmpp) - v(cmpn)
echo "* decision node_v cmp time_ns" > decision.txt
let previous = 0
let decision = 1
while decision le decisions
  let start = (4 + 2*(decision - 1))*tc - edge
  let finish = (5 + 2*(decision - 1))*tc - edge
  meas tran clock_edge when v(clk_cmp)=$&half rise=1 from=$&start
  meas tran level find node at=$&clock_edge
  meas tran result find v(cmp) at=$&finish
  let state = result gt half
  let time_ns = -1
  if state ne previous
    if state
      meas tran change when v(cmp)=$&half rise=1 from=$&clock_edge
    else
      meas tran change when v(cmp)=$&half fall=1 from=$&clock_edge
    end
    let time_ns = 1e9*(change - clock_edge)
  end
  echo "$&decision $&level $&state $&time_ns" >> decision.txt
  let previous = state
  let decision = decision + 1
end
.endc

.end
