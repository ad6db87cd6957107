sar_adc conversion beside the bit-8 trial level and of a moving tone

.param rate=5e6
.param tc={1/(24*rate)}
.param frames=16

* Held inputs of frames 1 to 8, placed by tcl/convert_bench.tcl
.param in0=0 in1=0 in2=0 in3=0 in4=0 in5=0 in6=0 in7=0 in8=0

* Tone of 3 cycles in frames 9 to 16 at -1 dBFS of the 0.945 V nominal full scale
* It starts at edge 12 of frame 8. Frame 9 samples the rising slope 15 LSB above zero,
* where the tone moves 9.9 mV/ns, and frame 13, half a period later, the falling slope
* 15 LSB below zero. The sample is taken where ph1e falls, tco_ph1e after edge 2 of the
* frame, and edge 2 of frame 9 is at 221.5 tc. Before it starts, the tone source holds
* its first value, start, which the held inputs take off.
.param cycles=3
.param amplitude={0.945*pow(10, -1/20)}
.param tone_frequency={cycles*rate/8}
.param lead={asin(15*0.945/512/amplitude)}
.param t_first={221.5*tc + tco_ph1e + 50p}
.param t_switch={ta + 8*tf}
.param phase={(lead - 6.283185307*tone_frequency*(t_first - t_switch))*57.29577951}
.param start={amplitude*sin(phase/57.29577951)}
.param in9={start}
.include $ROOT/benches/held.inc

* Put the tone in series with each held input
vtone_p vinp_s held_p sin(0 {amplitude/2} {tone_frequency} {t_switch} 0 {phase})
vtone_n vinn_s held_n sin(0 {-amplitude/2} {tone_frequency} {t_switch} 0 {phase})

.include $ROOT/benches/conversion.inc
.end
