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

.include $ROOT/benches/sign_frame.inc

.save v(cmp)
.option klu

.control
* Search the input at which the sign decision flips
* Eleven halvings of the 80 mV window leave a bracket of 39 uV.
* cmp high means the held input is above the DAC level, so the threshold lies below.
let low = -0.04
let high = 0.04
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
