# Squill

Squill is a spectroscopy channel for X-ray detector readout chips in IHP SG13G2. It serves silicon drift
detectors with charge preamplifiers. A semi-Gaussian shaper of 0.5 us peaking time feeds an offset-free
three-phase peak stretcher, which holds each photon's peak at the output within 0.5% of a 1.2 V full scale
(120 uV per electron, 10000 electrons at full scale). A fast CR-RC² shaper and a continuous-time discriminator
trigger a SystemVerilog sequencer, which drives the track, write and read phases of the stretcher and discards
pulses that pile up. The analog path uses 3.3 V sg13_hv devices, rppd resistors and cap_cmim capacitors, and the
logic runs on 1.2 V sg13g2 standard cells.

```
 IN ──┬─ CIN ─ S1 CR ─ S2 pole ─ S3 MFB ─ S4 MFB ── SHOUT ─ stretcher ⇄ buffer ── OUT
      │        └──── TRIM[2:0] scales every time-constant capacitor ─────┘  ▲
      └─ CFIN ─ fast CR-RC² ─ discriminator ─ level down ─┐       TRK WR RD │
                                                          ▼                 │
      CLK RST_N READ_REQ ──────────────────────────▶ sequencer ─ level up ─┘
                                                          └─▶ VALID TRIG_OUT PILEUP
```

## Results

The table comes from whole `.ci/run`s on clean clones of commits 1f167f8 and 5141591 with an empty HOME, which
gave the same figures. In both, `signoff run` ended in SIGNOFF PASS for signoff/stretcher.toml and in SIGNOFF OPEN
for signoff/squill.toml, because the stability row is missed and stands in signoff/pending. The source column says where each figure comes from. "Extracted stretcher" means the channel's transistors with the stretcher core taken
from its capacitance-only extraction and every other block from its schematic with kit wire loads (cparasitic),
which signoff labels "schematic" because those blocks are not drawn. The sequencer RTL runs in d_cosim in every
whole-channel bench. A figure with seeds is the worst seed.

| Row | Limit | Typ | Worst (corner) | Source |
|---|---|---|---|---|
| channel_typ, gain | 114 to 126 uV/e | 119.82 | 119.82 (typ) | extracted stretcher |
| channel, gain | 114 to 126 uV/e | 119.82 | 119.73 (slow_cold) to 120.07 (fast_hot) | extracted stretcher |
| peaking_time, after the 27 C trim | 0.425 to 0.575 us | 0.501 | 0.518 (fast_hot) | schematic |
| held_error, 20 seeds | at most 6 mV | 4.37 | 5.79 (slow_cold) | extracted stretcher |
| droop at 85 C | at most 1 mV | 0.0087 | 0.0214 (fast_hot) | extracted stretcher |
| linearity | at most 0.5 %FS | 0.054 | 0.071 (slow_cold) | extracted stretcher |
| noise, estimate from .noise | at most 8 e rms | 5.01 | 5.75 (fast_hot) | extracted stretcher |
| pileup_close | 0 reads | 0 | 0 | extracted stretcher |
| pileup_far | at most 6 mV | 1.74 | 1.94 (slow_cold) | extracted stretcher |
| trigger_threshold, 10 seeds | at most 1000 e | 400 | 500 (fast_hot) | schematic |
| power, both supplies of the transistor circuits | at most 13 mW | 4.82 | typ only | extracted stretcher |
| throughput at 200 kcps (stretch) | at least 50 % | 59.5 | 59.4 (fast_hot) | model |
| droop_stretch at 85 C (stretch) | at most 0.3 mV | 0.0087 | 0.0214 (fast_hot) | extracted stretcher |
| model_agreement | at most 0.5 %FS | 0.133 | 0.136 (slow_cold) | model against extracted stretcher |
| stability, 59 loops, missed | at least 45 deg | 46.6 | 41.1 (fast_hot, write loop at 0.1 uA and 1.0 V) | extracted stretcher |
| startup | at least 5 uA | 10.19 | 7.44 (slow_cold) | schematic |
| sequencer_bench | 0 failures | 0 | typ only | RTL around the model |
| reset_test | 0 unknown outputs | 0 | typ only | RTL in Icarus |
| flow_setup | at least 0 ns | 4.03 (slow stdcell corner) | 4.03 | routed sequencer |
| flow_hold | at least 0 ns | 0.124 (fast stdcell corner) | 0.124 | routed sequencer |
| flow_derate | at least 5 % | 5.00 | 5.00 | routed sequencer |
| flow_violations | 0 | 0 | 0 | routed sequencer |
| write_delay (project) | at most 0.17 us | 0.123 | 0.123 | extracted stretcher |
| after_long_read (project) | at most 6 mV | 1.68 | 2.14 (fast_hot) | extracted stretcher |
| long_read (project) | at least 3 us | 3.2 | 3.2 | extracted stretcher |
| pileup_close_full_scale (project) | 0 reads | 0 | 0 | extracted stretcher |
| pileup_close_small (project) | 0 reads | 0 | 0 | extracted stretcher |
| trigger_floor, 10 seeds (project) | at least 270 e | 350 | 300 (slow_cold) | schematic |
| trigger_ceiling, 10 seeds (project) | at most 500 e | 400 | 500 (fast_hot) | schematic |
| trigger_release, 10 seeds (project) | 0 steps | 0 | 0 | schematic |
| trim_code_range (project) | codes 1 to 6 | 3 | 1 (slow_cold), 6 (fast_hot) | schematic |
| bias_loop (project) | at most -1 dB | -2.19 | -2.19 | schematic |
| fast_noise (project), estimate from .noise | at most 45 e rms | 11.6 | 13.7 (fast_hot) | schematic |

The power row covers both supplies of the transistor circuits, with the sequencer's RTL in d_cosim drawing
nothing. The flow bench prints the sequencer's own power beside it, 59.6 uW at typ from the routed netlist with
the channel's activity (flow.power_uw), so the channel with its logic draws 4.88 mW. The four planted faults (one
in the bias circuit, one in the S2 resistor that moves the model's agreement, one in the sequencer's dead time and
one in the layout script) were each caught in both runs. The two runs took 23.0 and 20.6 minutes wall and 155 and 142
CPU minutes (user and system) on 8 cores, within the aim of 25 minutes and 170 CPU minutes.

The stability row is not met. The stability bench breaks the stretcher's write loop at 0.1 to 22 uA and its track
loop both ways at 0.1 to 10 uA, and the read loop and the output buffer, each at 0.4, 1.0 and 1.6 V, beside the
shaper, fast shaper and bias loops, 59 loops at each corner. At fast_hot on the drawn core the write loop at 0.1 uA reads 41.1 degrees and the
track loop 42.3 degrees, and every loop meets 45 degrees at typ (46.6) and slow_cold (51.0). A faster write loop
holds the peak better and a slower one has more margin. The four recorded attempts and their figures are in
doc/failures.rst, and the row stays in signoff/pending. The held bench also prints the read stage's up node
against OUT just before each read, 1.52 mV at worst (held.up_offset_mv, fast_hot).

Note that the held values at rate sit below the low-rate line, by 58.5 mV at typ and 200 kcps in the model,
because the shaper has no DC gain and the channel has no baseline restorer. No row limits this shift. The
datasheet explains it.

## Set-up

The channel and the tests each take one command once the tools below are in place.

```
make channel    # the whole channel at the typical corner, with the sequencer in d_cosim
make check      # the test command: measurement tests, signoff run on every configuration, signoff lock
```

Sign-off needs the `signoff` tool on the PATH, with ngspice 45 (d_cosim and its Icarus shim), Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed
stands in signoff/pending with its reason.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Operation, ports, blocks, the channel model, the sequencer's verification and flow, results and plots |
| doc/design_review.rst | The failing cases found in the plan, their fixes and the bench case of each |
| doc/failures.rst | Design failures met while building, with cause and fix |
| doc/crossings.rst | Each block's shortest bench at the crossings of the supply, temperature and process ranges, generated by `make crossings` |
| doc/stretcher_layout.png | The drawn stretcher core, generated by `make layout-png` |
| doc/channel_typ.png, doc/held_linearity.png, doc/trim_codes.png | Plots of a whole sign-off run, generated by `make plots` |
| doc/model_throughput.png | Throughput and held-value shift against rate from the model, generated by `make throughput` |

## Use

| Command | What it does |
|---|---|
| `make channel` | Builds the sequencer for d_cosim and runs the whole channel at the typical corner. |
| `make check` | The test command: measurement tests, `signoff run` on every configuration in signoff/, `signoff lock`, and the pending list. |
| `make bench BENCH=held` | One bench at the typical corner. |
| `make layout` | Draws the stretcher core into build/gds/stretcher.gds from layout/stretcher.py. |
| `make layout-png` | Renders the drawn core into doc/stretcher_layout.png. |
| `make crossings` | Runs each block's shortest bench at the crossings of the ranges, outside CI, and rewrites doc/crossings.rst. |
| `make plots` | Draws the plots of doc/ from the run folders of a whole sign-off run (needs matplotlib). |
| `make model` | Runs the model bench at one corner (`CORNER=typ` by default). |
| `make throughput` | Runs the model's Poisson records at 0.2 to 2 Mcps and redraws doc/model_throughput.png. |
| `make flow` | Runs the sequencer through the OpenROAD flow into build/flow. |
| `make sequencer-bench`, `make reset-test` | The sequencer's self-checking bench around the model, and its reset test, in Icarus. |

