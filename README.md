# sar_adc

`sar_adc` is a 10-bit, 5 MS/s fully differential successive-approximation ADC, hard IP on SKY130 (1.8 V devices) for the analog front end of a CMOS or CCD image sensor. The input is sampled on two MIM coupling capacitors that are kept apart from the sub-DAC, and the comparator decides the sign of the held input before the DAC moves. A 9-bit binary DAC per side then searches the magnitude with Vrefp or Vrefn, steered by that sign, so the array is one bit smaller than the resolution and no cycle is spent on the sign (signed successive approximation, after *Differential Capacitor-Coupled Successive Approximation ADC*, sections 3 and 4).

```
 vinp --TG(ph1)--+--||Cc||-- cmpp --PMOS(conn)--+              +--> cmp --> sar_ctrl (SystemVerilog)
 DAC+ top -TG(ph2)-+   PMOS(ph1e) to vcmc        |              |        ph1 ph1e ph2 rst cmp_en
                                    preamp -> StrongARM -> SR -+        up[8:0] dn[8:0]
 vinn --TG(ph1)--+--||Cc||-- cmpn --PMOS(conn)--+                       |
 DAC- top -TG(ph2)-+   PMOS(ph1e) to vcmc                               v
 cdac_half x2: 256..1 + dummy units, top reset to vcm (rst),        data[9:0], valid
 bottom plates to vrefp / vcm / vrefn (three-way, break-before-make)
```

The comparator nodes see cmpp - cmpn = alpha (Vx - VA), with alpha = Cc/(Cc + Cx), so `cmp` is taken from the comparator output that is high when cmpn > cmpp, meaning the held input is above the DAC level. The code is offset binary: 512 + m for a positive sign and 511 - m for a negative one. The preamp gates are parted from cmpp and cmpn from the end of tracking until the top reset has opened, so the nonlinear gate charge of the steered pair at the far excursion of the nodes is never frozen into the DAC top.

## Blocks

| Block | File | Contents |
|---|---|---|
| `sampler` | `cells/sampler.spice` | LVT input gates on ph1, two 0.6 pF MIM coupling capacitors, LVT gates to the DAC tops on ph2 |
| `comparator` | `cells/comparator.spice`, drawn by `layout/comparator.tcl` | LVT node switches to vcmc on ph1e, LVT preamp connection switches on conn_b, LVT preamp with res_high_po_1p41 loads and a mirror tail from ibias, StrongARM latch, output latch; drawn in Magic with a cross-quad preamp pair and interdigitated loads (`doc/comparator_layout.png`) |
| `cdac_half` | `cells/cdac_half.spice` | 9-bit binary MIM array plus dummy (512 units of 1.5 um), three-way bottom-plate switches with break-before-make drivers, LVT top-plate reset to vcm |
| `sar_core` | `cells/sar_core.spice` | the four leaves, kit inverters for every phase, a kit NOR for conn_b (ph1e or the opened top reset), a kit flip-flop (`dfxtp_4`) that turns `cmp_en` into clk_cmp on the falling edge of the clock pin through a kit `clkinv_2`, estimated wire loads |
| `sar_ctrl` | `rtl/sar_ctrl.sv`, through the OpenROAD flow by `flow/flow.tcl` | frame counter, sign-first SAR register with clock gates, phases, comparator clock enable (set on the rising edge), output register |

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

Bring vdd up before, or together with, vrefp, vrefn, vcm, vcmc and the inputs, and never drive those pins above vdd. Their switches are PMOS devices whose bulk is vdd, so a pin driven while vdd is still low forward-biases their junctions into the n-well and is clamped about a diode above vdd.

## Results

Every figure below names the run that made it. The comparator is simulated from its drawn layout, extracted (capacitance only), in every transistor row; the sampler, the DAC halves, the kit cells and the wire loads of `sar_core` are still schematics with estimated wires, so the sign-off table marks the rows as met on the schematic. The logic reaches the transistor benches through d_cosim bridges that delay each group of outputs by its own clock-to-output at the flow's slow corner, with each port loaded by what its pin drives in `sar_core` (`cmp_en` 1.77 ns after the rising edge, ph1 2.45 and rst 2.41 ns after the falling edge, ph1e 2.70, ph2 1.84, up and dn 2.82 ns after the rising edge; `doc/records/flow.rst`), at every corner. `signoff run` is the whole sign-off; `signoff sim` runs one bench at one corner. The figures are those of one `.ci/run` on a clean clone of commit beaecb3 with an empty HOME.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| convert_typical: error after best-fit offset and gain, eight held inputs, 5 MS/s | at most 1 LSB | 0.583 LSB | tt | `signoff run signoff/sar_adc.toml` |
| convert: the same at every corner | at most 1 LSB | 0.583 LSB worst (tt 0.583, ss_cold 0.465, ss_hot 0.000, ff_hot 0.393, ff_low_hot 0.488) | five corners | `signoff run signoff/sar_adc.toml` (one corner: `signoff sim signoff/sar_adc.toml convert --corner C`) |
| convert_10msps (stretch) | at most 1 LSB | 4.035 LSB worst, unmet at tt and ss_hot (tt 2.452, ss_cold 0.655, ss_hot 4.035, ff_hot 0.464, ff_low_hot 0.464); at 10 MS/s the preamp rejoins the nodes 0.8 to 1.2 ns before the sign clock | five corners | `signoff run signoff/sar_adc.toml` |
| power: every supply, reference, common mode and bias | at most 0.9 mW | 0.124 mW, and 0.169 mW of logic from the flow's estimate (fast corner, 120 MHz, activity 0.1), 0.293 mW in all | tt | `signoff run signoff/sar_adc.toml`; the flow bench |
| moving (project row): -1 dBFS tone of 3 cycles in 8 frames, samples 15 LSB from zero just after a crossing on each slope, worst error after a sine fit | at most 1 LSB | 0.828 LSB worst (tt 0.544, ss_cold 0.499, ss_hot 0.346, ff_hot 0.468, ff_low_hot 0.828) | five corners | `signoff run signoff/sar_adc.toml` |
| moving_sign (project row): codes of the moving tone on the wrong side of mid-scale | none | none at any corner | five corners | the same runs |
| bit8_trial (project row): inputs 3 and 6 LSB either side of the bit-8 trial level of each sign, against the line of the conversion row's inputs | at most 1 LSB | 0.5 LSB at every corner | five corners | the same runs |
| comparator_resolve: 0.8 mV decision after a large opposite one, extracted | at most 6 ns | 1.02 ns worst (ss_cold 1.00 and 1.02, ss_hot 0.88 and 0.91) | ss_cold, ss_hot | `signoff run signoff/comparator.toml` and `signoff run signoff/sar_adc.toml` |
| comparator_frame (project row): the same decision within the time the frame gives the comparator before the logic captures cmp | at most 2.0 ns | 1.04 ns worst | ss_cold, ss_hot | `signoff run signoff/comparator.toml` |
| offset_sigma: coupling block plus comparator, 30 seeds, phases at the logic's delays | at most 6 mV | 2.60 mV with the drawn comparator | tt | `signoff run signoff/sar_adc.toml` |
| memory (project row): the same input after a small step and after a full-scale step of the other sign | at most 0.5 LSB | 0.007 LSB worst (ss_cold 0.002, ss_hot 0.007) | ss_cold, ss_hot | `signoff run signoff/sar_adc.toml` |
| dnl: model, code density of a 65536-point ramp with noise | at most 0.7 LSB | 0.274 LSB worst (tt 0.163, ss_cold 0.181, ss_hot 0.179, ff_hot 0.235, ff_low_hot 0.274); the model does not carry the whole threshold shift of the bit-8 decision after the sign decision, so at the slow corners, most at ss_hot, codes 255, 256, 767 and 768 are wider and narrower on transistors than this DNL | five corners | `signoff run signoff/sar_adc.toml` (one corner: `signoff sim signoff/sar_adc.toml model --corner C`) |
| missing_codes: model, the same ramp | none | none at any corner | five corners | the same runs |
| sndr: model, -1 dBFS tone at 1879/4096 of the rate, 4096 points | at least 56 dB | 59.03 dB worst (tt 59.77, ss_cold 59.28, ss_hot 59.49, ff_hot 59.19, ff_low_hot 59.03); the model carries no leakage drift, which at ff_low_hot it would need (`signoff/pending`) | five corners | the same runs |
| sndr_stretch (stretch) | at least 59 dB | 59.03 dB worst, met | five corners | the same runs |
| agreement: model against transistor codes, eight held inputs, noise off | at most 1 LSB | 1 LSB worst (tt 0, ss_cold 0, ss_hot 0, ff_hot 0, ff_low_hot 1) | five corners | the same runs |
| logic_bench: failed checks of the self-checking logic bench | none | none | Icarus, no corner | `signoff run signoff/sar_adc.toml` (alone: `signoff sim signoff/sar_adc.toml logic --corner tt`) |
| logic_reset: outputs unknown after reset | none | none | Icarus, no corner | the same run |
| flow_route: detailed-route violations, stock OpenROAD flow | none | none | slow and fast | `signoff run signoff/sar_adc.toml` (alone: `signoff sim signoff/sar_adc.toml flow --corner tt`) |
| flow_antenna: antenna violations | none | none | slow and fast | the same run |
| flow_setup: worst setup slack, 5 % derate | at least 0 ns | 0.0922 ns at the slow corner (cmp to `dn[6]`, with cmp 1.05 x 1.14 ns + 2.0 ns after the falling edge) | slow and fast | the same run |
| flow_hold: worst hold slack, 5 % derate | at least 0 ns | 0.0694 ns at the fast corner | slow and fast | the same run |

Other figures of the same runs: the fitted gain error of the conversion row is 4.5 % to 7.3 % over the five corners (5.65 % at tt), its offset is at most 0.4 LSB, and the track state holds after reset at every corner (`reset_wrong = 0`). The comparator clock rises half a clock after the rising edge that moves the DAC lines, 0.28 ns after the falling clock edge at tt and 0.47 ns at ss_cold (schematic, the model bench's decision runs). In the first converted frame the preamp rejoins the comparator nodes 5.0 to 5.3 ns before the sign clock and the DAC lines of bit 8 arrive 9.8 to 10.1 ns before its clock, at every corner (the conversion bench's `rejoin_to_sign_ns` and `lines_to_bit8_ns`). The drawn comparator with its switches takes 2290 um2. Traced by device group on the coupling block and comparator alone, the first drawing of the comparator had an offset sigma of 3.15 mV against 2.18 mV on the schematic, most of the rise being the latch stage's, whose latch decided in 261 ps against 147 ps with about 10 fF of wiring on each latch node. The latch is redrawn with 6.7 fF, and decides in 229 ps with 2.86 mV (`make record-offset`, `doc/records/offset_trace.rst`).

`make record-late` is of the present design. The other recorded runs in this table were made before the comparator clock moved to the falling edge, and all but `make record-offset` and `make record-stretch` before it moved into `sar_core` and the comparator's latch was redrawn. None of them has been rerun since.

| Recorded run | Figure | Run |
|---|---|---|
| the conversion bench with up and dn 0.3 ns later than the flow gives them | every row of the bench met at every corner: conversion 0.583 LSB, moving tone 0.828 LSB and no wrong sign, bit-8 trials 0.5 LSB worst (schematic) | `make record-late` (`doc/records/late.rst`) |
| full-range transfer, 17 inputs over +-0.9 V | bow 0.02 to 0.14 LSB and gain error 4.3 % to 7.8 % at every corner and crossing, except a bow of 0.30 LSB at ff, 1.62 V, 125 C (leakage); full scale +-0.93 V to +-0.96 V (extracted comparator) | `make record-transfer` |
| mismatch of the whole converter, 10 seeds | every seed within 1 LSB (0.583 LSB worst), gain error 5.60 % to 5.73 %, offset -2.5 to +2.4 LSB (extracted comparator) | `signoff sim benches/records.toml convert --corner tt --samples 10 --at trials=0` |
| sampler distortion, -1 dBFS tone near 2.3 MHz, previous sample on the plates | HD3 -85.2 dBc at tt, -65.5 dBc at ss_cold and -64.0 dBc at ff, 1.62 V, 125 C, against the -70 dBc target, unmet and listed (extracted comparator) | `make record-sampler` |
| model with capacitor mismatch, 30 seeds | see `doc/records/model.rst` | `make record-model-mismatch` |
| leakage of the floating nodes at ff, 1.62 V, 125 C | 22.2 LSB over one conversion with the top at 1.4 V, against 0.25 LSB (extracted comparator) | `make record-leakage` |
| DAC half settling in one clock | at most 0.011 LSB of residue at every corner and crossing run (schematic) | `make record-cdac` |
| switch on-resistance | ph1e switch 1.83 kohm at ss_cold (schematic); see `doc/records/switch_ron.rst` | `make record-ron` |
| comparator preamp | gain 5.70 (low R) to 9.16, node capacitance 100 to 106 fF (schematic) | `make record-comparator` |

### Leakage at fast, hot and low supply

At ff, 1.62 V and 125 C (fast devices at the lowest supply and the highest temperature that the specification allows) the LVT PMOS devices on the floating DAC top, on node X and at the sampler input leak, and a conversion is undisturbed only for differential inputs within +-0.62 V there. Beyond that, points of the transfer record near the ends of the range lie 0.3 LSB off the line. An input that changes during a conversion at this crossing was not run. At 1.98 V (the ff_hot corner) and at every slower corner the full range converts. This is not mended and is listed in `signoff/pending`.

### Run times

One ngspice thread per run. The whole `.ci/run` on a clean clone of commit beaecb3 with an empty HOME, which had the 8 cores of this machine to itself, took 51 min 40 s of wall time and 267 core-minutes of CPU time (15921 s user and 92 s system, every simulation included). The same run of commit 30dbd97, which changed documents, comments and the placement of given parameters in the conversion command, took 61 min 23 s and 335 core-minutes (20014 s user and 111 s system), with the same figures. The same run of commit 2109974, which changed documents, plots and how the conversion command reads its deck's figures, took 36 min 12 s and 197 core-minutes (11729 s user and 80 s system), with the same figures again; there the specification rows took 1185 s and the faults 818 s. In the run of beaecb3 the specification rows of `signoff run signoff/sar_adc.toml` took 1453 s and its four planted faults 1393 s, most of it the DAC fault, which reruns the model bench at the five corners. In the model bench each corner runs the chain deck for 290 s to 370 s, the threshold and sign-slope searches for about 100 s each, and its own transistor conversion of the eight held inputs, and the conversion bench runs the row in 250 s to 280 s and the bit-8 trials with the moving tone in 470 s to 610 s, each beside other runs. Both figures miss their aims: 30 minutes of wall time on 8 cores, and 150 core-minutes of CPU time, which a CI machine of two cores needs to end within its 120 minutes. They are listed in `signoff/pending`.

## Running it

You need the tools of this machine: ngspice 45 with d_cosim, Verilator, Icarus Verilog 13 (the model and the logic benches use its `real` ports), Yosys and OpenROAD with the stock flow under `FLOW_HOME`, Magic, Tcl 8.6 with tcllib, the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`, which is installed on the machine and is not part of this project. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off; `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Two commands do everything:

```
make convert   # build the control library, draw the comparator, convert the eight held inputs at typical, print codes, error and power
make check     # run the measurement tests, draw the comparator, then signoff run on every configuration in signoff/
```

`.ci/run` installs what is missing and runs these two commands in their order on the fresh clone, `make convert` and then `make check`.

Recorded runs outside sign-off are make targets, each written up in `doc/records/`:

| Target | Run | Record |
|---|---|---|
| `make record-sampler` | sampler distortion, -1 dBFS tone, tt, ss_cold and ff at 1.62 V, 125 C | `doc/records/sampler_tone.rst` |
| `make record-cdac` | DAC half settling, tt, ss_cold, ss_hot | `doc/records/cdac_settle.rst` |
| `make record-ron` | on-resistance of every switch, tt, ss_cold, ss_hot | `doc/records/switch_ron.rst` |
| `make record-comparator` | comparator operating point, preamp gain, node capacitance, four corners | `doc/records/comparator_op.rst` |
| `make record-transfer` | full-range transfer on the drawn comparator, four corners and four crossings, and its plot `doc/transfer_bow.png` | `doc/records/transfer.rst` |
| `make record-diagnostic` | the two bow-search decks, written from the cells by `tcl/diagnostic.tcl`, at tt | `doc/records/transfer.rst` |
| `make record-leakage` | leakage of the floating nodes, ff, 1.62 V, 125 C | `doc/records/leakage.rst` |
| `make record-model-mismatch` | the model bench at tt, then the model with 30 capacitor mismatch seeds | `doc/records/model.rst` |
| `make record-datasheet` | the model at tt and ss_cold, the comparator decision sweep at tt and ss_cold, and the datasheet plots | `doc/datasheet.rst` |
| `make record-crossings` | on-resistance, settling and comparator at the four crossings | `doc/records/crossings.rst` |
| `make record-offset` | offset sigma of the coupling block and comparator by device group, and the preamp gain at the decision, on the drawn and the schematic comparator, tt | `doc/records/offset_trace.rst` |
| `make record-stretch` | the 10 MS/s conversion at tt with the reset and DAC bridge delays cut | `doc/records/stretch.rst` |
| `make record-late` | the conversion bench at every corner with up and dn 0.3 ns later than the flow's slow corner gives them | `doc/records/late.rst` |
| `signoff sim benches/records.toml convert --corner tt --samples 10 --at trials=0` | the conversion row with 10 fixed mismatch seeds | `doc/records/mismatch.rst` |

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which `signoff run` prints. The design review and its coverage are in `doc/design_review.rst`, and each design failure with its cause and fix is in `doc/failures.rst`.
