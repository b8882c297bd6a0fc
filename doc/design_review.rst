Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
fixed where a finding held. Two further cases (S1 and S2) came from a later
reading of the plan. No limit of the specification was eased by any fix. The
table gives each finding's failing case, its severity, the fix, and the bench
or test that covers it. A bench named here is a ``signoff/lesam.toml`` bench
unless it is a test under ``tests/``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In stress mode both OUT and Y of each branch sat at VDD, so each shunt
       M3 conducted at VGS = VDS = VDD for the whole idle life.
     - serious
     - An nfet footer in series with each M3 source, off until CORE_EN.
     - ``stress`` prints the stress-mode supply current and the sense
       device's stress VSG; own rows ``stress_current`` and ``stress_drop``.
   * - R2
     - With R_T = 133 kOhm ahead of 5 pF stages the low-pass could not settle
       the first 40 mV trial within a SAR step, so offsets of +2 to +14 mV
       stayed untrimmed.
     - serious
     - R_T = 33 kOhm with I_U = 4 I0, ladder of 3 x 90 kOhm and 3 x 2 pF
       with R_T as its first resistor.
     - ``trim`` prints the lag at each strobe (own row ``strobe_lag``);
       ``blk_lpf`` gives the corner and the 15 us step error at slow.
   * - R3
     - 63 DAC gates on NB gave the bias a 34 to 40 us time constant, past
       the start-up and valid-time limits.
     - serious
     - The DAC units sit on their own line DB from a diode at 8 I_U; every
       line settles with a time constant under 5 us.
     - ``enable`` at codes 0, 32 and 63; ``startup``; ``blk_bias``.
   * - R4
     - At enable M3 drained the precharged filters before the bias was up,
       and the recovery on as little as 200 nA took 57 to 96 us at slow.
     - serious
     - The logic holds the core in stress for 80 CLK cycles (CORE_EN), and
       I_P = 1.6 uA keeps M3 conducting at either code extreme.
     - ``enable`` at codes 0, 32 and 63 and with EN high through a supply
       ramp.
   * - R5
     - Extraction renumbers devices, so a shift applied by device name fails
       on the extracted core.
     - serious
     - ``benches/aging.py`` finds the sense fingers by their bulk net and
       alters each finger's delvto.
     - ``tests/test_aging.py`` (known finger count and answer, no sense
       finger, garbled netlist, a renumbered extracted core); ``gain`` on the
       drawn core (30.07 mV at tt, fingers found as ``x6`` and ``x35``,
       ``signoff sim signoff/lesam.toml gain --corner tt``); ``core_shift``
       in ``signoff/lesam_core.toml``.
   * - R6
     - A comparator-driven SAR stops on one side of its threshold and leaves
       up to a full LSB.
     - minor
     - A centring unit during the search (sized in R16); the comparator is
       budgeted at 3 sigma.
     - ``trim`` over 20 samples at every corner.
   * - R7
     - The applied code returned to CODE_IN at DONE, so the offset after trim
       was read at the wrong code.
     - minor
     - The found code stays applied until EN falls.
     - ``trim``; ``tb/lesam_ctrl_tb.sv``.
   * - R8
     - A synchronous abort never acts when CLK stops together with EN.
     - minor
     - EN low clears the search and the settle counter asynchronously.
     - ``tb/lesam_ctrl_tb.sv``, stopped-clock case.
   * - R9
     - The trim step is PTAT while the offset it cancels is mostly threshold
       mismatch, so a held code drifts by about 2.8 mV at 70 C.
     - minor
     - None in the circuit; no row binds it.
     - The model's held-code record (``make model-records``,
       ``doc/model_heldcode.csv``, described in ``doc/model.rst``): worst
       drift 0.99 mV at 0 C and 1.61 mV at 70 C over 2000 offsets of
       3.3 mV sigma with the PTAT step, 0.054 and 0.102 mV with the
       weighted reference (model, ``make model-records`` at 937e4e3);
       ``make heldcode`` (transistors, PTAT step).
   * - R10
     - d_cosim draws no supply current, so the burst current misses the
       logic.
     - minor
     - The current bench runs the logic's gate netlist (Yosys on
       sky130_fd_sc_hd, ``make gates``) in place of d_cosim.
     - ``current`` (row ``burst_current``, tt) and ``stress`` (own rows
       ``stress_current``, ``gates_settle``, ``gates_code`` and
       ``gates_done``, which show the gate-level logic running, at every
       corner). Both run the gate netlist.
   * - R11
     - A slow supply ramp gave the start-up time no origin.
     - minor
     - ``startup`` times from EN, or from VDD within 1% of final, and prints
       which.
     - ``startup``.
   * - R12
     - A fault on the 20-sample trim row reruns 60 whole-circuit runs.
     - minor
     - Planted circuit faults aim at rows run once a corner.
     - ``[[fault]]`` entries: ``startup_kick_open`` (``startup``),
       ``trim_resistor_long`` (``model``), ``strobe_late`` (``logic``), and
       the layout fault ``floating_sense_well`` in
       ``signoff/lesam_core.toml``.
   * - R13
     - The extractor assumed a pfet threshold magnitude near 0.5 V; with the kit's 0.99 V
       at 100 nA, OUT would sit above a 1.62 V supply.
     - serious
     - Sense and twin gates at VSS while measuring, pfet_01v8_lvt wherever
       a pfet stack binds.
     - Every bench at the slow corner; the headroom table below.
   * - R14
     - A shift altered before a reset is dropped, and one altered at a stop
       point never acts, so the supply and function benches would run
       unshifted.
     - serious
     - ``benches/aging.py`` records each finger's delvto once and writes the
       shift before every analysis; the function bench runs two analyses.
     - ``tests/test_aging.py`` (reset between analyses, shift placed ahead
       of a reset); every shifted bench prints the fingers' delvto.
   * - R15
     - At DC the switched-capacitor resistor is a static switch, so .op, .ac
       and .noise see no valid bias.
     - serious
     - Such benches bias the block from a fixture of kit diodes and bench
       current sources; the stability bench runs at codes 0, 32 and 63.
     - ``stability``; the ``model`` bench's noise estimate from .noise
       (``doc/model.rst``).
   * - R16
     - A half unit centres only a quarter step, leaving up to 1.85 mV at the
       fast crossing.
     - minor
     - One full unit on FIN_S during the search.
     - ``trim``; ``blk_ctrl``.
   * - R17
     - The comparator budget left out the lvt latch pair's mismatch.
     - minor
     - The latch pair is sized so its input-referred share stays under
       0.4 mV.
     - ``blk_strongarm`` over mismatch samples.
   * - R18
     - Separate small bias copies spread by about 14% each.
     - minor
     - One shared secondary diode of about 100 nA from large devices. The
       DB line still spread over mismatch (DAC step 0.78 to 2.1 mV at tt)
       until it moved to its own resistor-referenced loop (D1 to D5 below);
       the step is now 1.06 to 1.40 mV over 60 samples.
     - ``enable`` and ``supply`` at codes 0 and 63; ``trim`` prints the DAC
       step of each sample (own row ``dac_step``).
   * - R19
     - The crossings left out ff, 70 C at 1.62 V, the lowest comparator
       common mode.
     - minor
     - Added to the crossing runs.
     - ``make crossings``; the crossing table below.
   * - S1
     - A TRIM_START left high after the production search makes the next
       enable see a rising edge if the edge detector clears to 0, and the
       search then nulls 30 mV of aging.
     - serious
     - A search starts only on a 0-to-1 change sampled while EN is high; the
       detector's history clears to 1 and edges while EN is low are ignored.
     - ``tb/lesam_ctrl_tb.sv``, enable with TRIM_START held high (own row
       ``held_trim_start``).
   * - S2
     - The sense gate sat at VSS from power-up, so the sense device aged
       before the production trim and the trim stored that drift as offset
       (about 3.9 mV after a 24-hour burn-in).
     - serious
     - A STRESS_EN pin: while it is low the sense gate sits at VDD whenever
       CORE_EN is low. It is raised once the code is stored.
     - ``stress`` prints the sense device's VSG with STRESS_EN low and
       high (own row ``relaxed_before_trim``).

Review of the first cut
-----------------------

Every netlist, bench and log of the first cut was read and its blocks were
run again with mismatch. The findings below carry the id F. Figures are from
the schematic unless a row says extracted, and name the command that made
them (``signoff sim signoff/lesam.toml`` unless another configuration is
named).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The trim step was 1.54 mV on average and spanned 0.78 to 2.41 mV over
       60 samples, because a ratio error e of the 1/4 loop mirror in weak
       inversion enters I0 as 2e/ln 4 (I0 3.2 to 7.6 nA, DB unit sigma
       25.7% over 20 samples at tt).
     - serious
     - Loop pair 1:32 (I0 = n UT ln 32 / Req, 14.3 nA at tt), every PG
       device a 1/12 unit, single cascode-bias copies, DB feed MH 11.75/12.
       The DB unit then spread 8.0 to 11.3% sigma and the step followed the
       MIM and res_high_po corners as C R_T (1.233, 1.414 and 1.084 mV at
       tt, slow and fast), so 10 of 60 samples fell outside 1.0 to
       1.5 mV. DB now has a loop of its own referenced to res_high_po
       segments drawn like R_T (reviewed as D1 to D5), so the step is
       n UT ln 8 R_T / (4 R2). Over 20 samples a corner it spans 1.162 to
       1.251, 1.058 to 1.151 and 1.320 to 1.404 mV at tt, slow and fast
       (sigma 2.0 to 2.5%), on the extracted core.
     - Own row ``dac_step`` (``trim``, 20 samples a corner); ``step`` at
       every corner; ``blk_bias`` with samples.
   * - F2
     - The step is PTAT while the offset it cancels is flat, so a code
       trimmed at 27 C and held drifts by about 0.16 of its correction at
       70 C.
     - minor
     - Kept PTAT on purpose. With the resistor-referenced DAC current the
       step rises 12.3 to 12.9% from 27 to 70 C at every crossing
       (``step``), against about 20% before, and a held code moved the zero
       reading by up to 0.54 mV at 70 C over four samples (1.15 mV before).
       With the weighted reference of the digital readout the step moves
       0.59 to 1.20% from 27 C at the corners and a held code moves the
       zero reading by at most 0.085 mV (``make heldcode`` at 937e4e3).
     - Stretch own row ``step_drift`` (5%, met since the weighted
       reference); ``make heldcode``.
   * - F3
     - The bias settled its DB line in up to 45 us over 20 samples at tt,
       past the 40 us settle count, and the lowest-I0 sample never settled
       in 60 us.
     - serious
     - I0 at 14 nA, lighter PG and A nodes, start-up kick XMS5 at L 4, and
       later DB on its own loop with a precharge during its kick. The latest
       line settles in at most 29.6 us at tt over 20 samples
       (``blk_bias``), and within 30.9 us at every crossing.
     - Own row ``bias_settle`` (``blk_bias``, 20 samples a corner).
   * - F4
     - The comparator's offset sigma was 1.3 mV over 20 samples at every
       corner against 1 mV, inside the trim loop at 3 sigma.
     - serious
     - Input pair 40/2 (80 um2 a device), lvt latch pfets 6/2. Sigma 0.78,
       0.77 and 0.74 mV at tt, slow and fast, and 0.74 and 0.78 mV at the
       two hot crossings.
     - Own row ``comparator_offset`` (``blk_strongarm``, 20 samples a
       corner); ``trim`` for the lag and residual.
   * - F5
     - The startup and enable benches timed settling against their own final
       values, so a bias that never started (start-up kick XMS5 with its
       gate on VSS) still read 70 us and met ``bias_startup``.
     - serious
     - Each start-up case is timed until its NB unit current is inside 60
       to 160 nA and within 5% of its own final value, and the final
       currents of every case carry own rows. A fifth case holds the loop at
       zero current with VDD and EN up and releases it. The enable bench
       prints the final VOUT and VREP, held to 0.75 to 1.25 V. With the kick
       device left unconnected the NB unit current ends at -0.05 to 0.09 nA
       at every corner and ``startup_level_low`` fails.
     - Own rows ``startup_level_low``, ``startup_level_high``,
       ``enable_level_low``, ``enable_level_high``; planted fault
       ``startup_kick_open``.
   * - F5a
     - The stability bench fed DB at 150.4 nA from its fixture, so the
       phase margin at the code ends was judged with about 315 nA in M3.
     - minor
     - Fixture currents from the reworked bias at tt, and a second set with
       DB raised so that M3 carries 197 nA at the code ends at slow, below
       the least that the bias's mismatch samples give. The margin is at
       least 67.3 degrees in both sets at every corner and crossing.
     - ``stability`` (row ``fvf_phase_margin``).
   * - F6
     - ``current.burst_ua`` averaged only the steady part of the burst (100
       to 190 us).
     - minor
     - The figure is the mean from EN rising to the end of the reading;
       the steady mean and the largest 1 us mean are printed beside it
       (4.86, 5.21 and 18.7 uA at tt, ``current``).
     - ``current`` (row ``burst_current``).
   * - F7
     - Comments written as capitalised sentences, one signal with two names
       (XU and busy, CMP_CLK and strobe), misleading comments, the own rows
       in a sentence of the README, decks that included the corner's header
       beside decks that relied on signoff for it, and leaf schematics with
       no symbols.
     - minor
     - Comments in lower case and true, the logic's registers named as
       their pins, the own rows in the README's results table, the aging
       helper includes the header and netlist as signoff does, and a symbol
       beside each leaf schematic.
     - Reading of the files named; a test schematic, not kept, that placed
       the seven symbols netlisted with the pins in order.

Review of the resistor-referenced DAC current
---------------------------------------------

Moving the DB line to a loop of its own changed the architecture, so the
changed plan was reviewed before it was built by a reviewer who had only the
specification and the plan. The reviewer rebuilt the loop from the plan's
sizes in decks of its own (step 1.247 mV at tt, sigma 2.0% over 20 samples)
and gave the five findings below (D). The covering runs are on the built
bias; ``blk_bias`` and ``startup`` are ``signoff sim signoff/lesam.toml``
benches, and the margins were read from a copy of the ``step`` deck at slow
and fast with the devices' vds and vdsat saved, not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The mirror cascodes were gated from PC, which is sized for 14 nA in
       W/L 1/4 devices. At fast the three mirror stacks were 44 to 57 mV
       short of saturation, and 14 to 105 mV short with I0 at 10 to 18 nA.
     - serious
     - The loop makes its own cascode bias RC, a W/L 2/40 pfet_01v8_lvt
       diode fed by a copy of the loop current.
     - Margins at slow and fast: mirror stacks 124 and 148 mV, cascodes
       131 mV or more, 8x side and its cascode 255 mV or more (Headroom).
   * - D2
     - The drain of the 8x side follows VDD, and DIBL raised the voltage
       across R2, so the step rose 1.9, 2.2 and 2.6% from 1.62 to 1.98 V at
       tt, slow and fast, 0.8 to 1.0 mV of reading at codes 0 and 63.
     - serious
     - nfet cascode on NC on the 8x side.
     - Row ``supply_change`` at codes 0 and 63; ``step`` at 1.62 and
       1.98 V (design notes).
   * - D3
     - The step is PTAT, so the plan's aim of 1.25 mV within 5% at every
       corner fails (slow is at 0 C, fast at 70 C), and the first sizing
       left 4% to the 1.5 mV limit at fast.
     - serious for the aim, minor for the row
     - The aim is dropped in favour of the row. The 8x side's cascode moves
       the nominal step to about 1.11 and 1.36 mV at slow and fast, about
       10% inside each limit.
     - Row ``dac_step``, 20 samples at each corner: 1.162 to 1.251, 1.058
       to 1.151 and 1.320 to 1.404 mV at tt, slow and fast; ``step`` at
       each corner.
   * - D4
     - Only the loop current charges DB and its 71 unit gates (2556 um2), so
       even with the loop at full current DB reached 1% after 37.0, 44.2
       and 29.4 us at tt, slow and fast.
     - serious
     - An nfet follower precharges DB while the start-up node RK is high.
     - ``blk_bias``, 20 samples at tt: DB within 1% 23.1 to 25.2 us after
       EN, the latest line 29.6 us; row ``bias_settle`` at each corner.
   * - D5
     - The kick followed Y of the SC loop, which falls as soon as that loop
       runs, and RP carries about 3.9 pF, so the step was still 0 mV 58 us
       after EN at slow in the reviewer's stand-in.
     - serious
     - Own start-up node RK, pulled up by one PG unit and down by an nfet on
       DB, held high until DB is within about 100 mV of its level.
     - ``startup``: the DAC unit current of every case against 12 to 30 nA
       (rows ``startup_db_low``, ``startup_db_high``), with case d holding
       both loops at zero.

The reviewer also found no fault in the other devices' headroom, in the
current with EN low (0.11 nA from VDD), in the noise (31 to 34 uV rms at
code 63, 1 kHz to 10 MHz, R2's share 9.7 uV, an estimate from .noise) or in
an EN toggle of 200 ns at fast. The slow VDD ramp was not covered by the
reviewer's stand-in; ``startup`` case c covers it on the built bias. The
case d run on the built bias then found the loop held off by its own
cascodes (design notes), which the first three of these fixes did not
cover.

Review of the current budget and the layouts
--------------------------------------------

A review of the circuit with the core drawn, before the other blocks were
drawn, gave the five findings below (G). The covering runs name their
commands; ``signoff run signoff/lesam.toml`` is the clean-clone run named in
the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G5
     - M3 carries I_P less I_B less the DAC current on its side. At ss,
       1.62 V, 0 C with low resistors and capacitors the NB unit is 85.2 nA
       and the DAC unit 20.9 nA, so with I_P at 1.36 uA M3 had almost
       nothing left at code 0 or 63 and the follower loop opened: the
       ``enable`` bench on the whole circuit (extracted core) read -59.5 and
       +59.5 mV at codes 0 and 63 against about 35 mV, and the loaded side
       took 61 us to settle. The crossing runs had used block fixtures.
     - serious
     - I_P doubled to eight 8/4 lvt units a side (3.2 uA), with the PB
       diode units widened to 8/4 and their feed to eight NB units, so the
       PB line keeps its ratio of load to diode.
     - Own row ``shunt_current`` (M3 at least 200 nA at its loaded code
       end, real bias, 20 samples at each corner) from ``blk_bias``, which
       loads the bias with the core and the DAC; the same bench in ``make
       crossings`` (table below); ``enable`` at the crossing ss, 1.62 V,
       0 C, low passives on the whole circuit (below).
   * - G1
     - The gain plot had transistor points at 30 mV alone, so it did not
       show the reading's linearity over the range.
     - minor
     - ``make gain-sweep`` runs the gain deck at 10, 20, 45 and 60 mV at
       the three corners and records the changes in
       ``doc/lesam_gain_sweep.csv`` beside the model's lines.
     - ``make gain-sweep``; the datasheet's gain plot.
   * - G2
     - In the follower row the two twin fingers shared one ring tie while
       each sense finger stood alone between 1.7 um gaps, so sense and twin
       saw different neighbourhoods (well proximity, diffusion length).
     - minor
     - Every follower finger now stands in its own ring with 1.7 um to each
       neighbour.
     - ``signoff run signoff/lesam_core.toml`` (DRC, LVS, ``core_gain_30mv``
       30.08 to 30.12 mV), the layout plot.
   * - G3
     - ``benches/startup.sp`` repeated its moving mean and settling window
       in each case.
     - minor
     - One loop over the four cases with one moving mean and one window
       definition.
     - ``signoff sim signoff/lesam.toml startup --corner tt`` before and
       after: every printed figure identical.
   * - G4
     - The README's and datasheet's figures came from the run at d1c7eb0.
     - minor
     - Both now take their figures from this design's clean-clone run and
       name it.
     - The README's results.

Review of the digital readout and the weighted reference
--------------------------------------------------------

The plan's design review gave five findings on the section "Beyond the
specification" (R20 to R24). R21 is G5 above. The covering runs are those
of commit e3928e6 and later named in the design notes, and the clean-clone
run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A site mux in the DAC current's path moves the reading by about 2 mV
       over supply in the multi-site monitor.
     - serious
     - Not built: the multi-site monitor is not designed yet.
     - Listed in ``signoff/pending``.
   * - R22
     - The null code is 31.5 less the offset in steps and only the codes
       below it are left for drift: an 8.4 mV offset with a 1.08 mV step
       leaves about 27 mV, and a clipped reading is not flagged.
     - serious
     - ``lesam_readseg``: 32 DAC units on DB switched onto FIN_S by RD
       during a reading, which lowers the reading by 16 steps; DRIFT is the
       applied code plus 16 less the found code, and RANGE flags a found
       code of 0 or 63 or a saturated DRIFT.
     - Own rows ``digital_range`` (at least 40 mV from each sample's stored
       code, 20 samples at each corner, ``trim``), ``digital_30mv``,
       ``digital_30mv_in_range``; the logic bench's cases at both ends of
       the range; ``shunt_current`` with the segment on.
   * - R23
     - A reading whose found code stayed on CODE_OUT with DONE would let
       production test overwrite the stored code.
     - serious
     - The logic keeps the code applied when READ_START rose, applies it
       again when the reading ends, and reports a reading on DRIFT and
       READ_DONE only; DONE and CODE_OUT report trims.
     - The logic bench (every mode change, the stored code and DONE and
       CODE_OUT checked after each reading); own row ``read_keeps_code``
       (analog reading after a digital reading in the same burst, 0.001 mV
       at tt); planted fault ``drift_sign``.
   * - R24
     - A VBE copied onto its resistor by a gate-coupled nfet leaves about
       50 mV of margin at 1.62 V and 0 C.
     - serious
     - An amplifier with a pfet_01v8_lvt input pair forces VBE onto R3 and
       drives the gates of pfet stacks (design notes, "Weighted DAC
       reference").
     - Own row ``vbe_headroom`` (least saturation margin of the new devices,
       256 mV at slow, ``step``); ``stability`` (VBE loop's margin in
       ``fvf_phase_margin``); ``startup`` case d with the three loops at
       zero.

Review of the weighted reference before it was built
----------------------------------------------------

A review that started from the specification and the changed plan alone
read the plan for the weighted reference before the bias was changed, and
ran small decks on the kit's devices. Those decks ran in a scratch folder on a
machine that was shut down before they were kept, so the figures in the
second column are as the review reported them and are not reproduced here;
the covering runs in the last column are the project's.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - A one-stage amplifier with a pfet_01v8_lvt input pair cannot drive
       the gate of a pfet pass device over the corners; the review proposed
       an nfet_01v8_lvt pair with a pfet_01v8_lvt mirror, which holds R3
       within 0.6 mV of VEB with at least 0.16 V of margin.
     - serious
     - The pair is folded into nfet sinks with cascodes on NC, and a pfet
       output mirror drives CG, the gate of every pfet stack of the VBE
       loop.
     - ``vbe_headroom`` (256 mV at slow); ``step``.
   * - R26
     - The new current settled in 80 to 110 us from enable in the review's
       deck, past the 40 us count; the review proposed a preset of the pass
       gate and more tail current.
     - serious
     - A kick device pulls CG down with the resistor loop's kick, and one
       PG unit lifts VE above VR while CG is off.
     - ``bias_settle`` over 20 samples (37.47 us worst at slow);
       ``startup``.
   * - R27
     - The VBE loop's phase margin was 15 to 42 degrees in the review's
       deck; the review proposed Miller compensation with a nulling
       resistor and R3 modelled as its segments in the stability bench.
     - serious
     - The dominant pole is set on CG by the gates of the R3 stacks, and a
       28 nA tail keeps the crossover below the VR pole; the stability
       bench models R3 as its 72 drawn segments.
     - ``stability``: return ratio at VR, 75.5 to 78.8 degrees at 61 to
       94 kHz.
   * - R28
     - Both loops can rest at zero current; the review advised against
       loading PB with switched capacitors and proposed a start-up detector
       watching the CTAT branch.
     - minor
     - VE is lifted above VR by one PG unit while CG is off; the start-up
       bench holds the sc, resistor and VBE loops at zero until 5 us.
     - ``startup`` case d (17.9 us after the release at tt, 24.9 us at
       slow).
   * - R29
     - The weight mirrors' mismatch gives about 6% sigma of the step; the
       review proposed common-centroid units of at least 32 um2 and
       ``step_drift`` over samples.
     - minor
     - Every stack of the VBE loop is two W/L 4/20 devices in series.
     - ``dac_step`` over 20 samples at each corner (``trim``).
       ``step_drift`` is run at the nominal device only, not over samples.
   * - R30
     - The PTAT term is 1.343 UT ln 8, not the plan's n = 1.6, and falls
       2.1% over 0 to 70 C, so weights from the plan's n are wrong; the
       review proposed setting them from simulation.
     - minor
     - The weights come from the kit's pnp and the 1:8 pair with the body
       effect of its source (``make weights``): 73.4 to 74.2 segments of
       R3 make the step equal at 0 and 70 C; 72 are drawn.
     - ``make weights``; ``step`` (0.59 to 1.20% at the three corners).
   * - R31
     - At 40 nA, R3 needs 16.4 MOhm, about 490 segments; the review
       proposed running the CTAT branch near 100 nA.
     - minor
     - R3 carries about 270 nA (two stacks), 72 segments.
     - The schematic; ``step``.
   * - R32
     - The reading segment's window, the DRIFT correction and the centring
       unit's part in a reading must agree, or DRIFT is wrong near the ends
       of the stored-code range; the review asked for a reading bench at
       stored codes near 18 and 45.
     - serious
     - The segment is 16 steps and the centring unit is applied in a
       reading as in a trim, so DRIFT is the applied code plus 16 less the
       found code.
     - The logic bench (codes at both ends) and the model's tests. The
       transistor readings at stored codes near 18 and 45 were not run;
       the transistor readings run at the stored codes that the trims
       found.
   * - R33
     - Note: VBE spreads plus or minus 0.9% over corners with a curvature
       of 0.022%, and a stand-in weighted step stayed within plus or minus
       1.06% over corners and drifted +0.51%, inside the budgets.
     - note
     - None needed.
     - ``step``: 1.239 to 1.261 mV over the corners and temperatures.
   * - R34
     - Note: 5 mV of amplifier offset moves the step by about +0.37%.
     - note
     - The input pair is W/L 4/4 in weak inversion.
     - ``dac_step`` over 20 samples (mismatch of every device).

Review of the multi-site monitor before it was built
----------------------------------------------------

A review that started from the specification and the changed plan alone (the
plan's multi-site section with the circuit, logic and rows as they were to
be built) read the multi-site monitor before any of it was drawn, worked its
cases by hand and ran single-device decks on the kit's models. Those decks
are not kept in the project, so the figures in the second column are as the
review reported them; the covering runs in the last column are the
project's.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - An off mux pfet_01v8_lvt at its shortest length leaks 305 nA from
       an unselected site's FIN (at VDD) into the ladder at ff, 1.98 V,
       70 C; three sites give 0.91 uA a side through the selected R_T, and
       one sigma of threshold mismatch moves it by 69 nA, about 6 mV of
       reading against the 0.1 mV budget.
     - serious
     - Every site switch is a T switch of two pfet_01v8_lvt in series (8/2
       with its well on FIN, then 4/0.35) with an nfet holding the middle
       at VSS when off, so the device at the shared node sees 1 V of
       reverse gate drive: 0.06 pA into each shared node at ff, 70 C.
     - ``site_leak_pa`` (``signoff/lesam_site.toml``); ``ms_leakage`` over
       mismatch samples at the fast corner.
   * - R36
     - The rows need about twice their 90 CPU minutes at 1.7 s of CPU a
       simulated microsecond, and more on four extracted cores.
     - serious
     - Crosstalk, leakage and the switches' drift run at dc on the bias
       fixture (3 CPU minutes for the three corners with samples); one
       command bench a sample trims one site and then reads it aged, giving
       the trim, function, gain and digital rows from one pair of runs; the
       stress and burst currents add the whole circuit with the logic in
       d_cosim to the gate netlist alone. Not enough: a lesam_ms transient
       costs 2.1 times lesam's CPU a microsecond, and a sample takes about
       20 CPU minutes.
     - Unmet: about 420 CPU minutes from the benches run one at a time at
       tt; the configuration runs outside CI (``ms_cpu`` in
       ``signoff/pending``).
   * - R37
     - ``ms_function`` (25.75 to 34.25 mV) accepts a site gain of 0.87.
     - minor
     - A row ``ms_gain``, 27 to 33 mV: the aged reading less the reading
       after the site's trim, at the same code.
     - ``ms_gain`` over samples at every corner.
   * - R38
     - The unselected cores stay in their stress state while the bias runs
       for another site, so their I_B sinks draw 0.6 uA and pull the
       twin's drain to VSS, a state the one-site core never sees.
     - minor
     - Each site switches its core's NB to VSS and PB to VDD while
       unselected, which is the one-site stress state; the core is not
       changed.
     - ``site_bias_level_uv`` and ``site_bias_leak_pa`` of
       ``signoff/lesam_site.toml``; ``ms_stress_current``.
   * - R39
     - res_high_po 0.35/32 is 35.8 to 37.1 kOhm from 0 to 70 C, not the
       33 kOhm of the plan's budgets, so the leakage allowance is 2.7 nA.
     - minor
     - Each site's R_T pair is drawn as the low-pass's R_T, so the step is
       the one-site step; budgets taken at 37 kOhm.
     - ``ms_digital`` on each site; ``site_leak_pa``.
   * - R40
     - A reset during a burst could leave the register on site 0 while the
       host applies another site's code.
     - minor
     - RST_N clears the register, the counter and the flag that marks the
       register loaded, so the register loads again at the first clock
       edge with EN high.
     - ``ms_logic_failures``: a reset during a burst, SEL and CORE_EN
       checked against SITE every cycle.
   * - R41
     - The plan's pin list had no STRESS_EN for the per-site SENSE_ON.
     - note
     - STRESS_EN is a pin of lesam_ms and of its logic, as of lesam;
       SENSE_ON is the core's existing pin, so lesam_core is unchanged.
     - ``ms_logic_failures`` (every unselected SENSE_ON equal to
       STRESS_EN every cycle).
   * - R42
     - Found afterwards by the ``ms_stress`` run at fast: with the last
       site kept joined between bursts, its FIN at VDD held the shared
       lines at VDD, and the unselected sites' off T switches drew 3.31 uA
       to VSS in stress mode.
     - serious
     - The switches' select is cleared while EN is low and loaded at the
       first clock edge of a burst; SITE_OUT keeps the last site.
     - ``ms_stress_current`` (674.5 nA at fast); ``ms_logic_failures``
       (sel checked against the model every cycle, none between bursts).
   * - R43
     - The kit's cell netlists have no junction areas or wiring
       capacitance, so the logic's share of the supply currents is understated.
     - note
     - The datasheet and README name this beside each figure.
     - ``burst_current``, ``stress_current``, and their ``ms_`` rows.

Crossings
---------

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, with ``make crossings`` (``benches/crossings.toml``;
fast and hot at low supply is the fast corner at 1.62 V), at commit a36fec0
with the levers of the sign-off time in. Figures are from the schematic,
without mismatch, except the low-pass, which is the drawn block as
extracted. No block stopped working and no row was missed. The case that
the block fixtures had hidden, the shunt M3 at the DAC ends with the real
bias at ss, 1.62 V, 0 C and low passives (G5), is now a row of its own,
``shunt_current``, from ``blk_bias``. The stretch row ``step_drift`` misses
at every crossing as it does at the corners (F2).

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff 1.62 V 70 C
     - ss 1.80 V 70 C
     - ff 1.98 V 70 C, rc high
     - ss 1.62 V 0 C, rc low
   * - ``blk_nonoverlap``, phase gap (ns)
     - 6.79
     - 9.66
     - 10.36
     - 5.91
   * - ``blk_bias``, latest line settled (us)
     - 31.9
     - 27.2
     - 29.8
     - 24.0
   * - ``blk_bias``, burst current of the bias (uA)
     - 1.67
     - 1.91
     - 1.78
     - 1.47
   * - ``blk_bias``, M3 at its loaded code end, lower side (nA)
     - 1615
     - 3103
     - 2916
     - 1268
   * - ``startup``, worst start (us), NB unit (nA), DAC unit (nA)
     - 22.51, 97.5, 22.9
     - 18.69, 137.2, 18.3
     - 19.95, 125.8, 17.1
     - 22.28, 85.4, 20.9
   * - ``blk_core``, gain for 30 mV (mV), follower margin (mV)
     - 30.04, 207
     - 30.06, 196
     - 30.03, 206
     - 30.12, 303
   * - ``stability``, worst phase margin (deg)
     - 64.1
     - 62.7
     - 63.1
     - 67.8
   * - ``blk_trimdac``, step on its fixture (mV), worst DNL (mV)
     - 1.162, 0.006
     - 1.443, 0.001
     - 1.547, 0.001
     - 1.043, 0.032
   * - ``step``, step with the real bias (mV), drift against 27 C (%)
     - 1.363, 12.3
     - 1.360, 12.8
     - 1.352, 12.3
     - 1.117, 12.9
   * - ``blk_lpf``, corner (kHz), attenuation at 2 MHz (dB), extracted
     - as fast (no supply)
     - 93.1, 36.9
     - 86.8, 38.3
     - 127.9, 30.9
   * - ``blk_strongarm``, decision errors, delay (ns)
     - 0, 40.4
     - 0, 46.3
     - 0, 41.3
     - 0, 42.8
   * - ``blk_ctrl``, search (us), code errors
     - 96.40, 0
     - 96.40, 0
     - 96.40, 0
     - 96.40, 0

With I_P doubled, M3 runs at about 2.1 uA at code 32 in place of 0.8 uA, so
Y rises by about 45 mV and the followers' margin falls by as much: 196 mV
at its lowest (ss, 1.80 V, 70 C), against the 100 mV that the headroom rule
asks for. The step with the real bias spans 1.12 to 1.36 mV over the
crossings, since neither the passives nor the supply enter it, so the trim
range spans about 35 to 43 mV each way, above the 16.5 mV of a 5-sigma
offset.

The failing case of G5 was run again on the whole circuit with the four
blocks drawn and extracted, at ss, 1.62 V, 0 C with low passives
(``signoff sim benches/crossings.toml enable --corner slow_rc_low`` at commit
a36fec0). Codes 0 and 63 now read -35.15 and +35.15 mV (VOUT 0.968 and
1.003 V), where they read -59.5 and +59.5 mV before, code 32 reads 0.57 mV,
and the outputs are valid within 46.7 us of EN at every code, against 61 us
on the loaded side before.

Core alone drawn against four blocks drawn
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The whole-circuit rows at tt, with the core alone extracted (``make
core-only`` at commit a36fec0, five trim samples) and with the four blocks
extracted (the clean-clone run of 89fca1f, its first five trim samples for
the sample rows). The core-only run still had 5 ns pin edges, which moved a
reading by at most 0.1 uV, and with them its ``current`` and ``stress``
benches ran with the logic's settle count stopped (design notes), so those
rows are not compared. Its ``gain``, ``function`` and ``supply`` samples were
stopped before they finished and only their nominal runs are given. The
samples of the two runs are not the same draws, since the merged units of
the drawn DAC and comparator draw their mismatch by group, so the sample
rows compare spreads, not samples.

.. list-table::
   :header-rows: 1

   * - Row at tt
     - Core alone
     - Four blocks
   * - ``gain_30mv`` (mV)
     - 30.069
     - 30.069
   * - ``function_tt`` (mV)
     - 30.671
     - 30.671
   * - ``supply_change`` (mV)
     - 0.063
     - 0.063
   * - ``valid_time`` (us)
     - 48.88
     - 49.50
   * - ``enable_level_low``, ``enable_level_high`` (V)
     - 0.912, 0.950
     - 0.912, 0.950
   * - ``ripple_pp`` (mV)
     - 0.018
     - 0.008
   * - ``offset_trimmed``, worst of five samples (mV)
     - 1.373
     - 0.997
   * - ``dac_step``, five samples (mV)
     - 1.175 to 1.220
     - 1.184 to 1.227
   * - ``strobe_lag``, worst of five samples (mV)
     - 0.017
     - 0.026
   * - ``model_gain_error`` (%)
     - 0.145
     - 0.145

Held code over temperature
^^^^^^^^^^^^^^^^^^^^^^^^^^

The code found by a trim at tt, 1.8 V and 27 C was held through CODE_IN and
the zero reading taken again at 0 and 70 C (``make heldcode``, four mismatch
samples, the four blocks extracted and the other blocks as schematics, run at
commit 937e4e3 on the weighted reference). The stored codes were 28 to 32,
and the largest change came from the sample trimmed to code 29. The step with
the real bias is 1.2586, 1.2529 and 1.2421 mV at 0, 27 and 70 C (``step`` at
tt). With the PTAT step of the resistor-referenced bias (1.114, 1.209 and
1.362 mV) the largest change was 0.54 mV at 70 C over four samples trimmed to
codes 30 to 35, and on the bias before it 1.15 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - 0 C
     - 27 C
     - 70 C
   * - Zero reading, range over the samples (mV)
     - 0.48 to 0.84
     - 0.52 to 0.84
     - 0.60 to 0.87
   * - Largest change against 27 C over the samples, magnitude (mV)
     - 0.049
     - 0
     - 0.085

The change is larger than the step's own share (2.5 steps of correction at
code 29 give 0.027 mV at 70 C in the model), so part of it is the offset's
own change with temperature, which the model holds flat.


Headroom
--------

Margin beyond saturation, VDS - VDSAT in magnitude, of each analog device
group at the slow (ss, 1.62 V, 0 C) and fast (ff, 1.98 V, 70 C) corners. The
figures are from the schematic, read with ``show`` from the block benches
named (the reworked ``blk_bias`` at 60 us of its transient, ``blk_core`` at
code 32 from its bias fixture), and for the resistor loop from a copy of the
``step`` deck at 45 us, not kept. Switches, logic gates and the dynamic comparator have
no bias point and are not listed; the comparator's regeneration at 1.62 V was
shown instead at slow and at ff, 70 C, 1.62 V (``blk_strongarm``).

.. list-table::
   :header-rows: 1

   * - Block
     - Device group
     - Slow (mV)
     - Fast (mV)
   * - lesam_bias
     - smallest of the loop and its copies (MC1 at slow)
     - 340
     - above 155
   * - lesam_bias
     - loop mirror MP1, MP2
     - above 340
     - 155
   * - lesam_bias
     - PC stack diode MC2
     - above 340
     - 167
   * - lesam_bias
     - resistor loop mirror stacks MQ1 to MQ3
     - 124
     - 148
   * - lesam_bias
     - resistor loop cascodes MQ1C, MQ2C, MHC
     - 459
     - 131
   * - lesam_bias
     - resistor loop pair MR1, MR2 and cascode MR2C
     - 270
     - 255
   * - lesam_core
     - sense and twin followers
     - 303
     - 206
   * - lesam_core
     - I_B sinks
     - 601
     - 518
   * - lesam_core
     - shunt M3
     - 942
     - 768
   * - lesam_core
     - I_P units (pfet_01v8_lvt)
     - 527
     - 1018
   * - lesam_trimdac
     - units of group 0, group 5
     - 811, 868
     - 783, 783
   * - lesam_trimdac
     - centring unit
     - 843
     - 1337

The core's figures are from ``signoff sim signoff/lesam.toml blk_core --corner
slow,fast --schematic`` with I_P at 3.2 uA. At the code ends M3 of the side
without DAC units carries about 3.1 uA against 2.2 uA at code 32, so Y rises by
about 15 mV more and the followers keep about 190 mV at fast; that figure is a
hand estimate from the shunt's weak-inversion slope, not a run.
