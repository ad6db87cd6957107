sar_adc conversion beside the bit-8 trial level

.param rate=5e6
.param tc={1/(24*rate)}
.param frames=8

* Inputs, placed by tcl/bit8_bench.tcl from the conversion row's best-fit line
.param in0=0 in1=0 in2=0 in3=0 in4=0 in5=0 in6=0 in7=0 in8=0

.include $ROOT/benches/held.inc
.include $ROOT/benches/conversion.inc
.end
