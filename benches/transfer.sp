sar_adc transfer over the full input range

.param rate=5e6
.param tc={1/(24*rate)}
.param frames=17

* Inputs
* Seventeen inputs from -0.9 V to +0.9 V in rising order, so that each step is small and
* the memory of the previous sample stays out of the transfer. Frame 0 is the warm-up frame.

.param step={1.8/16}

* Set input i at edge 12 of frame i - 1, with 1 ns edges
.param ta={3.5*tc + 12*tc}
.param tf={24*tc}

vinp_src vinp_s 0 pwl(0 {0.9 + (-0.9)/2}
+ {ta + 1*tf} {0.9 + (-0.9 + 0*step)/2} {ta + 1*tf + 1n} {0.9 + (-0.9 + 1*step)/2}
+ {ta + 2*tf} {0.9 + (-0.9 + 1*step)/2} {ta + 2*tf + 1n} {0.9 + (-0.9 + 2*step)/2}
+ {ta + 3*tf} {0.9 + (-0.9 + 2*step)/2} {ta + 3*tf + 1n} {0.9 + (-0.9 + 3*step)/2}
+ {ta + 4*tf} {0.9 + (-0.9 + 3*step)/2} {ta + 4*tf + 1n} {0.9 + (-0.9 + 4*step)/2}
+ {ta + 5*tf} {0.9 + (-0.9 + 4*step)/2} {ta + 5*tf + 1n} {0.9 + (-0.9 + 5*step)/2}
+ {ta + 6*tf} {0.9 + (-0.9 + 5*step)/2} {ta + 6*tf + 1n} {0.9 + (-0.9 + 6*step)/2}
+ {ta + 7*tf} {0.9 + (-0.9 + 6*step)/2} {ta + 7*tf + 1n} {0.9 + (-0.9 + 7*step)/2}
+ {ta + 8*tf} {0.9 + (-0.9 + 7*step)/2} {ta + 8*tf + 1n} {0.9 + (-0.9 + 8*step)/2}
+ {ta + 9*tf} {0.9 + (-0.9 + 8*step)/2} {ta + 9*tf + 1n} {0.9 + (-0.9 + 9*step)/2}
+ {ta + 10*tf} {0.9 + (-0.9 + 9*step)/2} {ta + 10*tf + 1n} {0.9 + (-0.9 + 10*step)/2}
+ {ta + 11*tf} {0.9 + (-0.9 + 10*step)/2} {ta + 11*tf + 1n} {0.9 + (-0.9 + 11*step)/2}
+ {ta + 12*tf} {0.9 + (-0.9 + 11*step)/2} {ta + 12*tf + 1n} {0.9 + (-0.9 + 12*step)/2}
+ {ta + 13*tf} {0.9 + (-0.9 + 12*step)/2} {ta + 13*tf + 1n} {0.9 + (-0.9 + 13*step)/2}
+ {ta + 14*tf} {0.9 + (-0.9 + 13*step)/2} {ta + 14*tf + 1n} {0.9 + (-0.9 + 14*step)/2}
+ {ta + 15*tf} {0.9 + (-0.9 + 14*step)/2} {ta + 15*tf + 1n} {0.9 + (-0.9 + 15*step)/2}
+ {ta + 16*tf} {0.9 + (-0.9 + 15*step)/2} {ta + 16*tf + 1n} {0.9 + (-0.9 + 16*step)/2})

vinn_src vinn_s 0 pwl(0 {0.9 - (-0.9)/2}
+ {ta + 1*tf} {0.9 - (-0.9 + 0*step)/2} {ta + 1*tf + 1n} {0.9 - (-0.9 + 1*step)/2}
+ {ta + 2*tf} {0.9 - (-0.9 + 1*step)/2} {ta + 2*tf + 1n} {0.9 - (-0.9 + 2*step)/2}
+ {ta + 3*tf} {0.9 - (-0.9 + 2*step)/2} {ta + 3*tf + 1n} {0.9 - (-0.9 + 3*step)/2}
+ {ta + 4*tf} {0.9 - (-0.9 + 3*step)/2} {ta + 4*tf + 1n} {0.9 - (-0.9 + 4*step)/2}
+ {ta + 5*tf} {0.9 - (-0.9 + 4*step)/2} {ta + 5*tf + 1n} {0.9 - (-0.9 + 5*step)/2}
+ {ta + 6*tf} {0.9 - (-0.9 + 5*step)/2} {ta + 6*tf + 1n} {0.9 - (-0.9 + 6*step)/2}
+ {ta + 7*tf} {0.9 - (-0.9 + 6*step)/2} {ta + 7*tf + 1n} {0.9 - (-0.9 + 7*step)/2}
+ {ta + 8*tf} {0.9 - (-0.9 + 7*step)/2} {ta + 8*tf + 1n} {0.9 - (-0.9 + 8*step)/2}
+ {ta + 9*tf} {0.9 - (-0.9 + 8*step)/2} {ta + 9*tf + 1n} {0.9 - (-0.9 + 9*step)/2}
+ {ta + 10*tf} {0.9 - (-0.9 + 9*step)/2} {ta + 10*tf + 1n} {0.9 - (-0.9 + 10*step)/2}
+ {ta + 11*tf} {0.9 - (-0.9 + 10*step)/2} {ta + 11*tf + 1n} {0.9 - (-0.9 + 11*step)/2}
+ {ta + 12*tf} {0.9 - (-0.9 + 11*step)/2} {ta + 12*tf + 1n} {0.9 - (-0.9 + 12*step)/2}
+ {ta + 13*tf} {0.9 - (-0.9 + 12*step)/2} {ta + 13*tf + 1n} {0.9 - (-0.9 + 13*step)/2}
+ {ta + 14*tf} {0.9 - (-0.9 + 13*step)/2} {ta + 14*tf + 1n} {0.9 - (-0.9 + 14*step)/2}
+ {ta + 15*tf} {0.9 - (-0.9 + 14*step)/2} {ta + 15*tf + 1n} {0.9 - (-0.9 + 15*step)/2}
+ {ta + 16*tf} {0.9 - (-0.9 + 15*step)/2} {ta + 16*tf + 1n} {0.9 - (-0.9 + 16*step)/2})

.include $ROOT/benches/conversion.inc
.end
