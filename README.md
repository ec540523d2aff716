# DOGTS

DOGTS is an analog PTAT temperature sensor macro for IHP SG13G2. It delivers 3.0 mV/K (0.70 V at -40 C, 1.19 V at 125 C) into the 10 pF sampling input of a radio transceiver's auxiliary ADC, from a 2.5 to 3.6 V supply on sg13_hv devices. The radio firmware trims its gain once at 27 C.

```
                 VDDA                                          VDDA
                  |                                              |
 EN ──[lshift]── ENH ──> [bias] ──IB1──> [forcing amp] ──VG──> [mirror] ──+── IA ──> VA : Q1 (1 x npn13G2, diode) ─┐
 (VDDD)   │               |  \                ^   ^                        +── IB ──> VB ─ R1 ─ Q2 (8 x npn13G2) ────┴─ Re ─ VSS
 ACK <────┘               |   IB2              \  VA (-)  VB (+)           +── IO ──> VOUTC ─ R2 ─ VSS
                          |    \                                                        |
                          |     └───────────────────────────────> [buffer] <────────────┘
                          |                                           |
                         IB3, ISU (cascode bias, core start-up)       VOUT ──> 10 pF ADC input
```

The forcing amplifier holds VA equal to VB, so the delta Vbe of the 1:8 pair lies across R1. R1 carries a 5.5 % rsil share that gives R2/R1 a negative temperature coefficient, which cancels the curvature of the kit's npn13G2 (its nf grows with temperature). The design is explained in [doc/design_note.rst](doc/design_note.rst).

| Cell | File | Function |
|---|---|---|
| dogts_top | circuits/dogts_top.spice | instances, VOUT hold switch driven from VDDD, estimated wire loads |
| dogts_core | circuits/dogts_core.spice | npn13G2 pair, R1, R2, Re, forcing amplifier |
| dogts_mirror | circuits/dogts_mirror.spice | cascoded PTAT sources, core start-up, VG pull-up |
| dogts_opamp | circuits/dogts_opamp.spice | two-stage Miller op-amp, forcing amplifier and buffer |
| dogts_bias | circuits/dogts_bias.spice | beta-multiplier reference with start-up and power-down |
| dogts_lshift | circuits/dogts_lshift.spice | VDDD to VDDA enable shifter, ACK and HOLD |

## Ports

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDDA | supply | 2.5 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply of the enable |
| VSS | ground | | ground and substrate |
| EN | input | VDDD | analog enable |
| ACK | output | VDDD | high while the analog side is enabled |
| VOUT | output | VDDA | 3.0 mV/K into 10 pF, held at VSS while disabled |

## Results

All figures are from the schematic (no block is drawn or extracted yet), from `signoff run signoff/dogts.toml` and `signoff run signoff/dogts_crossings.toml` in CI. "Worst" is the worst corner of tt (3.0 V, 27 C), ss_cold (ss, wcs passives, 2.5 V, -40 C) and ff_hot (ff, bcs passives, 3.6 V, 125 C).

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| slope | 2.88 to 3.12 mV/C | 3.019 mV/C | ff_hot | schematic |
| linearity (residual from the best-fit line) | 0.5 C | 0.139 C | tt | schematic |
| line regulation, 2.5 to 3.6 V at 27 C | 2 mV | 0.038 mV | ff_hot | schematic |
| phase margin, forcing loop | 55 deg | 76.8 deg | ff_hot | schematic (to be extracted) |
| phase margin, buffer with 10 pF | 55 deg | 69.7 deg | ff_hot | schematic |
| settling 20 us after enable | 0.4 mV | 0.0003 mV (settled after 15.4 us) | ss_cold | schematic |
| supply current, 3.0 V, 27 C | 100 uA | 45.1 uA | tt | schematic |
| untrimmed error, no mismatch | 2 C at tt, 5 C at every corner | 0.47 C at tt, 1.41 C | ff_hot | schematic |
| start-up, output over ideal 50 us after a supply ramp | 0.9 to 1.1 | 1.0035 | ff_hot | schematic |
| op-amp offset sigma, 30 samples | 0.4 mV | 0.21 mV | tt | schematic |
| output noise, 1 Hz to 10 kHz (stretch) | 0.05 C rms | 0.030 C rms | tt | schematic, estimate from .noise |
| error after trim, corners and mismatch | ±3 C | not built | | model (pending) |
| untrimmed error, 3 sigma (stretch) | ±10 C | not built | | model (pending) |
| model agreement | 0.5 C | not built | | model (pending) |
| sequencer bench, reset, slack, routing | 0 | not built | | logic (pending) |
| level shifter, EN to ENH rising (own row) | 20 ns | 3.1 ns | ss, 3.6 V, 1.08 V, -40 C | schematic |
| level shifter, ENH with VDDD absent (own row) | 0.3 V | 1 nV | sf, 3.6 V, -40 C | schematic |

What is not yet built or met stands in [signoff/pending](signoff/pending), which CI prints. The curves are in doc/plots/ (schematic, `make plots`).

## Use

Two commands do all set-up:

    make bench    # the main job: every sign-off bench at typical
    make test     # the tests of the measurement code

`make bench` and CI need the project's sign-off tool, `signoff`, which judges every figure against the specification's locked limits (`signoff help`). Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. `make signoff` runs both configurations, `make gmid` writes the gm/Id tables in doc/gmid/, `make operating-points` the device tables in doc/operating_points/, and `make plots` the curves. ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages of requirements.txt, and `make` are needed as well. `.ci/run` installs the Python packages in a fresh environment, runs `make test`, runs `signoff run` on every configuration in signoff/ and prints the pending list.

The last `.ci/run` on a clean clone with an empty HOME (8 cores) took 2 min 34 s in all: `signoff run signoff/dogts.toml` 92 s and `signoff run signoff/dogts_crossings.toml` 46 s. The slowest benches are temp (91 s a corner, 34 power-up transients) and line (37 s a corner). [doc/signoff_runs.rst](doc/signoff_runs.rst) has the details.
