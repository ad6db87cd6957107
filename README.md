# sar_adc

`sar_adc` is a 10-bit, 5 MS/s fully differential successive-approximation ADC, hard IP on SKY130 (1.8 V devices) for the analog front end of a CMOS or CCD image sensor. The input is sampled on two MIM coupling capacitors that are kept apart from the sub-DAC, and the comparator decides the sign of the held input before the DAC moves. A 9-bit binary DAC per side then searches the magnitude with Vrefp or Vrefn, steered by that sign, so the array is one bit smaller than the resolution and no cycle is spent on the sign (signed successive approximation, after *Differential Capacitor-Coupled Successive Approximation ADC*, sections 3 and 4).

```
 vinp --TG(ph1)--+--||Cc||-- cmpp --+                          +--> cmp --> sar_ctrl (SystemVerilog)
 DAC+ top -TG(ph2)-+   PMOS(ph1e) to vcmc                     |        ph1 ph1e ph2 rst clk_cmp
                                    preamp -> StrongARM -> SR -+        up[8:0] dn[8:0]
 vinn --TG(ph1)--+--||Cc||-- cmpn --+                                   |
 DAC- top -TG(ph2)-+   PMOS(ph1e) to vcmc                               v
 cdac_half x2: 256..1 + dummy units, top reset to vcm (rst),        data[9:0], valid
 bottom plates to vrefp / vcm / vrefn (three-way, break-before-make)
```

The comparator nodes see cmpp - cmpn = alpha (Vx - VA), with alpha = Cc/(Cc + Cx), so `cmp` is taken from the comparator output that is high when cmpn > cmpp, meaning the held input is above the DAC level. The code is offset binary: 512 + m for a positive sign and 511 - m for a negative one.

## Blocks

| Block | File | Contents |
|---|---|---|
| `sampler` | `cells/sampler.spice` | LVT input gates on ph1, two 0.6 pF MIM coupling capacitors, LVT gates to the DAC tops on ph2 |
| `comparator` | `cells/comparator.spice` | LVT node switches to vcmc on ph1e, LVT preamp with res_high_po loads and a mirror tail from ibias, StrongARM latch, output latch |
| `cdac_half` | `cells/cdac_half.spice` | 9-bit binary MIM array plus dummy (512 units of 1.5 um), three-way bottom-plate switches with break-before-make drivers, LVT top-plate reset to vcm |
| `sar_core` | `cells/sar_core.spice` | the four leaves, kit inverters for every phase, estimated wire loads |
| `sar_ctrl` | `rtl/sar_ctrl.sv` | frame counter, sign-first SAR register, phases, output register |

## Pins

| Pin | Level | Bench source |
|---|---|---|
| vdd, vss | 1.8 V (1.62 to 1.98 V) | corner supply |
| vinp, vinn | 0.9 V common mode, differential input | ideal source through 50 ohm each |
| vrefp, vrefn | 1.4 V, 0.4 V | source, 10 ohm, 100 nF, then 1 nH and 0.5 ohm to the pin |
| vcm | 0.9 V | as vrefp |
| vcmc | 1.0 V | 100 ohm to 10 nF |
| ibias | 10 uA into the pin | current source with 1 Mohm in parallel |
| clk | 120 MHz at 5 MS/s (24 clocks a conversion) | 0 to vdd, 100 ps edges, 50 ohm, into a kit buffer |
| rst_n | active low | as clk |

## Results

Every figure below is from the schematic (first-cut transistors, estimated wire loads) and names the run that made it. `signoff run` is the whole sign-off; `signoff sim` runs one bench at one corner.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| convert_typical: error after best-fit offset and gain, eight held inputs, 5 MS/s | at most 1 LSB | 0.583 LSB | tt | `signoff run signoff/sar_adc.toml` |
| convert: the same at every corner | at most 1 LSB | 0.583 LSB worst (ss_cold 0.405, ss_hot 0.0, ff_hot 0.583) | four corners | `signoff run signoff/sar_adc.toml` |
| convert_10msps (stretch) | at most 1 LSB | 2.667 LSB worst, unmet (tt 1.333, ss_cold 2.667, ss_hot 1.25, ff_hot 0.583) | four corners | `signoff run signoff/sar_adc.toml` |
| power: every supply, reference, common mode and bias | at most 0.9 mW | 0.119 mW | tt | `signoff run signoff/sar_adc.toml` |
| comparator_resolve: 0.8 mV decision after a large opposite one | at most 6 ns | 0.493 ns (ss_cold), 0.474 ns (ss_hot), on the schematic; the row names the extracted comparator, which is not drawn yet | ss_cold, ss_hot | `signoff run signoff/sar_adc.toml` |
| offset_sigma: coupling block plus comparator, 30 seeds | at most 6 mV | 3.33 mV | tt | `signoff run signoff/sar_adc.toml` |
| dnl, missing_codes, sndr, agreement | | not built yet | | listed in `signoff/pending` |
| logic_bench, logic_reset, flow rows | | not built yet | | listed in `signoff/pending` |

Other figures of the same runs: the fitted gain error is +7.6 % at tt (the true full scale is Vref C_DAC/C_top, about 0.93 V), the offset is 0 LSB, and the track state holds after reset at every corner (`reset_wrong = 0`).

| Recorded run | Figure | Run |
|---|---|---|
| sampler distortion, -1 dBFS tone at 1879/4096 of 5 MS/s | HD3 -87.6 dBc and SNDR 85.2 dB at tt; HD3 -62.2 dBc and SNDR 59.5 dB at ss_cold, above the -64 dBc budget limit | `make record-sampler` |
| DAC half settling in one clock | at most 0.016 LSB of residue at tt, ss_cold and ss_hot | `make record-cdac` |
| switch on-resistance | see `doc/records/switch_ron.rst` | `make record-ron` |
| comparator preamp gain | 6.13 (ff_hot) to 9.78 (ss_cold), node capacitance 85 to 91 fF | `make record-comparator` |

Run times, one ngspice thread per run: the conversion deck takes 4 to 5 minutes at 5 MS/s, the comparator deck about 3 s, and one offset sample about 70 s, over the 30 s aimed at. On 8 cores, one whole `.ci/run` on a clean clone with an empty HOME took 7 min 43 s, of which the specification rows of `signoff run signoff/sar_adc.toml` took 449 s.

## Running it

You need the tools of this machine: ngspice 45 with d_cosim, Verilator, Tcl 8.6 with tcllib, the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`, which is installed on the machine and is not part of this project. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Two commands do everything:

```
make convert   # build the control library, convert the eight held inputs at typical, print codes, error and power
make check     # run the measurement tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs what is missing, builds from source and calls `make check`.

Recorded runs outside sign-off are make targets, each written up in `doc/records/`:

| Target | Run | Record |
|---|---|---|
| `make record-sampler` | sampler distortion, -1 dBFS tone at 1879/4096 of the rate, tt and ss_cold | `doc/records/sampler_tone.rst` |
| `make record-cdac` | DAC half settling, tt, ss_cold, ss_hot | `doc/records/cdac_settle.rst` |
| `make record-ron` | on-resistance of every switch, tt, ss_cold, ss_hot | `doc/records/switch_ron.rst` |
| `make record-comparator` | comparator operating point, preamp gain, node capacitance, four corners | `doc/records/comparator_op.rst` |

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which `signoff run` prints. The design review and its coverage are in `doc/design_review.rst`, and each design failure with its cause and fix is in `doc/failures.rst`.
