Huarail datasheet
=================

Huarail is a hard macro on IHP SG13G2 that pumps a 2.5 V rail (VPP) from the 1.2 V core supply and drives the gate of a thick-oxide NMOS header that power-gates an accelerator tile. When PD falls, a tripler charges VPP, the header gate (GATE) is connected to it through a bootstrapped current-blocking level shifter and an hv driver, and READY rises once VPP has recovered from the charge share. In hold, a switched rhigh divider and a hysteretic comparator gate the pump's clock, so VPP stays between the detector's thresholds while only the hold unit pumps in short bursts. Between bursts an input gate keeps CLK out of the clock buffer's latches; it opens while CLK is low once the comparator asks for a burst, and shuts once both phases have stayed low for a whole cycle, so it never starts or cuts a phase (quiet hold). When PD rises, GATE is pulled low first, then the pump and the divider stop.

Function
--------

.. code-block:: text

    CLK --> clkbuf ==PH1H/PH2H==> doubler, hold unit (0.5 pF) ---+
             ^  ^   ==PH1B/PH2B==> doubler x2, boost (1 pF) ------+--> VPP -- vppcap 60 pF
             |  |   ==PH1A/PH2A==> doubler, assist (1 pF) --------+     |
             |  +-- pump_en, boost, assist (sequencer)                  |
             +----- vpp_ok <-- comparator <-- tap <-- divider <---------+
    VREF, IBIAS ----------------------+                                 |
    PD, RST_N --> sequencer --gate_en--> shifter #1 --> driver ---------+--> GATE (10 pF)
                     +-- div_en  --> shifter #2 --> divider switch
                     +-- bias_en --> comparator;  READY, TIMEOUT out

The sequencer runs on CLK and steps through OFF, SETTLE, RAMP, CONNECT and ON, and through DRAIN back to OFF:

.. list-table::
   :header-rows: 1

   * - State
     - Pump units running
     - GATE
     - Leaves when
   * - OFF
     - none
     - low
     - PD low and TIMEOUT clear
   * - SETTLE
     - none
     - low
     - 16 cycles, with vpp_ok read low after the divider's 8 discharge cycles
   * - RAMP
     - hold, boost and assist
     - low
     - vpp_ok high
   * - CONNECT
     - hold and assist, gated by vpp_ok
     - to VPP
     - at least 32 cycles, a rising vpp_ok seen in RAMP or CONNECT, then vpp_ok high for 8 cycles in a row
   * - ON
     - hold, gated by vpp_ok
     - at VPP
     - PD high (READY is high here only)
   * - DRAIN
     - hold
     - low
     - 8 cycles

PD high in any waking state goes to DRAIN. If ON is not reached 256 cycles (12.8 us) after PD falls, TIMEOUT is set and the macro powers itself down through DRAIN. TIMEOUT stays set until PD rises, so a new attempt needs PD to rise and fall again. RST_N low gives OFF at once.

The sequencer's logic runs on a switched rail (VDDSW) behind an hv PMOS header from VDDSEQ. A few kit cells on VDDSEQ stay powered: a reset-dominant sleep latch that drives the header, the one latch clock gate of the sequencer, a power-good pair clocked behind it, and NOR3 isolation gates that hold the outputs at their OFF values while power good is low. When the logic rests in OFF with PD high in both synchroniser stages and TIMEOUT clear, it raises idle on the same edge that stops its clock, and the latch turns the header off. PD or RST_N falling clears the latch at once. The clock gate then passes CLK, power good rises on the second edge, and the logic leaves reset with its own PD synchroniser, so a wake from sleep takes two cycles (0.1 us) more than one from a powered OFF. RST_N low keeps the logic powered and in reset.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - core supply of the analog blocks
   * - VDDSEQ
     - supply
     - as VDD
     - supply of the sequencer: its always-on cells and output gates directly, its logic through the header. It is separate so that its current can be measured apart.
   * - CLK
     - input
     - VDD
     - 20 MHz clock. It must run until 32 cycles after PD rises.
   * - VREF
     - input
     - 0.6 V
     - detector reference, no DC load
   * - IBIAS
     - input
     - 100 nA
     - bias current sunk while the comparator is enabled. The source must stay below VDD when the bias switch is open.
   * - PD
     - input
     - VDD
     - power-down request, asynchronous. The wake starts when it falls.
   * - RST_N
     - input
     - VDD
     - asynchronous reset of the sequencer, active low
   * - VPP
     - output
     - 2.3 to 2.7 V
     - boosted rail, for observation and small loads
   * - GATE
     - output
     - 0 V or VPP
     - header gate, 10 pF
   * - READY
     - output
     - VDD
     - header fully enhanced. It falls within 4 cycles of PD rising.
   * - TIMEOUT
     - output
     - VDD
     - the wake did not finish within 256 cycles and the macro has powered itself down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Covered by
   * - VDD
     - 1.08 to 1.32 V
     - every bench at the three corners
   * - Temperature
     - 0 to 85 C
     - every bench at the three corners
   * - CLK
     - 20 MHz
     - transistor benches at 20 MHz only. The model gives the wake time at 10 and 40 MHz.
   * - IBIAS
     - 100 nA
     - transistor benches at 100 nA only
   * - VREF
     - 0.58 to 0.62 V
     - thresholds printed at 0.57, 0.60 and 0.63 V at typical
   * - Load on VPP
     - 100 nA to 1 uA in hold
     - hold at 100 nA and 1 uA, wake at 1 uA. The model gives the wake time at 2 uA.
   * - Load on GATE
     - 10 pF
     - every whole-circuit bench

The detector thresholds follow VREF at about 4.04 times (falling) and 4.14 times (rising). At VREF 0.57 V the falling threshold is 2.298 V, under the 2.3 V limit before any undershoot, and at 0.63 V the rising threshold is 2.609 V, which leaves only 91 mV for the overshoot of a burst (*comparator at typical*). The nominal hold runs of run A at 0.6 V overshoot the rising threshold by up to 104 mV and undershoot the falling one by up to 8 mV. The VREF range above keeps both ends of the nominal hold window inside 2.3 to 2.7 V with about 24 mV of margin, scaled linearly from those runs. With the quiet-hold gate (run G) the overshoot reaches 106 mV and the undershoot 8 mV, so the margin at the top of the range is about 2 mV smaller. Under mismatch the margin is smaller: at 0.6 V the mean plus 3 sigma of VPP's peak reaches 2.623 V at fast_hot in run A and 2.608 V in run G, and the ends of the VREF range were not run with mismatch. A reference under the range gives READY with VPP under its window, because the sequencer only sees vpp_ok (review RV6). A reference held at VDD never trips the detector, and the pump runs unregulated until TIMEOUT (review RV5).

Results
-------

Corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, high R and C) and fast_hot (ff, 1.32 V, 85 C, low R and C). "Schematic" figures come from transistor runs of the leaf schematics, with the sequencer's RTL in Icarus behind kit buffer cells, except the sequencer's own figures, which run the synthesised sequencer on the kit's standard cells. "Extraction" figures come from the drawn shifter and driver with their extracted wiring. Each figure can be rerun alone with ``signoff sim signoff/huarail.toml BENCH --corner CORNER``. The runs are:

- A: the whole ``signoff run signoff/huarail.toml`` of a clean-clone CI run of commit 6b55b44. All 36 hold runs ran through, 30 of them with mismatch. The final clean-clone CI run, of commit 88ed60f, gave every figure of this run unchanged.
- B: ``signoff run signoff/core.toml`` of the same CI run.
- C: the six nominal hold runs with the kit's PSP103, run as a plain deck on commit 6b55b44 beside run A's (design notes, Solver stops).
- D: the nominal hold at typical with 1 uA on VPP and reltol 1e-5, ``signoff sim`` on commit 6b55b44 with a scratch configuration equal to ``signoff/huarail.toml`` but for the tolerance.
- E: ``signoff sim signoff/huarail.toml`` of the benches that commit cd33704 and the three before it added or changed, each run alone on that tree: ``sequencer_current`` at typical, ``sequencer_leakage`` at fast_hot, ``rewake`` at fast_hot with 100 nA, and ``shifter`` at the three corners.
- F: ``signoff sim signoff/core.toml shifter`` on the same tree.
- G: the whole ``signoff run signoff/huarail.toml`` of the clean-clone CI run of commit a9ac98d, with the quiet-hold gate in the clock buffer. It replaces run A for every figure of ``huarail.toml`` in the table below except the wake's. All 36 hold runs ran through; the wake at fast_hot stopped in the kit's PSP103 (design notes, Solver stops), and the wake bench now runs on the limited build.
- H: the six nominal hold runs at reltol 1e-5 on the gated circuit, the converged references, with the configured runs and the truncation trials beside them (design notes, Converged references).
- I: ``signoff sim signoff/huarail.toml wake`` at the three corners on commit 3ab5874, where the wake bench runs on the limited PSP103, each run alone.
- M: ``signoff sim signoff/huarail.toml`` of the benches that the sleep switch changed or added, each run alone on the working tree that became commit 01ea5a3 (its header at 40 um and 15 pF): ``wake`` at the three corners, ``wake_late_clock`` at typical, and ``sequencer_current`` at slow_cold and fast_hot.
- J: the power-down bench at fast_hot in the clean-clone CI run of commit 01ea5a3, read from its run folder (1390 CPU s on the loaded machine, 949 CPU s alone in a run of the same deck before the commit).
- K: ``make sequencer-timeout``'s run (``sequencer_current`` at typical with ``timeout_wake=1``), outside CI, on the same tree.

The rest of the clean-clone CI run of commit 01ea5a3 (run J) was still running when this table was written, so every figure that the sleep switch does not change keeps the run that made it before. The hold runs now wake from sleep, two cycles later, and their figures are those of run G until run J is read in.

The wake time at fast_hot reads 2.42 us against 2.85 us before the sleep switch, though READY comes two cycles later as at the other corners. GATE's final value is read at the end of the run, which at fast_hot now falls inside a hold burst, so 90% of it lies just under the level that the charge share at CONNECT gives GATE, and the figure reads that step instead of the recovery after it.

The hold and wake figures come from PSP103 rebuilt by make from the kit's source with voltage limiting, because with the kit's build a wild Newton iterate ends some of those runs in a NaN (design notes, Solver stops). The limiting changes only the solver's iterates. Before the quiet-hold gate, on the six nominal hold runs, the two builds gave READY within 10 ps, VPP's extremes within 0.14 mV and the hold current within 0.01% (runs A and C), except at fast_hot with 100 nA, where a flip of the clock buffer's gating latch in the limited build's solution added one pump pulse and 1.0% to the hold current; with the gate that latch is driven, not kept, between bursts (review RV15). On the wake at typical and slow_cold the two builds give the wake time and READY within 0.5 ns and VPP's peak within 0.2 mV (runs G and I). Every other figure comes from the kit's PSP103.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 14 14 8 4

   * - Figure
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source
     - Run
   * - Wake time, PD release to GATE at 90% (us)
     - at most 10 (stretch 5)
     - 3.02
     - 4.12
     - 2.42
     - schematic
     - M
   * - GATE at the end of the wake run (V)
     - 2.3 to 2.7
     - 2.417
     - 2.429
     - 2.492
     - schematic
     - M
   * - READY after PD release (us)
     - at most 10 (stretch 5)
     - 4.95
     - 6.70
     - 4.10
     - schematic
     - M
   * - Highest VPP of the wake run (V)
     - at most 3.0
     - 2.666
     - 2.601
     - 2.699
     - schematic
     - M
   * - Wake with RST_N and PD released before CLK starts, first CLK edge to GATE at 90% (us)
     - at most 10
     - 3.02
     -
     -
     - schematic
     - M
   * - Lowest VPP in hold, 100 nA / 1 uA (V)
     - at least 2.3
     - 2.427 / 2.415
     - 2.428 / 2.413
     - 2.423 / 2.414
     - schematic
     - G
   * - Highest VPP in hold, 100 nA / 1 uA (V)
     - at most 2.7
     - 2.555 / 2.547
     - 2.526 / 2.519
     - 2.593 / 2.582
     - schematic
     - G
   * - VPP in hold under mismatch, 1 uA, mean less and plus 3 sigma (V)
     - 2.3 to 2.7
     - 2.390, 2.562 (10 runs)
     - 2.391, 2.531 (10 runs)
     - 2.385, 2.608 (10 runs)
     - schematic
     - G
   * - Hold current from VDD, 100 nA on VPP (uA)
     - at most 4 (stretch 2)
     - 1.88
     - 
     - 
     - schematic
     - G
   * - Hold current from VDD, 1 uA on VPP (uA)
     - printed
     - 5.66
     - 5.84
     - 6.74
     - schematic
     - G
   * - Power-down current of the analog blocks, the larger of at rest and after a wake (nA)
     - at most 200
     -
     -
     - 33.0
     - schematic
     - J
   * - Sequencer current in power-down, sleeping, at rest and after a wake (nA)
     - printed
     -
     -
     - 99.9, 99.3
     - schematic
     - J
   * - Sleep current of the macro at rest, CLK stopped, analog blocks and sequencer (nA)
     - printed
     -
     -
     - 127.4
     - schematic
     - J
   * - Sequencer in sleep, CLK stopped, and with CLK running (nA)
     - at most 120, and 400 as a goal
     -
     - 0.17, 213
     - 99.8, 385
     - schematic
     - M
   * - VDDSW droop at a clock edge in a wake (% of VDD), rise after PD falls (ns)
     - droop at most 10
     -
     - 3.2, 0
     - 6.3, 20.4
     - schematic
     - M
   * - Sequencer on the kit's cells, READY after a wake from sleep on the bench's vpp_ok (us)
     - 2.87 to 2.96
     -
     - 2.915
     - 2.913
     - schematic
     - M
   * - Hold current of the macro, sequencer in ON included, 100 nA on VPP (uA)
     - printed
     - 2.15
     - 
     - 
     - schematic
     - G, E
   * - Re-wake after PD at the RAMP peak, 100 nA on VPP: READY after the second release (us), VPP peak (V), GATE while PD is high (mV), TIMEOUT set
     - READY at most 10, VPP at most 3.0, GATE within 100 mV, TIMEOUT never
     - 
     - 
     - 2.83, 2.653, 0.002, never
     - schematic
     - E
   * - Shifter delay, VDD 1.08 V, VPP 2.7 V, every edge of ten cycles from power-up, IN from a kit buffer, without the top level's wire loads (ns)
     - at most 5
     - 
     - 1.13
     - 
     - extraction
     - F
   * - Shifter delay at VPP 3.0 V, and at VDD 1.32 V with VPP 2.3 V, every edge, IN from a kit buffer, without the top level's wire loads (ns). With the macro's NOR3 drive and wire loads the settled edges at VDD 1.32 V with VPP 2.3 V fail 5 ns.
     - at most 5
     - 
     - 1.09, 3.38
     - 
     - extraction
     - E
   * - Shifter VPP charge per full cycle, settled, IN from a kit buffer, without the top level's wire loads (pC)
     - at most 0.5
     - 0.083
     - 0.123
     - 0.094
     - extraction
     - F
   * - Shifter static current from VPP (nA)
     - at most 1
     - 0.16
     - 0.03
     - 0.26
     - extraction
     - E
   * - Pump VPP 10 us after start, unregulated (V)
     - at least 2.7
     - 3.435
     - 3.117
     - 3.729
     - schematic
     - G
   * - Pump open-circuit ratio
     - at least 2.85, printed
     - 2.884
     - 2.896
     - 2.863
     - schematic
     - G
   * - Detector thresholds, rising and falling (V)
     - 2.465 to 2.505, 2.405 to 2.445
     - 2.486, 2.421
     - 2.483, 2.421
     - 2.487, 2.420
     - schematic
     - G
   * - Comparator loop delay (ns)
     - 250, target
     - 
     - 
     - 242
     - schematic
     - G
   * - Comparator current from VDD, IBIAS excluded (uA)
     - at most 0.5
     - 0.380
     - 0.345
     - 0.442
     - schematic
     - G
   * - Comparator current in power-down (nA)
     - at most 20
     - 
     - 
     - 7.8
     - schematic
     - G
   * - Clock buffer current, PUMP_EN low and pump gated with the input gate shut, clock running (uA)
     - gated at most 0.1 (0.6 at fast_hot)
     - 0.232, 0.067
     - 0.231, 0.035
     - 0.299, 0.548
     - schematic
     - G
   * - Clock buffer after the input gate opens at 12 points of the cycle: shortest phase, smallest non-overlap (ns)
     - at least 20, at least 0.5
     - 23.45, 1.26
     - 22.93, 1.62
     - 23.64, 1.14
     - schematic
     - G
   * - VREF held at VDD: highest GATE (mV), VPP peak (V), TIMEOUT (us)
     - GATE within 100 mV
     - 
     - 
     - 0.7, 3.722, 12.90
     - schematic
     - G
   * - Model wake time against the transistors (%)
     - at most 15
     - 1.55
     - 3.61
     - 0.17
     - model
     - G
   * - Sequencer bench, failed checks and listed misses
     - 0 failed
     - 0, 1
     -
     -
     - RTL
     - G
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     - RTL
     - G
   * - Sequencer setup and hold slack, slow and fast corners, 5% derate (ns)
     - at least 0
     - 22.06, 0.103
     -
     -
     - flow
     - G
   * - Violations after detailed routing
     - 0
     - 0
     -
     -
     - flow
     - G

The macro's own figures add the sequencer to the analog blocks. In power-down the sequencer sleeps: its logic is behind the header, and only the always-on cells and the header's off current remain. The macro's sleep current is the power-down run's VDD current plus its VDDSEQ current, both at rest with CLK stopped (power-down bench, run J), 127.4 nA at fast_hot. At typical and slow_cold the power-down bench was started on commit 01ea5a3 beside the CI run and was stopped by signoff's 30 minute time-out on the loaded machine, so the macro's sleep current there is not measured yet; the sequencer's part is 0.17 nA at slow_cold (run M). With CLK running in sleep the always-on clock gate's latch still switches, which the sequencer current bench gives. The macro's hold current at typical with 100 nA on VPP is the hold run's VDD current (run G) plus the sequencer's current in ON with its clock gated (run E), both from before the sleep switch. The sequencer draws its wake current only for the few microseconds of a wake.

The hold figures carry a numerical uncertainty. Against the converged references of run H, the configured settings read VPP's extremes within 7.7 mV, the hold current 0.79 to 1.91% low and READY within one clock cycle (50 ns) on the six nominal hold runs. The hold current is therefore known to within about 2% (the true value lies above the figure), VPP's extremes to within about 8 mV, and READY to one clock cycle. The flip of the clock buffer's gating latch that the limited PSP103's solution made between bursts before the gate (review RV15) cannot occur with the gate shut, and the fast_hot run with 100 nA of run H shows no pump pulse while the pump is gated.

Open items
----------

Every open item stands in ``signoff/pending``, and the failures met on the way are in the design notes. The ones an integrator must know are these:

- **Dead reference.** With VREF held at VDD the pump runs unregulated until TIMEOUT. VPP peaks at 3.72 V and stays above the 3.3 V rating of the hv devices for 28.6 us at fast_hot, while GATE stays at 0 V (review RV5).
- **Reference under its range.** VREF at 0 V gives READY with VPP near 0.45 V, because the sequencer sees only vpp_ok (review RV6). The sequencer bench keeps this case as a listed miss.
- **Stretch goals.** The hold current meets its 2 uA goal with the quiet-hold gate (1.88 uA, run G). READY comes 6.60 us after release at slow_cold against the 5 us goal. READY cannot come before the 32 cycles of CONNECT, 5.65 us after release at slow_cold, so no change to the pump reaches that goal (review RV11). The wake time meets its 5 us goal at every corner.
- **Sleep after TIMEOUT on the cells.** The wake that ends in TIMEOUT takes 256 cycles, about 68 CPU minutes on the synthesised netlist, so the case of sleep entered after TIMEOUT clears runs outside CI (``make sequencer-timeout``, run K). In CI the cocotb bench checks it on the RTL.
- **CI time.** The whole CI run took 416 CPU minutes in the clean-clone CI run of commit a9ac98d (72.1 minutes on eight cores), so a two-core machine would need about 208 minutes against the 100 minute aim. The looser truncation tolerances read the hold figures beyond what the converged references allow, and a hold run that skips the wake did not start in the hold state (review RV16, design notes, Converged references).

Plots
-----

.. figure:: wake_typical.png

   Wake at typical, 1 uA on VPP, 10 pF on GATE (``make wake``).

.. figure:: hold_typical.png

   Hold at typical with 100 nA on VPP, and the VDD current in 1 us means (``make hold-plot``). The picture was drawn from the waveforms of run G; the run ends at the third burst start after READY.

.. figure:: shifter_edges.png

   Level shifter and driver edges at slow_cold, VDD 1.08 V, VPP 2.7 V, on the extracted core (``make shifter-plot``).

.. figure:: shifter_layout.png

   Layout of the level shifter (``make layout layout-png``).
