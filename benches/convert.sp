sar_adc conversion of eight held inputs

.param rate=5e6
.param tc={1/(24*rate)}
.param step={1.5/7}
.include $ROOT/cells/sar_core.spice
.include $ROOT/benches/sar_ctrl.inc

* Frame timing
* Clock edge n falls at (n + 0.5) tc. Reset releases at 1 tc, the synchroniser takes two
* edges, so edge k of frame f is clock edge 3 + 24 f + k. Frame 0 is a warm-up frame.
.param t0={3.5*tc}
.param tstop={t0 + 24*9*tc + 1.5*tc}
.csparam tc={tc}
.csparam t0={t0}
.csparam step={step}
.csparam half={vdd/2}

* Supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* References and common modes through their board networks
vrefp_src vrefp_s 0 1.4
rrefp_s vrefp_s vrefp_b 10
crefp_b vrefp_b 0 100n
lrefp vrefp_b vrefp_l 1n
rrefp_l vrefp_l vrefp_m 0.5
vrefp_meter vrefp_m vrefp 0
vrefn_src vrefn_s 0 0.4
rrefn_s vrefn_s vrefn_b 10
crefn_b vrefn_b 0 100n
lrefn vrefn_b vrefn_l 1n
rrefn_l vrefn_l vrefn_m 0.5
vrefn_meter vrefn_m vrefn 0
vcm_src vcm_s 0 0.9
rcm_s vcm_s vcm_b 10
ccm_b vcm_b 0 100n
lcm vcm_b vcm_l 1n
rcm_l vcm_l vcm_m 0.5
vcm_meter vcm_m vcm 0
vcmc_src vcmc_s 0 1.0
rcmc_s vcmc_s vcmc_m 100
ccmc_b vcmc_m 0 10n
vcmc_meter vcmc_m vcmc 0

* Bias current into the pin
ibias_src 0 ibias_s 10u
rbias_s ibias_s 0 1meg
vbias_meter ibias_s ibias 0

* Held inputs, one per frame, changed in mid-conversion with 1 ns edges
* Frame i (1 to 8) converts -0.75 V + (i - 1) step, and the warm-up frame 0 converts the
* first input too. Input i is set at edge 12 of frame i - 1.
vinp_src vinp_s 0 pwl(0 {0.9 + (-0.75)/2}
+ {t0 + 24*2*tc - 12*tc} {0.9 + (-0.75)/2} {t0 + 24*2*tc - 12*tc + 1n} {0.9 + (-0.75 + 1*step)/2}
+ {t0 + 24*3*tc - 12*tc} {0.9 + (-0.75 + 1*step)/2} {t0 + 24*3*tc - 12*tc + 1n} {0.9 + (-0.75 + 2*step)/2}
+ {t0 + 24*4*tc - 12*tc} {0.9 + (-0.75 + 2*step)/2} {t0 + 24*4*tc - 12*tc + 1n} {0.9 + (-0.75 + 3*step)/2}
+ {t0 + 24*5*tc - 12*tc} {0.9 + (-0.75 + 3*step)/2} {t0 + 24*5*tc - 12*tc + 1n} {0.9 + (-0.75 + 4*step)/2}
+ {t0 + 24*6*tc - 12*tc} {0.9 + (-0.75 + 4*step)/2} {t0 + 24*6*tc - 12*tc + 1n} {0.9 + (-0.75 + 5*step)/2}
+ {t0 + 24*7*tc - 12*tc} {0.9 + (-0.75 + 5*step)/2} {t0 + 24*7*tc - 12*tc + 1n} {0.9 + (-0.75 + 6*step)/2}
+ {t0 + 24*8*tc - 12*tc} {0.9 + (-0.75 + 6*step)/2} {t0 + 24*8*tc - 12*tc + 1n} {0.9 + (-0.75 + 7*step)/2})
vinn_src vinn_s 0 pwl(0 {0.9 - (-0.75)/2}
+ {t0 + 24*2*tc - 12*tc} {0.9 - (-0.75)/2} {t0 + 24*2*tc - 12*tc + 1n} {0.9 - (-0.75 + 1*step)/2}
+ {t0 + 24*3*tc - 12*tc} {0.9 - (-0.75 + 1*step)/2} {t0 + 24*3*tc - 12*tc + 1n} {0.9 - (-0.75 + 2*step)/2}
+ {t0 + 24*4*tc - 12*tc} {0.9 - (-0.75 + 2*step)/2} {t0 + 24*4*tc - 12*tc + 1n} {0.9 - (-0.75 + 3*step)/2}
+ {t0 + 24*5*tc - 12*tc} {0.9 - (-0.75 + 3*step)/2} {t0 + 24*5*tc - 12*tc + 1n} {0.9 - (-0.75 + 4*step)/2}
+ {t0 + 24*6*tc - 12*tc} {0.9 - (-0.75 + 4*step)/2} {t0 + 24*6*tc - 12*tc + 1n} {0.9 - (-0.75 + 5*step)/2}
+ {t0 + 24*7*tc - 12*tc} {0.9 - (-0.75 + 5*step)/2} {t0 + 24*7*tc - 12*tc + 1n} {0.9 - (-0.75 + 6*step)/2}
+ {t0 + 24*8*tc - 12*tc} {0.9 - (-0.75 + 6*step)/2} {t0 + 24*8*tc - 12*tc + 1n} {0.9 - (-0.75 + 7*step)/2})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* Clock and reset through 50 ohm
vclk clk_s 0 pulse(0 {vdd} {0.5*tc} 100p 100p {0.5*tc - 100p} {tc})
rclk clk_s clk 50
vrst rst_n_s 0 pwl(0 0 {tc} 0 {tc + 100p} {vdd})
rrst rst_n_s rst_n 50

* Converter and its control
xcore vinp vinn vrefp vrefn vcm vcmc ibias ph1 ph1e ph2 rst clk_cmp
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp vdd 0 sar_core
xlogic clk rst_n cmp ph1 ph1e ph2 rst clk_cmp
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd_logic 0 sar_logic

.save v(vdd) v(vrefp) v(vrefn) v(vcm) v(vcmc) v(ibias) i(vdd) i(vrefp_meter) i(vrefn_meter)
+ i(vcm_meter) i(vcmc_meter) i(vbias_meter) v(valid) v(ph1) v(ph1e) v(rst) v(ph2) v(clk_cmp)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* Use KLU, which runs this array about 1.6 times faster than the default solver
.option klu
.tran 20p {tstop} 0 100p

.control
run

* Check the track state after reset
* Before the first frame samples, ph1, ph1e and rst are high and ph2 and clk_cmp low.
let t_track = 3*tc
meas tran reset_ph1 find v(ph1) at=$&t_track
meas tran reset_ph1e find v(ph1e) at=$&t_track
meas tran reset_rst find v(rst) at=$&t_track
meas tran reset_ph2 find v(ph2) at=$&t_track
meas tran reset_clk_cmp find v(clk_cmp) at=$&t_track
let reset_wrong = (reset_ph1 lt half) + (reset_ph1e lt half) + (reset_rst lt half) + (reset_ph2 gt half) + (reset_clk_cmp gt half)
echo "reset_wrong = $&reset_wrong"

* Read the codes of frames 1 to 8
* valid rises at edge 23 of each frame; frame 0 is the warm-up frame.
* A failed meas keeps its last value in a loop, so a frame whose valid edge is not later
* than the last one is written as missing, which the post refuses.
echo "* frame input code" > codes.txt
let t_last = 0
let frame = 1
while frame le 8
  let rise = frame + 1
  meas tran t_valid when v(valid)=$&half rise=$&rise
  let t_read = t_valid + tc/2
  if t_valid le t_last
    echo "$&frame missing valid" >> codes.txt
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
  let input = -0.75 + (frame - 1)*step
  echo "$&frame $&input $&value" >> codes.txt
  let frame = frame + 1
end

* Average the power into every supply pin over the eight frames
let t_from = t0 + 24*tc
let t_to = t0 + 24*9*tc
let p_total = -v(vdd)*i(vdd) + v(vrefp)*i(vrefp_meter) + v(vrefn)*i(vrefn_meter) + v(vcm)*i(vcm_meter) + v(vcmc)*i(vcmc_meter) + v(ibias)*i(vbias_meter)
meas tran p_avg avg p_total from=$&t_from to=$&t_to
let power_mw = p_avg*1e3
echo "power_mw = $&power_mw"
.endc
.end
