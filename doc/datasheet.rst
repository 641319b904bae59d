Huarail datasheet
=================

Huarail is a hard macro on IHP SG13G2 that pumps a 2.5 V rail (VPP) from the 1.2 V core supply and drives the gate of a thick-oxide NMOS header that power-gates an accelerator tile. When PD falls, a tripler charges VPP, the header gate (GATE) is connected to it through a bootstrapped current-blocking level shifter and an hv driver, and READY rises once VPP has recovered from the charge share. In hold, a switched rhigh divider and a hysteretic comparator gate the pump's clock, so VPP stays between the detector's thresholds while only the hold unit pumps in short bursts. When PD rises, GATE is pulled low first, then the pump and the divider stop.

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
     - supply of the sequencer and its output cells, separate so that its current can be measured apart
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

The detector thresholds follow VREF at about 4.04 times (falling) and 4.14 times (rising). At VREF 0.57 V the falling threshold is 2.298 V, under the 2.3 V limit before any undershoot, and at 0.63 V the rising threshold is 2.609 V, which leaves only 91 mV for the overshoot of a burst (*comparator at typical*). The hold runs at 0.6 V overshoot the rising threshold by up to 106 mV and undershoot the falling one by up to 6 mV. The VREF range above keeps both ends of the hold window inside 2.3 to 2.7 V with about 10 mV of margin, scaled linearly from those runs. A reference under the range gives READY with VPP under its window, because the sequencer only sees vpp_ok (review RV6). A reference held at VDD never trips the detector, and the pump runs unregulated until TIMEOUT (review RV5).

Results
-------

RESULTS

Open items
----------

OPEN

Plots
-----

.. figure:: wake_typical.png

   Wake at typical, 1 uA on VPP, 10 pF on GATE (``make wake``).

.. figure:: hold_typical.png

   Hold at typical with 100 nA on VPP, and the VDD current (``make hold-plot``).

.. figure:: shifter_edges.png

   Level shifter and driver edges at slow_cold, VDD 1.08 V, VPP 2.7 V, on the extracted core (``make shifter-plot``).

.. figure:: model_wake.png

   Wake time of the model against the transistors over load and clock at typical (``make model-plots``).

.. figure:: shifter_layout.png

   Layout of the level shifter (``make layout layout-png``).
