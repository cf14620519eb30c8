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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make channel` | Builds the sequencer for d_cosim and runs the whole channel at the typical corner. |
| `make check` | The test command: measurement tests, `signoff run` on every configuration in signoff/, `signoff lock`, and the pending list. |
| `make bench BENCH=held` | One bench at the typical corner. |

Sign-off needs the `signoff` tool on the PATH, with ngspice 45 (d_cosim and its Icarus shim), Icarus Verilog
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. A last line of `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.
