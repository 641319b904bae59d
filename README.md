# Huarail

Huarail is a hard macro on IHP SG13G2 that pumps a 2.5 V rail (VPP) from the 1.2 V core supply and drives the gate of a thick-oxide NMOS header that power-gates an accelerator tile. A tripler built from two cross-coupled doubler stages charges VPP, a switched rhigh divider with a hysteretic comparator gates the pump's clock, an input gate in the clock buffer keeps CLK out of its latches between bursts (quiet hold), and a bootstrapped current-blocking level shifter with an hv driver moves the header gate between 0 V and VPP. A small SystemVerilog sequencer orders wake and power-down. Its figures are wake time, hold current and power-down leakage.

```
 CLK --> clkbuf ==PH1H/PH2H==> doubler, hold unit (0.5 pF) ---+
          ^  ^   ==PH1B/PH2B==> doubler x2, boost (1 pF) ------+--> VPP -- vppcap 60 pF
          |  |   ==PH1A/PH2A==> doubler, assist (1 pF) --------+     |
          |  +-- pump_en, boost, assist (sequencer)                  |
          +----- vpp_ok <-- comparator <-- tap <-- divider <---------+  (top switch from shifter #2,
 VREF, IBIAS ----------------------+                                 |   guard switch from div_en)
 PD, RST_N --> sequencer --gate_en--> shifter #1 --> driver ---------+--> GATE (10 pF)
                  +-- div_en  --> shifter #2 --> divider switch
                  +-- bias_en --> comparator;  READY, TIMEOUT out
```

## Results

The figures below are a summary of the results table in `doc/datasheet.rst`, which gives every figure with its source and limit. The wake, power-down and sleep figures come from `signoff sim` runs of the benches that the sleep switch changed, on the tree of commit 01ea5a3 (run M), and the power-down figures from that commit's clean-clone CI run (run J). They come from the whole `signoff run signoff/huarail.toml` of a clean-clone CI run of commit a9ac98d (run G of the datasheet), the wake's from `signoff sim` runs of the wake bench on commit 3ab5874 (run I), and the sequencer's, the re-wake's and the shifter's from `signoff sim` runs of those benches on commit cd33704 (run E for `huarail.toml`, run F for the extracted shifter in `core.toml`). The wake and hold runs use PSP103 rebuilt with voltage limiting by `make psp103`, because the kit's build ends some of them in a NaN; every other bench uses the kit's models. Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 85 C).

| Figure | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Wake time, PD release to GATE at 90% (us) | at most 10 (stretch 5) | 3.02 | 4.12 | 2.42 | M |
| READY after PD release (us) | at most 10 (stretch 5) | 4.95 | 6.70 | 4.10 | M |
| Lowest VPP in hold, 100 nA / 1 uA (V) | at least 2.3 | 2.427 / 2.415 | 2.428 / 2.413 | 2.423 / 2.414 | G |
| Highest VPP in hold, 100 nA / 1 uA (V) | at most 2.7 | 2.555 / 2.547 | 2.526 / 2.519 | 2.593 / 2.582 | G |
| VPP in hold under mismatch, 1 uA, mean less and plus 3 sigma of 10 runs (V) | 2.3 to 2.7 | 2.390, 2.562 | 2.391, 2.531 | 2.385, 2.608 | G |
| Hold current from VDD, 100 nA on VPP (uA) | at most 4 (stretch 2) | 1.88 | | | G |
| Clock buffer current in hold with the pump gated (uA) | at most 0.1 (0.6 at fast_hot) | 0.067 | 0.035 | 0.548 | G |
| Power-down current of the analog blocks (nA) | at most 200 | | | 33.0 | J |
| Sequencer in sleep, CLK stopped (nA) | at most 120 | | 0.17 | 99.8 | M |
| Sleep current of the macro at rest, analog blocks and sequencer (nA) | printed | | | 127.4 | J |
| Hold current of the macro, sequencer in ON included, 100 nA on VPP (uA) | printed | 2.15 | | | G, E |
| Re-wake after PD at the RAMP peak, 100 nA: READY after the second release (us) | at most 10 | | | 2.83 | E |
| Shifter delay, VDD 1.08 V, VPP 2.7 V, every edge of ten cycles, extracted, IN from a kit buffer, without the top level's wire loads (ns) | at most 5 | | 1.13 | | F |
| Shifter VPP charge per full cycle, settled, extracted, IN from a kit buffer, without the top level's wire loads (pC) | at most 0.5 | 0.083 | 0.123 | 0.094 | F |
| Model wake time against the transistors (%) | at most 15 | 1.55 | 3.61 | 0.17 | G |

All 36 hold runs of run G ran through, so both mismatch rows come from all 30 runs with mismatch. Against converged references at reltol 1e-5 (run H), the hold figures carry a numerical uncertainty of about 2% on the current, which reads low, 8 mV on VPP and one clock cycle on READY (datasheet, Results). The open items, including every row not met yet and every part not built yet, are listed in `signoff/pending`. The design's failures and their fixes are in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.

![Wake at typical](doc/wake_typical.png)

## Running it

The main job, the whole-circuit wake at typical, and its picture `doc/wake_typical.png`:

    make wake

The tests:

    make test

CI (`.ci/run`) installs what it uses, builds everything, runs `make test`, then `signoff run` on each configuration in `signoff/` (`huarail.toml` for the macro, `core.toml` for the drawn core), and prints `signoff/pending`.

The sequencer's self-checking cocotb bench, with the loop model standing in for the analog blocks (about one CPU minute, prints `failures`):

    make sequencer-bench

The layout of the core and its picture `doc/shifter_layout.png`:

    make layout layout-png

The other pictures of the datasheet (`doc/hold_typical.png`, `doc/shifter_edges.png`):

    make hold-plot shifter-plot

## Tools

The project needs `signoff`, the sign-off command of this workplace, which judges every row of the specification from the project's benches. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

It also needs xschem, ngspice with its XSPICE code models and the Icarus plug-in (d_cosim), Icarus Verilog, Magic and KLayout, OpenVAF (`openvaf-r`) and GNU patch, which build the voltage-limited PSP103 from the kit's source, GNU make, Python 3 with the packages in `requirements.txt`, and the IHP SG13G2 PDK under `PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol for each leaf cell, and the project's xschemrc |
| spice/ | the hand-written top level `huarail` |
| bench/ | ngspice decks, the whole-circuit fixture, and the measurement and plot scripts |
| layout/ | the Magic Tcl script of the drawn core (level shifter and driver) and its picture script |
| model/ | the Python model of the pump, detector, rail and sequencer, and its fit to block runs |
| flow/ | the sequencer through the kit's OpenROAD flow |
| rtl/ | the sequencer and its clock gate |
| tb/ | directed Icarus cases of the sequencer, and its cocotb bench around the loop model (tb/cocotb/) |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | tests of the measurement code, the model, the sequencer cases and the bench's rules; planted faults in tests/faults/ |

Built files go under `build/`, which is never committed.
