comparator resolve time on 0.8 mV after a large opposite decision

.param rate=5e6
.param tc={1/(24*rate)}
.param large=30m
.param small=0.8m
.param edge=100p
.param tstop={11*tc}
.csparam tc={tc}
.csparam half={vdd/2}
.csparam large={large}
.csparam edge={edge}
.csparam tstop={tstop}

.include $ROOT/benches/sources.inc

* Comparator supply meter
vcomparator vdd vdd_comparator 0

* Bottom-plate differential
* The nodes float from 2 tc. Each step follows a clk_cmp fall by 200 ps, as a DAC update would,
* in the order -large, +small, +large, -small, so every small decision follows a large
* decision of the other sign.
.param t1={2.5*tc}
.param t2={5*tc + 200p}
.param t3={7*tc + 200p}
.param t4={9*tc + 200p}
vplate_p plate_p_s 0 pwl(0 0.9 {t1} 0.9 {t1 + edge} {0.9 - large/2}
+ {t2} {0.9 - large/2} {t2 + edge} {0.9 + small/2}
+ {t3} {0.9 + small/2} {t3 + edge} {0.9 + large/2}
+ {t4} {0.9 + large/2} {t4 + edge} {0.9 - small/2})
vplate_n plate_n_s 0 pwl(0 0.9 {t1} 0.9 {t1 + edge} {0.9 + large/2}
+ {t2} {0.9 + large/2} {t2 + edge} {0.9 - small/2}
+ {t3} {0.9 - small/2} {t3 + edge} {0.9 - large/2}
+ {t4} {0.9 - large/2} {t4 + edge} {0.9 + small/2})
rplate_p plate_p_s plate_p 1k
rplate_n plate_n_s plate_n 1k

* Coupling capacitors, 0.6 pF each
xcouple_p cmpp plate_p sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
xcouple_n cmpn plate_n sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* Phase and latch clock drivers
vph1e_b ph1e_b_s 0 pwl(0 0 {2*tc} 0 {2*tc + edge} {vdd})
rph1e_b ph1e_b_s ph1e_b_r 50
xph1e_b ph1e_b_r 0 0 vdd vdd ph1e_b sky130_fd_sc_hd__buf_2
vconn conn_b 0 0
vclk clk_s 0 pulse(0 {vdd} {4*tc} {edge} {edge} {tc - edge} {2*tc})
rclk clk_s clk_r 50
xclk clk_r 0 0 vdd vdd clk_cmp sky130_fd_sc_hd__buf_2

* Comparator and its logic loads
xcompare cmpp cmpn vcmc ph1e_b conn_b clk_cmp ibias outp outn vdd_comparator 0 comparator
xload_p outp 0 0 vdd vdd outp_load sky130_fd_sc_hd__buf_2
xload_n outn 0 0 vdd vdd outn_load sky130_fd_sc_hd__buf_2

* Start the output latch in a known state, since the operating point can leave it metastable
.ic v(outp)=0 v(outn)={vdd}

.save v(cmpp) v(cmpn) v(plate_p) v(plate_n) v(clk_cmp) v(outp) v(outn) i(vcomparator)
.tran 10p {tstop} 0 20p

.control
run

let node_mv = 1000*(v(cmpp) - v(cmpn))
let output = v(outp) - v(outn)

* Coupling ratio from the first large step
let before = 4*tc - 100p
meas tran node_large find node_mv at=$&before
let alpha = -node_large/(1000*large)
echo "alpha = $&alpha"

* Decisions and resolve time
* The winner is forced high after the evaluation phase so that the crossing search always
* succeeds. A small decision that is late, wrong or follows a wrong decision therefore reads
* as the whole evaluation phase.
let sign_errors = 0
let wrong = 0
let decision = 0
let expected = vector(4)
let expected[0] = -1
let expected[1] = 1
let expected[2] = 1
let expected[3] = -1
while decision lt 4
  let start = (4 + 2*decision)*tc - edge
  let finish = (5 + 2*decision)*tc - edge
  let previous_wrong = wrong
  meas tran result find output at=$&finish
  let wrong = result*expected[decision] le 0
  let sign_errors = sign_errors + wrong

  if decision eq 1 or decision eq 3
    if expected[decision] gt 0
      let winner = v(outp)
    else
      let winner = v(outn)
    end
    meas tran clock_edge when v(clk_cmp)=$&half rise=1 from=$&start
    let probe = winner*(time gt clock_edge) + 4*half*(time gt finish)
    meas tran output_edge when probe=$&half rise=1 from=$&start
    let resolve_ns = 1e9*(output_edge - clock_edge)
    if wrong or previous_wrong
      let resolve_ns = 1e9*(finish - clock_edge)
    end
    meas tran node_small find node_mv at=$&clock_edge
    echo "resolve_ns = $&resolve_ns"
    echo "input_mv = $&node_small"
  end
  let decision = decision + 1
end
echo "sign_errors = $&sign_errors"

* Comparator supply current over the four decisions
let window_start = 3*tc
meas tran supply_avg avg i(vcomparator) from=$&window_start to=$&tstop
let supply_ua = 1e6*supply_avg
echo "supply_ua = $&supply_ua"
.endc

.end
