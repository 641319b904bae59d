# Huarail

Huarail is a hard macro on IHP SG13G2 that pumps a 2.5 V rail (VPP) from the 1.2 V core supply and drives the gate of a thick-oxide NMOS header that power-gates an accelerator tile. A tripler built from two cross-coupled doubler stages charges VPP, a switched rhigh divider with a hysteretic comparator gates the pump's clock, and a bootstrapped current-blocking level shifter with an hv driver moves the header gate between 0 V and VPP. A small SystemVerilog sequencer orders wake and power-down. Its figures are wake time, hold current and power-down leakage.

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

Every figure below comes from transistor-level runs of the schematics with estimated wire loads (no layout is drawn yet), with the sequencer's RTL in Icarus behind kit buffer cells. They were printed by the whole `signoff run signoff/huarail.toml` that CI makes, and each can be rerun alone with `signoff sim signoff/huarail.toml BENCH --corner CORNER`. Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, high R and C) and fast_hot (ff, 1.32 V, 85 C, low R and C). The source of every figure is the schematic.

| Figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Wake time, PD release to GATE at 90% (us) | at most 10 | 3.34 | 4.03 | 2.27 | wake |
| GATE at the end of the wake run (V) | 2.3 to 2.7 | 2.498 | 2.429 | 2.460 | wake |
| READY after PD release (us) | | 6.20 | 9.05 | 4.65 | wake |
| Highest VPP of the wake run (V) | at most 3.0 | 2.618 | 2.588 | 2.697 | wake |
| Lowest VPP in hold, 100 nA and 1 uA (V) | at least 2.3 | 2.419 | 2.418 | 2.416 | hold |
| Highest VPP in hold, 100 nA and 1 uA (V) | at most 2.7 | 2.517 | 2.505 | 2.527 | hold |
| VPP in hold under mismatch, mean and 3 sigma, 1 uA (V) | 2.3 to 2.7 | open | open | open | hold |
| Hold current from VDD, 100 nA on VPP (uA) | at most 4 (stretch 2) | 2.08 | | | hold |
| Power-down current of the analog blocks (nA) | at most 200 | | | 25.6 | powerdown |
| Sequencer buffers in power-down (nA) | printed | | | 57.4 | powerdown |
| Pump VPP 10 us after start, unregulated (V) | at least 2.7 | 3.435 | 3.117 | 3.729 | pump |
| Pump open-circuit ratio | at least 2.85, printed | 2.885 | 2.896 | 2.863 | pump |
| Shifter delay, first edge included (ns) | at most 5 at slow_cold | 1.31 | 1.17 | 0.97 | shifter |
| Shifter VPP charge per full cycle (pC) | at most 0.5 | 0.088 | 0.138 | 0.096 | shifter |
| Detector thresholds, rising and falling (V) | 2.465 to 2.505, 2.405 to 2.445 | 2.486, 2.424 | 2.482, 2.425 | 2.486, 2.423 | comparator |
| Comparator loop delay (ns) | 250, target | 234 | 253 | 201 | comparator |

The hold runs with mismatch are open. Of the 30 runs, 5 stop with "timestep too small". The 25 that finish keep VPP between 2.38 V and 2.55 V at mean and 3 sigma at every corner, but the rows need every sample.

The open items, including every row not met yet and every part not built yet, are listed in `signoff/pending`. The design's failures and their fixes are in `doc/design_notes.rst`, and the review of the plan in `doc/design_review.rst`.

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

## Tools

The project needs `signoff`, the sign-off command of this workplace, which judges every row of the specification from the project's benches. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

It also needs xschem, ngspice with its XSPICE code models and the Icarus plug-in (d_cosim), Icarus Verilog, Magic and KLayout, GNU make, Python 3 with the packages in `requirements.txt`, and the IHP SG13G2 PDK under `PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol for each leaf cell, and the project's xschemrc |
| spice/ | the hand-written top level `huarail` |
| bench/ | ngspice decks, the whole-circuit fixture, and the measurement and plot scripts |
| layout/ | the Magic Tcl script of the drawn core (level shifter and driver) and its picture script |
| rtl/ | the sequencer and its clock gate |
| tb/ | directed Icarus cases of the sequencer, and its cocotb bench around the loop model (tb/cocotb/) |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design review, design notes and plots |
| tests/ | tests of the measurement code, the model, the sequencer cases and the bench's rules; planted faults in tests/faults/ |

Built files go under `build/`, which is never committed.
