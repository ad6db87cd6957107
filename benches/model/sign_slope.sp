sar_adc sign threshold of a moving input, for the model

.param rate=5e6
.param tc={1/(24*rate)}
.param level=0
.param slope=12e6
.csparam tc={tc}
.csparam half={vdd/2}
.include $ROOT/cells/sar_core.spice
.include $ROOT/benches/sar_ctrl.inc
.include $ROOT/benches/sources.inc

* Input ramp through the sample
* The difference passes level at the sample with the given slope, that of the -1 dBFS
* tone near 2.29 MHz at zero. It ramps from 6 ns before the sample, about five time
* constants of node X through the ph1e switch, to 10 ns after, past the ph1 fall.
.param before=6n after=10n
vinp_src vinp_s 0 pwl(0 {0.9 + (level - slope*before)/2} {t_sample - before} {0.9 + (level - slope*before)/2}
+ {t_sample + after} {0.9 + (level + slope*after)/2})
vinn_src vinn_s 0 pwl(0 {0.9 - (level - slope*before)/2} {t_sample - before} {0.9 - (level - slope*before)/2}
+ {t_sample + after} {0.9 - (level + slope*after)/2})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

.include $ROOT/benches/sign_frame.inc

.save v(cmp)
.option klu

.control
* Search the level at the sample at which the sign flips, for each slope
* Ten halvings of the 80 mV window leave a bracket of 78 uV. cmp high means the held
* input is above zero, so the threshold lies below.
echo "* slope_v_per_s threshold_v" > sign_slope.txt
let t_stop = 3.5*tc
foreach slope 12e6 -12e6
  alterparam slope = $slope
  let low = -0.04
  let high = 0.04
  let passes = 0
  while passes lt 10
    let middle = (low + high)/2
    alterparam level = $&middle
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
  let threshold = (low + high)/2
  echo "$slope $&threshold" >> sign_slope.txt
end
.endc
.end
