* Conversion frames with code and residue read-out

* The deck sets rate, tc, frames and the input sources vinp_s and vinn_s, then includes
* this file. Clock edge n falls at (n + 0.5) tc. Reset releases at 1 tc and the
* synchroniser takes two edges, so edge k of frame f is at t0 + (24 f + k) tc. Frame 0
* is a warm-up frame.
.include $ROOT/cells/sar_core.spice
.include $ROOT/benches/sar_ctrl.inc
.include $ROOT/benches/sources.inc

.param t0={3.5*tc}
.param tstop={t0 + 24*(frames + 1)*tc + 1.5*tc}
.csparam tc={tc}
.csparam t0={t0}
.csparam frames={frames}
.csparam half={vdd/2}

* Inputs through 50 ohm
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* Clock and reset through 50 ohm
vclk clk_s 0 pulse(0 {vdd} {0.5*tc} 100p 100p {0.5*tc - 100p} {tc})
rclk clk_s clk 50
vrst rst_n_s 0 pwl(0 0 {tc} 0 {tc + 100p} {vdd})
rrst rst_n_s rst_n 50

* Buffer the clock pin once
* The logic and the comparator clock flip-flop in sar_core take the same buffered edge.
xbuf_clk clk 0 0 vdd_logic vdd_logic clk_pin sky130_fd_sc_hd__buf_2

* Converter and its control
xcore vinp vinn vrefp vrefn vcm vcmc ibias ph1 ph1e ph2 rst clk_pin cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp vdd 0 sar_core
xlogic clk_pin rst_n cmp ph1 ph1e ph2 rst cmp_en
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd_logic 0 sar_logic

.save v(vdd) v(vrefp) v(vrefn) v(vcm) v(vcmc) v(ibias) i(vdd) i(vrefp_meter) i(vrefn_meter)
+ i(vcm_meter) i(vcmc_meter) i(vbias_meter) v(valid) v(ph1) v(ph1e) v(rst) v(ph2) v(xcore.clk_cmp)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vinp_s) v(vinn_s)
+ v(xcore.cmpp) v(xcore.cmpn) v(xcore.conn_b) v(up8) v(dn8)
* Use KLU, which runs this array about 1.6 times faster than the default solver
.option klu
.tran 20p {tstop} 0 250p

.control
* Raise the truncation tolerance from 1 to 3
* ngspice lowers it from 7 to 1 for the whole circuit once a bridge or d_cosim device is
* present. At 3, with steps of at most 250 ps, the run takes two thirds of the time and
* its codes and residues are those of the strict run within 0.03 mV. At 7 the StrongARM's
* regeneration is integrated too coarsely and decisions of 1 mV at the nodes come out wrong.
set xtrtol=3
run

* Check the track state after reset
* Before the first frame samples, ph1, ph1e and rst are high and ph2 and the comparator
* clock low. The clock edges during reset load the low cmp_en into the flip-flop, whose
* operating point may be either state.
let t_track = 3*tc
meas tran reset_ph1 find v(ph1) at=$&t_track
meas tran reset_ph1e find v(ph1e) at=$&t_track
meas tran reset_rst find v(rst) at=$&t_track
meas tran reset_ph2 find v(ph2) at=$&t_track
meas tran reset_clk_cmp find v(xcore.clk_cmp) at=$&t_track
let reset_wrong = (reset_ph1 lt half) + (reset_ph1e lt half) + (reset_rst lt half) + (reset_ph2 gt half) + (reset_clk_cmp gt half)
echo "reset_wrong = $&reset_wrong"

* Time the decisions of the first converted frame
* The top reset opens half a clock after ph2 closes, the preamp rejoins the nodes when
* conn_b falls and decides the sign at the next comparator clock, and bit 8 is decided at
* the comparator clock after its DAC line arrives.
let t_frame = t0 + 24*tc
meas tran t_ph2 when v(ph2)=$&half rise=1 from=$&t_frame
meas tran t_rst when v(rst)=$&half fall=1 from=$&t_frame
meas tran t_rejoin when v(xcore.conn_b)=$&half fall=1 from=$&t_frame
meas tran t_sign when v(xcore.clk_cmp)=$&half rise=1 from=$&t_rejoin
let lines = v(up8) + v(dn8)
meas tran t_lines when lines=$&half rise=1 from=$&t_frame
meas tran t_bit8 when v(xcore.clk_cmp)=$&half rise=1 from=$&t_lines
let ph2_to_rst_ns = 1e9*(t_rst - t_ph2)
let rejoin_to_sign_ns = 1e9*(t_sign - t_rejoin)
let lines_to_bit8_ns = 1e9*(t_bit8 - t_lines)
echo "ph2_to_rst_ns = $&ph2_to_rst_ns"
echo "rejoin_to_sign_ns = $&rejoin_to_sign_ns"
echo "lines_to_bit8_ns = $&lines_to_bit8_ns"

* Read the code and residues of every frame
* The input is read where ph1e falls, which takes the sample. valid rises at edge 23 of
* each frame. A failed meas keeps its last value in a loop, so a frame whose valid edge
* is not later than the last one is written as missing, which
* the posts refuse. The residue is the comparator node difference 100 ps before each of
* the last five comparator clock rises of the frame (bits 4 to 0), ten rises a frame
* counted from t0. Where the comparator clock flip-flop misses cmp_en, as at 10 MS/s with
* slow logic, a rise is missing and its frame is written as missing, which the residue
* posts refuse, while the codes are still judged.
let node_diff = v(xcore.cmpp) - v(xcore.cmpn)
let input_diff = v(vinp_s) - v(vinn_s)
echo "* frame input code" > codes.txt
echo "* frame input code residue_bit4 residue_bit3 residue_bit2 residue_bit1 residue_bit0" > residue.txt
let t_last = 0
let t_clock = 0
let frame = 1
while frame le frames
  let rise = frame + 1
  meas tran t_valid when v(valid)=$&half rise=$&rise
  let t_read = t_valid + tc/2
  if t_valid le t_last
    echo "$&frame missing valid" >> codes.txt
    echo "$&frame missing valid" >> residue.txt
  end
  let t_last = t_valid
  let value = 0
  let bit = 0
  while bit le 9
    meas tran level find v(d$&bit) at=$&t_read
    if level gt half
      let value = value + 2^bit
    end
    let bit = bit + 1
  end
  let fall = frame + 1
  meas tran t_sample when v(ph1e)=$&half fall=$&fall
  meas tran input find input_diff at=$&t_sample
  let residues = vector(5)
  let bit = 4
  let t_previous = 0
  while bit ge 0
    let clock_rise = 10*frame + 10 - bit
    meas tran t_clock when v(xcore.clk_cmp)=$&half rise=$&clock_rise from=$&t0
    if t_clock le t_previous
      echo "$&frame missing clk_cmp" >> residue.txt
    end
    let t_previous = t_clock
    let t_residue = t_clock - 100p
    meas tran node find node_diff at=$&t_residue
    let residues[4 - bit] = node
    let bit = bit - 1
  end
  echo "$&frame $&input $&value" >> codes.txt
  let residue4 = residues[0]
  let residue3 = residues[1]
  let residue2 = residues[2]
  let residue1 = residues[3]
  let residue0 = residues[4]
  echo "$&frame $&input $&value $&residue4 $&residue3 $&residue2 $&residue1 $&residue0" >> residue.txt
  let frame = frame + 1
end

* Average the power into every supply pin over the converted frames
let t_from = t0 + 24*tc
let t_to = t0 + 24*(frames + 1)*tc
let p_total = -v(vdd)*i(vdd) + v(vrefp)*i(vrefp_meter) + v(vrefn)*i(vrefn_meter) + v(vcm)*i(vcm_meter) + v(vcmc)*i(vcmc_meter) + v(ibias)*i(vbias_meter)
meas tran p_avg avg p_total from=$&t_from to=$&t_to
let power_mw = p_avg*1e3
echo "power_mw = $&power_mw"
.endc
