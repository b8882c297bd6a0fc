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
