sar_adc conversion of a tone with samples just past its zero crossings

.param rate=5e6
.param tc={1/(24*rate)}
.param frames=8

* Tone of 3 cycles in the 8 converted frames at -1 dBFS of the 0.945 V nominal full scale
* Frame 1 samples the rising slope 15 LSB above zero, where the tone moves 9.9 mV/ns, and
* frame 5, half a period later, the falling slope 15 LSB below zero. The sample is taken
* where ph1e falls, tco_ph1e after edge 2 of the frame, and edge 2 of frame 1 is at
* 29.5 tc.
.param cycles=3
.param amplitude={0.945*pow(10, -1/20)}
.param tone={cycles*rate/frames}
.param lead={asin(15*0.945/512/amplitude)}
.param t_first={29.5*tc + tco_ph1e + 50p}
.param phase={(lead - 6.283185307*tone*t_first)*57.29577951}
vinp_src vinp_s 0 sin(0.9 {amplitude/2} {tone} 0 0 {phase})
vinn_src vinn_s 0 sin(0.9 {-amplitude/2} {tone} 0 0 {phase})

.include $ROOT/benches/conversion.inc
.end
