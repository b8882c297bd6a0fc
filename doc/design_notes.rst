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
(``blk_strongarm``). Low-threshold inverters now buffer both nodes into a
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
variable). In Icarus a flop whose asynchronous clear is low from time zero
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
