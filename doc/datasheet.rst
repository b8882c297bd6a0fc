LESAM datasheet
===============

LESAM is a threshold-voltage aging monitor for SKY130. It compares a
pfet_01v8 sense device, which ages under DC NBTI stress between
measurements, with an unstressed twin of the same size, and reports the
difference of their thresholds as VOUT minus VREP with a gain of one. Each
device sets the output of a flipped-voltage-follower extractor. The
extractors are biased by a self-biased loop whose reference current is set
by a switched-capacitor resistor of 10 MOhm (50 fF clocked at 2 MHz), so no
high-value poly resistor is needed. A 6-bit trim current DAC nulls the
offset between the two paths once, at production test, with a StrongARM
comparator and a successive-approximation search. The code is stored
outside the block and applied through pins at every later enable.

The same search also gives a digital reading. On READ_START it runs again
with a reading segment of 32 DAC units switched onto FIN_S, which lowers
the reading by 16 steps, and DRIFT reports the applied code plus 16 less
the found code. DRIFT is the shift in DAC steps, so a host without an ADC
reads the aging as a number.

Block diagram
-------------

.. code-block:: text

    CLK ─► nonoverlap ─P1/P2─► screq (50 fF) ═ bias ─NB/PB─┬───────────┐    bias ─DB─► trimdac
    EN  ─►                                                  ▼           ▼
                                    core: sense FVF ─ OUT_S ─ R_T ─ FIN_S ─ lpf ─┬─► VOUT
                                                                  │               │
                                                               trimdac       strongarm ─► ctrl
                                                                  │               │
                                    core: twin FVF ── OUT_T ─ R_T ─ FIN_T ─ lpf ─┴─► VREP

    TRIM_START, READ_START, STRESS_EN, CODE_IN, RST_N ─► ctrl ─► CODE to trimdac, RD to readseg,
                                                     CORE_EN to core, CODE_OUT, DONE,
                                                     DRIFT, READ_DONE and RANGE to the pins

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - ``lesam_nonoverlap``
     - two non-overlapping phases from CLK, all low while EN is low
   * - ``lesam_screq``
     - 50 fF MIM capacitor switched by the two phases, 10 MOhm at 2 MHz
   * - ``lesam_bias``
     - reference loop with the switched-capacitor resistor (NB, PB for the
       core, about 100 nA units) and a resistor-referenced loop for the DAC
       unit current (DB, about 19 nA at 27 C), each with start-up and
       power-down
   * - ``lesam_core``
     - two FVF extractors, the common-centroid sense pair and the stress
       switches (drawn in Magic)
   * - ``lesam_trimdac``
     - 63 unit current sinks steered between FIN_S and FIN_T, and the
       centring unit used during the search
   * - ``lesam_readseg``
     - 32 DAC units steered to FIN_S during a reading and to VDD otherwise
   * - ``lesam_lpf``
     - third-order low-pass of res_high_po and MOS capacitors, corner near
       100 kHz, placed twice
   * - ``lesam_strongarm``
     - comparator of VOUT and VREP, clocked only during the search
   * - ``lesam_ctrl``
     - settle counter, SAR search for trims and readings, DRIFT and code
       multiplexer (SystemVerilog)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Levels
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply for the analog blocks and the logic
   * - CLK
     - input
     - CMOS, 2 MHz, edges of 2 ns or less
     - clock of the switched-capacitor resistor and of the logic; must run
       while EN is high
   * - EN
     - input
     - CMOS
     - 1 measure, 0 stress
   * - RST_N
     - input
     - CMOS
     - asynchronous reset of the logic, active low
   * - TRIM_START
     - input
     - CMOS
     - a rising edge while EN is high starts the trim search
   * - READ_START
     - input
     - CMOS
     - a rising edge while EN is high starts a digital reading; held until
       CORE_EN like TRIM_START
   * - STRESS_EN
     - input
     - CMOS
     - 1 lets the sense device age between bursts; 0 until the code is
       stored
   * - CODE_IN[5:0]
     - input
     - CMOS
     - stored trim code, applied while EN is high unless a search has run
       since EN rose
   * - CODE_OUT[5:0]
     - output
     - CMOS, 0.5 pF
     - code found by the last trim, valid until EN falls
   * - DONE
     - output
     - CMOS, 0.5 pF
     - trim finished
   * - DRIFT[6:0]
     - output
     - CMOS, 0.5 pF
     - code applied when READ_START rose, plus 16, less the found code of
       the reading, in two's complement; one LSB is one DAC step; valid with
       READ_DONE until EN falls
   * - READ_DONE
     - output
     - CMOS, 0.5 pF
     - reading finished
   * - RANGE
     - output
     - CMOS, 0.5 pF
     - the reading ended at code 0 or 63, or DRIFT was clipped to -64 or 63
   * - VOUT
     - analog output
     - 0.8 to 1.05 V, 1 pF
     - sense path after the low-pass, about 0.3 MOhm source resistance
   * - VREP
     - analog output
     - 0.8 to 1.05 V, 1 pF
     - twin path, same impedance; the reading is VOUT minus VREP

CMOS levels are those of the supply (logic 1 above VDD/2). VOUT and VREP
are meant for a high-impedance ADC input. The ADC must sample them
differentially, since their common level follows the pfet threshold over
process and temperature (0.81 to 1.02 V over the corners).

Operation
---------

.. list-table::
   :header-rows: 1

   * - Mode
     - EN
     - STRESS_EN
     - State
   * - off
     - 0
     - 0
     - bias off, clock phases held low, sense and twin relaxed (gate,
       source and well at VDD), leakage only
   * - stress
     - 0
     - 1
     - sense gate at VSS with source, well and drain at VDD (DC NBTI stress
       at the supply), twin relaxed, leakage only
   * - settle
     - 1
     - x
     - bias and reference start; the core stays in its stress state for 80
       CLK cycles (40 us), then CORE_EN releases it
   * - measure
     - 1
     - x
     - both extractors follow their devices with the applied code; VOUT
       minus VREP is valid within 150 us of EN (under 50 us at every
       corner in the table below)
   * - trim
     - 1
     - 0
     - on a TRIM_START edge the search tests one bit every 16 us and raises
       DONE after six steps; a TRIM_START edge before CORE_EN is held until
       CORE_EN
   * - reading
     - 1
     - x
     - on a READ_START edge the same search runs with the reading segment
       on and raises READ_DONE after six steps; the code applied at the
       edge is applied again at the end, and DONE and CODE_OUT keep the
       last trim's values

The block is used in this order:

1. Power-up with EN, STRESS_EN and RST_N low, then RST_N high.
2. Production trim, with the sense device unstressed: raise EN with the
   clock running, raise TRIM_START, wait for DONE (about 97 us after
   TRIM_START once CORE_EN is high), read CODE_OUT.
3. Store the code off-block and drive it on CODE_IN from then on. Only
   then may STRESS_EN go high.
4. Measurement bursts: raise EN, take the reading 100 us later (twice the
   worst valid time), lower EN. The benches read the mean of 90 to 100 us
   after EN. The found code of a search stays applied until EN falls.
5. Stress between bursts: EN low, STRESS_EN high.

A held TRIM_START or READ_START is no edge: an enable with either already
high starts no search. EN low clears the search, DRIFT, READ_DONE, RANGE
and the settle counter at once, even with the clock stopped.

A trim and a reading never overlap. The logic resolves their edges as
follows.

.. list-table::
   :header-rows: 1

   * - State
     - Event
     - Result
   * - before CORE_EN
     - TRIM_START or READ_START edge
     - held, and started on the cycle after CORE_EN
   * - before CORE_EN, or idle
     - both edges pending or in one cycle
     - the trim runs and the reading is dropped
   * - trim or reading running
     - either edge
     - ignored, not queued
   * - reading starts
     - launch
     - READ_DONE, DRIFT and RANGE cleared; DONE and CODE_OUT unchanged
   * - reading ends
     - sixth step
     - READ_DONE set, DRIFT and RANGE held until the next reading or EN
       low; the code on the DAC returns to CODE_IN or to the trim's code
   * - EN falls
     - any state
     - every output cleared, the DAC takes CODE_IN

DRIFT is taken against the code applied at the READ_START edge. If CODE_IN
changes during a reading, the DAC takes the new CODE_IN at its end.

Conditions
----------

Every figure below holds at each of the three corners, with the supply and
temperature given once here.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.62 V
     - 0 C
     - high
   * - fast
     - ff
     - 1.98 V
     - 70 C
     - low

Benches drive every pin through 1 kOhm with 2 ns edges, load VOUT and VREP
with 1 pF each and the digital outputs with 0.5 pF each, and emulate aging
by a threshold shift on the sense device. Rows with mismatch run 20 samples
with fixed seeds at each corner. The core, the trim DAC, the low-pass and the
comparator are simulated as extracted by Magic (capacitance only, the
arrays' parallel units merged), the bias, the switched-capacitor resistor,
the non-overlap generator and the reading segment as schematics with
estimated wire loads, and the logic as RTL through d_cosim, except in the
supply-current benches (``current`` and ``stress``), which run its gate
netlist on the kit's standard-cell SPICE netlists. Those give each transistor
only its width and length, without junction areas or wiring capacitance, so
the logic's share of both currents is understated. A reading is the mean of
VOUT minus VREP from 90 to 100 us after EN.

Characteristics
---------------

Typical values are those of the tt corner, minimum and maximum those over the
three corners, and over the 20 mismatch samples at each where the row has
them. Unless a row says otherwise, every figure comes from the sign-off run
of ``signoff run signoff/lesam.toml`` named in the README's results (``.ci/run`` on a clean clone of commit fb16d3a).
"Extracted" means the whole circuit with the four drawn blocks as extracted and
the other blocks as schematics, "schematic" a block alone, "model" the Python
model with its parameters from the ``model`` bench at that corner.

.. list-table::
   :header-rows: 1
   :widths: 36 9 9 9 7 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Reading change for a 30 mV sense shift
     - 30.03
     - 30.07
     - 30.11
     - mV
     - extracted, ``gain``
   * - Same after trim and a re-enable with the stored code
     - 30.65
     - 30.69
     - 30.76
     - mV
     - extracted, ``function``
   * - Gain of the model against the transistors, difference
     -
     - 0.15
     - 0.15
     - %
     - model and extracted, ``model``
   * - Offset before trim, magnitude (20 samples a corner)
     -
     - 2.45 (mean)
     - 5.15
     - mV
     - extracted, ``trim``
   * - Residual offset after trim at the same corner, magnitude
     -
     - 0.72 (mean)
     - 1.53
     - mV
     - extracted, ``trim``
   * - Trim step, fitted from the search
     - 1.200
     - 1.247 (mean)
     - 1.287
     - mV
     - extracted, ``trim``
   * - Trim step at 0, 27 and 70 C
     - 1.239
     - 1.253 (27 C)
     - 1.261
     - mV
     - schematic bias and extracted DAC, ``step``
   * - Trim step at 0 or 70 C against 27 C, largest change
     - 0.59
     - 0.86
     - 1.20
     - %
     - schematic bias and extracted DAC, ``step``
   * - Trim span, code 0 to 63
     - 77.3
     - 78.5
     - 78.7
     - mV
     - model, ``model``
   * - Zero drift from 0 to 70 C with the 27 C code held, 3.3 mV offset sigma
     -
     - 0.029 (sigma at 70 C)
     - 0.102
     - mV
     - model, ``make model-records`` at 937e4e3
   * - DRIFT of a 30 mV shift from 0 to 70 C with the 27 C code held, change
       against 27 C, 3.3 mV offset sigma
     -
     - 0 to 1
     - 1
     - codes
     - model, ``make model-records`` at 937e4e3
   * - DRIFT for a 30 mV shift, code trimmed at the same corner and held
     - 24
     - 24
     - 25
     - codes
     - extracted, ``digital``
   * - DRIFT with no shift, code held
     - 0
     - 0
     - 0
     - codes
     - extracted, ``digital``
   * - DRIFT of the model for a 30 mV shift, difference to the transistors
     -
     - 0
     - 0
     - codes
     - model and extracted, ``digital``
   * - DRIFT of a 30 mV shift at 0 and 70 C, code trimmed at 27 C, change
     -
     - 1
     - 1
     - codes
     - extracted, ``digital_held`` (tt only)
   * - Reading range, largest shift read without RANGE from the stored code, tt
     - 53.7
     - 58.4 (mean)
     - 64.2
     - mV
     - extracted, ``trim`` (20 samples)
   * - Reading range, slow
     - 53.8
     - 58.5 (mean)
     - 64.4
     - mV
     - extracted, ``trim`` (20 samples)
   * - Reading range, fast
     - 52.7
     - 57.5 (mean)
     - 63.4
     - mV
     - extracted, ``trim`` (20 samples)
   * - Digital reading time, search start (the later of CORE_EN and READ_START) to READ_DONE
     -
     - 96.13
     - 96.13
     - us
     - extracted, ``digital``
   * - Analog reading after a digital reading in the same burst, change
     -
     - 0.001
     -
     - mV
     - extracted, ``digital`` (tt only)
   * - Output ripple, peak to peak
     - 0.006
     - 0.014
     - 0.014
     - mV
     - extracted, ``ripple``
   * - Output noise of VOUT - VREP, 10 Hz to 100 kHz, codes 0 to 63
     - 73.4
     - 79.5 to 82.5
     - 90.4
     - uV rms
     - estimate from .noise, ``model``
   * - Low-pass corner
     - 95.9
     - 104.4
     - 115.9
     - kHz
     - schematic, ``model``
   * - Trim search time after its start
     -
     - 96.12
     - 96.12
     - us
     - extracted, ``trim``
   * - Output valid to within 1.25 mV after EN, stored code applied
     - 49.03
     - 49.28
     - 49.39
     - us
     - extracted, ``enable``
   * - Reading change from 1.62 to 1.98 V at a 30 mV shift
     - 0.01
     - 0.05
     - 0.33
     - mV
     - extracted, ``supply``
   * - Supply current during a burst, logic included
     -
     - 10.55
     -
     - uA
     - extracted, ``current`` (logic as the kit's cell netlists, without
       junction areas or wiring capacitance, which understates its share)
   * - Supply current in stress mode, EN low
     - 36.5
     - 61.9
     - 565
     - nA
     - extracted, ``stress`` (logic as the kit's cell netlists, without
       junction areas or wiring capacitance, which understates its share)
   * - Sense VSG below VDD under stress
     -
     - 0.001
     - 0.053
     - mV
     - extracted, ``stress``
   * - VOUT and VREP levels
     - 0.815
     - 0.91 to 0.95
     - 1.017
     - V
     - extracted, ``enable``
   * - Phase margin of the extractor loops
     - 55.66
     - 55.66
     - 59.50
     - deg
     - extracted, ``stability``
   * - Phase margin of the bias's VBE loop
     - 75.5
     - 77.5
     - 78.8
     - deg
     - schematic bias, ``stability``
   * - Reference start-up, NB and DAC unit within 5% of final
     - 22.49
     - 22.49
     - 24.92
     - us
     - schematic, ``startup``
   * - Latest bias line within 1% after EN, 20 samples a corner
     -
     - 32.9 (mean)
     - 39.09
     - us
     - extracted core and DAC on the schematic bias, ``blk_bias``
   * - Margin of the VBE loop's devices, vds less vdsat
     - 226
     - 391
     -
     - mV
     - schematic, ``step``
   * - Comparator offset, sigma
     - 0.53
     - 0.53
     - 0.54
     - mV
     - extracted comparator, ``blk_strongarm``
   * - Logic setup slack, hold slack at 2 MHz, 5% derate
     - 0.132 (hold)
     -
     - 148.8 (setup)
     - ns
     - routed logic, ``flow``

Curves
------

.. figure:: lesam_gain.png

   Change of VOUT minus VREP less the threshold shift of the sense device,
   at the three corners: lines from the model with its parameters at each
   corner (``model`` bench), dots from the transistors at a 30 mV shift
   (``gain`` bench, four blocks extracted) and crosses at 10, 20, 45 and
   60 mV (``make gain-sweep`` at commit bb2a325, ``doc/lesam_gain_sweep.csv``).
   The gain row allows 3 mV at 30 mV.

.. figure:: lesam_offset.png

   Offset between VOUT and VREP at zero shift before trim and after a trim
   at the same corner, 20 mismatch samples at each corner (trim bench,
   extracted core).

.. figure:: lesam_enable.png

   VOUT and VREP (left) and their difference (right) after EN rises at
   2 us with code 32 applied, at the three corners (``enable`` bench,
   extracted core). Both outputs sit at VDD in stress mode and come down
   once CORE_EN releases the core, 40 us after EN. The shaded band is the
   reading, 90 to 100 us after EN.

.. figure:: lesam_drift.png

   DRIFT of the digital reading against the threshold shift of the sense
   device, code trimmed and held at the same corner: lines from the model
   with the step of the real bias at each corner (``model`` bench), dots
   from the transistors at 0 and 30 mV (``digital`` bench, four blocks
   extracted).

.. figure:: lesam_step.png

   DAC step at 0, 27 and 70 C at the three corners, schematic bias and
   extracted DAC: dashed, the PTAT step before the weighted reference
   (commit a288a3f, ``make step-before``); solid, the weighted step
   (``step`` bench).

.. figure:: model_nbti.png

   Reading against stress time from the model's NBTI law (see
   ``doc/model.rst``).

.. figure:: lesam_layout.png

   The four drawn blocks at one scale, from their GDS: the extractor core
   (56.3 by 65.5 um), the trim DAC (152.8 by 127.8 um), the low-pass (55.0
   by 41.8 um, placed twice) and the comparator (60.6 by 72.3 um).

The plots are made by ``make plots RUN=build/signoff/lesam`` from the
folder of a whole sign-off run (``doc/plot_datasheet.py``), the NBTI plot by
the model's own target and the layout by ``make plot``.

Multi-site configuration
------------------------

lesam_ms reads four sites, each a drawn ``lesam_core`` with its own trim
resistor pair, one at a time through one shared bias, trim DAC, reading
segment, low-pass pair, comparator and logic. Each site joins the readout
through ``lesam_site``: T switches in series with the DAC's sinks and from
its FIN nodes to the shared ladder inputs, and switches that pass NB and PB
to its core only while it is selected. An unselected core therefore stays
in the one-site stress state through every burst of another site.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - SITE[1:0]
     - input
     - site of the next burst, sampled at the first CLK edge after EN rises
   * - AUTO
     - input
     - 1: each burst takes the next site in turn (0, 1, 2, 3, 0 after
       reset) instead of SITE
   * - SITE_OUT[1:0]
     - output
     - site being read, held until the next burst; between bursts every
       site is cut off from the shared lines

Every other pin is that of lesam. The host trims each site once with
STRESS_EN low, stores the four codes and applies the selected site's code
on CODE_IN. The rows of ``benches/lesam_ms.toml``, which runs outside CI
(``make ms-signoff``), and the figures measured so far are listed in the
README's section on the multi-site configuration.

.. figure:: model_ms_sites.png

   Four sites stressed for all, half, a quarter and a tenth of the time,
   read through one output: model, with the one-site parameters of the
   ``model`` bench and the site switches' share from the ``ms_dc`` bench at
   tt (``make ms-records``).

.. figure:: lesam_ms_layout.png

   The four drawn cores with their site leaves (98.8 by 275.5 um, not routed
   between the cells) beside the shared trim DAC, low-pass and comparator
   (``make plot-ms``).
