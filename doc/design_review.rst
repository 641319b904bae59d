Design review
=============

The findings below come from two readings of the plan, each of which worked concrete failing cases through it. The first was worked by hand from the kit's data, and the cases of the second were run on the logic. The table gives the fix taken into the design and the test or run that covers it. A run marked *pending* does not exist yet and is on the open-items list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 26 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - DR1
     - The sequencer clocked at 20 MHz in every state switches 100 to 200 fF, so it draws 2.4 to 4.8 uA in ON and OFF. The hold figure misses 4 uA, and d_cosim shows no current at all.
     - high
     - A latch clock gate in the RTL (``rtl/clock_gate.sv``) stops the sequencer's clock in OFF and ON.
     - The gate is in the RTL and the directed cases run it (``make test``). The ``sequencer_current`` bench runs the synthesised netlist on the kit's cells: 0.273 uA in ON with its clock gated and 265 nA back in OFF with the clock running, at typical (run E of the datasheet). The hold bench runs the RTL, so its figure counts only the kit buffers on the sequencer's supply, and the datasheet adds the ON current to it for the macro's hold current.
     - yes
   * - DR2
     - A 35 us hold run at 100 nA holds no whole hold cycle (one lasts about 20 us), so a plain window average reads up to 3.5 times low.
     - high
     - The hold bench runs three hold cycles past READY and averages from the first to the third burst start.
     - ``hold`` bench prints ``hold_cycles``, and the own row ``hold_whole_cycles`` fails below two.
     - yes
   * - DR3
     - Divider compensation ignored the rhigh body capacitance (about 0.3 pF). The tap reads 14% low on fast edges, and at fast the RAMP trips near 2.8 V and peaks near 3.0 V.
     - high
     - Speed-up capacitors of about 2.5 pF and 7.5 pF, ratio set after counting the resistor's own share, rhigh in at least four segments.
     - ``comparator`` bench prints ``tap_error_mv`` on a 1.6 V/us ramp and a 0.43 V step. ``wake`` bench prints ``vpp_peak_v``, held to 3.0 V by the own row ``wake_vpp_peak``.
     - yes
   * - DR4
     - A 30 um2 input pair at 0.1 uA a side gives 250 to 450 ns of loop delay, and every 50 ns adds 18 mV of overshoot with 1 pF hold capacitors, so VPP passes 2.7 V.
     - medium
     - Hold unit at 0.5 pF, thresholds at 2.425 V and 2.485 V, loop delay target of 250 ns at fast, 85 C.
     - ``comparator`` bench prints ``loop_delay_ns``. The hold mismatch rows print ``vpp_max_v`` at fast: 2.623 V at mean plus 3 sigma from all 30 runs of run A of the datasheet (clean-clone CI run of commit 6b55b44). Until that run this row read "partly", because 5 of the 30 runs stopped in the solver.
     - yes
   * - DR5
     - TIMEOUT changed nothing else. A stuck-low vpp_ok pumps past 3.3 V, and a stuck-high one sets READY with GATE at 0 V.
     - medium
     - TIMEOUT sends the sequencer through DRAIN to OFF and holds until PD rises. READY needs a proven rising vpp_ok.
     - Directed cases with vpp_ok stuck low and stuck high (``make test``), the same cases in the cocotb bench around the model (``sequencer`` bench), and the whole-circuit ``vref_high`` bench at fast_hot.
     - yes
   * - DR6
     - The bootstrap restore pair is not primed on the first flip after power-up, and at fast, hot, 1.08 V the kick leaves the blocking PMOS slightly on.
     - medium
     - The pull-downs win against the unblocked pull-up at slow, 0 C, 1.08 V and a 3.0 V peak, so the flip never depends on the bootstrap.
     - ``shifter`` bench starts from all nodes at 0 V with a VDD ramp and counts the first edge in ``delay_ns``.
     - yes
   * - DR7
     - With CLK stopped before PD, gate_en and READY stay high while VPP decays, and the comparator and clock buffer stay on.
     - medium
     - Interface rule: CLK runs until 32 cycles after PD rises, and READY falls within 4 cycles as the acknowledge.
     - Directed case checks READY within 4 cycles. The ``powerdown`` bench stops CLK 32 cycles after PD. The cocotb bench stops CLK before PD in ON and in every state, and restarts it (``sequencer`` bench).
     - yes
   * - DR8
     - The idle clock gate was budgeted at 2 fF switched, but the latch, its clock inverter and input toggle about 12 fF, so it costs 0.3 uA.
     - medium
     - Budget raised to 0.3 uA.
     - Counted in ``ivdd_hold_ua`` of the ``hold`` bench. The ``clkbuf`` bench prints the clock buffer's current with PUMP_EN low, clock running (printed row ``clkbuf_idle_current``), and, since the quiet-hold gate keeps CLK out of the latches between bursts, holds its current with the pump gated to 0.1 uA (0.6 uA at fast_hot) in the rows ``clkbuf_gated_current`` and ``clkbuf_gated_current_hot``: 0.067, 0.035 and 0.548 uA at typical, slow_cold and fast_hot (run G of the datasheet).
     - yes
   * - DR9
     - Top-plate parasitics of about 5% on each flying node limit the open-circuit output to about 2.9 VDD.
     - medium
     - Bottom plates on the clock side. The printed open-circuit row asks for 2.85.
     - ``pump`` bench prints ``open_ratio`` at every corner.
     - yes

Second review
-------------

These cases were found by reading the plan. Each was then run on the sequencer's RTL in Icarus, with the old and the new rules.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 26 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - SR1
     - The clock stops in OFF with PD low, so the tile never wakes. A PD pulse of 6 cycles in ON ends in DRAIN and then OFF after PD has fallen, and the reset release with PD low has the same outcome. Only a change on PD restarted the clock, and none is pending.
     - high
     - The clock stops in OFF only while raw and synchronised PD are both high with TIMEOUT clear, or both low with TIMEOUT set, and in ON only while both are low. The PD synchroniser resets to 1.
     - Directed cases "wake after reset released with PD low" and "re-wake after a 6-cycle PD pulse" (``make test``). Both fail with a clock that only a PD change restarts.
     - yes
   * - SR2
     - A re-wake with VPP still charged puts the tap above VREF in SETTLE, and the charge share at CONNECT leaves VPP above the lower threshold, so no rising vpp_ok comes in RAMP or CONNECT and a healthy wake ends in TIMEOUT. Discharging the divider alone does not help. By charge division the speed-up capacitors put about a quarter of VPP on the tap (0.74 V at 2.95 V) the moment the top switch closes.
     - high
     - The divider discharges both capacitors whenever div_en is low. SETTLE keeps div_en low for its first 8 cycles with the comparator biased. The sequencer must read vpp_ok low there (this also catches a stuck-high output), and any later rising vpp_ok counts.
     - Directed cases "wake after timeout cleared" and "wake after stuck-high case" start with the rail charged and fail under the old rule (``make test``). The whole-circuit re-wake after a cancelled RAMP at fast with 100 nA is *pending* (``rewake``).
     - partly

Review of the first cut
-----------------------

The first cut was read as a design review reads it: its netlists, its benches and the whole-circuit waveforms of a clean-clone CI run. Further cases were run with the project's own fixture, one bench at one corner each.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 26 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - RV1
     - The whole spec check took 2514 s on eight cores, about 335 CPU minutes, two thirds of it in the 30 hold runs with mismatch. A two-core machine would miss the CI limit.
     - high
     - Not fixed. Looser truncation tolerances (trtol and xtrtol of 70, then 40), a charge tolerance of 0.1 pC, a 20 ns largest step and a hold run that starts with VPP charged each cut the time points by 15 to 40%, and each except the longer step made the solver stops of RV2 more frequent (``doc/design_notes.rst``, Solver settings). The decks keep reltol 1e-4 and xtrtol 7, and the hold and wake decks take the 20 ns largest step.
     - Clean-clone ``.ci/run`` under ``taskset -c 0,1``, open (``ci_two_cores`` in ``signoff/pending``).
     - no
   * - RV2
     - 5 of the 30 hold runs with mismatch stopped with "timestep too small" while the comparator's DECIDE node crept through its switching point and the inverter behind it sat in its linear region.
     - high
     - A Schmitt trigger regenerates the comparator output, so DECIDE_B switches in 2 to 10 ns and VPP_OK in about 1 ns. With reltol 1e-3 the stops remained, at power-up too and with no ``isolbox`` at all, so the Newton tolerance stays at 1e-4.
     - Both mismatch rows from all 30 runs of run A of the datasheet (clean-clone CI run of commit 6b55b44), with the PSP103 built with voltage limiting (RV8). The Schmitt trigger did not remove the stops; this row was marked yes before those rows were measured (RV12).
     - yes
   * - RV3
     - With PD held high from power-up at fast_hot, VPP rests at 0.77 V, shifter #2 cannot hold the divider's top switch off, and 138 nA flows from VDD, against 25.6 nA in the old bench.
     - high
     - A guard hv PMOS in series with the top switch, driven from div_en through an hv inverter on VDD, is off whenever VPP sits below VDD. The power-down bench judges the rest state after 600 us and the state after a wake.
     - ``powerdown`` bench at fast_hot with its rest, settling, tap and rest-VPP rows; ``comparator`` bench prints ``idiv_rest_na``.
     - yes
   * - RV4
     - After the 10 pF share at CONNECT only the 0.5 pF hold unit recharged VPP, so READY came 6.2 us after release at typical and 9.05 us at slow_cold.
     - medium
     - One 1 pF unit has its own drivers and sequencer output (assist), high in RAMP and in CONNECT until vpp_ok rises again. gate_en stays at CONNECT.
     - Own rows ``ready_time`` (10 us) and ``ready_time_stretch`` (5 us) from the ``wake`` bench; directed cases of assist (``make test``).
     - yes
   * - RV5
     - With VREF at VDD at fast_hot the pump runs unregulated to 3.72 V until TIMEOUT. No guard that ignores VREF fits the ranges.
     - medium
     - None beyond TIMEOUT. GATE stays at 0 V. The case is listed open with its figures.
     - ``vref_high`` bench at fast_hot, binding row ``vref_high_gate`` and printed peak, time above 3.3 V and TIMEOUT.
     - yes
   * - RV6
     - VPP follows VREF at about 4.09 times, so a reference under 0.56 V gives READY with VPP under 2.3 V.
     - low
     - A VREF range in the datasheet's operating conditions.
     - Printed row ``detector_threshold_vref``: rising threshold at VREF 0.57 and 0.63 V from the ``comparator`` bench.
     - yes
   * - RV7
     - On a fresh machine ``make test`` and ``make wake`` lacked pytest and matplotlib.
     - low
     - Both targets install ``requirements.txt`` first.
     - ``make test`` in the clean-clone CI run, which no longer installs the packages itself.
     - yes

Review of corners, core and model
---------------------------------

The landed design was read again after the drawn core and the model were in: the changed netlists, the RTL, the model, the core and the waveforms of a clean-clone CI run on commit 0292680. Failing runs of that CI were rerun alone from copies of their run folders.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 26 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - RV8
     - Five of the 30 hold runs with mismatch (typical samples 1, 2 and 5, fast_hot samples 1 and 2, 1 uA) stopped with "timestep too small" at the same instants in every CI run, and the nominal wake at typical with a 10 MHz clock stopped at 6.144 us. After each stop every node read NaN. With the invalid-operation trap unmasked, the first NaN of fast_hot sample 1 came from a square root in the JUNCAP2 code of the kit's PSP103, reached with a junction voltage of about 1e5 V. The kit's model has no voltage limiting, so a single wild Newton iterate ends the run. Changes to the deck, the solver or the model's build only moved the stops.
     - high
     - PSP103 is rebuilt by make from the kit's source with SPICE's usual voltage limiting (``spice/psp103_limiting.patch``), and the hold bench is a command bench whose ngspice loads that build ahead of the kit's. The node that ran wild is ``xdut.xclkbuf.e2n``, the output of MNL2/MPL2 in the clock buffer, during a real trip of the comparator; no node floats and no device leaves its model's range there, so the circuit has no fault to mend (design notes, Solver stops).
     - Both mismatch rows from all 30 runs of the whole ``signoff run`` (run A of the datasheet, the clean-clone CI run of commit 6b55b44: all 30 ran through, with mean less and plus 3 sigma between 2.378 and 2.623 V). The six nominal hold runs with both builds side by side (design notes, Solver stops): VPP's extremes within 0.14 mV and the hold current within 0.01%, except at fast_hot with 100 nA, where a spurious flip of the clock buffer's gating flip-flop in the limited build's solution adds 1.0%.
     - yes
   * - RV9
     - CI took about 409 CPU minutes, 330 of them in the 36 hold runs, so a two-core machine would need about 205 minutes against CI's 120. Looser reltol cut the time but moved the hold figures by more than their margin against the stretch goal.
     - high
     - A hold run ends at the third burst start after READY, once its measurement is complete. No tolerance or step setting is kept: reltol 3e-4 moved VPP's peak by 3.6 mV and 1e-3 moved the hold current by 3.7 to 4.6%, beyond the 3 mV and 2% allowed. The two-core time stays open.
     - Clean-clone ``.ci/run`` under ``taskset -c 0,1`` within 100 minutes, open (``ci_two_cores``): the clean-clone CI run of commit 6b55b44 took 441 CPU minutes (78.9 minutes on six cores), and the final clean-clone CI run of commit 88ed60f 478 CPU minutes (66.8 minutes on eight cores), so two cores would need about 221 to 239 minutes. CPU time of each bench at each corner in the design notes (Run time).
     - no
   * - RV10
     - The sequencer's leakage is reported from the eight kit buffers on its supply (63 nA at fast_hot at rest), not from the synthesised sequencer, whose leakage at fast_hot is expected near 1.3 uA, some fifty times the analog blocks' 27.5 nA.
     - medium
     - Partly mended. The synthesised netlist runs on the kit's cells in a current bench, which prints its current through a wake, in ON with its clock gated and back in OFF, and in a leakage bench, which prints its leakage at rest cell by cell. The power-down bench still runs the RTL, so ``sequencer_leakage`` counts the kit buffers only (``sequencer_in_powerdown`` in ``signoff/pending``). The datasheet gives the macro's sleep current as the analog blocks plus the sequencer, and the design notes (Sequencer on the kit's cells) give a sleep switch for the sequencer's logic, estimated at about 90 nA of sequencer leakage against 1504 nA. The switch is not built.
     - Rows ``sequencer_on_current``, ``sequencer_wake_current``, ``sequencer_cells_leakage`` and ``sequencer_cells_ready`` in run E of the datasheet.
     - yes
   * - RV11
     - After the charge share at CONNECT, VPP sits at 2.27 V for 0.55 us at typical before the assist unit starts, because the comparator's output falls on its 25 nA sink. READY misses its 5 us stretch goal at slow_cold (6.60 us).
     - low
     - None. READY cannot come before the 32 cycles that CONNECT lasts to outlast the comparator's late fall, which at slow_cold is 5.65 us after release, so no change to the assist unit reaches the goal. An ungated assist unit would bring READY to about 5.9 us with a new clock buffer input and open-loop pumping (design notes, READY after the charge share).
     - ``ready_time_stretch``, listed in ``signoff/pending``. CONNECT's start read from the slow_cold wake waveforms of the final clean-clone CI run of commit 88ed60f.
     - yes
   * - RV12
     - This table marked RV2 as covered while both mismatch rows were unmeasured.
     - low
     - A row whose finding is still open says so. RV2 and DR4 are now marked with the run that measured the rows.
     - This table.
     - yes
   * - RV13
     - The hold figures move with the solver's tolerance. At reltol 1e-5 the review read the current over the hold window 1.5% higher and VPP's peak 6.5 mV higher than at the configured 1e-4 (nominal 1 uA hold at typical).
     - low
     - The datasheet gives the differences as the numerical uncertainty of the hold figures.
     - The nominal 1 uA hold at typical with reltol 1e-5 (run D of the datasheet, commit 6b55b44) against run A: hold current 1.50% higher, VPP's peak 6.5 mV higher, its lowest point 0.2 mV lower, READY the same within 10 ps.
     - yes

Review of the sequencer, re-wake and crossings
----------------------------------------------

The landed work of the sequencer at transistor level, the re-wake, the corner crossings and the limited PSP103 in the hold bench was read again: the new benches, the voltage-limiting patch, the top level with the sequencer's cells, the crossings table, the datasheet and the pending list, with a clean-clone CI run of commit 9905771 on six cores (364 CPU minutes, 292 of them in the 36 hold runs).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 26 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - RV14
     - The DR1 row of this table still gave the sequencer's transistor-level ON and OFF currents as pending, though run E of the datasheet measured them.
     - low
     - DR1 names its run: 0.273 uA in ON with the clock gated and 265 nA back in OFF with the clock running, at typical.
     - This table.
     - yes
   * - RV15
     - The flip of the clock buffer's gating latch in the limited build's solution (fast_hot, 100 nA, 60.0138 us, and typical sample 8) was put down to the solver because the kit build's solution has no flip, but nothing showed it: the master latch (a transmission gate and a clocked keeper, 0.15 um devices, 3 fF) fell in one 0.44 ns step while the comparator's output moved with CLK high.
     - low
     - The quiet-hold gate removes the state: with the gate shut the latches' clock is held low, so the master latch is transparent and driven by the enable through its pass gate, and its keeper is off. The latch can no longer sit on its keeper with CLK high between bursts.
     - The nominal hold at fast_hot with 100 nA on the tree of commit 50e6920, with the configured settings and at reltol 1e-5 (scratch copies of ``signoff/huarail.toml`` that differ only in the tolerance, with the latch's nodes saved): in both, each of the four falls of the master latch follows a falling enable, no PH1H pulse comes while the pump has been gated for over 300 ns, and all five openings of the gate come with CLK low. At 60.0138 us in the configured run CLK is high, the gate is shut, the enable is high and the master latch holds 1.32 V.
     - yes
   * - RV16
     - The whole-circuit decks cost about 0.8 CPU-s a CLK cycle at typical whether the pump runs or not, and a two-core machine cannot finish CI in 120 minutes. Levers measured in scratch copies: xtrtol 20 (1.34 times less CPU), xtrtol 50 (1.57 times), a plain asynchronous gate at the clock buffer's input (1.1 times), a sine clock source (1.12 times more).
     - medium
     - Each lever was judged against converged references, the six nominal hold runs at reltol 1e-5 on the gated circuit (design notes, Converged references). xtrtol 20 cut the CPU time of the six runs by 1.15 to 1.24 times against the configured xtrtol 7 but read the hold current 3.54% low at slow_cold with 1 uA; xtrtol 35 cut it by 1.23 to 1.49 times and read VPP's peak 15.6 mV low at fast_hot with 100 nA and the current up to 4.78% low. Neither is kept. A hold run that starts in ON from a charged rail did not start in the hold state (doc/attempts), and is not kept. The quiet-hold gate is built (design notes, Quiet hold). The configured settings stay.
     - The references and the trial runs of the design notes (Converged references), and the CPU sum of the clean-clone CI in the design notes (Run time). The two-core time is not met and stays in ``signoff/pending`` (ci_two_cores).
     - partly
   * - RV17
     - The whole-circuit simulation never reset the co-simulated logic when RST_N was low from power-up and no CLK edge came before its release, because ngspice hands the RTL its inputs at time 0 without an event. A wake at typical with RST_N released at 300 ns, PD at 1 us and CLK started at 3 us never began.
     - medium
     - The whole-circuit decks co-simulate the sequencer through a bench-side wrapper (``tb/sequencer_cosim.sv``) that shows RST_N high for the first picosecond, so a reset held from power-up reaches the flops as an edge, as the netlist's level-sensitive resets act. The product's RTL keeps its style. The reset test has the same case, RST_N at 0 from time 0 with no CLK edge, run through the wrapper.
     - ``wake_late_clock`` at typical (run J of the datasheet), and the reset test's case 7 (*reset*).
     - yes
   * - RV18
     - The datasheet's shifter rows hid that the bench drives IN from a kit buffer without the macro's wire loads, and called run E's extracted figures schematic.
     - medium
     - Rows state the bench's drive, load and source.
     - None.
     - no

Review of revision B
--------------------

Revision B of the plan (quiet hold, a sleep switch for the sequencer, capacitive division in hold) was read with only the specification and the plan at hand, and its cases were worked by hand from the plan's figures and the kit's model cards and cell libraries; nothing was simulated for it. Capacitive division is out of this revision and stays later work under the conditions that RB1 and RB2 set. RB3 and RB4 belong to the sleep switch, which is now built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 26 6

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run exists
   * - RB1
     - A string connected only during bursts: a tap error decays with the parallel string resistance and the whole tap capacitance, about 1.85 MOhm times 10.3 pF, 19 us (14 us at fast_hot, 24 us at slow_cold), while a burst lasts about 0.55 us, so bursts never anchor the tap. Opening both ends moves the string's charge onto the tap (+18 mV, a burst 75 mV late at VPP), and a small drift per interval walks the window away.
     - high
     - Capacitive division is not built; the resistive divider stays connected in hold. A later form needs a refresh that settles the tap, a tap switch that keeps the string's charge off it, and a bench of at least 50 hold cycles.
     - None: not built.
     - no
   * - RB2
     - With the upper MIM capacitor on VPP, a long power-down lets the floating tap leak to 0 V, about 0.2 V under its resistive value; SETTLE cannot clear the error in 1.8 us, so vpp_ok would rise only near 3.2 V, over the 3.0 V RAMP peak limit.
     - high
     - As RB1. A later form keeps the capacitors, tap and string at 0 V in power-down, and a re-wake after a settled power-down joins the wake benches.
     - None: not built.
     - no
   * - RB3
     - The sleep request is never registered: DRAIN enters OFF on the edge where the sequencer's clock gate stops, so an idle flag registered from the present state stays 0 and the sequencer keeps leaking. Leaving TIMEOUT ends the same way.
     - medium
     - idle is registered from the next state, on the edge that enters that OFF, and resets high, because reset leaves the same resting state. The planted case ``tests/faults/idle_from_present_state.patch`` registers it from the present state and fails the cocotb bench.
     - The cocotb bench's cases sleep_after_drain and sleep_after_timeout (*sequencer*, run J of the datasheet); ``sequencer_current`` prints sleep entered after DRAIN (run J of the datasheet) and, outside CI, after TIMEOUT clears (``make sequencer-timeout``, run K of the datasheet).
     - yes
   * - RB4
     - The always-on cells run in ON: a power-good pair and a CLK-and-not-sleep and2 switching every cycle would take the sequencer in ON from 0.27 to about 1.7 uA.
     - medium
     - One kit clock gate (``sg13g2_lgcp_1``) on VDDSEQ serves as the CLK-and-not-sleep gate and as the logic's own gate, its enable forced open while pg is low, and the power-good pair is clocked behind it. In sleep with CLK running its latch still switches.
     - ``sequencer_current`` prints the ON current at typical and the sleep current with CLK running at fast_hot (run J of the datasheet).
     - yes
   * - RB5
     - The 200-minute CPU budget cannot hold on the quiet-hold gate alone: even if every hold minute were a quiet 1 uA cycle the sum would be about 246 minutes, 123 on two cores.
     - medium
     - The budget is not met. Capacitive division is out of this revision (RB1). The levers were measured one by one against the converged references (RV16): the quiet-hold gate is built, the looser truncation tolerances and the hold run that skips the wake are not kept.
     - CPU time of each hold run in the design notes (Converged references) and the CPU sum of the clean-clone CI (Run time); ci_two_cores stays in ``signoff/pending``.
     - partly
