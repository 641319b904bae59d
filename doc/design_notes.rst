Design notes
============

These notes keep each design failure met while building the circuit, with its cause and the fix taken. Figures name the run that gave them. ``signoff sim signoff/huarail.toml BENCH --corner CORNER`` is written as *BENCH at CORNER*.

Pump
----

- **Isolated well forward-biased at power-up.** The n-isolation of each doubler stage was first tied to the stage output. During power-up the output lags the input, so the p-well to n-isolation junction was forward-biased, and the kit's ``isolbox`` model stopped ngspice with "timestep too small" above about 0.35 V. We tie each n-isolation to its own p-well, the stage input, which never sits below it.
- **isolbox breakdown term.** ngspice does not evaluate the ``.if`` of the ``isolbox`` model on subcircuit parameters and takes the branch whose breakdown voltage holds ln(xd), with xd = 0 by default. Every ``isolbox`` instance therefore sets ``xd=0.6u``.
- **Stage input below VSS.** At the first clock edges the second-stage input dipped below VSS, and the n-isolation to substrate junction stopped the run once forward-biased past about 0.25 V. Precharge hv NMOS devices now hold the inner node and VOUT at VDD less a threshold before pumping. They are off in operation.
- **Solver stops on the shorted p-well junction.** With the p-well and n-isolation tied together the pump bench still stopped at typical at 1.85 us. ``rshunt=1e12`` is set for every simulation in the configuration's ``spice.options``. It adds 1 pA/V on each node, which is far below every current that a row judges.
- **Solver stops in some mismatch samples.** In the first cut, 5 of the 30 hold runs with mismatch stopped with "timestep too small" between 3.7 us and 30 us, naming the ``isolbox`` of the hold unit's inner node (mid) in four of them. Tolerance changes, a MIM tank on mid and a moved ``isolbox`` did not help (``doc/attempts``). The comparator output that lingered in its linear region is mended (Detector), and the solver settings are described under Solver settings. The first cut's 25 finished runs kept VPP between 2.38 V and 2.55 V at mean and 3 sigma.
- **Load from t = 0.** A 1 uA sink on VPP with VDD still at 0 V pulled VPP and the inner nodes to about -2 V. Every bench ramps the VPP sink with the supply, as a real load can't pull VPP below VSS.
- **Sleep switch too small.** At 200 um the switched rail of the clock buffer dipped 0.35 V on the boost edges, and the phase rise time was 3.2 ns. The switch is 600 um wide, and the clock buffer's power-down current is still 11 nA at fast_hot (scratch deck with the final switch), against a 40 nA budget.
- **Dead time costs open-circuit voltage.** While both phases are low, the cross-coupled PMOS conducts from the output back into both flying nodes. In one unit the open ratio fell from 2.894 at 0.5 ns of dead time to 2.817 at 4 ns. The dead time is about 2 ns, and the PMOS switches were narrowed from 6 to 4 um per pF. This raised open_ratio at fast_hot from 2.848 to 2.863 (*pump at fast_hot*).

Quiet hold
----------

Between bursts the clock buffer took every CLK edge: its input inverter, the enable latches' clocked keepers and the phase NANDs switched about 12 fF a cycle (DR8), and the buffer drew 0.32 uA at typical with the pump gated (run A of the datasheet). An input gate now passes CLK to the latches only while the pump may run.

- **A plain gate cuts phases.** A kit and2 of CLK and not vpp_ok in front of the buffer saved about 0.19 uA in the nominal 1 uA hold at typical but raised VPP's peak by 18 mV (review RV16): an asynchronous gate lets through an edge at any point of the cycle, and shutting it while CLK is high cuts the phase that runs.
- **Gate that acts only while CLK is low.** gclkb is NAND(CLK, open), and the former input inverter makes gclk from it. open comes from a set-reset latch of two NOR gates, set by NOR(CLK, enb) and reset by NOR(CLK, x2, e1, openb). Both act only while CLK is low, when gclkb is high whatever open does, so opening or shutting never moves the latches' clock. While the gate is shut gclk stays low, so latch 1 is transparent and follows the enable. When the comparator trips and enb falls, the gate opens at once if CLK is low, or when it falls, and the next rising CLK starts the first phase, the same edge that started it before the gate. The gate shuts in the first low CLK after latch 1 has dropped the enable (e1 low) and latch 2 has held phase 2 off (x2 low), so both phases have stayed low for a whole cycle.
- **What CLK still moves.** With the gate shut CLK reaches only gate inputs: the NAND, whose CLK device sits next to its held output and whose stack node charges once, and one input of each NOR, at the output end of its stack. The devices are minimum or near it, with the reason beside each in the schematic.
- **Openings across the cycle.** The ``clkbuf`` bench opens the gate twelve times, each 1/12 of a cycle later against CLK than the one before, with the hold unit's drivers loaded by the pump units, and reads every phase after the first opening. A phase that rises through 10% of VDD but never reaches VDD/2 would count as a runt of width 0. Figures from *clkbuf* at each corner on the tree of commit 50e6920, with the ungated buffer's current from run A:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Gated current (uA), ungated in run A
       - Shortest phase (ns)
       - Smallest non-overlap (ns)
       - Widest gap between opening points (ns)
     * - typical
       - 0.067, 0.321
       - 23.45
       - 1.26
       - 4.17
     * - slow_cold
       - 0.035, 0.295
       - 22.93
       - 1.62
       - 4.17
     * - fast_hot
       - 0.548, 0.822
       - 23.64
       - 1.14
       - 4.17

  At fast_hot the gated current is the leakage of the powered drivers at 85 C. Every phase after an opening is a whole half cycle less the non-overlap, so no opening point cuts or shortens one.
- **Planted case.** ``tests/faults/clkbuf_gate_opens_any_time.patch`` ties the CLK inputs of the set NOR to VSS, so the gate opens whenever the enable comes. *clkbuf* at typical on a patched copy read a shortest phase of 1.65 ns, and the faults check of ``signoff run`` expects ``clkbuf_shortest_phase`` to fail with it.
- **Current with PUMP_EN low is static.** With PUMP_EN low the buffer's switched rail is off and floats at 0.57 V, and the bench reads about 0.23 uA from VDD at every corner, as before the gate. A scratch copy of the deck at typical with CLK held low read 0.2419 uA against 0.2420 uA with CLK running, so this current is not switching and the gate cannot remove it. Its path was not traced. In power-down the macro's VPP is at rest and the power-down bench reads the whole macro's current.

Detector
--------

- **Loop delay of 460 to 490 ns.** The comparator latch first used 8 to 10 um2 PMOS loads with a cross-to-load ratio of only 1.25, so its high node slewed about 0.25 V on a small excess current. Loads of 2 um2, a narrow 6/6 um input pair, 2 fF of latch wiring, a three-unit tail and a single-sided output stage with a 25 nA sink give 201 ns at fast_hot (*comparator at fast_hot*).
- **Tap error after the 0.43 V step.** A 10 um top switch dropped 50 mV while about 80 uA flowed into the speed-up capacitors. The switch is 30 um wide. It adds about 60 fF of gate to the shifter that drives ENB.
- **Slow residual after a ramp.** The lower speed-up capacitor was first sized to null the error during the ramp, which left a -1.6 mV residual that decayed over about 20 us. It is now 24 fF smaller, at the static charge-division value. At slow_cold, where the MIM capacitance is higher, +1.3 mV remains with a time constant of about 25 us.
- **rhigh sheet value.** The xschem symbol's formula gives 2957 ohm/um at 0.5 um width, but the model takes the 0.04 um width correction twice and gives 3238 ohm/um. The segments were sized from simulation, not from the symbol.
- **Leakage of long lv NMOS.** At fast, 85 C, an lv NMOS with L of 0.3 um or more leaks about 10 nA per um of width, against 1.9 nA at 0.13 um. Every NMOS that is off in power-down is minimum length, and a PMOS header cuts off the latch.
- **IBIAS pin with the bias switch open.** An ideal 100 nA source drove the pin to 3.8 V, onto a thin-oxide gate. The benches feed IBIAS from a PMOS mirror on their own supply, so the pin stays below VDD. The system's bias generator must have the same compliance.
- **Tail current higher than designed.** In weak inversion the tail mirror gives about 340 nA instead of 300 nA, because its drain voltage differs from the diode's. It is counted in ``ivdd_ua`` and left as is.
- **Output lingering in its linear region.** DECIDE is pulled down by a 25 nA sink, so its edges take 70 to 680 ns (10 to 90%). The skewed inverter behind it and VPP_OK then sat in their linear region for tens of nanoseconds while the clock buffer's enable latch and the sequencer's input buffer sampled vpp_ok, and whole-circuit runs stopped there with "timestep too small" (review RV2). A Schmitt trigger now takes the place of that inverter. Its stacks are long and narrow, so it draws only tens of nanoamps while DECIDE crosses, and its feedback pair regenerates DECIDE_B in 2 to 10 ns and VPP_OK in about 1 ns on every edge (*comparator at typical*, rerun with DECIDE saved). The trigger's rising threshold lies above the old inverter's, so the loop delay rose from 201 to 237 ns at fast_hot, inside the 250 ns target, and the thresholds moved by less than 1 mV (*comparator* at the three corners).
- **Schmitt trigger faster than the solver.** With only device capacitance on its stack nodes the trigger flipped in a few picoseconds, and 3 of 21 comparator runs (VREF 0.57 to 0.63 V at the three corners, scratch decks) stopped with "timestep too small" at reltol 1e-3. Wire loads of 3 fF on each stack node and 5 fF on DECIDE_B, as the layout will have, cleared all 21.

Power-down
----------

In power-down the sequencer holds div_en low, shifter #2 drives ENB to VPP, and the divider's top switch (MTOP) opens. A guard PMOS (MGUARD) in series with MTOP is driven from div_en through an hv inverter on VDD, so its gate sits at VDD in power-down. The string itself is never opened, which keeps the tap at most a quarter of TOP at every moment.

- **Divider on at rest (RV3).** With PD held from power-up at fast_hot and no load, VPP rests at VDD less a threshold, fed through the doublers' precharge devices. Shifter #2 cannot hold ENB high there, because its blocking PMOS has its gate near VDD, above VPP. ENB floated to 0.23 V, MTOP conducted, and the divider drew about 118 nA from VPP. The power-down bench then averaged 4 to 8 us after PD rose, with VPP still near 2.4 V, and read 25.6 nA. The power-down bench described below, run on the previous divider, reads 138.1 nA at rest with VPP at 0.768 V (*powerdown at fast_hot*). The comparator bench, with VPP at 0.88 V and ENB at 0.23 V, reads 88, 66 and 135 nA from VPP at typical, slow_cold and fast_hot.
- **Guard in the VDD domain.** At rest VPP lies below VDD by construction, so MGUARD, with its gate at VDD, is off whatever ENB does. Above VDD plus a PMOS threshold the shifter's blocking PMOS conducts, holds ENB at VPP and keeps MTOP off as before. Both are hv PMOS with their gates at VDD or below, so wherever the guard conducts the shifter holds ENB at VPP. The guard's n-well on VPP only raises its threshold. With the guard off the string discharges TOP and the tap to 0 V, so the speed-up capacitors start every wake empty, as they do after DRAIN.
- **Foot switch turned down.** A VDD-domain switch at the foot of the string stops the current for any VPP, but with MTOP conducting and no current in the string, every node of it floats up to VPP, about 0.88 V at rest at fast_hot. That is safe for the comparator's thin-oxide input, but it is above VREF. The sequencer requires vpp_ok low at the end of SETTLE's discharge cycles (second review, SR2), so a wake from rest would end in TIMEOUT, and the floating charge on the lower capacitor would take about 12 us to leave through the string (about 1.2 MOhm seen from the tap at fast_hot, on 9.8 pF). Clearing the tap from the VDD domain would bring back the current through the upper string.
- **Series switch size.** With MTOP at 30 um and MGUARD at 60 um, tap_error_mv at typical rose from 3.74 to 6.09 mV, because the pair's resistance carries the step current into the speed-up capacitors. Both are now 80 um. The larger ENB load (80 um of hv gate instead of 30 um) only slows shifter #2's edges, which no timing depends on.
- **One more RAMP cycle at typical.** With the guarded divider VPP rose slightly slower in RAMP (5.6 mV lower at 3 us in a rerun of both wake decks to 5 us with more nodes saved), so vpp_ok rose 7 ns later, after the clock gate had sampled its enable, and one more boost cycle ran. VPP peaked at 2.654 V instead of 2.618 V, GATE reached 90% at 2.92 us instead of 3.34 us, and READY came at 6.00 us instead of 6.20 us (*wake at typical*, both dividers). The wake figures move by whole clock cycles with changes this small, as RV4 describes. At fast_hot the wake moved by at most 0.05 us: GATE reached 90% at 2.27 us as before, READY came at 4.70 us instead of 4.65 us, and VPP peaked at 2.688 V instead of 2.697 V (*wake at fast_hot*, against the results table of the README). At slow_cold GATE reached 90% at 4.03 us as before and READY came at 9.10 us instead of 9.05 us (*wake at slow_cold*).
- **VPP load in power-down.** The tile's consumers of VPP are off in power-down, so the bench loads VPP with 1 uA only while PD is low. After a wake VPP then falls only through its own leakage, 2.3 mV per 100 us at fast_hot (about 1.6 nA on 70 pF, in a trial run of the power-down deck with 400 us of power-down after a wake), and would take about 70 ms to reach rest. A load that drains it faster would be fed from VDD through the precharge devices once VPP reached rest and would be counted as power-down current. The bench therefore holds PD from power-up with the clock stopped for 600 us, where VPP reaches rest from below, judges the last two 100 us windows, then wakes the macro and judges 4 us to 8 us after PD rises again, with VPP still charged. ``ivdd_pd_na`` is the larger of the two.
- **Solver stop with a long largest step.** With a 200 ns largest step the power-down run at typical stopped with "timestep too small" 5.3 us into the wake, naming the ``isolbox`` of the hold unit. ngspice sets its smallest step at 1e-11 of the largest, so the long step also raised the floor at which it gives up. A 20 ns largest step runs through at typical and at fast_hot and keeps the 600 us rest at about 30,000 time points. At typical the run reads 4.7 nA at rest with VPP at 0.658 V, 10.6 nA after the wake and a change of 0.95 nA between the rest windows (*powerdown at typical*).
- **Rest still creeps.** In the last window VPP still rises 6.5 mV per 100 us, so about 4 nA of the rest current charges the reservoir. The rest figure is an upper bound on the leakage.

The figures of both dividers, from *powerdown at fast_hot* and *comparator* at each corner. The previous divider's power-down run used the 200 ns largest step, which gave the guarded divider the same figures within 0.01 nA:

.. list-table::
   :header-rows: 1

   * - Figure
     - Previous divider
     - Guarded divider
   * - VDD current at rest (nA)
     - 138.1
     - 23.5
   * - Change between the last two rest windows (nA)
     - 1.07
     - 0.14
   * - VPP at rest (V)
     - 0.768
     - 0.877
   * - VDD current 4 to 8 us after PD rises again (nA)
     - 26.2
     - 26.2
   * - Sequencer buffers in power-down (nA)
     - 57.4
     - 57.4
   * - Highest tap while PD is high (V)
     - 0.617
     - 0.617
   * - Divider current from VPP at rest, typical, slow_cold, fast_hot (nA)
     - 88, 66, 135
     - 0.010, 0.010, 0.019
   * - tap_error_mv, typical, slow_cold, fast_hot
     - 3.74, 6.44, 3.40
     - 2.82, 5.25, 3.42

The highest tap while PD is high is the tap in DRAIN, before div_en falls. At rest the tap reads 0.03 mV or less (*comparator*). The wake from rest in the same run reaches READY 4.70 us after the release, against 4.65 us from 0 V in the wake bench, so the comparator's proof in SETTLE still passes. At fast_hot tap_error_mv is set by the residual after the step, which follows the capacitor ratio, and the added drain capacitance moves it by 0.02 mV. The detector thresholds moved by at most 0.1 mV and the loop delay by at most 0.2 ns at each corner. The comparator bench's ``ivdd_pd_na`` now includes the guard inverter, which adds at most 0.06 nA.

Level shifter and driver
------------------------

- **Slow rise at high VDD and low VPP.** With a 2 um blocking PMOS the delay was 5.27 ns at ss, 0 C, VDD 1.32 V, VPP 2.3 V. The restore pair holds the blocking gate at VDD during pull-up, which leaves only about 1 V of gate drive. The blocking PMOS is 4 um and the bootstrap capacitor 5 um by 5 um, which gives 3.75 ns.
- **A wider cross-coupled PMOS breaks the ratio.** At 1 um the rise was faster, but against the unblocked pull-up at 3.0 V, slow, 0 C, OUTB fell only to 1.36 V, because the hv NMOS with a 1.08 V gate saturates. The pair stays at 0.5 um, and 0.7 um is the edge.
- **Measures voided by a control block.** With a ``.control`` block in the shifter deck, the ``.meas ... param`` lines failed. The shifter deck has no control block.
- **Run time of the shifter deck.** With the 0.1 ns print step as the largest step the run took ten times longer. A 5 ns largest step gives the same figures.

Sequencer and top level
-----------------------

- **Sequencer counted twice as fast in the macro.** In the first whole-circuit wake, SETTLE lasted 8 cycles and CONNECT 8 instead of 16, and READY rose with VPP at 2.25 V after the charge share. The input bridge had two thresholds, so every clock edge passed through an unknown level and Icarus saw two posedges. The bridge now has a single threshold at VDD/2. The directed RTL cases could not show this, so it is checked in the wake waveforms.
- **Time step collapse at the end of RAMP.** The whole-circuit runs stopped with "timestep too small" at the moment vpp_ok switched (3.74 us in the wake at typical, 3.10 us in power-down at fast_hot, 26 us in hold at 100 nA). ngspice named an ``isolbox`` diode of the hold unit, but the run stopped at the same place with every ``isolbox`` removed. The cause was the sequencer's input bridge. Its single threshold sat on the comparator's slow output edge and toggled on solver noise. A kit buffer on the sequencer's supply now sharpens vpp_ok before the bridge, as the synchroniser's input cell would. With it, the 6 us hold trial at 1 uA and the 4 us power-down trial at fast_hot passed with the plain options, and the tolerance changes that had been tried (``abstol``, ``vntol``, ``gmin``) were taken out again.
- **Power-down window started at power-up.** The first power-down figure read 6063 nA at fast_hot, because the measurement took the first rising PD edge, which is the supply ramp, and averaged over the wake. It now takes the first rising edge after the release, and reads 25.6 nA on the same waveforms. A test with the power-up edge in the stimulus covers it.
- **Run time of the whole circuit.** The kit buffers and bridges bring XSPICE devices into the deck, and ngspice then cuts ``trtol`` from 7 to 1. ``xtrtol=7`` restores it. A 5 us wake at typical took 163 s of CPU before and 100 s after, and VPP and GATE moved by less than 2 mV. ``reltol=1e-3`` and KLU were both tried and stopped on the ``isolbox`` junction.

- **READY late after the charge share (RV4).** At CONNECT the 10 pF gate takes VPP from its RAMP peak to about 2.23 V, under the lower threshold, and in the first cut only the 0.5 pF hold unit recharged it, at about 0.11 V/us. READY came 6.20 us after release at typical and 9.05 us at slow_cold. Raising gate_en in RAMP was turned down, because with a dead reference it hands the unregulated pump to the headers. The third 1 pF unit now has its own driver pair in the clock buffer (PH1A, PH2A) and its own sequencer output, assist. assist is high in RAMP, so RAMP still runs three boost units, and stays high in CONNECT until the synchronised vpp_ok is seen rising there. The hold and assist units then recover VPP at 0.22 to 0.51 V/us, and READY comes 1.4 to 2.3 us after the share.

  .. list-table::
     :header-rows: 1

     * - Run
       - READY after release
       - Wake time
       - Recovery
       - VPP after recovery, peak
       - VPP in the run, peak
       - GATE at the end
     * - *wake at typical*
       - 4.60 us (6.20 us before)
       - 3.23 us
       - 0.37 V/us
       - 2.570 V
       - 2.619 V
       - 2.495 V
     * - *wake at slow_cold*
       - 6.25 us (9.05 us before)
       - 4.03 us
       - 0.22 V/us
       - 2.531 V
       - 2.588 V
       - 2.451 V
     * - *wake at fast_hot*
       - 3.65 us (4.65 us before)
       - 2.27 us
       - 0.51 V/us
       - 2.583 V
       - 2.698 V
       - 2.488 V

  The overshoot after the recovery is 0.05 to 0.10 V above the upper threshold, largest at fast_hot, and it ends before READY. From READY to the end of the run VPP stays between 2.418 V and 2.560 V at the three corners. The RAMP peak is unchanged, because RAMP runs the same 3.5 pF of flying capacitance. READY at slow_cold still misses the 5 us stretch goal. About 0.4 us of it is spent after the share with VPP at 2.23 V and the pump still gated, until the comparator's slow falling edge arrives.
- **READY in a dip after the first recovery.** With assist ending at the first rising vpp_ok in CONNECT, the gate was still charging from VPP through the driver, so VPP fell back under the lower threshold while only the hold unit pumped. READY then rose with VPP at 2.275 V at slow_cold with 100 nA and 2.263 V with 1 uA, and at 2.30 V in two typical samples with mismatch (hold runs of a clean-clone CI run on eight cores, stopped before its end). assist now stays high through all of CONNECT. It is gated by vpp_ok in the clock buffer like the other units, so it only adds strength to the regulated bursts until READY.
- **READY on a stale vpp_ok after the share.** With assist through all of CONNECT, the hold runs at slow_cold still ended CONNECT with VPP at 2.245 V and read a lowest hold VPP of 2.263 V with 1 uA. The charge share takes VPP from 2.57 V to 2.245 V within a few cycles, but the comparator's output falls about 0.8 us later, because DECIDE falls on its 25 nA sink. CONNECT counted its 8 cycles of vpp_ok high on that stale level, so READY rose while the pump was still gated, and the hold unit alone then recovered VPP at about 60 mV/us. CONNECT now lasts at least 32 cycles (1.6 us), longer than the comparator's fall, so the cycles of vpp_ok high that release READY come after the assist unit has recovered the rail. A directed case with a late comparator fall covers it (``tb/sequencer_cases.sv``). READY now comes 6.60 us after release at slow_cold, against the 10 us limit, with the wake time unchanged at 4.02 us (*wake at slow_cold*).
- **Hold run one cycle short at slow_cold.** With the longer CONNECT, READY in the hold run at slow_cold with 100 nA came at 7.45 us, and the bursts after it started at 35.89 us and 58.34 us. The next would start at about 80.8 us, after the 80 us end of the run, so the run held one whole cycle and no hold current (CI run of commit 0e5b12c). At typical the third burst start was at 75.23 us. The 100 nA runs now end at 86 us, and hold two whole cycles at every corner (*hold* with 100 nA at the three corners on commit bb53131: VPP 2.427 to 2.555 V and 2.07 uA at typical, 2.428 to 2.526 V and 1.86 uA at slow_cold, 2.423 to 2.592 V and 3.26 uA at fast_hot).
- **A one-cycle PD in ON was lost.** The cocotb bench around the model found that the clock gate compared raw PD with the last synchroniser stage only. A PD pulse of one cycle left its level in the first stage, the clock stopped, and READY stayed high. The pulse was also missed in OFF. The gate now stops the clock only when raw PD agrees with both stages. The previous RTL fails the bench's clock-running rule, READY falling within 4 cycles of PD, and the pulse-in-ON case (*sequencer*).
- **Bench slips in the first cocotb cases.** In the first PD-pulse loop READY was still high after a pulse in ON, so the next pulse started at once and the 1-cycle and 2-cycle pulses merged. Pulses are now watched through the 4 cycles in which READY must fall, and kept apart. A rule that read PD two samples back failed a wake after a stopped clock, because a stopped clock leaves an older level in the synchroniser. The rules now follow the synchroniser stage by stage.
- **Assist drivers.** The assist pair takes the latched phases p1 and p2, so the clock buffer's enable rule (pump_en and not vpp_ok, sampled while CLK is low) gates it as it gates the others, and an asynchronous vpp_ok never cuts an assist phase. assist itself changes only just after a rising CLK edge, while p2 falls and before p1 can rise behind the dead time, so it cuts no phase either. The first gate of both the boost and the assist pair is 0.5 um wide. p1 and p2 then carry the same gate load as in the first cut, so the hold unit's edges and the idle latch cost do not move. The boost pair is scaled to its two units (final stage 28 um and 14 um), and the assist pair to one (14 um and 7 um), so the switched rail sees the same edge current as before. Both sit behind the sleep switch, and MZ5 and MZ6 hold PH1A and PH2A low in power-down. One timing exception remains. At typical the sequencer's assist edge reaches the clock buffer 1.46 ns after CLK crosses mid-rail, which is also when p1 rises in continuous pumping, so a falling assist can shorten one PH1A pulse. This happens only when PD or TIMEOUT ends a wake in RAMP or CONNECT while vpp_ok is low. The normal fall of assist comes two cycles after vpp_ok rose, when the latch has already stopped both phases. The boost pair of the first cut has the same race. A latch on ASSIST and BOOST, transparent while CLK is low, would close it, but its clock load would run in hold at about 24 nA per fF. In a scratch deck with the first-cut clock buffer beside the new one, each with its own doubler loads, the VDD current was 28.908 uA against 28.908 uA with the hold unit pumping and 224.7 nA against 224.7 nA with the pump gated (typical), and 11.14 nA against 10.90 nA in power-down (fast_hot). In the whole circuit the analog power-down current reads 26.5 nA (*powerdown at fast_hot*, 25.6 nA in the first cut), and the sequencer's buffers 63.3 nA against 57.4 nA, the difference being the leakage of the added assist buffer.
- **Hold run at typical, 100 nA, stops after the share (open).** With the assist unit, *hold at typical* with 100 nA on VPP stops with "timestep too small" at 4.169 us, naming the ``isolbox`` of the hold unit's stage 2. At that moment CLK is high and 6 ns from its falling edge, every phase is quiet, vpp_ok is half way through its fall after the share (0.75 V) and the comparator's DECIDE node creeps through 0.49 V. This is the stop described under RV2, now met in the nominal run, which the first cut passed. The assist change moves no device near the comparator, only the timing of the recovery. The fix belongs to the comparator's output edge (RV2), and the typical hold rows at 100 nA cannot be measured on this design until it lands. The hold run at typical with 1 uA on VPP finishes and keeps VPP between 2.419 V and 2.547 V (*hold at typical*, iload 1 uA).
- **Dead reference at fast_hot (RV5, open).** With VREF held at VDD through the fixture's 10 kOhm, the comparator never trips and the pump runs unregulated until TIMEOUT. GATE stays at 0 V, because gate_en waits for CONNECT. The figures of *vref_high at fast_hot* are below. Most of the time above 3.3 V comes after TIMEOUT, because in OFF only the 1 uA load discharges VPP, at 17.4 mV/us.

  .. list-table::
     :header-rows: 1

     * - Figure
       - Value
     * - VPP passes 3.3 V, after release
       - 2.88 us
     * - VPP peak
       - 3.722 V
     * - TIMEOUT, after release
       - 12.90 us
     * - Pump stopped (pump_en low), after release
       - 13.30 us
     * - VPP back under 3.3 V, after release
       - 32.2 us
     * - Time above 3.3 V
       - 29.35 us
     * - Highest GATE voltage
       - 0.5 mV

  The deck stops the clock 300 cycles after power-up, once the sequencer sits in OFF with TIMEOUT set. Its own clock gate and the clock buffer's sleep switch are then shut, so only the decay on the load remains. The decay runs with a 20 ns largest step. Against a run with a 1 ns largest step to 50 us, the peak moved by 0.8 mV and the time above 3.3 V by 0.05 us. The run still takes 410 s of CPU, over the 5 minutes planned for one whole-circuit run, because the four units pump unregulated for 12.4 us at about 300 time points a cycle. ``reltol=3e-4`` in the deck stopped it with "timestep too small" at 2.70 us on the same ``isolbox`` junction, so the tolerance stays as configured.

- **Re-wake after a cancelled RAMP.** *rewake at fast_hot* with 100 nA on VPP raises PD where VPP reaches the upper threshold in RAMP, holds it for 1 us and releases it again. The stop that places the pulse follows the design, so the case stays at the RAMP peak if the ramp moves. PD passes its synchroniser about 130 ns later, and the pump boosts until then, so VPP peaks at 2.653 V. The wake goes from RAMP to DRAIN without CONNECT, and GATE stays at 0 V. At 100 nA VPP is still near 2.60 V at the second release, and the second wake records the comparator low while the divider is discharged, as a re-wake with the rail charged must. READY comes 2.83 us after the second release, and TIMEOUT is never set. With PD raised right at the comparator's edge (``--at vtrip=2.64``) the first wake still goes to DRAIN, READY comes after 2.72 us and VPP peaks at 2.715 V. No design failure was found.
- **READY after the charge share (RV11).** READY cannot come earlier than 32 cycles after CONNECT begins, because CONNECT lasts at least that long to outlast the comparator's late fall after the share (*READY on a stale vpp_ok*, above). At slow_cold CONNECT begins 4.00 us after release (*wake at slow_cold*, GATE leaving 0 V in the waveforms of the final clean-clone CI run of commit 88ed60f), so READY comes at 5.65 us at the earliest, over the 5 us stretch goal, whatever the pump does after the share. An assist unit running ungated for a few cycles at the start of CONNECT would remove the stall of VPP at about 2.24 V, which lasts about 0.7 us there, and would bring READY from 6.60 us to about 5.9 us. It needs a new clock buffer input and sequencer output, and it pumps open loop at every corner, where the share and the pump strength differ. Shortening CONNECT to reach 5 us would bring back READY on a stale vpp_ok. We made no change, and ``ready_time_stretch`` stays listed.

Sequencer on the kit's cells
----------------------------

``make`` synthesises the sequencer's logic with the stock flow's synthesis step, from the same configuration that ``flow/flow.py`` places and routes, and ``flow/spice_netlist.py`` writes the netlist as SPICE on the kit's standard cells (189 cells, 39 of them flip-flops). Each net carries 1 fF of wire per pin, close to the mean of 3.2 fF of the routed nets of this block in the flow's SPEF. The logic runs on a switched rail (VDDSW) behind the header cell ``seqswitch``, and a few kit cells on VDDSEQ stay powered (``spice/sequencer_cells.spice``). The current, leakage and power-down benches run this netlist. The other whole-circuit benches keep the RTL in Icarus, always-on part included, behind kit buffers (``spice/sequencer_rtl.spice``), because the netlist costs about 19 ms of CPU for each Newton iteration.

.. list-table::
   :header-rows: 1

   * - Always-on function
     - Kit cells
   * - Sleep latch, reset-dominant
     - ``nand2`` (PD and RST_N), ``nor3`` (idle, pg low, sleep) and ``nor2``, cross-coupled
   * - Clock gate
     - ``a21oi`` (enable low in sleep, or with clock_stop while pg is high) and ``lgcp``
   * - Power good
     - ``inv`` on RST_N, ``nor3`` (reset by sleep or RST_N), ``dfrbpq`` and ``dfrbp``
   * - Logic reset
     - ``nor3`` (RST_N and pg)
   * - Isolation
     - eight ``nor3``, each with pg's complement on two inputs, because the logic's outputs leave it active low

The header is an hv PMOS of 40 um and 0.4 um, because 20 um left 20 mV of average drop in a wake at slow_cold and 40 um leaves 8 mV. VDDSW carries 15 pF of MIM, because 7.5 pF drooped 10.1% of VDD at a clock edge at fast_hot (scratch sizing runs of ``sequencer_current``). With both, the droop is 3.2% at slow_cold and 6.3% at fast_hot, and the sequencer draws 99.8 nA in sleep at fast_hot with CLK stopped and 385 nA with CLK running (run M of the datasheet). A thin-oxide MOS capacitor would leak in ON. With ``nor2`` isolation and ``nor2b`` resets the always-on cells leaked about 138 nA at fast_hot; with pg's complement on two inputs of a ``nor3`` two off PMOS sit in series in sleep, and each gate leaks 1.3 nA instead of 4.8 nA (scratch runs of ``sequencer_current``). The isolation gates and the latch's ``nor3`` take inputs that float in sleep; each such input drives one series device with its partner off, so no crowbar current flows.

- **Idle lost on the last edge (RB3).** The logic's clock stops on the edge that enters OFF with PD high in both synchroniser stages and TIMEOUT clear, so idle is registered from the next state on that edge. The planted case ``tests/faults/idle_from_present_state.patch`` registers it from the present state, and the cocotb bench then fails its rule that the logic at rest must sleep (58 failed checks).
- **Logic left powered after a reset with the clock stopped.** The first form of the latch was set by idle and pg. In the power-down bench RST_N is released while PD is high and CLK is stopped, so pg never rose and the logic stayed powered in reset: the sequencer drew 1554 nA at rest at fast_hot against 103 nA after the wake (a scratch run of the power-down bench). While pg is low the logic is held in its reset, which is the resting OFF, so the latch now reads idle as high then (the ``nor3``). RST_N released with PD high puts the logic to sleep at once, and a PD pulse that ends before pg rises does the same.
- **A three-cycle PD pulse during the rail's start.** pg rises on the second gated edge after PD falls, and the logic samples PD on the third. A pulse of one or two cycles ends before that, so the logic sleeps again with no wake. A pulse of three cycles is still low on the third edge and starts a wake, which goes to DRAIN and back to sleep. The cocotb bench checks both.
- **Reset held from time 0 in co-simulation (RV17).** ngspice hands the co-simulated RTL its inputs at time 0 without an event, so a reset held low from power-up never reached an edge-triggered flop, and a wake with CLK started after PD's release never began. The whole-circuit decks now run the RTL through ``tb/sequencer_cosim.sv``, which shows RST_N high for the first picosecond. The same wake is the row ``wake_late_clock_time``.
- **Run time of the power-down bench.** With the netlist the power-down bench took 37 CPU minutes before it stopped on the kit's PSP103 (Solver stops). It now runs on the limited PSP103, with a 1 us largest step in the stopped-clock rest, and at reltol 2e-3 only while the clock runs, because each time point of the netlist costs about 0.1 s. No figure is read while the clock runs. Against a run at the configured reltol 1e-4 with a 20 us rest at fast_hot, READY moved by 0.1 us, the analog current after the wake read 3% high and the sequencer's current 0.04 nA low, while the CPU time fell from 2751 s to 959 s. At reltol 3e-3 the wake itself went wrong, with the tap's peak at 0 V.
- **Sleep after TIMEOUT on the cells.** The wake that ends in TIMEOUT takes 256 waking cycles before PD can clear it, and on the synthesised netlist that costs 4078 s of CPU (``make sequencer-timeout``'s configuration, run K of the datasheet). The sleep latch was set from 8 cycles after PD rose to clear TIMEOUT through the stopped-clock rest (sleep_after_timeout 1), and the sequencer then drew 2.0 nA in sleep at typical. The case runs outside CI, and the cocotb bench checks it on the RTL in CI.
- **Wake time read on the share step at fast_hot.** With the two cycles of the wake from sleep, the end of the wake run at fast_hot falls inside a hold burst, GATE's final value reads 2.49 V, and 90% of it lies just under the 2.27 V that the charge share gives GATE. The wake time then reads the share step at 2.42 us instead of the recovery near 3.0 us (run M). The figure stays under its limits either way, but it moves by about 0.6 us for a few tens of mV of final value, as RV4 found. A final value taken as a mean over the hold would remove the jump; it is not changed here, because it moves every corner's wake figure and the model's comparison.
- **Leakage by cell.** ``bench/sequencer_leakage.sp`` holds the logic alone, powered, at rest with PD high and the clock stopped, and draws each cell's VDD through its own 0 V source. This is the leakage that the header removes in sleep and that stays in ON and in OFF with TIMEOUT set.
- **Sleep with CLK running.** In sleep the clock gate's latch still takes every CLK edge, about 16 fJ a cycle from the kit's Liberty. That is the cost of one clock gate on VDDSEQ in place of a CLK-and-not-sleep gate, which would switch in ON instead (RB4).

Layout
------

The drawn core is the level shifter and the driver. Both instances of the shifter in the macro (gate path and divider switch) use the same drawn cell. One Magic Tcl script draws both cells from the kit's device generators, and ``make layout`` writes their GDS. The two halves of the shifter come from one procedure, mirrored about the vertical axis, so the cross-coupled PMOS pair, the blocking PMOS devices, the pull-downs, the restore pair and the bootstrap MIM capacitors match. Every transistor has its own guard ring, and the VPP, VSS and VDD rails are metal1 laid on the rings' outer edges. The input inverter sits on the axis below the VSS rail. Sources and drains leave their devices downwards on metal2, gates leave sideways on metal1, and the nets are joined on metal3 and metal4. The crossings between the halves (OUT and OUTB to the latch gates, BOOT1 and BOOT2 to the restore gates) run on metal5. The picture ``doc/shifter_layout.png`` is made by ``make layout-png``.

We met these failures on the way to a clean DRC and an LVS match:

- **Finger width.** The generator's ``w`` is the width of one finger, while the schematic gives the total. The script passes the width per finger (2 um for the 4 um, two-finger devices).
- **Guard ring too close without the bottom gate contact.** With gate contacts on top only, the generator draws the ring 0.095 um closer, and the KLayout deck reported pSD.i1 and pSD.j1 (0.40 um inside the thick-oxide marker) at every hv device. Every device keeps both gate contacts.
- **No room for a via on a gate contact.** Keeping 0.18 um to the column metal1 and to the ring's metal1 (M1.b) leaves a pad 0.195 um tall over a gate contact, and a via1 needs 0.21 um with its 0.01 um enclosure (V1.c). The top gate contacts are joined by a metal1 strip that leaves the ring through a side drawn without contacts, and the via stands outside the ring.
- **Full-metal rings.** With ``full_metal`` the generator keeps metal1 on a ring side even without contacts, so the gate strip would have touched the ring. A picture of the restore NMOS showed it. The rings are drawn with ``full_metal 0``.
- **Minimum areas.** Unused gate contacts (M1.d, 0.09 um2), column pads with nothing on them (M2.d, 0.144 um2) and the middle levels of stacked vias (M2.d, M3.d, M4.d) were too small. The bottom gate contacts are joined by a strip, sources tied to their ring by metal1 get no generator via, and stacked vias have 0.4 um pads.
- **Thin-oxide pitch.** In the lv inverter a metal2 pad on a column lies 0.11 um from one on the gate contact (M2.b). The inverter's columns get no generator vias, and the drain's via1 sits low in its column.
- **Narrow restore NMOS.** At 0.3 um the column metal1 of MR1 and MR2 is 0.048 um2 (M1.d). It is widened beside each column, and their rings have no contacts on either side to make room.
- **Rail vias and gate contacts.** A via1 onto the VSS rail, with a 0.29 um pad on the ring line, came 0.12 um from the bottom gate contacts of the pull-downs (M1.b). The pad is 0.21 um tall and set 0.06 um outwards, and the rails are as narrow as the ring metal (0.16 um).
- **Estimated wire loads.** LVS refuses the ``cparasitic`` instances ("the schematic holds ideal elements"). They are removed from both schematics, as extraction now gives the wire capacitance.
- **Cell name from the save path.** Saving the cell as ``build/layout/shifter`` renamed the top cell to that path in the GDS. The script writes the GDS only.

The extracted core against the schematic, from the shifter bench at each corner (*shifter at typical*, *shifter at slow_cold* and *shifter at fast_hot* with the layout key, the two schematic columns with ``--schematic``, with the netlists before and after the wire loads were removed):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - Schematic, estimated wire loads
     - Schematic, no wire loads
   * - delay_ns
     - typical
     - 1.174
     - 1.313
     - 0.679
   * - delay_ns
     - slow_cold
     - 1.106
     - 1.175
     - 0.622
   * - delay_ns
     - fast_hot
     - 0.985
     - 0.975
     - 0.532
   * - charge_pc
     - typical
     - 0.0854
     - 0.0883
     - 0.0363
   * - charge_pc
     - slow_cold
     - 0.1309
     - 0.1380
     - 0.0562
   * - charge_pc
     - fast_hot
     - 0.0940
     - 0.0964
     - 0.0442
   * - istatic_na
     - typical
     - 0.159
     - 0.161
     - 0.163
   * - istatic_na
     - slow_cold
     - 0.066
     - 0.185
     - 0.256
   * - istatic_na
     - fast_hot
     - 0.260
     - 0.262
     - 0.264

The estimated wire loads were close: the extracted delay and charge lie within 11% of them at every corner, and far inside the limits (5 ns, 0.5 pC). The extracted wiring is 37.1 fF in the shifter and 18.4 fF in the driver, and the cells take 579 um2 and 172 um2 (*signoff run signoff/core.toml*). At slow_cold with VDD 1.32 V and VPP 2.3 V the extracted delay is 2.39 ns against 3.76 ns on the schematic with estimated loads. The whole ``signoff run signoff/core.toml``, with its planted layout fault, takes about 17 CPU seconds.

The whole-circuit wake with both shifter instances and the driver extracted (*wake at typical*) gives a wake time of 3.34 us, GATE at 2.499 V and READY at 6.20 us, the same as on the schematic with estimated wire loads (3.34 us, 2.498 V, 6.20 us). It took 232 CPU seconds. The other whole-circuit benches have not been run on the extracted core yet.

Corner crossings
----------------

We ran each block's shortest bench once at the crossings of the supply and temperature ranges, outside CI, from ``bench/crossings.toml`` (``make crossings``). The shifter and the driver are the Magic extraction with capacitance only, and every other cell is its schematic. Every crossing has ``vpp=2.7``, as slow_cold and fast_hot do. In the two passive crossings the HBT corner follows the MOS process, because no HBT is a passive. The comparator, pump and clock buffer ran on the working tree of commit bb1aed4, and the shifter with its ten-cycle bench (below) on the commit that brings it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - res, cap
     - hbt
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
     - wcs
   * - fast_cold
     - ff
     - 1.32
     - 0
     - bcs
     - bcs
   * - fast_low_supply
     - ff
     - 1.08
     - 85
     - bcs
     - bcs
   * - slow_cold_fast_passives
     - ss
     - 1.08
     - 0
     - bcs
     - wcs
   * - fast_hot_slow_passives
     - ff
     - 1.32
     - 85
     - wcs
     - bcs

Each figure was judged against its row in the locked limits, signoff/huarail.toml and signoff/core.toml. A row that names slow_cold was applied at every crossing, and it binds at the two ss crossings, which share its weakness. The two shifter rows with their own VDD and VPP were run at those two crossings only. comparator_powerdown names fast_hot and was applied at every crossing. It binds at the three ff crossings. The loop_delay stretch row names fast_hot and was applied at the three ff crossings only. The slow crossings are printed against it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Row and limit
     - slow_hot
     - fast_cold
     - fast_low_supply
     - slow_cold_fast_passives
     - fast_hot_slow_passives
     - Result
   * - shifter
     - delay_ns
     - shifter_delay, core_delay, at most 5 ns
     - 1.48
     - 0.856
     - 0.930
     - 1.11
     - 0.998
     - met
   * - shifter
     - delay_ns, VPP 3.0 V
     - shifter_delay_peak, at most 5 ns
     - 1.31
     - not run
     - not run
     - 1.09
     - not run
     - met
   * - shifter
     - delay_ns, VDD 1.32 V, VPP 2.3 V
     - shifter_delay_low_vpp, at most 5 ns
     - 3.15
     - not run
     - not run
     - 3.24
     - not run
     - met
   * - shifter
     - charge_pc
     - shifter_charge, core_charge, at most 0.5 pC
     - 0.107
     - 0.0902
     - 0.116
     - 0.132
     - 0.0929
     - met
   * - shifter
     - istatic_na
     - shifter_static, at most 1 nA
     - 0.191
     - 0.153
     - 0.254
     - 0.123
     - 0.261
     - met
   * - comparator
     - vth_high_v
     - detector_threshold_high, 2.465 to 2.505 V
     - 2.488
     - 2.484
     - 2.485
     - 2.485
     - 2.486
     - met
   * - comparator
     - vth_low_v
     - detector_threshold_low, 2.405 to 2.445 V
     - 2.417
     - 2.424
     - 2.423
     - 2.422
     - 2.420
     - met
   * - comparator
     - ivdd_ua
     - comparator_current, at most 0.5 uA
     - 0.375
     - 0.402
     - 0.432
     - 0.345
     - 0.442
     - met
   * - comparator
     - ivdd_pd_na
     - comparator_powerdown, at most 20 nA
     - 0.299
     - 0.609
     - 6.97
     - 0.0478
     - 7.76
     - met
   * - comparator
     - idiv_rest_na
     - divider_rest_current, at most 1 nA
     - 0.0182
     - 0.0097
     - 0.0311
     - 0.0096
     - 0.0187
     - met
   * - comparator
     - loop_delay_ns
     - loop_delay, stretch, at most 250 ns at ff
     - 284 (printed)
     - 248
     - 236
     - 270 (printed)
     - 249
     - met at ff
   * - comparator
     - tap_error_mv
     - tap_error, printed
     - 5.87
     - 3.59
     - 3.49
     - 3.67
     - 4.56
     - printed
   * - pump
     - start_v
     - pump_startup, at least 2.7 V
     - 3.10
     - 3.75
     - 3.07
     - 3.10
     - 3.75
     - met
   * - pump
     - open_ratio
     - pump_open_circuit, stretch, at least 2.85
     - 2.881
     - 2.877
     - 2.867
     - 2.889
     - 2.873
     - met
   * - pump
     - vpp_max_v
     - pump_vpp_max, printed
     - 3.10
     - 3.75
     - 3.07
     - 3.10
     - 3.75
     - printed
   * - clkbuf
     - idle_ua
     - clkbuf_idle_current, printed
     - 0.322
     - 0.223
     - 0.281
     - 0.206
     - 0.344
     - printed
   * - clkbuf
     - gated_ua
     - clkbuf_gated_current, printed
     - 0.332
     - 0.345
     - 0.678
     - 0.256
     - 0.871
     - printed
   * - clkbuf
     - highest hold phase while stopped (mV)
     - no row
     - 0.349
     - 0.500
     - 0.605
     - 0.417
     - 0.645
     - phases held low

No block stops working and no row is missed at any crossing. The pump runs took 211 to 241 s each, the clock buffer about 20 s, the comparator 12 s and the shifter 1 to 3 s.

- **Shifter delay on settled edges.** The shifter bench first measured the three input cycles after power-up. The bootstrap nodes start below VDD and the restore pair charges them to VDD over about four cycles, so the blocking PMOS has more gate drive on the early edges than later. At VDD 1.32 V and VPP 2.3 V the bench read 2.39 ns at slow_cold while copies of its deck run for 40 cycles settled at 3.38 ns from the fifth edge. The bench now runs ten cycles, takes the delay over every edge, and takes the charge and static current on settled cycles. It reads 3.38 ns there at slow_cold and 3.24 ns at slow_cold_fast_passives.
- **Slow loop delay.** loop_delay reads 284 ns at slow_hot and 270 ns at slow_cold_fast_passives, in line with 279 ns at slow_cold and 265 ns at typical in the same bench. The row holds at the three ff crossings, where VPP rises fastest and the overshoot budget uses it.
- **Gated clock buffer current.** gated_ua is 0.871 uA at fast_hot_slow_passives against 0.822 uA at fast_hot. The row is printed only, and the hold current is judged at typical.
- **Unregulated VPP.** The pump bench reaches 3.75 V at both 1.32 V ff crossings, as it does at fast_hot. This bench has no detector, so the figure is printed only.

Solver settings
---------------

The whole-circuit decks run with reltol 1e-4 and xtrtol 7, as in the first cut. Two looser settings were tried to cut the run time (review RV1), and both made the solver stops of RV2 more frequent, so neither is kept.

- **reltol 1e-3.** 4 of the 6 nominal hold runs stopped with "timestep too small" (*hold* at the three corners, both loads), each naming a diode of the hold unit's stage-2 ``isolbox``. A scratch deck with the clock held off stopped at 77 ns of the supply ramp, with every node under 0.5 V, and it stopped at the same instant with every ``isolbox`` removed, so the diodes only report the failure. Shrinking the step to 1e-20 s did not help, which points to a Newton failure from the last accepted point rather than to a step too long. Any small change to the deck moved the stop, so we did not find one device behind it. ``abstol=1e-11`` and a 10 ns largest step did not remove the stops.
- **reltol 1e-4 with trtol and xtrtol of 70.** Newton convergence stays tight and only the truncation error is loosened. A 12 us scratch run of the hold at fast_hot with 1 uA ran in 131 s against 198 s, with VPP within 1.2 mV and READY at the same time. In the whole ``signoff run``, however, 11 of the first 23 hold runs stopped (``doc/attempts``).

Further trials, each a 12 us scratch run of the hold at typical with 1 uA (wake and the start of hold) against 268 s of CPU and 41,894 time points with the configured settings:

.. list-table::
   :header-rows: 1

   * - Change
     - CPU time
     - Outcome
   * - ``chgtol=1e-13``
     - 51 s
     - stopped at 3.00 us on the hold unit's ``isolbox``
   * - 5 ns largest step
     - 230 s
     - ran through, VPP 6 mV apart at 12 us (another phase of the hold cycle)
   * - 5 ns largest step, 100 ps clock edges at the source
     - 225 s
     - ran through
   * - as above, xtrtol 20
     - 174 s
     - ran through
   * - as above, xtrtol 40
     - 100 s
     - stopped at 5.31 us on the same ``isolbox``

A 20 ns largest step in the hold and wake decks ran the nominal hold runs through, but in a whole CI run 6 of the 30 hold runs with mismatch stopped, 3 of them the first typical samples at 3.78 us, at the first rising vpp_ok (CI run of commit 0e5b12c). ngspice scales its smallest step with the largest one, so the longer step gives up sooner. The same deck of the first sample ran through when rerun alone with one thread, so a stop also depends on the order in which the device models are evaluated. Back at the 1 ns largest step, the next CI run stopped in the nominal hold at typical with 100 nA, at 4.53 us on the same ``isolbox``, as it had before the Schmitt trigger. The 20 ns step is kept, because with it every nominal hold run that finished in time gave its figures, and the mismatch rows stay open with either step. A hold deck that starts with VPP charged to 2.45 V, which skips most of RAMP, stopped at 27.7 us of the typical run with 1 uA, and is not kept.

In quiet hold with the pump gated, each clock cycle takes about 130 time points: about 40 from a 1 ns largest step, and about 45 at each clock edge, where the kit buffer and the clock buffer's input switch in tens of picoseconds. Each point costs about 4.2 Newton iterations, almost all of it in evaluating the PSP models, and replacing the sequencer's co-simulation by fixed levels changed nothing.

We also tried a smooth clock source without breakpoints (a sine, and a tanh of a sine, into the kit buffer), which stopped during the supply ramp. The run time of the first cut therefore stands, and the two-core CI time stays open.

Converged references
--------------------

The configured hold figures are not the truth either (review RV13), so solver settings are judged against a converged reference: the six nominal hold runs at reltol 1e-5 on the gated circuit. A setting may stay only if, on those six runs, VPP's extremes lie within 10 mV, the hold current within 3% and READY within 50 ns of the reference, and every run of a whole CI runs through with it. Each run below is ``signoff sim signoff/huarail.toml hold --corner CORNER --at iload=LOAD --samples 0`` in its own scratch copy of the tree of commit 50e6920, whose ``signoff/huarail.toml`` differs only in ``spice.options`` (and, for the fast_hot runs with 100 nA, in the clock buffer's latch nodes saved for review RV15). The 24 runs ran seven at a time on an eight-core machine, one a core, so their CPU times compare only roughly.

.. list-table::
   :header-rows: 1

   * - Corner, load
     - Settings
     - READY (us)
     - Lowest VPP (V)
     - Highest VPP (V)
     - Hold current (uA)
     - CPU (s)
   * - typical, 100 nA
     - reltol 1e-5
     - 4.8015
     - 2.4267
     - 2.5584
     - 1.9029
     - 1833
   * - typical, 100 nA
     - configured (xtrtol 7)
     - 4.7515
     - 2.4266
     - 2.5551
     - 1.8782
     - 1023
   * - typical, 100 nA
     - xtrtol 20
     - 4.7516
     - 2.4266
     - 2.5667
     - 1.8544
     - 891
   * - typical, 100 nA
     - xtrtol 35
     - 4.7516
     - 2.4266
     - 2.5593
     - 1.8364
     - 831
   * - typical, 1 uA
     - reltol 1e-5
     - 4.8515
     - 2.4148
     - 2.5540
     - 5.7507
     - 878
   * - typical, 1 uA
     - configured (xtrtol 7)
     - 4.8515
     - 2.4149
     - 2.5474
     - 5.6645
     - 473
   * - typical, 1 uA
     - xtrtol 20
     - 4.8516
     - 2.4151
     - 2.5583
     - 5.5914
     - 385
   * - typical, 1 uA
     - xtrtol 35
     - 4.8016
     - 2.4150
     - 2.5557
     - 5.5217
     - 352
   * - slow_cold, 100 nA
     - reltol 1e-5
     - 6.4516
     - 2.4278
     - 2.5187
     - 1.7199
     - 1824
   * - slow_cold, 100 nA
     - configured (xtrtol 7)
     - 6.4516
     - 2.4279
     - 2.5259
     - 1.6910
     - 1095
   * - slow_cold, 100 nA
     - xtrtol 20
     - 6.4016
     - 2.4279
     - 2.5217
     - 1.6686
     - 909
   * - slow_cold, 100 nA
     - xtrtol 35
     - 6.3517
     - 2.4280
     - 2.5258
     - 1.6500
     - 825
   * - slow_cold, 1 uA
     - reltol 1e-5
     - 6.6016
     - 2.4130
     - 2.5110
     - 5.9567
     - 1030
   * - slow_cold, 1 uA
     - configured (xtrtol 7)
     - 6.6017
     - 2.4134
     - 2.5187
     - 5.8428
     - 561
   * - slow_cold, 1 uA
     - xtrtol 20
     - 6.5516
     - 2.4133
     - 2.5170
     - 5.7457
     - 452
   * - slow_cold, 1 uA
     - xtrtol 35
     - 6.5016
     - 2.4135
     - 2.5202
     - 5.6717
     - 399
   * - fast_hot, 100 nA
     - reltol 1e-5
     - 3.9515
     - 2.4235
     - 2.5861
     - 3.0586
     - 1444
   * - fast_hot, 100 nA
     - configured (xtrtol 7)
     - 3.9515
     - 2.4234
     - 2.5930
     - 3.0345
     - 900
   * - fast_hot, 100 nA
     - xtrtol 20
     - 3.9015
     - 2.4235
     - 2.5767
     - 3.0085
     - 743
   * - fast_hot, 100 nA
     - xtrtol 35
     - 3.9015
     - 2.4235
     - 2.5705
     - 2.9973
     - 707
   * - fast_hot, 1 uA
     - reltol 1e-5
     - 3.9515
     - 2.4136
     - 2.5758
     - 6.8128
     - 746
   * - fast_hot, 1 uA
     - configured (xtrtol 7)
     - 4.0015
     - 2.4135
     - 2.5821
     - 6.7436
     - 445
   * - fast_hot, 1 uA
     - xtrtol 20
     - 3.9515
     - 2.4136
     - 2.5669
     - 6.6687
     - 358
   * - fast_hot, 1 uA
     - xtrtol 35
     - 3.9515
     - 2.4136
     - 2.5733
     - 6.6418
     - 298

Against the references the configured settings read VPP's extremes within 7.7 mV, the hold current 0.79 to 1.91% low and READY within one clock cycle (50 ns, at typical with 100 nA and at fast_hot with 1 uA). xtrtol 20 ran 1.15 to 1.24 times faster than the configured runs but read the hold current 3.54% low at slow_cold with 1 uA; xtrtol 35 ran 1.23 to 1.49 times faster and read VPP's peak 15.6 mV low at fast_hot with 100 nA, the current up to 4.78% low and READY two cycles early at slow_cold. Neither is kept (doc/attempts), and the configured reltol 1e-4 and xtrtol 7 stay. The differences of the configured runs are the numerical uncertainty that the datasheet gives for the hold figures.

Solver stops
------------

The "timestep too small" stops of the hold runs (RV2, Solver settings) were a NaN. After a stop every node reads NaN, and the nominal wake at typical with a 10 MHz clock (``--at tclk=100n``) stops the same way at 6.144 us, so mismatch is not needed to show it. ngspice names whichever device it checked first, which was never the source.

- **Where the iterate runs wild.** The 10 MHz wake was followed through its last time step with a small library preloaded into ngspice, which wraps the OSDI evaluation of every PSP103 instance and logs each matrix load. After the point accepted at 6.144011 us the solver tries a 6 ns step to the next clock edge, while the comparator really trips (tap 0.6305 V against VREF 0.6 V). In the first 17 iterations only the Schmitt trigger moves: DECIDE_B swings between -0.24 V and 1.65 V and DECIDE between 0.72 and 0.92 V. At iteration 18 vpp_ok jumps to 2.32 V, and the clock buffer's enable latch then swings between -9 V and +7 V. At iteration 42 the first node passes 50 V: ``xdut.xclkbuf.e2n`` at 84.8 V, the output of the inverter MNL2/MPL2. The overshoot then spreads through the phases into the doublers, shifters and divider, at up to 1e6 V, and at iteration 87 MNA2C of the clock buffer returns the first NaN, with its drain at -4.3e7 V. The retry with a shorter step starts from that NaN vector, so no step cut recovers. No node on this path floats, and no device is driven outside its model's range at any solution the circuit can reach: DECIDE sits between its load and its sink, DECIDE_B is held by the trigger's stacks, and E2N is a CMOS inverter output. It is a Newton overshoot during a real regenerative event, which the kit's PSP103 turns into a NaN because it has no voltage limiting. Earlier, the invalid-operation trap put the first NaN of a stopped hold run in the model's JUNCAP2 code with a junction voltage near 1e5 V, which fits this path.
- **Fix.** PSP103 is rebuilt by ``make psp103`` from the kit's source with ``spice/psp103_limiting.patch``, which reads the five terminal voltages through ``$limit``: fetlim on the gate-source and gate-drain voltages and pnjlim on the three junction voltages. The limiting changes only the Newton iterates and leaves the model's equations as they are, though where a time step has two solutions it can change which one Newton finds (next bullet). signoff loads the kit's OSDI files ahead of any that a configuration lists, and ngspice binds a model to the first module of its name, so a plain deck cannot use the rebuilt model. The hold bench is therefore a command bench (``bench/limited_run.py``) that composes the same deck from signoff's header and netlist, runs ngspice with a start-up file that loads the rebuilt PSP103 in place of the kit's, and measures as before. The wake bench runs the same way since the quiet-hold gate (Wake at fast_hot stopped with the gate, below). The other whole-circuit benches stay plain decks, because none of their runs stops.

- **Both builds side by side.** The six nominal hold runs with each build, on commit 6b55b44. The limited build's figures are the nominal hold runs of the clean-clone CI run of that commit (run A of the datasheet). The kit build's come from ``signoff sim`` runs of the same deck as a plain deck, which loads the kit's PSP103 (a scratch configuration equal to ``signoff/huarail.toml`` with the hold bench given as ``bench/hold.sp`` and measured by ``bench/measure.py hold``; not committed), three corners one after another, two runs at a time on two cores of their own.

.. list-table::
   :header-rows: 1

   * - Corner, load
     - Build
     - READY (us)
     - Lowest VPP (V)
     - Highest VPP (V)
     - Hold current (uA)
   * - typical, 100 nA
     - kit / limited
     - 4.75155 / 4.75155
     - 2.42669 / 2.42655
     - 2.55528 / 2.55531
     - 2.07313 / 2.07303
   * - typical, 1 uA
     - kit / limited
     - 4.85155 / 4.85155
     - 2.41506 / 2.41501
     - 2.54755 / 2.54750
     - 5.80670 / 5.80653
   * - slow_cold, 100 nA
     - kit / limited
     - 6.45165 / 6.45165
     - 2.42796 / 2.42799
     - 2.52630 / 2.52633
     - 1.86336 / 1.86324
   * - slow_cold, 1 uA
     - kit / limited
     - 6.60165 / 6.60165
     - 2.41304 / 2.41304
     - 2.51899 / 2.51899
     - 5.94008 / 5.94008
   * - fast_hot, 100 nA
     - kit / limited
     - 3.90148 / 3.90148
     - 2.42352 / 2.42361
     - 2.59150 / 2.59153
     - 3.23563 / 3.26840
   * - fast_hot, 1 uA
     - kit / limited
     - 3.90148 / 3.90148
     - 2.41353 / 2.41353
     - 2.58147 / 2.58147
     - 6.89783 / 6.89774

READY is the same to 10 ps, VPP's extremes lie within 0.14 mV and the hold current within 0.01%, except for the hold current at fast_hot with 100 nA, which the limited build gives 1.0% higher. Its cause was found from both runs repeated with every node saved (the same deck with ``save all``, one run a core, side by side): up to 10 ns before the window closes the charge drawn from VDD agrees within 0.02 pC of 101 pC. At 60.0138 us, 10 ns before the third burst start and while the comparator is about to trip, the limited build's solution flips the clock buffer's gating flip-flop with no input to flip it: CLK is high, the enable ``enb`` is high with the pump gated, and the master latch ``x1``, held by its keeper, falls from 1.32 V to 0.30 V within one 0.44 ns step. One hold-unit pulse on PH1H follows, which draws 1.0 pC from VDD and lifts VPP by 7.9 mV. The kit build's solution has no such pulse. The latch is bistable, so the equations of that step have a second solution, and the limiting steers Newton's iterates into it. It is an error of the solver, not of the circuit. Scanning the VDD current of all 36 hold runs of run A for a pulse above 300 uA while vpp_ok has been high for over 300 ns (the pump gated) finds one more, in typical sample 8 at 28.1666 us, 16 ns before its third burst start; every other pulse so found lies 2 ns after a clock edge in both builds, where the sequencer drops ASSIST. Both flips come after VPP's lowest point of the run and before the burst, so they leave VPP's extremes within 0.5 mV and add about 1 pC to the window's charge: 1.0% of the hold current at fast_hot with 100 nA and about 1.2% in sample 8. The datasheet counts this with the numerical uncertainty of the hold figures.
- **Run time of the two builds.** The repeated fast_hot runs with 100 nA, side by side, took 854 s (kit) and 991 s (limited) of wall time from start to written waveforms, so the limiting cost 16% on this pair. The other pairs ran under different loads (the limited build's in the CI run on six cores, the kit build's on two others), so their times are not compared.

- **Wake at fast_hot stopped with the gate.** In the clean-clone CI run of commit a9ac98d, the first with the quiet-hold gate, the wake at fast_hot, a plain deck on the kit's PSP103, stopped with "timestep too small" at 13.342 us on the hold unit's ``isolbox``, 8.3 us after READY, while vpp_ok fell at the first burst of hold (VPP 2.417 V). That is the regenerative event of the first bullet, and the run stopped as the hold runs did before the limiting. Every other run of that CI ran through, the 36 hold runs on the limited build among them. Fix: the wake bench is a command bench on the limited build as well (``bench/limited_run.py wake``). With it the wake at fast_hot runs through: GATE at 90% 2.855 us after the release, READY 4.002 us, VPP's peak 2.698 V (*wake* at fast_hot on the tree of this fix, against 2.76 us, 3.90 us and 2.696 V without the gate in run A). Where both builds ran the wake (the CI run above and *wake* at typical and slow_cold on this fix), they give the wake time and READY within 0.5 ns and VPP's peak within 0.2 mV. GATE and VPP agree within 0.1 mV up to 13.9 us at typical; the run ends inside the first burst of hold, where GATE rises fast, and its final sample reads 2.4316 V with the kit's build and 2.4249 V with the limited one (2.4270 V with both at slow_cold).

Paths in model cards
--------------------

The clean-clone CI run of commit 1927c58, in a folder made by ``mktemp`` whose name holds capitals, failed every hold run and two of the three model runs: the sequencer never started, so READY and GATE never rose. ngspice lowercases the strings of a model card, and the command benches named the sequencer's vvp for ``d_cosim`` by its absolute path, which then pointed nowhere ("Unable to open input file" in the run log). The plain decks were not hit, because signoff links the file into each run folder. Run A had run in a folder named in lower case. Fix: ``bench/decks.py`` links each project file that a deck names outside an ``.include`` into the run folder under a lower-case name and names it by that link (``make test`` checks both). The model bench at fast_hot, rerun in a clone under a folder with capitals, gave the same figures as run A (2.03212% wake time error).

Run time
--------

The clean-clone CI run of commit a9ac98d (run G of the datasheet), the first with the quiet-hold gate, ran on eight cores with an empty HOME in 72.1 minutes and took 416 CPU minutes (24,823 s user and 148 s system, from ``time``). The 36 hold runs took 323 of them, by the CPU time each prints: 1067, 1126 and 919 s for the 100 nA runs at typical, slow_cold and fast_hot, 508, 570 and 439 s for the nominal 1 uA runs, and 4851, 5562 and 4323 s for the ten runs with mismatch at each corner (386 to 616 s a run). A two-core machine would need about 208 minutes, against the 100 minute aim and the 200 CPU-minute budget of revision B; the levers tried are in Converged references and ``doc/attempts``, and the two-core run was not timed. The table below is from run A, before the gate.

The clean-clone CI run of commit 4725097, with the sleep switch, in a clone beside a copy of the shared folder with an empty HOME and CI set, ran on eight cores in 97.5 minutes and took 599 CPU minutes (35,800 s user and 151 s system, from ``time``). The 36 hold runs took 385 of them, by the CPU time each prints: 1165, 1216 and 1005 s for the 100 nA runs at typical, slow_cold and fast_hot, 550, 622 and 485 s for the nominal 1 uA runs, and 5424, 6864 and 5755 s for the ten runs with mismatch at each corner (493 to 754 s a run). The three ``sequencer_current`` runs took 4670 s and the power-down run 1554 s. Half the sum, 300 minutes, is over 95 minutes, so the two-core run was not timed; a two-core machine would need about 300 minutes.

Each bench runs single-threaded. The times below come from the clean-clone CI run of commit 6b55b44 (run A of the datasheet), which ran under ``taskset -c 0-5``, so signoff ran six runs at a time, one a core. The hold bench prints the CPU time of its ngspice run. For the plain decks the time is the wall time of the run folder, from its command file to its last written file, which is close to the CPU time with one run a core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Simulated time
     - Time (s)
   * - wake
     - typical
     - 14 us
     - 221
   * - wake
     - slow_cold
     - 14 us
     - 266
   * - wake
     - fast_hot
     - 14 us
     - 231
   * - hold, 100 nA
     - typical
     - 75.2 us
     - 1192 (CPU)
   * - hold, 100 nA
     - slow_cold
     - 80.9 us
     - 1287 (CPU)
   * - hold, 100 nA
     - fast_hot
     - 60.0 us
     - 996 (CPU)
   * - hold, 1 uA
     - typical
     - 28.2 us
     - 515 (CPU)
   * - hold, 1 uA
     - slow_cold
     - 29.1 us
     - 606 (CPU)
   * - hold, 1 uA
     - fast_hot
     - 25.9 us
     - 505 (CPU)
   * - hold, 1 uA, 10 samples with mismatch
     - typical
     - 25.5 to 31.6 us
     - 5950 (CPU), 522 to 643 a run
   * - hold, 1 uA, 10 samples with mismatch
     - slow_cold
     - 26.1 to 33.5 us
     - 6541 (CPU), 534 to 711 a run
   * - hold, 1 uA, 10 samples with mismatch
     - fast_hot
     - 24.3 to 29.3 us
     - 5138 (CPU), 469 to 556 a run
   * - vref_high
     - fast_hot
     - 36 us
     - 468
   * - powerdown
     - fast_hot
     - 618.5 us
     - 293
   * - pump
     - typical
     - 10.5 us
     - 254
   * - pump
     - slow_cold
     - 10.5 us
     - 282
   * - pump
     - fast_hot
     - 10.5 us
     - 236
   * - clkbuf
     - each corner
     - 3.5 us
     - 20 to 21
   * - comparator
     - each corner, and typical at two VREF
     - 150 us
     - 11 to 12
   * - shifter
     - each corner
     - 6 us
     - about 1
   * - rewake, 100 nA
     - fast_hot
     - 7.3 us
     - 146 (wall, alone, before CI)
   * - sequencer_current
     - typical
     - 7 us
     - 1594 (wall, beside CI)
   * - sequencer_leakage
     - fast_hot
     - 20 us
     - 47 (wall, beside CI)
   * - model (with its block runs)
     - typical
     - 
     - 295
   * - model (with its block runs)
     - slow_cold
     - 
     - 333
   * - model (with its block runs)
     - fast_hot
     - 
     - 277
   * - model_fit
     - each corner
     - 
     - 27 to 28
   * - sequencer (cocotb, no corner)
     - 
     - 
     - 45
   * - reset (no corner)
     - 
     - 
     - about 1
   * - flow (no corner)
     - 
     - 
     - 92
   * - planted faults: comparator, sequencer, doubler
     - 
     - 
     - 23, 45, 54

The whole ``.ci/run`` of run A took 78.9 minutes of wall time on six cores and 441.3 CPU minutes (user 439.1, sys 2.2, from ``time``). The spec check of ``signoff run signoff/huarail.toml`` took 4649 s of it, and the 36 hold runs took 379 CPU minutes, 86% of the sum. Half the sum, 221 minutes, is over 95 minutes, so the run was not timed on two cores: a two-core machine would need about 221 minutes against CI's 120 (``ci_two_cores`` in ``signoff/pending``). The final clean-clone ``.ci/run``, of commit 88ed60f with an empty HOME and all eight cores, passed with the same figures as run A and no stopped run. It took 66.8 minutes of wall time and 478.3 CPU minutes (user 475.7, sys 2.6, from ``time``), 407 of them in the 36 hold runs. A run costs more CPU time when more cores are busy: the typical 1 uA hold took 515 s in run A and 642 s in this run. Half of this sum, 239 minutes, is over 95 minutes too, so the two-core time was not run and is estimated at about 239 minutes. The hold runs now stop at the third burst start after READY, where their measurement is complete, and no tolerance or step setting that would cut them more is kept (Solver settings, and review RV9).

- **Hold time-out.** The hold bench's ``minutes`` was first set to 20, meant as a longer limit, but it replaces signoff's 30 minute default. The three runs at 100 nA, which take 21 to 25 CPU minutes alone (*hold at fast_hot* with 100 nA, 1235 s), stopped at the limit in the CI run of commit e104f2e on a loaded machine. The limit is 60 minutes; the longest hold run of run A took 1287 CPU seconds (slow_cold, 100 nA).

The whole CI runs of commits 0e5b12c and e104f2e, before the limited PSP103, took 409 CPU minutes each, 77 and 61 minutes on eight cores.

The whole circuit costs about 16 to 21 s of CPU for each simulated microsecond in the nominal hold runs of run A, so the hold runs miss the plan's 5 CPU minutes for one whole-circuit run. Most of the time is spent resolving every clock edge in the clock buffer and the pump, at about 100 time points for each clock cycle in hold and 290 while pumping.
