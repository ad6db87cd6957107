sar_adc memory between samples

.param rate=5e6
.param tc={1/(24*rate)}
.param frames=8

* Inputs
* Each target is converted twice, once after a small step and once after a full-scale
* step of the other sign: +0.8 V after +0.75 V and after -0.9 V, then -0.8 V after
* -0.75 V and after +0.9 V. Frame 0 is the warm-up frame.
.param in0=0.75 in1=0.75 in2=0.8 in3=-0.9 in4=0.8 in5=-0.75 in6=-0.8 in7=0.9 in8=-0.8

* Set input i at edge 12 of frame i - 1, with 1 ns edges
.param ta={3.5*tc + 12*tc}
.param tf={24*tc}
vinp_src vinp_s 0 pwl(0 {0.9 + in0/2}
+ {ta + 0*tf} {0.9 + in0/2} {ta + 0*tf + 1n} {0.9 + in1/2}
+ {ta + 1*tf} {0.9 + in1/2} {ta + 1*tf + 1n} {0.9 + in2/2}
+ {ta + 2*tf} {0.9 + in2/2} {ta + 2*tf + 1n} {0.9 + in3/2}
+ {ta + 3*tf} {0.9 + in3/2} {ta + 3*tf + 1n} {0.9 + in4/2}
+ {ta + 4*tf} {0.9 + in4/2} {ta + 4*tf + 1n} {0.9 + in5/2}
+ {ta + 5*tf} {0.9 + in5/2} {ta + 5*tf + 1n} {0.9 + in6/2}
+ {ta + 6*tf} {0.9 + in6/2} {ta + 6*tf + 1n} {0.9 + in7/2}
+ {ta + 7*tf} {0.9 + in7/2} {ta + 7*tf + 1n} {0.9 + in8/2})
vinn_src vinn_s 0 pwl(0 {0.9 - in0/2}
+ {ta + 0*tf} {0.9 - in0/2} {ta + 0*tf + 1n} {0.9 - in1/2}
+ {ta + 1*tf} {0.9 - in1/2} {ta + 1*tf + 1n} {0.9 - in2/2}
+ {ta + 2*tf} {0.9 - in2/2} {ta + 2*tf + 1n} {0.9 - in3/2}
+ {ta + 3*tf} {0.9 - in3/2} {ta + 3*tf + 1n} {0.9 - in4/2}
+ {ta + 4*tf} {0.9 - in4/2} {ta + 4*tf + 1n} {0.9 - in5/2}
+ {ta + 5*tf} {0.9 - in5/2} {ta + 5*tf + 1n} {0.9 - in6/2}
+ {ta + 6*tf} {0.9 - in6/2} {ta + 6*tf + 1n} {0.9 - in7/2}
+ {ta + 7*tf} {0.9 - in7/2} {ta + 7*tf + 1n} {0.9 - in8/2})

.include $ROOT/benches/conversion.inc
.end
