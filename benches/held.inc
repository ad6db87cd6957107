* Held inputs, one per frame

* The deck sets in0 to in8 before including this file. Frame i (1 to 8) converts in<i>,
* set at edge 12 of frame i - 1 with 1 ns edges, and the warm-up frame 0 converts in0.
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
