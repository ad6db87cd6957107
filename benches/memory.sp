sar_adc memory between samples

.param rate=5e6
.param tc={1/(24*rate)}
.param frames=8

* Inputs
* Each target is converted twice, once after a small step and once after a full-scale
* step of the other sign: +0.8 V after +0.75 V and after -0.9 V, then -0.8 V after
* -0.75 V and after +0.9 V. Frame 0 is the warm-up frame.
.param in0=0.75 in1=0.75 in2=0.8 in3=-0.9 in4=0.8 in5=-0.75 in6=-0.8 in7=0.9 in8=-0.8

.param start=0 in9={in8}
.include $ROOT/benches/held.inc
vjoin_p vinp_s held_p 0
vjoin_n vinn_s held_n 0
.include $ROOT/benches/conversion.inc
.end
