sar_adc conversion of eight held inputs

.param rate=5e6
.param tc={1/(24*rate)}
.param frames=8
.param step={1.5/7}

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

.include $ROOT/benches/conversion.inc
.end
