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
     - ``current`` prints the stress-mode supply current and the sense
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
     - The model's drift report (not built yet, listed in
       ``signoff/pending``).
   * - R10
     - d_cosim draws no supply current, so the burst current misses the
       logic.
     - minor
     - The current bench runs the logic's gate netlist once the flow
       exists.
     - Listed in ``signoff/pending``.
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
     - ``[[fault]]`` entries (not built yet).
   * - R13
     - The extractor assumed a pfet |Vth| near 0.5 V; with the kit's 0.99 V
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
     - ``stability``; the noise estimate (not built yet).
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
       DB line still spreads over mismatch (DAC step 0.78 to 2.1 mV at tt),
       which is open in ``signoff/pending``.
     - ``enable`` and ``supply`` at codes 0 and 63; ``trim`` prints the DAC
       step of each sample.
   * - R19
     - The crossings left out ff, 70 C at 1.62 V, the lowest comparator
       common mode.
     - minor
     - Added to the crossing runs.
     - Crossing runs (not run yet, listed in ``signoff/pending``).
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
     - ``current`` prints the sense device's VSG with STRESS_EN low and
       high (own row ``relaxed_before_trim``).

Headroom
--------

Margin beyond saturation, VDS - VDSAT in magnitude, of each analog device
group at the slow (ss, 1.62 V, 0 C) and fast (ff, 1.98 V, 70 C) corners. The
figures are from the schematic, read with ``show`` from the block benches
named (``blk_bias`` at the end of a 40 us transient, ``blk_core`` at code 32
from its bias fixture). Switches, logic gates and the dynamic comparator have
no bias point and are not listed; the comparator's regeneration at 1.62 V was
shown instead at slow and at ff, 70 C, 1.62 V (``blk_strongarm``).

.. list-table::
   :header-rows: 1

   * - Block
     - Device group
     - Slow (mV)
     - Fast (mV)
   * - lesam_bias
     - PC stack feeds
     - 282
     - above 264
   * - lesam_bias
     - line cascodes MFC, MGC, MHC
     - 342, 415, 411
     - above 264
   * - lesam_bias
     - 4x diode of node B, MN1
     - 394, 445
     - 259, above 264
   * - lesam_bias
     - DB feed MH, PB diode MPB
     - above 445
     - 235, 244
   * - lesam_bias
     - loop diode MP3, PC stack diode MC2 (diodes)
     - above 445
     - 129, 191
   * - lesam_core
     - sense and twin followers
     - 343
     - 253
   * - lesam_core
     - I_B sinks
     - 561
     - 471
   * - lesam_core
     - shunt M3
     - 957
     - 786
   * - lesam_core
     - I_P units (pfet_01v8_lvt)
     - 522
     - 1012
   * - lesam_trimdac
     - units of group 0, group 5
     - 811, 868
     - 783, 783
   * - lesam_trimdac
     - centring unit
     - 843
     - 1337

At the code ends M3 carries 1.5 uA and Y rises by about 25 mV, which takes the
same amount from the followers' margin; it stays above 220 mV at fast.
