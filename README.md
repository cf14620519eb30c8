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

All figures below come from one whole run of `signoff run signoff/squill.toml` on the schematic, with kit wire
loads (cparasitic) and the sequencer RTL in d_cosim. No layout is drawn yet, so no figure comes from an extracted
netlist, and the real-number model is not built, so none comes from a model. A figure at typ with seeds is the
worst seed. Rows that are missed or not built stand in signoff/pending with their reasons.

| Row | Limit | Typ | Worst (corner) | Status |
|---|---|---|---|---|
| channel_typ, gain | 114 to 126 uV/e | 119.6 | 119.6 (typ) | met |
| channel, gain | 114 to 126 uV/e | 119.6 | 114.1 (slow_cold) | met |
| peaking_time, after the 27 C trim | 0.425 to 0.575 us | 0.507 | 0.483 (slow_cold) | met |
| held_error, 20 seeds | at most 6 mV | 2.82 | 10.8 (fast_hot) | missed |
| droop at 85 C | at most 1 mV | 0.004 | 0.028 (fast_hot) | met |
| linearity | at most 0.5 %FS | 0.033 | 2.78 (slow_cold) | missed |
| noise, estimate from .noise | at most 8 e rms | 6.70 | 7.69 (fast_hot) | met |
| pileup_close | 0 reads | 0 | 0 | met |
| pileup_far | at most 6 mV | 0.67 | 3.24 (fast_hot) | met |
| trigger_threshold, 10 seeds | at most 1000 e | 500 | 550 (fast_hot) | met |
| power | at most 13 mW | 4.04 | typ only | met |
| throughput, model (stretch) | at least 50 % | | | model not built |
| droop_stretch at 85 C (stretch) | at most 0.3 mV | 0.004 | 0.028 (fast_hot) | met |
| model_agreement | at most 0.5 %FS | | | model not built |
| stability, 11 loops | at least 45 deg | 50.9 | 50.9 (typ) | met |
| startup | at least 5 uA | 10.19 | 7.44 (slow_cold) | met |
| sequencer_bench, reset_test, flow rows | | | | not built |
| write_delay (project) | at most 0.17 us | 0.153 | 0.154 (slow_cold) | met |
| after_long_read (project) | at most 6 mV | 0.52 | 10.9 (fast_hot) | missed |
| pileup_close_full_scale (project) | 0 reads | 0 | 0 | met |
| pileup_close_small (project) | 0 reads | 0 | 1 (slow_cold) | missed |
| trigger_floor, 10 seeds (project) | at least 270 e | 250 | 200 (slow_cold) | missed |
| trigger_release, 10 seeds (project) | 0 steps | 0 | 0 | met |
| trim_code_range (project) | codes 1 to 6 | 3 | 0 (slow_cold) | missed |
| bias_loop (project) | at most -1 dB | -2.24 | -2.24 | met |
| fast_noise (project), estimate from .noise | at most 45 e rms | 11.4 | 13.5 (fast_hot) | met |

The whole run took 15 minutes on 8 cores (109 CPU minutes), in .ci/run on a clean clone. The power figure covers both supplies of the
transistor circuits. The sequencer's own switching power is not in it, because the logic runs as RTL in d_cosim.
Only the kit cells at its outputs are simulated as transistors.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Operation, ports, blocks and their currents |
| doc/design_review.rst | The failing cases found in the plan, their fixes and the bench case of each |
| doc/failures.rst | Design failures met while building, with cause and fix |

## Use

| Command | What it does |
|---|---|
| `make channel` | Builds the sequencer for d_cosim and runs the whole channel at the typical corner. |
| `make check` | The test command: measurement tests, `signoff run` on every configuration in signoff/, `signoff lock`, and the pending list. |
| `make bench BENCH=held` | One bench at the typical corner. |
| `make plot` | Runs the channel bench at typ and draws doc/channel_typ.png (needs matplotlib). |

Sign-off needs the `signoff` tool on the PATH, with ngspice 45 (d_cosim and its Icarus shim), Icarus Verilog
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. A last line of `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.
