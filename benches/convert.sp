sar_adc conversion of eight held inputs

.param rate=5e6
.param tc={1/(24*rate)}
.param frames=8

* Eight inputs from -0.75 V to +0.75 V in equal steps, the first also in the warm-up frame
.param step={1.5/7}
.param in0=-0.75 in1=-0.75 in2={-0.75 + step} in3={-0.75 + 2*step} in4={-0.75 + 3*step}
+ in5={-0.75 + 4*step} in6={-0.75 + 5*step} in7={-0.75 + 6*step} in8=0.75

.param start=0 in9={in8}
.include $ROOT/benches/held.inc
vjoin_p vinp_s held_p 0
vjoin_n vinn_s held_n 0
.include $ROOT/benches/conversion.inc
.end
