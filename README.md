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

The table comes from one whole `.ci/run` on a clean clone of the commit that gave the noise bench its
operating-point shunt (`signoff run signoff/squill.toml`, then `signoff run signoff/stretcher.toml`). The stretcher
core is simulated from its capacitance-only extraction, every other block from its schematic with kit wire loads
(cparasitic), and the sequencer RTL runs in d_cosim. signoff labels these rows "schematic", because the other
blocks are not drawn. The real-number model was not built at that run, so no figure comes from a model. A figure
with seeds is the worst seed. Rows that are missed or not built stand in signoff/pending with their reasons.

| Row | Limit | Typ | Worst (corner) | Status |
|---|---|---|---|---|
| channel_typ, gain | 114 to 126 uV/e | 120.07 | 120.07 (typ) | met |
| channel, gain | 114 to 126 uV/e | 120.07 | 119.87 (slow_cold) to 120.43 (fast_hot) | met |
| peaking_time, after the 27 C trim | 0.425 to 0.575 us | 0.501 | 0.518 (fast_hot) | met |
| held_error, 20 seeds, extracted stretcher | at most 6 mV | 3.99 | 11.05 (slow_cold, seed 4) | missed, pending |
| droop at 85 C, extracted stretcher | at most 1 mV | 0.0064 | 0.0239 (fast_hot) | met |
| linearity | at most 0.5 %FS | 0.061 | 0.077 (slow_cold) | met |
| noise, estimate from .noise | at most 8 e rms | 5.02 | 5.75 (fast_hot) | met |
| pileup_close | 0 reads | 0 | 0 | met |
| pileup_far | at most 6 mV | 0.17 | 0.91 (fast_hot) | met |
| trigger_threshold, 10 seeds | at most 1000 e | 400 | 500 (fast_hot) | met |
| power | at most 13 mW | 4.82 | typ only | met |
| throughput, model (stretch) | at least 50 % | | | model not built at that run |
| droop_stretch at 85 C (stretch) | at most 0.3 mV | 0.0064 | 0.0239 (fast_hot) | met |
| model_agreement | at most 0.5 %FS | | | model not built at that run |
| stability, 20 loops | at least 45 deg | 52.7 | 47.1 (fast_hot, write loop at 1 uA) | met |
| startup | at least 5 uA | 10.19 | 7.44 (slow_cold) | met |
| sequencer_bench, reset_test, flow rows | | | | not built at that run |
| write_delay (project) | at most 0.17 us | 0.124 | 0.124 | met |
| after_long_read (project) | at most 6 mV | 0.91 | 1.15 (fast_hot) | met |
| long_read (project) | at least 3 us | 3.2 | 3.2 | met |
| pileup_close_full_scale (project) | 0 reads | 0 | 0 | met |
| pileup_close_small (project) | 0 reads | 0 | 0 | met |
| trigger_floor, 10 seeds (project) | at least 270 e | 350 | 300 (slow_cold) | met |
| trigger_ceiling, 10 seeds (project) | at most 500 e | 400 | 500 (fast_hot) | met |
| trigger_release, 10 seeds (project) | 0 steps | 0 | 0 | met |
| trim_code_range (project) | codes 1 to 6 | 3 | 1 (slow_cold), 6 (fast_hot) | met |
| bias_loop (project) | at most -1 dB | -2.19 | -2.19 | met |
| fast_noise (project), estimate from .noise | at most 45 e rms | 11.6 | 13.8 (fast_hot) | met |

The held error misses at one seed of slow_cold only, on the 5% pulse, and the other 59 samples lie within 5.41 mV.
The attempts on it are in doc/failures.rst. `signoff run signoff/stretcher.toml` gave SIGNOFF PASS in the same
run: DRC and LVS clean, droop 0.0064 to 0.0239 mV on the extracted core alone, and the planted layout fault caught
by LVS. The squill configuration ended SIGNOFF OPEN with its planted circuit fault caught.

The run took 32.6 minutes on 8 cores (181 CPU minutes), while other simulations shared the machine. The held bench
drives the stretcher from the slow shaper itself and takes about half of the CPU time for its 60 runs. The power
figure covers both supplies of the transistor circuits. The sequencer's own switching power is not in it, because
the logic runs as RTL in d_cosim.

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

