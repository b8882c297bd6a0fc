Design notes
============

Each design failure met while building LESAM, with its cause and its fix.
Figures are from the schematic unless a note says otherwise.

Extractor loop nearly unstable
------------------------------

The first core had 18.6 degrees of phase margin with 1.5 uA in M3 and a
crossover near 28 MHz (bench ``stability``, fast corner). Y carried only the
gate capacitance of M3 in weak inversion, while OUT sees R_T plus the first
ladder resistor, about 120 kOhm, at MHz frequencies. A 200 fF cap_mim_m3_1
from Y to VSS makes Y the dominant pole, and the margin is now at least 67
degrees at every corner and at codes 0, 32 and 63.

DAC linearity at the slow corner
--------------------------------

With equal steering switches the worst DNL was 0.16 mV at slow
(``blk_trimdac``). The large groups' switches ran at a higher gate overdrive
than the small ones, so the group nodes, and with them the units' drain
voltage and current, differed between groups. Switch width now scales with
the group's size, and the worst DNL at slow is 0.043 mV.

Trim resistor value
-------------------

The first R_T came out at 33.9 kOhm because of the contact heads and the
model's end correction. The body is now 32 um long, giving 33.0 kOhm at tt.

Loop gain with the operating point kept
---------------------------------------

Breaking the FVF loop at the gate of M3 moved the DC point. The stability
bench instead replaces the channel current of M3 with an AC test current
and cancels its gm, which keeps the DC point. The gm that the model reports
differs slightly from the simulator's linearised gm, and with 60 dB of loop
gain that difference flips the low-frequency phase, so the margin is read
only at the crossover from the wrapped phase. A 20 nA step into OUT_T (fast,
code 0) gave about 6% overshoot at Y and no ringing, which agrees with the
margin.

Port nets in benches
--------------------

OUT_S and OUT_T are ports of the core, so a bench reaches them by the
top-level nets they connect to. Naming them by a path inside the core gave
a singular matrix in the first block bench.

Comparator decisions repeated the last one
------------------------------------------

The first StrongARM drove a NAND SR latch straight from its regenerating
nodes. The NAND inputs loaded the two nodes differently depending on the
stored state, so every decision repeated the previous one
(``blk_strongarm``). Inverters of equal size now buffer both nodes into a
NOR latch, so both nodes see equal loads in either state.

Reset-switch charge injection in the comparator
-----------------------------------------------

Each X-node reset switch dumped its channel charge onto its node at turn-off,
and the mismatch of the two charges became input offset. Equalizers between
the X nodes and between the output nodes now turn off after the resets,
driven by an ordered internal clock chain. The reset switch's share of the
input offset fell from about 0.02 to 0.003 of its own threshold mismatch.

Comparator latch offset grew with common mode
---------------------------------------------

With a strong tail the integration phase before regeneration was short, the
input pair's gain was only about 4, and the latch pair's share of the input
offset reached 0.26 of its mismatch at a 1.1 V common mode. A weak tail
(nfet 1/4) lengthens the integration and brings it to 0.044. The decision
now takes 23 ns instead of 4 ns, which the 16 us SAR step does not notice.

Control-language traps in benches
---------------------------------

In an ngspice control block ``>`` inside ``let`` is taken as output
redirection, so comparisons use ``gt`` and ``lt``. Every analysis opens a new
plot that hides vectors made in the previous one, so a value carried from one
analysis to the next is copied into the ``const`` plot (or kept in a ``set``
variable). ``linearize`` opens such a plot too, so the measures of a bench
come before it. In Icarus a flop whose asynchronous clear is low from time zero
stays unknown, so the logic testbench starts its inputs unknown and then
drives them.

Non-overlap gap spread over corners
-----------------------------------

The first non-overlap generator gave a 12.4 ns gap at slow and 6.1 ns at
fast, a ratio that no sizing fits into 5 to 10 ns (``blk_nonoverlap``). The
trip point of the inverter after each RC delay followed the threshold of
pfet_01v8 over corners. A pfet_01v8_lvt pull-up in that inverter brings the
ratio to 1.40, and with the RC rescaled the gap is 6.5 to 9.1 ns.

Reference current moved with the supply
---------------------------------------

Without cascodes the loop gave 7.4 nA and moved with VDD, because at
L = 4 um in weak inversion the nfet's DIBL is about 13 %/V and the lvt pfet's
channel-length modulation about 12 %/V. The mirror pair and the 4x nfet are
now cascoded from PC and NC.

Slow loop settling
------------------

With a 1 pF holding capacitor on the switched-capacitor node the loop took
more than 45 us to settle (``blk_bias``), since that node's resistance is
n UT / I0, about 7 MOhm, and PG carried 25 loop units. The holding capacitor
was removed, the loop unit narrowed to W/L = 1/4, and the secondary feeds
were moved to stacks at 4 I0. Settling to 1% now takes 27 to 36 us, inside
the 40 us settle count, with a time constant of about 8 us.

Start-up kick stuck on at the fast corner
-----------------------------------------

The start-up pull-up, a pfet_01v8 0.42/20 gated from NB, carried 320 nA at
ff and 70 C, more than the 100 nA NB sink that should turn it off. I0 rose to
11.5 nA and NB to 419 nA (``startup``). The pull-up is now two devices in
series gated from NC, which gives 13 nA at fast and almost none at slow.

Reference current above the plan
--------------------------------

I0 is 5.9 to 6.6 nA instead of the planned 4.7 nA, because the kit's nfet
has a weak-inversion slope n of about 1.6 rather than 1.3, so n UT ln 4 is
about 59 mV across the 10 MOhm. NB and PB are set by their mirror ratios to
their table values, but the DAC unit follows I0 at about 23 nA, so the trim
step is about 20% above 1.25 mV. This is left as it is in the first cut; the
trim range grows with it and the half-step residual stays inside its budget.

Whole-circuit transient time
----------------------------

A 160 us whole-circuit transient first took 432 s at tt. ngspice lowers
trtol to 1 whenever the deck holds an XSPICE device, and the d_cosim bridges
are such devices, so every clock edge of the switched-capacitor resistor was
resolved with about twice the time points that trtol = 7 needs. The
configuration now sets ``xtrtol=7``; a 60 us run went from 149 s to 93 s
with the reading unchanged to 1 uV. Device bypass (``bypass=1``) was tried
and dropped: it made another 30% faster but added up to 1 mV of numerical
ripple at VOUT.

d_cosim does not survive a second analysis
------------------------------------------

The first function bench ran the trim and the aged read as two analyses in
one ngspice process, with ``alterparam`` and ``reset`` between them. The
second analysis found the co-simulator with no ports ("mismatched
XSPICE/co-simulator input counts: 12/0"), so the logic never ran and the
outputs stayed at their stress levels. A second ``tran`` without a reset
fails the same way. Every bench of several analyses now runs each analysis
in an ngspice process of its own through ``benches/aging.py``, which records
the sense fingers' delvto after loading and writes the shift before the
analysis in every process. Parameters such as the stored code or the supply
are written into the deck's own ``.param`` lines before the run, so no
reset is needed.

Comparator kick in the trim readings
------------------------------------

The trim reader first took each trial's reading 1 ns ahead of the strobe
edge. With the waveform linearised to 10 ns, that point was interpolated
across the edge and picked up the comparator's kick (about 11 mV
differential), which showed as a lag of up to 0.33 mV. The reading is now
taken 100 ns ahead of the edge, and the lag is the change of the reading
over the 5 us before each strobe; at tt over 20 samples it is at most
0.105 mV.

Trim step spread by the reference loop
--------------------------------------

The first bias ran its loop mirror and its secondary mirror with
pfet_01v8_lvt units of W/L 1/4 in weak inversion. A ratio error e of the loop
mirror moves I0 by about 2e/ln K, so over 20 samples at tt I0 spanned 3.2 to
7.6 nA and the DB unit current 12.3 to 32.3 nA (sigma 25.7%), and the trim step
0.78 to 2.41 mV. The loop now uses a 1:32 nfet pair (W/L 1/2 and 32/2,
I0 = n UT ln 32 / Req, 14.3 nA at tt), every device on PG is a W/L 1/12 unit
in moderate inversion, the cascode-bias copies are single units, and the DB
feed MH is 11.75/12. Over 20 samples a corner I0 spans 12.3 to 15.6 nA at tt
and the DB unit 15.5 to 23.1 nA (sigma 9.5% at tt, 11.3% at slow and 8.0% at
fast, ``blk_bias``). More pfet area on PG would slow the loop's slow pole,
whose time constant is already about 5 us at 14 nA, so the remaining spread
is bounded by the settle count.

The nominal step is 1.233 mV at tt, 1.414 mV at slow and 1.084 mV at fast
(``step``). It scales as C R_T, and the slow corner pairs high MIM
capacitance (+11.5%) and high res_high_po (+12.5%) with 0 C while fast pairs
the low values with 70 C. The PTAT I0 cancels about half of that. Changing
the DB ratio cannot help, since the nominal already sits between slow and
fast, so the DB line was given a reference of its own (next note).

DAC current referenced to a resistor
------------------------------------

DB is now fed by a second self-biased loop in lesam_bias instead of a PB
copy. A 1:8 nfet pair in weak inversion (W/L 4/4 units) carries R2 in the
source of its 8x side, and R2 is fifteen res_high_po segments each drawn like
R_T (W 0.35 um, L 32 um). The pfet_01v8_lvt mirror is two W/L 4/20 devices in
series per branch, in strong inversion. The loop current n UT ln 8 / R2,
about 147 nA at tt, flows into the 8-unit DB diode, so the step is
n UT ln 8 R_T / (4 R2). The res_high_po corner, the MIM corner and the clock
drop out of it, and only the PTAT term and the weak-inversion slope remain.
Over 20 samples at tt the DB unit spans 17.7 to 19.3 nA, sigma 2.1%, against
9.5% with the PB copy (``blk_bias``). The nominal step is 1.209 mV at tt
(``step``).

The change was reviewed before it was built (``doc/design_review.rst``, D1
to D5), and three of its faults set the final loop. The mirror's cascodes
were first gated from PC, which is sized for 14 nA in W/L 1/4 devices, and
left the stacks 44 to 57 mV short of saturation at fast. They now take RC
from a W/L 2/40 diode fed by a copy of the loop current. With a diode of
three W/L 1/20 devices in series instead, the diode-side cascode MQ2C fell
54 mV into triode at fast, so two W/L 2/20 devices are used. The kick was
first gated by the SC loop's start-up node Y, which falls as soon as that
loop runs, before the new loop has left zero. The new loop now has its own
start-up node RK, pulled up by one PG unit and down by an nfet on DB once DB
is within about 100 mV of its level, and an nfet follower precharges DB
while RK is high, since I alone charges the 71 unit gates on DB too slowly
for the 40 us count.

DAC step moved with the supply
------------------------------

Without a cascode the drain of the 8x side follows VDD, and the nfet's DIBL
at L 4 um raises the voltage across R2, so the step rose by 1.9 to 2.6% from
1.62 to 1.98 V. At codes 0 and 63 that is 0.8 to 1.0 mV of reading, more than
the supply row leaves. An nfet cascode on NC holds that drain, and the step
changes by 0.2% from 1.62 to 1.98 V at tt (step deck at both supplies, run
by hand).

Resistor loop held off by its own cascodes
------------------------------------------

With both loops held at zero current and released (``startup``, case d) the
DAC unit ended at 3.6 nA. RC is made from the loop's own current, so with
the loop off RC floated high and cut the cascodes off, while the kick held
RK high and the DB precharge held DB at RK minus a threshold, where the DB
sensing nfet just balances the PG pull-up. An nfet on RK now pulls RC low
during the kick, and case d ends at 18.4 nA like the other cases. The
start-up bench judges the DAC unit current in every case against 12 to
30 nA (rows ``startup_db_low`` and ``startup_db_high``).

Bias settling under mismatch
----------------------------

The first bias settled its DB line in 15 to 45 us over 20 samples at tt, and
its lowest-I0 sample never settled within 60 us. With I0 raised to 14 nA, PG
reduced to eleven units and the start-up kick XMS5 at L 4, the latest of NB,
PB and DB stayed within 1% of final 21.5 to 32.8 us after EN at tt, 25.4 to
33.7 us at slow and 28.4 to 37.1 us at fast (``blk_bias``, 20 samples a
corner), with DB last. Since DB has its own loop, precharged during its
kick, the latest line settles 23.9 to 29.6 us after EN at tt and DB 23.1 to
25.2 us (``blk_bias``, 20 samples).

Temperature behaviour of the step
---------------------------------

While DB followed I0 the step scaled as n UT ln K C f R_T and rose about 20%
from 27 to 70 C. With the resistor loop it scales as n UT ln 8 R_T / R2, and
it is 1.114, 1.209 and 1.362 mV at 0, 27 and 70 C (``step`` at tt), 12.7%
up at 70 C. It is kept PTAT on purpose. A flat step would need a
threshold-referenced term whose process spread would return part of the
corner dependence just removed, while the PTAT step sits inside the 1.0 to
1.5 mV of ``dac_step`` at both slow (0 C) and fast (70 C). A held code still
drifts by about 0.13 of its correction between 27 and 70 C, and the stretch
row ``step_drift`` (5%) stays unmet. That held until the digital reading
made the step its gain; the weighted reference of the next section
replaced it.

Start-up bench blind to a dead bias
-----------------------------------

The start-up bench timed each case until the current stayed within 5% of that
run's own final value, so a loop that never started settled at once. With
the kick device's gate on VSS the unit currents were 0.001 nA and below, and
``bias_startup`` still read 70 us and passed. Each case is now timed until the
current is also inside the expected window (60 to 160 nA), the final
currents of every case have rows of their own, and a fifth case releases the
loop from zero current with VDD and EN already up. The planted fault
``startup_kick_open`` shows the repair: every corner then ends near 0 nA and
``startup_level_low`` fails.

Comparator offset above its target
----------------------------------

The first StrongARM gave an offset sigma of 1.3 mV over 20 mismatch samples
at every corner (``blk_strongarm``), against 1 mV. A fit of each sample's
offset to its devices' threshold shifts showed that the input pair carries it
almost alone, with a coefficient of 0.99 and 0.05 mV left over. The pair of
30 um2 a device should give 0.88 mV, but the fixed seeds draw its difference
at 1.22 mV sigma. The pair is now 40/2 (80 um2 a device, 0.53 mV by the kit's
constant). With that pair alone the fast corner still gave 0.84 mV, because
the lvt latch's share rose to 0.33 mV at 1.98 V, so the latch pfets are now
6/2 (12 um2) and their share is about 0.14 mV. Over 20 samples the sigma is
0.78, 0.77 and 0.74 mV at tt, slow and fast, 0.74 mV at ff, 70 C, 1.62 V and
0.78 mV at ss, 70 C (schematic, ``signoff sim signoff/lesam.toml
blk_strongarm``).

Comparator kick and load after the resize
-----------------------------------------

The larger pair doubles the kick at the inputs. At tt the common-mode kick is
180 mV instead of 93 mV and the differential kick 21 mV instead of 11 mV, and
each input rests at 130 fF instead of 54 fF. A 32/2.5 pair of the same area
kicked equally, since the common-mode kick is the channel charge. The decision
takes 39 to 50 ns, well inside the 450 ns before Q is read. Over three samples
at tt the trim bench shows a strobe lag of at most 0.020 mV and a residual
offset of at most 0.86 mV (schematic, ``signoff sim signoff/lesam.toml trim
--corner tt --samples 3``).

Comparator leakage at the fast corner
-------------------------------------

With its clock low the comparator draws 245 nA at ff, 1.98 V, 70 C
(``blk_strongarm``), mostly through the minimum-length gates of its clock
chain, buffers and output latch. It adds to the stress-mode current, which
is held to its own row (``stress_current``). Longer gates in those stages
would cut it.

Stability on the drawn core
---------------------------

The stability bench read M3's gm from the device by name, and on the drawn
core the extracted devices are renumbered, so the bench stopped with "no such
device". M3's gm now comes from two operating points with 2 nA moved out of
M3 either way through the injection source. On the schematic this gives 67.95
degrees at tt against 68.00 with the model's gm, and the drawn core gives
66.4 degrees.

Guard rings of neighbouring devices
-----------------------------------

The first core layout overlapped the generators' guard rings of neighbouring
devices so that they would merge. The contact columns of two rings of
different lengths do not line up, which gave 32 licon.2 errors in KLayout and
Magic. The rings are now placed 0.27 um apart and joined by tap painted
between them.

MIM cap bottom plates
---------------------

The caps' bottom plates were first joined to the VSS track in metal3 beside
the caps, which broke capm.2b_a (other metal3 within 1.2 um of a bottom plate)
and capm.11. Both plates now leave on metal4, the top plate to its Y track and
the bottom plate through the cap's own metal4 strip to VSS, with the nearest
track 1.3 um away.

Short-gate contacts
-------------------

The generator's unused top gate contact on the 0.15 um gates leaves a metal1
pad under the minimum area (m1.6). The layout script widens that pad, since
dropping the contact with ``topc 0`` moves the device inside its cell.

Late strobe passed the logic bench
----------------------------------

A strobe one cycle late (cycle 31 of a step) still gave the right code in the
logic bench, because the comparator's output latch holds the decision until
the step's last edge, where the SAR reads it. The bench now checks that the
strobe rises in cycle 30 of every step, which catches that slip (planted fault
``strobe_late``, 2562 failures).

Unknown-output test in Icarus
-----------------------------

Icarus returns 1 from ``$isunknown`` on an expression such as ``out & mask``
even when every bit is known. The bench copies the masked outputs into a
variable before testing them.

A failing logic bench that exits non-zero
-----------------------------------------

A command bench that exits non-zero gives its rows an error, not a failure, so
a planted fault that made the logic bench stop would not count as caught. The
bench reports its failures as a figure and finishes normally. Only its
watchdog, after 400000 clock periods, ends it with an error.

KLU and .noise
--------------

ngspice stops with "Noise simulation is not (yet) supported with 'option KLU'"
under the sign-off options. The model's noise deck sets ``.option sparse``
after the corner's options.

Differences of two nodes in measures
------------------------------------

``meas ... v(vout,vrep)`` fails with "no such vector". The model decks form the
difference with ``let`` before measuring it.

DAC step on the bias fixture
----------------------------

The model's fixture feeds the DB diodes a fixed 150.4 nA, which gave a step
6.4% above the one of the real resistor-referenced loop (1.2879 against
1.2106 mV at tt). The model keeps only the fixture's shape over the codes and
scales it to the step read with the real bias.

Model gain against the whole circuit
------------------------------------

The model first read 0.04 mV high for a 30 mV shift at code 32, because the
low-pass bench leaves out the output conductance of the DAC units at FIN. The
gap is 0.14% of the gain at tt, well inside ``model_gain_error``'s 3%, and is
kept and stated in ``doc/model.rst``.

Router held up by a power strap
-------------------------------

With the flow's default core margin of 1 um, the via stack of the right-hand
metal4 strap sat beside the ``code_applied[3]`` pin on metal3, and the router
spent 30 iterations (191 s) on two metal3 spacing errors before it cleared
them. A core margin of 4 um routes clean in 4 iterations and 17 s.

Over-repaired first constraints
-------------------------------

A 0.5 ns clock uncertainty for both setup and hold and a 2 ns input transition
made the flow insert 105 repair buffers and left 11 slew violations against
the slow library's 1.5 ns limit. Separate uncertainties (0.25 ns setup,
0.05 ns hold) and a ``buf_2`` driving every input fixed it.

Logic clocked in stress mode
----------------------------

With the logic as kit gates in the ``current`` bench, the stress-mode supply
current at fast rose from 502 nA to 2160 nA against the own row's 1000 nA
(``stress_current``). CLK keeps running while EN is low, and the registers
held in clear still switched their clock pins: 1630 nA of the logic alone at
fast, 6.7 nA with CLK stopped. d_cosim draws no supply current, so the earlier
runs could not show it. The logic now gates its own clock with EN through a
latch that is transparent while CLK is low (``sky130_fd_sc_hd__dlxtn_1`` and
an AND gate after synthesis), so the registers see no clock in stress mode.

With the gate, the stress-mode current at fast is 558 nA and the burst current
7.84 uA, with CORE_EN 39.63 us after EN and code 32 applied
(``signoff sim signoff/lesam.toml current --corner fast -j 1``, logic as kit
gates). The ``flow`` bench times the latch and the gate's enable against the
half period, so the worst setup slack fell from 297.8 to 148.7 ns, still with
no violation.

Gate-level logic in a whole-circuit transient
---------------------------------------------

The logic as about 1400 kit transistors adds some 2 ms of device evaluation to
every Newton iteration, and the ``current`` bench went from 4.3 to 26 to 29
minutes a corner. Only the ``current`` and ``stress`` benches run the gate
netlist; every other mixed-signal bench keeps d_cosim. ``.option bypass=1`` saved 25% on the logic
alone but was not taken, since no whole-circuit run has tried it.

Sign-off run time
-----------------

The clean-clone CI run at commit 396a650 took 112 minutes here (668 CPU
minutes on 8 cores) and did not finish within the 120 minutes that the CI
machine allows, against an aim of 30. Nearly all of the time goes into
whole-circuit transients. There ngspice takes about 400 time points a
microsecond, three quarters of them within 30 ns of a CLK edge, and spends
most of its time in device evaluation (``rusage`` over 40 us of the trim deck
at tt: 15723 accepted and 4948 rejected points, 53 of 74 s loading the
matrix). The time of a run follows its device count and its simulated time,
and the changes below cut both. Each was tried on one bench at one corner
before the whole run.

.. list-table::
   :header-rows: 1

   * - Change
     - Time
     - Readings
   * - Repeated unit devices as one kit device with m and mult: the trim
       DAC's 63 units (92 devices down to 35), the bias's eight DB diode
       units and eight R2 devices, and the alike loads in ``blk_bias``,
       ``startup`` and ``step``. The kit divides a device's mismatch by
       sqrt(mult), so a group keeps its spread, drawn once for the group.
     - trim deck at tt, 155 us alone: 263 to 222 s; ``blk_bias`` at tt:
       43.6 to 26.7 s
     - ``gain`` at tt 30.0811 to 30.0812 mV; ``blk_bias`` settling at tt
       25.12 to 25.40 us. The samples are drawn anew, so each sample's
       figures move within their spread.
   * - Readings from 90 to 100 us after EN in place of 140 to 150 us
       (``gain``, ``supply``, ``function``, ``model``), ripple over 98 to
       102 us, ``enable`` to 130 us. The datasheet's reading instant moved
       to 100 us after EN, twice the worst valid time.
     - ``gain`` at tt, both analyses: 450 to 338 s; ``ripple`` at tt 312 to
       133 s
     - fresh reading at tt 0.6046 to 0.6045 mV; ripple at tt 0.0150 to
       0.0151 mV; valid time at tt 48.75 to 48.76 us
   * - The gate-level supply current in two decks: ``current``, the burst
       at tt alone as its row, with EN after 1 us of stress in place of 20
       (102 us); ``stress``, stress mode and the settle count at every
       corner (85 us). The own rows on the stress-mode current and on the
       gate netlist's settle count, code and DONE read ``stress``.
     - ``current`` at tt 1565 s (140 us) to 938 s; ``stress`` at fast
       720 s
     - burst current at tt 5.9063 to 5.9066 uA; ``stress`` at fast equal to
       the former ``current`` (558.0955 nA in stress mode, settle count
       39.62716 us)

The clean-clone run at commit d1c7eb0 (``.ci/run``, empty HOME) took 61
minutes here (415 CPU minutes): 50 minutes for the specification rows, 11 for
the planted faults, and the rest for the build and the tests. Each fault run
gets two cores, so the ``model`` fault's fast run waits for its tt run. CPU by
bench, from the file times of each run folder (one ngspice thread a run, so
wall time is CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes at 396a650
     - CPU minutes at d1c7eb0
   * - ``trim`` (20 samples at each corner)
     - 60
     - 262.0
     - 197.5
   * - ``current`` (logic as kit gates), and ``stress`` from d1c7eb0
     - 3, then 1 and 3
     - 91.7
     - 42.1
   * - ``enable`` (four analyses a corner)
     - 3
     - 56.2
     - 31.6
   * - ``supply`` (four analyses a corner)
     - 3
     - 47.8
     - 25.2
   * - ``blk_bias`` (row ``bias_settle``, 20 samples at each corner)
     - 60
     - 46.6
     - 23.7
   * - ``model`` (block decks and two whole-circuit analyses a corner)
     - 3
     - 29.1
     - 16.4
   * - ``function``, ``gain`` (two analyses a corner each)
     - 6
     - 48.0
     - 29.0
   * - ``ripple``, ``startup``, ``blk_strongarm``
     - 66
     - 40.6
     - 24.5
   * - ``step``, ``flow``, ``stability``, ``logic``
     - 8
     - 7.0
     - 4.6
   * - the planted faults (``model`` three times, ``startup`` three
       times, ``logic`` once)
     - 7
     - about 40
     - 21.7

Half of the CPU still goes into the 60 trim searches, each a whole-circuit
transient of 155 us: the search takes six steps of 16 us, and a shorter step
breaks the strobe lag row (0.785 mV at a 10 us step over the 396a650 trim
waveforms, against 0.3 mV).

Two further levers were tried and not taken. ``option reltol=1e-3`` in the
current deck alone halved its time, but moved the burst current at tt from
5.91 to 5.04 uA and lost the CORE_EN crossing. ``set xtrtol=14`` in place of
7 took 21% of the iterations out of 12 us of the trim deck, and left the
``supply`` readings at slow unchanged to 0.001 mV, but the whole ``supply``
bench at slow ran 580 s with it and 583 s without.

The lever figures marked review below were measured on the first cut and
were not run again.

.. list-table::
   :header-rows: 1

   * - Lever
     - Time ratio
     - Change of the readings
     - Kept
   * - KLU in place of the default sparse solver (``current`` at tt, and
       ``gain`` at tt at the review)
     - 0.90 (0.86 on ``gain``)
     - ``burst_ua`` 5.1523 uA both ways; stress-mode current 44.70 to
       44.26 nA; largest 1 us mean 41.40 to 41.42 uA; ``gain`` identical
     - yes
   * - reltol 1e-3 with KLU (``gain`` and ``supply``, review)
     - 0.42
     - ``supply`` at slow, code 0 at 1.62 V, moved from -23.81 to -24.72 mV
     - no
   * - method gear (``gain``, review)
     - 1.10
     - not read
     - no
   * - 100 ns print step in place of 10 ns (``gain``, review)
     - 0.95
     - not read; the step also caps the internal time step and sets the
       grid of the linearised current and trim readers
     - no
   * - device bypass (first cut)
     - not kept
     - up to 1 mV of numerical ripple
     - no

Offset plot cut off its worst sample
------------------------------------

After the units became m and mult, the samples were drawn anew and the worst
residual offset at tt rose to 2.27 mV (run at d1c7eb0). The datasheet's
histogram had fixed bins up to 2 mV, so that sample fell outside the plot
while its legend still named it. ``doc/plot_datasheet.py`` now sets the bins
from the largest sample of each panel.

Supply change read as a unit slip at one corner
-----------------------------------------------

``signoff sim signoff/lesam.toml supply --corner tt`` left ``supply_change``
unmeasured, because 0.042 mV against a 2 mV limit looked to signoff like a
figure printed in volts. The whole run passed only because the slow corner's
0.303 mV was judged in the same row. The bench now lists
``reading_change_mv`` as printed in mV.

Shunt starved at the DAC ends
-----------------------------

M3 carries I_P less I_B less the DAC current of its side, and with I_P at
1.6 uA the side that held all 63 units had almost nothing left at ss,
1.62 V, 0 C with low resistors and capacitors: the NB unit there is 85 nA
and the DAC unit 20.9 nA, while I_P, set by the 50 fF capacitor, runs low.
On the whole circuit with the extracted core the ``enable`` bench at that
crossing read -59.5 mV at code 0 and +59.5 mV at code 63 in place of about
35 mV, and the loaded side took 61 us to settle. The block fixtures of the
crossing runs had not shown it. Each I_P unit is now 8/4 in place of 4/4,
so I_P is 3.2 uA, with the PB diode units widened to 8/4 and fed by eight
NB units in place of four, which keeps the PB line's loads under ten times
its diode and its time constant as it was. The ``blk_bias`` bench now loads
the bias with the real core and DAC and reads each shunt's current at its
loaded code end, 1265 nA at code 0 and 1277 nA at code 63 at that crossing
on the schematic (``signoff sim benches/crossings.toml blk_bias --corner
slow_rc_low --samples 0 --schematic``), against the 200 nA of the own row
``shunt_current``. That leaves room for about 40 more DAC units with 8% more
current in every unit. The burst current rises by about 3.6 uA, and the
worst phase margin of the extractor loops at fast is 61.8 degrees, where it
had been at least 65.97 at every corner (``stability`` at fast).

Bias lines kicked when the core is released
-------------------------------------------

The first ``blk_bias`` with real loads released the core at 42 us, 40 us
after EN as the logic does, and read the latest line settled at 41.2 us at
ss, 1.62 V, 0 C with low passives. The lines had settled by 25 us. When
CORE_EN releases the core, Y, OUT and FIN fall from VDD, and the gate-drain
capacitance of the sinks, sources and DAC units kicks NB, PB and DB by more
than 1% for about a microsecond. The settling row is about the bias before
the release, so the bench now releases the core at 60 us, after its
settling window, switches from code 0 to code 63 at 64 us, and reads the
shunts over the last microsecond at each code. The trim resistors are kit
res_high_po devices as the low-pass draws them, without the ladder, so the
shunts settle within 3 us of each change. The kick itself is part of every
whole-circuit bench, where ``valid_time`` covers it.

Drawn arrays slowed the whole circuit
-------------------------------------

Magic extracts every unit of the DAC's array and every dummy as a device of
its own: 128 devices in place of the schematic's 35, and 26 in place of 7
in the low-pass. Over the first 62 us of the trim deck at tt the whole
circuit took 128.9 s with both blocks extracted against 87.3 s with them
as schematics, at the same 24354 time points. The whole circuit now
simulates these blocks and the comparator from their extraction with each
group of parallel units of one size merged into one kit device with m and
mult and the dummies dropped (``benches/merge_units.py``, ``make merged``).
The wiring capacitance is kept whole. The same deck then took 98.4 s, and
VOUT moved by 10 uV against the unmerged extraction, with the reading
unchanged.

Low-pass capacitor rings joined to VSS only through the substrate
-----------------------------------------------------------------

The first layout of the low-pass failed LVS, because the capacitor units
at the two outer columns reached the rest of VSS only through the
substrate. Each column's rings were joined to one another by tap, but
nothing wired the columns to the resistor rings that carry the VSS label.
A short in local interconnect from every unit's ring across the channel to
the resistor ring fixed it (``signoff run signoff/lesam_lpf.toml``).

Low-pass row whose bench has no supply
--------------------------------------

The first run of ``signoff/lesam_lpf.toml`` stopped the row
``lpf_corner_khz`` with an error, because its deck never uses the corner's
supply. The low-pass is passive and has no supply pin, so the row gives
that as its reason. The corner's process, temperature and passives still
apply.

Ladder resistance after segmenting
----------------------------------

Each 91.5 um ladder resistor is drawn as three straight 30.5 um segments,
and each segment adds its own contact head. Extracted, the three ladder
resistors measure 281.8 kOhm in series at tt against 276.0 kOhm on the
schematic (2.1% more). With about 30 fF of wiring on each filter node this
lowers the corner from 107.7 to 104.4 kHz at tt. R_T stays one 32 um
segment between two dummies and measures 32.80 kOhm in both, so the trim
step does not move.

Trim DAC fault caught for the wrong reason
------------------------------------------

The first form of the planted fault ``unit_gate_open`` placed one unit
without its bottom gate contact. LVS caught it only because VSS and DB were
shorted: without that contact the kit's generator moves the diffusion and
the source metal down by 0.31 um, under the row's DB line. The fault now
keeps the contact and leaves out its vias, which keeps the device's
geometry, and LVS reports the unit's gate as a floating net
(``signoff run signoff/lesam_trimdac.toml``).

Trim DAC unit ring lower than its tie
-------------------------------------

The units are placed without their top gate contact, but the tap ties
between rings were sized for a ring with both contacts, which is 0.31 um
taller, so each tie drew 0.31 um of p-tap above the rings. DRC passed, and
the extra tap was found in a dump of the generator's geometry. The unit's
ring height in ``layout/lesam_trimdac.tcl`` is now the generator's less
0.31 um.

Comparator supplies shorted in the shared logic channel
-------------------------------------------------------

The first drawn comparator matched nothing, since VDD and VSS were one net
(``signoff extract signoff/lesam_strongarm.toml``). The logic's pfets take
their stubs down and the flipped nfets under them take theirs up into one
channel, and every device's left terminal sits 0.655 um from its ring, so
a pfet's VDD stub and the nfet's VSS stub below it shared a column and
overlapped between their tracks. Where a pfet stub and an nfet stub of
different nets come within 0.39 um, the nfet's track must now lie below the
pfet's. The script stops on a cycle and checks every track against it.

Comparator landings closer than the via spacing
-----------------------------------------------

With the logic's nfets lined up under their pfets, two stubs of one net
(SA from M12 and M13, for example) landed 0.35 um apart on their track, and
both KLayout and Magic flagged the via2 spacing. A stub that lands within
0.5 um of another of its net now joins that stub's via in metal2.

Offset of the drawn comparator
------------------------------

The first extraction of the comparator gave 2.59 mV of offset at 0.85 V
common mode and 3.21 mV at 1.1 V at tt, against 0.0001 mV on the schematic
(offset search on the extracted netlist, no mismatch), and the decision row
at plus and minus 1 mV failed at every corner. The packed channel had put
CKE beside OUTA (2.97 fF against 0.22 fF to OUTB), and the clocks coupled
to XA about three times as much as to XB. The two halves of the latch row
were not mirror images either, because the single X equalizer sat left of
centre and the single output equalizer right of it. Each pair's two tracks
now sit side by side between VSS shields, with the clocks on tracks of
their own, and each equalizer is drawn as two 0.5 um halves, so the pfet
row mirrors exactly. The offset fell to 0.54, 0.51 and 0.37 mV at tt, slow
and fast, and the decision row is met at every corner with a worst delay
of 74.1 ns at slow. The rest comes from couplings that are still unequal
(OUTA has 0.67 fF more to VSS than OUTB).

Faults that no longer reached the simulated circuit
---------------------------------------------------

Two planted faults stopped working when their blocks changed. The patch of
``floating_sense_well`` no longer applied once the follower fingers were
given equal gaps, and ``signoff run signoff/lesam_core.toml`` failed it as
an error. It was written again against the new row. ``trim_resistor_long``
lengthened R_T in the low-pass schematic only, and once the whole circuit
simulates the drawn low-pass that schematic is no longer what runs. Drawing
R_T long in the layout alone is caught by the extraction's match, since
signoff compares resistor lengths. The fault now sizes R_T 64 um long in
both the schematic and the layout, a sizing slip carried through, and the
model's ``model_step`` must catch it.

Sign-off time with four blocks drawn
------------------------------------

Where the time points come from was measured over the first 62 us of the
trim deck at tt (bias start, settle count and the first search step), with
``rusage all`` after the transient and one lever changed at a time. The
figures are ngspice's counts and its analysis time, which varied by up to
15% with the load of the machine, so the counts decide. With the core
extracted and every other block as its schematic the deck took 24346
accepted and 7546 rejected points (24%) and 130034 Newton iterations. The
bridges cause none of the rejected points: 10 ns ramps in place of 2 ns on
the output bridges and 1 ns in place of 100 ps on the input bridges left
the counts within 0.05%. The pin edges cause about 8% of them (6918 with
5 ns edges). Most come from the truncation-error control on the charges at
the clock phases' edges, where the 50 fF of the switched-capacitor resistor
and the switches' own charges sit near ngspice's charge tolerance: with
``chgtol`` ten times larger the rejected points fell by 55%.

Every lever below was tried on that deck, and a lever that was kept was
then checked on ``gain``, ``trim`` and ``supply`` at tt against an unchanged
copy run at the same time, readings held to 10 uV.

.. list-table::
   :header-rows: 1

   * - Lever
     - Cost ratio
     - Change of the readings
     - Kept
   * - Parallel units of the drawn DAC, low-pass and comparator merged into
       one device with m and mult, dummies dropped
     - 0.76 of the unmerged extraction (98.4 against 128.9 s, same points)
     - VOUT 10 uV, reading 0
     - yes
   * - Host pins (CODE_OUT, DONE) straight from the logic's bridges, without
       the seven kit buffers that no analog block reads, and ``vntol``
       10 uV
     - 0.91 on ``gain`` (341 to 309 s), 0.95 on ``trim`` (258 to 244 s),
       0.90 on ``supply`` (702 to 633 s)
     - ``gain`` fresh 0.6015 to 0.6016 mV, change 30.069 mV both;
       ``trim`` 0.6021 mV and code 32 both; ``supply`` within 0.2 uV
     - yes
   * - The same with pin edges of 5 ns in place of 2 ns
     - 0.86 on ``gain`` (341 to 292 s), 0.90 on ``trim`` (258 to 232 s),
       0.82 on ``supply`` (702 to 578 s)
     - ``gain`` fresh 0.6015 to 0.6016 mV, change 30.069 mV both;
       ``supply`` within 0.3 uV; ``trim`` 0.60210 to 0.60217 mV (the
       nominal sample has no offset, so codes 31 and 32 tie, and the search
       took 31 in place of 32)
     - no: the logic's gate netlist stops counting (below)
   * - Pin edges of 5 ns alone
     - 0.96 of the iterations
     - VOUT 74 uV, reading 0.1 uV
     - no
   * - ``vntol`` 10 uV alone
     - 0.98 of the iterations
     - VOUT below 10 uV, reading 0
     - in the above
   * - Output bridge ramps 10 ns
     - 1.00
     - VOUT below 10 uV, reading 0.1 uV
     - no
   * - Input bridge delays 1 ns
     - 1.00
     - VOUT 10 uV, reading 0.1 uV
     - no
   * - 20 ns print step (and so the largest time step)
     - 0.97 of the iterations, no change in time
     - VOUT 80 uV
     - no
   * - ``chgtol`` 1e-13
     - 0.59 of the iterations
     - VOUT 1.34 mV: the reference current about 3% off
     - no
   * - ``chgtol`` 2e-14
     - 0.91 of the iterations
     - VOUT 170 uV
     - no
   * - ``chgtol`` 1e-15 (tighter)
     - 1.46 of the iterations
     - VOUT 80 uV, which bounds the default's own error
     - no
   * - ``xtrtol`` 14 in place of 7
     - 0.88 of the iterations
     - VOUT 250 uV
     - no

The trim deck's 14 us after DONE were not cut. The last decision moves the
code by up to one and a half steps (1.8 mV), and the strobe lags of the tt
run (0.021 mV over the 5 us before the second strobe, after a 16-unit step)
put the ladder's slowest time constant near 1.5 us, so that step needs
about 8 us to come within 10 uV. The reading window starts 9 us after DONE,
so at most 1 us, under 1% of the deck, could go without moving the offset
reading.

Logic stopped by slow clock edges
---------------------------------

With the pins' edges at 5 ns in place of 2 ns, tried to save time points,
the logic's gate netlist never raised CORE_EN: in ``stress`` at tt (EN at
40 us, run to 85 us) and in a deck of the gate netlist alone at tt, run to
45 us, where 2 ns edges gave CORE_EN 39.63 us after EN. The whole circuit
with the gate netlist behaved the same way with ``vntol`` at its default,
so the edges alone stop it. The d_cosim benches, whose clock passes an
ideal threshold into the logic, had shown nothing. The kit's cells are
characterised for transitions up to 1.5 ns, and the gate netlist takes CLK
from the pin as it comes, with no clock buffer. Every bench drives the pins with 2 ns edges again, and
the datasheet gives 2 ns as the longest edge on CLK. Why the settle count
stops with slower edges was not analysed further.

CPU by bench with four blocks drawn
-----------------------------------

The clean-clone run of commit 89fca1f (``.ci/run``, empty HOME, 8 cores)
took 67 minutes and 494 CPU minutes of user time, against the budget of
400. CPU by bench from the file times of each run folder (one ngspice
thread a run), which add up to 493 minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - ``trim`` (20 samples at each corner)
     - 60
     - 211.1
   * - ``blk_bias`` (rows ``bias_settle`` and ``shunt_current``, now with
       the core and the DAC as loads)
     - 60
     - 56.3
   * - ``stress`` and ``current`` (logic as kit gates)
     - 3 and 1
     - 59.6
   * - ``enable``, ``supply``, ``function``, ``gain``
     - 12
     - 91.3
   * - ``blk_strongarm`` (20 samples at each corner, extracted)
     - 60
     - 24.9
   * - ``model`` and ``model_step``
     - 6
     - 22.2
   * - ``startup``, ``ripple``, ``step``, ``stability``, ``flow``, ``logic``
     - 14
     - 19.4
   * - the planted faults
     - 5
     - 8.1
   * - the four block configurations' rows
     - 12
     - 0.3

The budget is missed by 94 CPU minutes. The three new blocks cost about a
tenth of every whole-circuit run even with their units merged, the real
loads of ``blk_bias`` doubled its cost (24 to 56 minutes) for the new row
``shunt_current``, and the kept levers took about 7% and the model fault's
short bench 13 minutes back. Every lever left that was found on the trim
deck, where 43% of the CPU goes, moves the simulated reference current
(``chgtol``, ``xtrtol``) or stops the logic (slower pin edges), so none was
taken. Reaching 400 needs fewer trim searches a run or a shorter search,
and the row's 20 samples and the 16 us step are fixed.

Weighted DAC reference
----------------------

The DB diode (fifteen DAC units) is now fed by two currents: the resistor
loop's n UT ln 8 / R2, PTAT, and half of VBE / R3, CTAT, where VBE is that of
a substrate pnp (pnp_05v5_W3p40L3p40) at about 130 nA and R3 is 72 segments
drawn as R2 and R_T. The step is then 2 I R2 / 225 + VBE / 1080, a ratio of
like resistors times a weighted sum of two voltages, so the res_high_po
corner still drops out. An amplifier forces VBE onto R3: a pfet_01v8_lvt
pair in weak inversion on a 28 nA tail, folded into nfet sinks with
cascodes on NC, and an output mirror driving CG, on which the pnp's feed, the
two R3 stacks and the DB copy sit (each stack two W/L 4/20 in series). One
PG unit lifts VE above VR while CG is off, so the loop cannot rest at zero,
and a kick device pulls CG down with the resistor loop's kick.

The weights were worked from the kit's devices before the bias was sized
(``make weights``, benches/blocks/weights.sp: the pnp at 130 nA and the
1:8 pair in the resistor loop with an ideal mirror): VBE is 0.626 V with
-2.11 mV/K and I R2 is 74.8 mV at tt, and the R3 segment count that makes
the step equal at 0 and 70 C is 73.8 at tt, 73.4 at slow and 74.2 at fast.
With 72 drawn that fixture gives 1.246, 1.245 and 1.243 mV at 0, 27 and
70 C at tt. On the sized bias the ``step`` bench (schematic bias, extracted
DAC, runs of commit e3928e6) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C (mV)
     - 27 C (mV)
     - 70 C (mV)
     - ``step_drift`` (%)
     - before (%)
   * - tt
     - 1.2586
     - 1.2529
     - 1.2421
     - 0.86
     - 12.7
   * - slow
     - 1.2513
     - 1.2482
     - 1.2409
     - 0.59
     - 12.3 to 13.0 over the corners
   * - fast
     - 1.2609
     - 1.2543
     - 1.2393
     - 1.20
     -

The nominal step is 1.24 to 1.25 mV at every corner, inside the aim of
1.25 mV within 5%. The VBE loop's return ratio at VR has 75.5 to 78.8
degrees of margin at 61 to 94 kHz (``stability``), the start-up case that
holds all three loops at zero until 5 us settles 17.9 us after the release at tt and
24.9 us at slow (``startup``), and the least saturation margin of the new
devices is 256 mV at slow, the tail (own row ``vbe_headroom``, at least
100 mV, from the ``step`` bench; the upper halves of the L=40 stacks on CG
are in triode by design and are not counted). The bias's burst current
rose from about 1.3 to 2.1 uA (``blk_bias`` at slow).

Repeated instance names in the bias
-----------------------------------

The amplifier's fold sinks were first named MS1 and MS2, the names of two
start-up devices of the same schematic. xschem netlisted both pairs and
ngspice said nothing; the ``step`` and ``stability`` figures at slow came
out the same after the renaming, but a probe such as a saturation margin
read by name reached only one device of each pair. They are MFS1 and MFS2
now, and tests/test_netlists.py fails on any instance name met twice in one
subcircuit of a built netlist.

Reading segment in the shunt budget
-----------------------------------

During a reading the segment sinks 32 more units from FIN_S, so at code 0
the sense side's M3 carries I_P less I_B less 95 units. ``blk_bias`` now has
the segment switched on throughout, so its code-0 figure is a reading's
worst: over 20 samples at slow the lowest M3 current is 941 nA (run at
commit e3928e6), against 1327 nA without the segment and on the earlier
bias, and the row ``shunt_current`` asks 200 nA. The latest bias line then
settles at 37.47 us (``bias_settle``, 40 us), later than the 33.5 us before,
from the VBE loop's slower start.

A control-language trap with device names
-----------------------------------------

In a ``foreach`` loop, ``@m.xbias.$dev[vds]`` reads ``$dev[vds]`` as an
element of a list variable, and a device parameter read by ``let`` after a
transient is the device's present value, a scalar, not a saved vector. The
saturation margins in the ``step`` deck are therefore written out a device a
line, read once the transient has ended.


Gate-level logic doubled by the reading mode
--------------------------------------------

The reading mode took the logic from about 1400 to 2896 kit transistors (254
cells, 52 of them flip-flops), and the ``current`` bench at tt ran 56 minutes
(``signoff sim signoff/lesam.toml current --corner tt -j 1`` at commit
937e4e3, beside five other runs on 8 cores), against 26 to 29 minutes before
and its time-out of 60. ``rusage`` over the first 20 us of that deck gave
8666 accepted and 2739 rejected time points and 537 of 695 s in device
loading; the same deck with the bias of commit a288a3f (before the weighted
reference) took 680 s with the same point counts, so the time follows the
logic's transistor count and not the new bias. The ``stress`` bench took 34
minutes at tt. Device bypass and a looser reltol, the levers that would cut
it, move the measured current (see "Sign-off run time"), so neither was
taken. The time-outs of ``current`` and ``stress`` are 90 minutes now, and
the burst current at tt is 10.55 uA (8.48 uA before, the VBE loop's share of
the bias and the larger logic).

Bench lists without the reading segment
---------------------------------------

The ``heldcode`` and ``gain_sweep`` benches of ``benches/crossings.toml``
listed the cells of the whole circuit as they were before the reading
segment, so ``make heldcode`` and ``make gain-sweep`` would have found no
``lesam_readseg`` in the netlist. Both lists name it now. ``make heldcode``
then ran at commit 937e4e3 with the weighted reference (four samples at tt,
codes 28 to 32): the largest change of the zero reading from 27 C was
0.085 mV, at 70 C, against 0.54 mV with the PTAT step.

CPU by bench with the digital reading
-------------------------------------

The clean-clone run of commit fb16d3a (``.ci/run``, empty HOME, 8 cores)
took 149 minutes and 1069 CPU minutes of user time, against the budget of
400 and 494 at 89fca1f. CPU by bench from the file times of each run folder
(the ``.log.cmd`` and ``.log`` of each command, one ngspice thread a run),
which add up to 1074 minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - ``trim`` (20 samples at each corner)
     - 60
     - 400.7
   * - ``stress`` and ``current`` (logic as kit gates)
     - 3 and 1
     - 207.3
   * - ``enable``, ``supply``, ``function``, ``gain``
     - 12
     - 168.0
   * - ``digital`` and ``digital_held`` (new)
     - 3 and 1
     - 91.8
   * - ``blk_bias``
     - 60
     - 83.7
   * - ``model`` and ``model_step``
     - 6
     - 38.5
   * - ``blk_strongarm``
     - 60
     - 32.1
   * - ``startup``, ``ripple``, ``step``, ``stability``, ``flow``, ``logic``
     - 14
     - 35.3
   * - the planted faults
     - 8
     - 16.9

Three causes add up. The new benches cost 92 minutes, and ``stress`` and
``current`` went from 59.6 to 207.3 minutes with the logic's doubled gate
netlist (see "Gate-level logic doubled by the reading mode") and the slower
machine below; ``current`` ran 72 minutes of its 90-minute time-out. The weighted reference costs a sixth to a fifth
more on every whole-circuit run: the ``gain`` bench at tt took 446 s at fb16d3a
against 388 s at 89fca1f (``signoff sim signoff/lesam.toml gain --corner tt
-j 1``, the two commits side by side on an idle machine, readings 30.068 and
30.069 mV), and one trim search at tt 313 and 335 s against 267 and 271 s
(``signoff sim ... trim --corner tt --samples 2 -j 2``, both commits at
once). The rest is the machine: ``blk_strongarm``, whose circuit has not
changed, took 32.1 minutes against 24.9 at 89fca1f, and the old trim deck,
211 s a search in that run, takes 269 s here with half the cores loaded, so
this machine is about 1.3 to 1.6 times slower under a full load than the one
that ran 89fca1f. Scaled by that, the run would be about 680 CPU minutes
there. No lever was tried in this pass; the budget stays open in
``signoff/pending`` (``ci_cpu``).

Sign-off run past two hours
---------------------------

The CI run of commit fbf7231 stopped at its limit of 7200 s: the whole
``lesam`` configuration's rows took 6898 s there, and the planted faults,
which signoff runs after them, did not finish. The clean-clone run of
fb16d3a here took 8389 s for the rows and 453 s for the faults.

signoff starts the runs of a configuration in the order of its rows,
locked rows first, and fills every core. The file times of that run's
folders give each run's start and length, and a list schedule of those
lengths in that order reproduces the run (140.0 minutes against 139.8).
Two things set the length. The CPU of all runs divided by eight is 132
minutes. The ``current`` bench comes after the 60 trim searches, so it
started at 56.5 minutes and its one run, the burst with the logic as kit
gates, took 72 minutes, which ended the rows at 128.7 minutes.

Where a whole-circuit run spends its time was measured with ``rusage all``
on copies of the run folders, one run at a time:

.. list-table::
   :header-rows: 1

   * - Run (tt)
     - Accepted points a us
     - Newton iterations an accepted point
     - Load time an iteration
   * - trim, d_cosim logic, 0 to 60 us
     - 396
     - 5.3
     - 0.58 ms
   * - stress, logic as kit gates, EN low, 0 to 10 us
     - 195
     - 4.3
     - 12.3 ms
   * - current, logic as kit gates, 0 to 10 us (EN at 2 us)
     - 417
     - 5.7
     - 11.5 ms

In every run about 100 points a us are the 10 ns largest step between the
clock edges, and the rest sit in the 15 ns after each clock edge, about 75
points an edge, where the nonoverlap outputs and the switched-capacitor
switches change. The 2896 transistors of the gate netlist make each
iteration about 20 times as long, and add few points of their own.

The following changes keep every reading and cut the CPU or move the
longest run to the start:

* Identical runs are taken once. A command bench's run is kept, under
  ``spec/.reuse`` of the signoff run, by the digest of its deck, its
  ``.spiceinit`` and the corner's header and cell netlist without their
  comment lines, and a bench that asks for the same run reads the kept
  output, or waits while it runs. The ``model`` bench's two gain runs are
  the ``gain`` bench's, the ``digital`` and ``digital_held`` benches'
  trim is the ``function`` bench's, and their model block runs and the
  ``model_step`` bench's bias run are the ``model`` bench's. The
  ``ripple`` figures are measured in the ``gain`` bench's unshifted run,
  which is the old ripple deck with the shift applied as zero, and the
  ``function`` bench reads at the stored code on the ``gain`` bench's
  deck, so at code 32, the stored code at every corner, its reading is
  the gain bench's 30 mV run (30.6912 mV at tt both ways). A deck
  that writes waveforms is always run. The ``model`` bench at tt, run
  after ``gain`` into one folder by hand, took 109 s in place of about 10
  minutes, with every figure as in the fb16d3a run, and the ripple figures
  came out as there (0.0139148 and 0.0140791 mV).
* The burst-current run at tt is started by the ``gain`` bench, the first
  that signoff starts, in a whole run of ``signoff/lesam.toml``; the
  ``current`` bench, now a command bench on the same deck, takes its
  output. The deck includes the kit cells that the gate netlist uses,
  which ``flow/gate_spice.py`` writes beside it.
* The stress bench ends 1.4 us after CORE_EN (81 us in place of 85 us),
  and the own rows are ordered so that the stress and digital benches
  start before the block benches' 120 sample runs.

With the lengths of the fb16d3a run less the runs now taken once, the same
schedule gives 127 minutes on eight cores, where the CPU of 976 minutes
sets the length, and 97 minutes on twelve, where the burst-current run
started first would otherwise end the rows at 107. The sign-off CPU stays
far above its budget (``ci_cpu`` in ``signoff/pending``).

Levers tried in this pass and not kept:

.. list-table::
   :header-rows: 1

   * - Lever
     - Time ratio
     - Change of the readings
     - Kept
   * - ``abstol`` 1e-11, and 1e-10 (20 us of the trim deck at tt)
     - 0.97 and 0.95
     - not read
     - no
   * - 10 ns step in place of 5 ns in ``blk_bias`` (fast, sample 11, the
       worst ``bias_settle``)
     - not timed
     - settle 39.09 to 38.93 us, I0 12.31 to 12.37 nA, shunt at code 0
       804.9 to 801.2 nA
     - no
   * - device bypass in the burst-current deck (0 to 3 us)
     - 0.91
     - burst 17.41 to 17.46 uA, largest 1 us mean 19.56 to 16.79 uA
     - no
   * - stress bench with EN low for 20 us in place of 40 us (tt)
     - 0.85
     - stress-mode current 61.87 to 62.37 nA, relaxed 61.56 to 61.38 nA,
       the rest unchanged
     - no: the stress window is not settled 5 us after STRESS_EN
   * - trim deck ending at 150 us in place of 155 us (the fb16d3a
       waveforms, 60 samples)
     - 0.97
     - residual offset up to 33 uV
     - no
   * - the comparator's offset search in a deck of its own for the
       20-sample row, without the decision and kickback run (tt, two
       samples)
     - 0.90
     - none (0.58118 and -0.35633 mV both ways)
     - no: three CPU minutes for a second deck

The clean-clone run of commit 38e1381 (``.ci/run``, empty HOME, 8 cores)
took 99 minutes and 695 CPU minutes of user time: the rows 5451 s, the
faults 442 s. Every figure of ``spec/values.csv`` came out as in the
fb16d3a run (634 values, equal to the digits printed; the ripple and
burst figures are now printed to six digits by their command benches).
The burst-current run started in the ``gain`` bench at 0 minutes and
ended at 53, and the ``current`` bench, started at 40 minutes, waited 13
minutes for it. The trim searches took 4.3 minutes each in place of 6.6,
on the same machine, so the shorter run also carried less of the load
penalty that eight searches side by side pay. Time by bench from the file
times of each run folder, as before (the ``current`` line is its wait):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - ``trim`` (20 samples at each corner)
     - 60
     - 256.6
   * - ``stress`` (logic as kit gates)
     - 3
     - 102.2
   * - ``blk_bias``
     - 60
     - 78.1
   * - ``gain`` (with the burst-current run at tt)
     - 3
     - 65.4
   * - ``enable``, ``supply``
     - 6
     - 76.0
   * - ``digital``, ``digital_held``, ``function``
     - 7
     - 50.6
   * - ``blk_strongarm``
     - 60
     - 24.9
   * - ``current`` (waiting for the kept run)
     - 1
     - 13.0
   * - ``startup``, ``model``, ``step``, ``ripple``, ``flow``,
       ``stability``, ``model_step``, ``logic``
     - 20
     - 27.6
   * - the planted faults
     - 8
     - 16.3

Site mux leakage
----------------

The plan put one pfet_01v8_lvt at minimum length between each site's FIN
and the shared ladder input. Off in an unselected site, with FIN at VDD and
the ladder near 1 V, such a device leaks 305 nA at ff, 1.98 V, 70 C
(review R35), and the three unselected sites' leakage flows through the
selected site's R_T, which would move the reading by millivolts. A single
8/2 lvt device still leaks 1.0 nA, and a regular pfet_01v8 is 1.9 MOhm on
at slow. Every site switch is now a T switch: an 8/2 lvt device with its
well on FIN, a 4/0.35 lvt device at the shared node, and an nfet that holds
the middle at VSS when off, so the device at the shared node sees 1 V of
reverse gate drive. Each shared node takes 0.06 pA from an unselected site
at ff, 70 C (``site_leak_pa`` prints 2.07 pA a side at fast, most of it the
simulator's gmin).

A series nfet in the DAC path
-----------------------------

An nfet switch in series with the DAC's sinks, gate at VDD, works as a
source follower at slow (ss, 1.62 V, 0 C): FIN sits near 0.91 V, so the
switch drops 100 to 380 mV, and that drop follows the supply. The sinks'
output current changes by about 9 nA for 100 mV at their drains, so the
reading would move by close to 1 mV over the supply range. The DAC-path
switch is the same pfet T switch as the mux, which drops 43 mV at 2.3 uA at
slow, well inside the sinks' saturation margin.

Unselected cores with the bias on
---------------------------------

In lesam the stress state always comes with the bias off. In lesam_ms the
bias runs for the selected site, so an unselected core in its stress state
would draw 2 x 100 nA through its I_B sinks and pull the twin's drain to
VSS (review R38). Each lesam_site now passes NB and PB to its own core only
while selected, and holds them at VSS and VDD otherwise, which is the
one-site stress state; the core is unchanged. The PB pass device is a
pfet_01v8 4/0.35 with its well on the switched line: an lvt device leaks
1.8 nA into PB when off at fast, and a regular device with its well on VDD
needs 0.9 to 5.5 MOhm to pass PB at slow, where PB sits at 0.97 V. PBS
follows PB with a 113 ns time constant at slow (1.6 pF of I_P gates).

A source line without its node
------------------------------

A first stress deck for lesam_ms read 5.35 uA at tt. Its CODE_IN5 source
had lost its second node, so the pin floated through the harness's 1 kOhm
and the gate-level logic's input stage conducted. With the node given, the
gate-level run reads 157.9 nA.

Results across analyses in the control language
------------------------------------------------

A vector made with ``let`` after an ``op`` belongs to that analysis's plot,
so the next ``op`` cannot read it, and an indexed assignment into a plot
other than the current one fails ("Error getting index"). The dc bench of
lesam_ms makes its result vectors in the ``const`` plot before the first
analysis, which every later plot sees and writes.

Stress and burst current of lesam_ms from two runs
--------------------------------------------------

A whole-circuit run with the logic as kit gates makes every time step about
twenty times dearer (about an hour of CPU for the one-site burst). The
lesam_ms benches add two runs instead: the whole circuit with the logic in
d_cosim, whose output buffers are kit cells and draw their current, and the
gate netlist alone under the same pin waveforms with its output lines
loaded. In stress mode at tt, with the first logic (see "Shared lines held at
VDD between bursts"), the two add to 159.6 nA (140.9 and 18.6 nA),
and one run with the gate netlist in the whole circuit reads 157.9 nA; the
sum counts the output buffers' edges twice, so it is the larger.

Whole-circuit cost of four cores
--------------------------------

A lesam_ms transient costs about 2.1 times as much CPU a simulated
microsecond as lesam: over the first 8 us of a burst at tt, 2.2 ms a Newton
iteration against 1.0 ms, with the same number of iterations (3093 circuit
equations against 1946). The three unselected cores and their sites are
static, but every device is evaluated at every iteration. A burst of 50 us
took 193 s (391 accepted time points a microsecond).

lesam_ms sign-off time
----------------------

The multi-site rows need, per corner, five sample runs of a per-site trim
(145 us) and a fresh enable of the aged site with an analog and a digital
reading (171 us), which took 10.2 and 9.7 minutes at tt with four other
simulations on the machine. With the site change (11 minutes a corner), the
burst current (7 minutes for the whole circuit with the logic in d_cosim and
23 for the gate netlist alone), the stress current (5 minutes a corner), the
dc bench (3 minutes for everything) and the site-switch fault (the site
change again at three corners), the configuration comes to about 420 CPU
minutes, against its budget of 90. Beside lesam's 695 that does not fit CI's
two hours on 8 cores, so ``benches/lesam_ms.toml`` runs outside CI
(``make ms-signoff``). Levers tried on whole-circuit runs at tt, none kept:
a largest time step of 20 or 50 ns in place of the 10 ns output step cut the
Newton iterations of the first 8 us by 3 and 5%; ``xtrtol`` 14 in place of 7
cut those of the gain bench's 102 us run by 12% with the reading unchanged
(30.6912 mV), but doubled the printed ripple (8.8 to 18.0 uV), which is then
the time step's and not the circuit's.

Shared lines held at VDD between bursts
---------------------------------------

The first logic kept the last site joined to the shared DAC outputs and
ladder inputs between bursts. In stress mode that site's FIN nodes sit at
VDD, so the shared lines did too, and the unselected sites' T switches then
had their shared-side lvt device at zero gate drive with the full supply
across it to the middle node, which the off switch holds at VSS. At ff,
1.98 V, 70 C the stress current was 3.31 uA (``ms_stress``) and the selected
site's OUT_S sat 7.4 mV below VDD. The site register still keeps the last
site for SITE_OUT, but the switches' one-hot select is now cleared while EN
is low and loaded at the first clock edge of a burst, so every site is cut
off between bursts: 674.5 nA at fast, with a stress drop of 0.065 mV, and
64.9 nA at tt (159.6 nA before). The
ladders then float low between bursts and are charged from the new site's
FIN at VDD within a few microseconds of the burst's first edge, long before
CORE_EN.

Multi-site logic wider than d_cosim's port
------------------------------------------

With the per-site lines, lesam_ms_ctrl has 39 outputs, and one 39-bit output
vector hung ngspice at time 0: d_cosim's Icarus interface takes at most 32
bits a port. The wrapper ``lesam_ms_ctrl_cosim`` has two output vectors, the
twelve site lines and the other 27 outputs, each packed most significant bit
first as before.

Weak clock driver in the multi-site gate netlist
------------------------------------------------

Yosys drove the gated clock of lesam_ms_ctrl from one and2_0 cell with its
61 flip-flops on it. At transistor level the slow clock edges let the
settle count end 7 cycles early (CORE_EN 36.10 us after EN instead of
39.60 us). The multi-site gate rule now maps that net to a clkbuf_8 and
fails if none is there; a transistor-level run then gives 39.60 us. The
one-site gate netlist has the same and2_0 with 52 flip-flops and gives
39.63 us in the stress bench (``gates_settle``); it is not changed. With the
buffer the burst current at tt reads 10.92 uA (10.89 before) and the stress
current at fast 674.7 nA (674.5 before).
