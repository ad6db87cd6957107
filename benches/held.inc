* Held inputs, one per frame

* The deck sets in0 to in9 and start before including this file, and joins held_p and
* held_n to the inputs. Frame i (1 to 8) converts in<i> less start, set at edge 12 of
* frame i - 1 with 1 ns edges, the warm-up frame 0 converts in0 and in9 follows at edge 12
* of frame 8.
.param ta={3.5*tc + 12*tc}
.param tf={24*tc}
vheld_p held_p 0 pwl(0 {0.9 + (in0 - start)/2}
+ {ta + 0*tf} {0.9 + (in0 - start)/2} {ta + 0*tf + 1n} {0.9 + (in1 - start)/2}
+ {ta + 1*tf} {0.9 + (in1 - start)/2} {ta + 1*tf + 1n} {0.9 + (in2 - start)/2}
+ {ta + 2*tf} {0.9 + (in2 - start)/2} {ta + 2*tf + 1n} {0.9 + (in3 - start)/2}
+ {ta + 3*tf} {0.9 + (in3 - start)/2} {ta + 3*tf + 1n} {0.9 + (in4 - start)/2}
+ {ta + 4*tf} {0.9 + (in4 - start)/2} {ta + 4*tf + 1n} {0.9 + (in5 - start)/2}
+ {ta + 5*tf} {0.9 + (in5 - start)/2} {ta + 5*tf + 1n} {0.9 + (in6 - start)/2}
+ {ta + 6*tf} {0.9 + (in6 - start)/2} {ta + 6*tf + 1n} {0.9 + (in7 - start)/2}
+ {ta + 7*tf} {0.9 + (in7 - start)/2} {ta + 7*tf + 1n} {0.9 + (in8 - start)/2}
+ {ta + 8*tf} {0.9 + (in8 - start)/2} {ta + 8*tf + 1n} {0.9 + (in9 - start)/2})
vheld_n held_n 0 pwl(0 {0.9 - (in0 - start)/2}
+ {ta + 0*tf} {0.9 - (in0 - start)/2} {ta + 0*tf + 1n} {0.9 - (in1 - start)/2}
+ {ta + 1*tf} {0.9 - (in1 - start)/2} {ta + 1*tf + 1n} {0.9 - (in2 - start)/2}
+ {ta + 2*tf} {0.9 - (in2 - start)/2} {ta + 2*tf + 1n} {0.9 - (in3 - start)/2}
+ {ta + 3*tf} {0.9 - (in3 - start)/2} {ta + 3*tf + 1n} {0.9 - (in4 - start)/2}
+ {ta + 4*tf} {0.9 - (in4 - start)/2} {ta + 4*tf + 1n} {0.9 - (in5 - start)/2}
+ {ta + 5*tf} {0.9 - (in5 - start)/2} {ta + 5*tf + 1n} {0.9 - (in6 - start)/2}
+ {ta + 6*tf} {0.9 - (in6 - start)/2} {ta + 6*tf + 1n} {0.9 - (in7 - start)/2}
+ {ta + 7*tf} {0.9 - (in7 - start)/2} {ta + 7*tf + 1n} {0.9 - (in8 - start)/2}
+ {ta + 8*tf} {0.9 - (in8 - start)/2} {ta + 8*tf + 1n} {0.9 - (in9 - start)/2})
