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

The forcing amplifier holds VA equal to VB, so the delta Vbe of the 1:8 pair lies across R1. It drives an NMOS transconductor into a PMOS diode whose gate is VG, so the mirror's sources follow VDDA, and the input pairs' wells sit on filtered rails, which keeps supply ripple off the output. R1 carries a 5.5 % rsil share that gives R2/R1 a negative temperature coefficient, which cancels the curvature of the kit's npn13G2 (its nf grows with temperature). The design is explained in [doc/design_note.rst](doc/design_note.rst).

| Cell | File | Function |
|---|---|---|
| dogts_seq | rtl/dogts_seq.sv | enable synchroniser and settle counter in the 1.2 V domain |
| dogts_top | circuits/dogts_top.spice | instances, VOUT hold switch driven from VDDD, estimated wire loads |
| dogts_core | circuits/dogts_core.spice | npn13G2 pair, R1, R2, Re, forcing amplifier; drawn by scripts/layout_core.py |
| dogts_mirror | circuits/dogts_mirror.spice | VG diode and its transconductor, cascoded PTAT sources, core start-up, power-down switches |
| dogts_quiet | circuits/dogts_quiet.spice | filtered n-well rails of the two op-amps' input pairs |
| dogts_vdet | circuits/dogts_vdet.spice | VDDA detector with hysteresis that gates ACK |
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
| ACK | output | VDDD | high while the analog side is enabled and VDDA is above the detector's trip (2.17 V rising, 2.07 V falling). On a VDDA ramp from 0 V, ACK can pulse high while VDDA is below 1.7 V, so logic reads it through dogts_seq's count |
| VOUT | output | VDDA | 3.0 mV/K into 10 pF, held at VSS while disabled |

## Results

The core is drawn (174 x 173.5 um, 30,189 um², [doc/plots/layout_core.png](doc/plots/layout_core.png)), and sign-off simulates its extracted netlist with the other blocks as schematics. The figures below come from the clean-clone `.ci/run` that [doc/signoff_runs.rst](doc/signoff_runs.rst) names: `signoff run signoff/dogts.toml` (core extracted, "extracted" below; the model's block runs take the extracted core too), `signoff run signoff/dogts_core.toml` and `signoff run signoff/dogts_crossings.toml` (schematic). "Worst" is the worst corner of tt (3.0 V, 27 C), ss_cold (ss, wcs passives, 2.5 V, -40 C) and ff_hot (ff, bcs passives, 3.6 V, 125 C).

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| slope | 2.88 to 3.12 mV/C | 2.989 mV/C | ss_cold | extracted |
| linearity (residual from the best-fit line) | 0.5 C | 0.071 C | tt | extracted |
| line regulation, 2.5 to 3.6 V at 27 C | 2 mV | 0.027 mV | ss_cold | extracted |
| phase margin, forcing loop | 55 deg | 65.8 deg | ff_hot | extracted |
| phase margin, buffer with 10 pF | 55 deg | 72.2 deg | ff_hot | extracted (buffer schematic) |
| settling 20 us after enable, worst of three initial states and the ADC switch open or closed, no node shunts | 0.4 mV | 0.011 mV (settled after 7.35 us at ss_cold) | ff_hot | extracted |
| supply current, 3.0 V, 27 C | 100 uA | 73.7 uA | tt | extracted |
| untrimmed error, no mismatch | 2 C at tt, 5 C at every corner | 0.79 C at tt, 1.42 C | ss_cold | extracted |
| start-up, output over ideal 50 us after a 10 us supply ramp, and after a 1 us ramp (own row) | 0.9 to 1.1 | 0.996 to 1.000 | ss_cold | extracted |
| output 20 us after a 100 us supply ramp with EN high, from its final value (own row) | 0.4 mV | 0.065 mV | ss_cold | extracted |
| supply rejection, VDDA to VOUT at 10 kHz / 100 kHz (own rows) | 40 dB | 69.5 / 50.2 dB | ff_hot / ss_cold | extracted |
| supply rejection at 1 MHz / 10 MHz (own rows) | 20 dB | 34.5 / 45.7 dB | ff_hot / ss_cold | extracted |
| shift of VOUT's mean with 50 mV of VDDA ripple at 1 MHz (own row) | 0.4 mV | 0.011 mV | ff_hot | extracted |
| VDDA current disabled (own row) | 100 nA | 33.3 nA | ff_hot | extracted |
| VOUT from ngspice's default operating point of the enabled macro, from a settled one (own row) | 0.4 mV | 0.020 mV at tt and ff_hot; no operating point at ss_cold (pending, 'tool:') | ff_hot | extracted |
| VOUT over 20 us after a 40 us transient operating point (own row) | 0.4 mV | 0.0047 mV | ff_hot | extracted |
| VDDD current with VDDA at 0 V, EN low and high (own row) | 100 nA | 0.89 nA | ff_hot | extracted |
| op-amp offset sigma, 30 samples | 0.4 mV | 0.24 mV | tt | schematic |
| output noise, 1 Hz to 10 kHz (stretch) | 0.05 C rms | 0.030 C rms | tt | extracted, estimate from .noise |
| drawn core's VOUTC slope (`signoff/dogts_core.toml`) | 2.88 to 3.12 mV/C | 2.989 mV/C | ss_cold | extracted |
| error after trim, 30 mismatch samples on transistors (own row) | ±3 C | -1.22 C | ss_cold | extracted |
| untrimmed error at 27 C, 3 sigma on transistors (own stretch row) | ±10 C | 38.6 C | ss_cold | extracted, missed (npn13G2 area mismatch) |
| acquisition of a 10 pF sample from 0 V (own row) | 5 us | 2.49 us | tt | extracted |
| VDDA detector, rising / falling trip (own rows) | below 2.45 V / above 1.8 V | 2.183 / 2.049 V | ss_cold / ff_hot | extracted |
| error after trim, 30 samples at every corner | ±3 C | -1.22 C | ss_cold | model, block runs with the core extracted |
| error after trim, no mismatch (own row) | ±3 C | 0.53 C | ff_hot | model, block runs with the core extracted |
| untrimmed error, 3 sigma (stretch) | ±10 C | 50.5 C | tt | model, missed (npn13G2 area mismatch) |
| model agreement with the temp bench | 0.5 C | 0.009 C | tt | model against extracted |
| model's trimmed error at -40 and 125 C less the transistors', every sample of 30 at every corner (own row) | ±0.5 C | 0.003 C | ff_hot | model and extracted, same draws |
| sequencer bench failures, reset unknowns | 0 | 0, 0 | | RTL in Icarus |
| sequencer setup and hold slack at 40 MHz, slow and fast Liberty, 5 % derate | 0 ns | 3.87 ns, 0.119 ns | | routed sequencer |
| sequencer routing and antenna violations | 0 | 0 | | routed sequencer |
| whole circuit with the sequencer, VOUT from its final value when ready rises, after power-up and after a dip to 1.5 V (own rows) | 0.4 mV | 0.008 mV | ss_cold, both operating points | extracted, sequencer in Icarus |
| level shifter, EN to ACK rising (own row) | 20 ns | 3.6 ns | ss, 3.6 V, 1.08 V, -40 C | schematic |
| whole circuit at eight crossings (own rows where a case once failed, and the operating-point rows) | as the corners | met, but for VDDD's current with VDDA at 0 V at sf and ff, 3.6 V, -40 C: no operating point (pending, 'tool:') | ff, fs, sf and ss at 3.6 V -40 C, ff 2.5 V 125 C, tt, tt wcs and bcs | schematic |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). What is not met stands in [signoff/pending](signoff/pending), which CI prints. The design is explained in [doc/design_note.rst](doc/design_note.rst), its failures in [doc/failures.rst](doc/failures.rst) and the review findings with their coverage in [doc/design_review.rst](doc/design_review.rst). The datasheet's curves (doc/plots/datasheet_*.png) come from the same sign-off runs; `make plots` draws further curves on the schematic (doc/plots/loop_gain.png, settle.png, vout_temperature.png), whose last run predates the present circuit ([doc/signoff_runs.rst](doc/signoff_runs.rst)).

## Use

Two commands do all set-up:

    make bench    # the main job: every sign-off bench at typical, side by side, without mismatch samples
    make test     # the tests: measurement code, model, datasheet, layout rules, sequencer

Both create the Python environment build/venv from requirements.txt the first time, and put it first on PATH for the benches. `make bench` and CI need the project's sign-off tool, `signoff`, which judges every figure against the specification's locked limits (`signoff help`). Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. `make test` first draws the core (`make layout`, which needs KLayout with the kit's PCells) and then runs the tests, among them our own measurement of the kit's LU.b and wide-metal rules on the drawn core and the sequencer's benches in Icarus.

Other targets: `make samples` runs the benches whose rows read mismatch samples (the model bench with the whole circuit's 30 samples, and the offset bench) at typical, `make model` runs the model without mismatch at the three corners and its agreement with the transistors, `make seq` the sequencer's bench and reset test, `make seq_flow` its OpenROAD flow, `make cosim_long` the whole circuit with the sequencer at 40 MHz over 1 ms ramps, `make ripple` 50 mV of VDDA ripple from 10 kHz to 10 MHz at the three corners and the rejection with the wells driven alone, `make datasheet` writes doc/datasheet.rst from the last sign-off run, `make signoff` runs the three configurations, `make gmid` writes the gm/Id tables in doc/gmid/, `make operating-points` the device tables in doc/operating_points/, and `make plots` the curves.

The tools are ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic and Netgen (for sign-off's DRC, LVS and extraction), Icarus Verilog 13 (the sequencer's benches and ngspice's d_cosim), Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages of requirements.txt, and `make`. `.ci/run` runs `make test` in a fresh environment, runs `signoff run` on every configuration in signoff/ in two lanes side by side, each on its own share of the cores (the main configuration on six of eight, the other two one after another on the rest), and prints the pending list.

Longer runs outside CI are `python3 scripts/crossings.py` (every bench at seven crossings, doc/crossings.csv), `python3 scripts/rz_sweep.py` (buffer margin against Rz) and `make cosim_long`; [doc/signoff_runs.rst](doc/signoff_runs.rst) records their last results.
