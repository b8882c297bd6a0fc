Behavioural model
=================

The model (``model/lesam_model.py``) predicts the reading VOUT - VREP from a few
block results that the ``model`` bench simulates at the corner it runs at:

.. code-block:: text

   reading    = gain * shift + offset - correction(code)
   correction = (31.5 - code) * step - INL(code), plus the centring unit (half a step) in a search
   ripple     = ripple at the low-pass input * low-pass attenuation at 2 MHz
   noise      = .noise of VOUT - VREP, with the reference resistors' noise in quadrature

The gain is the core's slope against a sense shift times the low-pass gain at DC.
The search (``Lesam.trim``) follows ``rtl/lesam_ctrl.sv``. It starts at code 32,
tests one bit per step from the top with the centring unit on, and clears the trial
bit when the reading is above zero, so it ends at the nearest code. A comparator
offset can be passed to it.

The parameters are read from ``model_params.json``, which the bench writes into its
run folder. A parameter that is missing, not a number or not finite raises
``ModelError``. None has a default.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Parameter
     - Meaning
     - Deck
   * - ``core_slope``, ``core_vsg_v``
     - change of OUT_S - OUT_T for a 0 to 30 mV sense shift at code 32, and the
       sense VSG
     - ``model_blocks.sp``, .op
   * - ``lpf_dc_gain``, ``lpf_corner_khz``, ``lpf_att_2mhz_db``
     - low-pass from a 200 Ohm source with 1.3 pF load, at 10 Hz, its -3 dB
       frequency and its loss at 2 MHz
     - ``model_blocks.sp``, .ac
   * - ``dac_fixture_mv``, ``dac_centring_mv``
     - reading at every code, and the change when the centring unit is on at
       code 31
     - ``model_blocks.sp``, .op
   * - ``step_mv``, ``offset_mv``
     - readings at codes 0 and 63 with the real bias: step = (r63 - r0) / 63,
       offset = (r0 + r63) / 2
     - ``model_bias.sp``, transient
   * - ``ripple_in_mv``
     - peak-to-peak of OUT_S or OUT_T, the larger, over the last 4 us
     - ``model_bias.sp``, transient
   * - ``noise_code0_uv``, ``noise_code32_uv``, ``noise_code63_uv``,
       ``noise_poly_uv``
     - integrated output noise of VOUT - VREP from 10 Hz to 100 kHz, and the
       poly resistors' share at code 32
     - ``model_noise.sp``, .noise
   * - ``r_t_ohm``, ``db_noise_per_rthz``, ``i0_noise_per_rthz``,
       ``i0_sensitivity_mv``
     - one R_T segment at 50 mV, the reference noise densities derived from it
       and from the step, and the reading change per unit change of I0
     - ``model_blocks.sp``, .op

The fixture readings give the DAC's shape. They are scaled to the step of the real
bias, because the fixture feeds the DB diodes a fixed 150.4 nA, while the bias sets
the unit current from its own resistor loop.

Model bench
-----------

``benches/model.py`` runs each deck in an ngspice process of its own through
``benches/aging.py``, which includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and
finds the sense fingers by their nets. The core is therefore the extracted one, and
the other blocks are schematics. The .op, .ac and .noise decks bias the core and the
DAC from the fixture in ``benches/model_fixture.spice`` (kit diodes fed by bench
current sources at NB 100 nA, PB 200 nA and DB 150.4 nA), since the
switched-capacitor resistor is a static switch at DC. The transient deck
``model_bias.sp`` uses the real bias with the 2 MHz clock, releases the core after
40 us, reads code 0 from 60 to 70 us and code 63 from 90 to 100 us.

The bench then runs the gain bench's two analyses (``benches/gain.sp``, whole
circuit with the logic in d_cosim, unshifted and with a 30 mV shift) and prints
``gain_error_pct`` = abs(model gain / transistor gain - 1) x 100 for the row
``model_gain_error``. Any failed simulation or missing figure makes it exit
non-zero. The own row ``model_step`` holds the model's step to the specification's
1.0 to 1.5 mV. It reads the bench ``model_step`` (``benches/model.py --step``), which
runs only ``benches/model_bias.sp`` and takes the step from it by the same function,
so that the planted fault on the step reruns one block simulation a corner.

Figures at tt from ``signoff sim signoff/lesam.toml model --corner tt -j 1``
(model, and block simulations with the extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - gain (model), ``gain``
     - 1.0041
   * - gain (transistors, whole circuit), ``gain_transistor``
     - 1.0027
   * - ``gain_error_pct``
     - 0.135 %
   * - bow of the fixture reading at a 60 mV shift, ``bow_60mv_pct``
     - 0.057 %
   * - sense VSG at 100 nA
     - 0.947 V
   * - offset with no mismatch
     - 0.001 mV
   * - step, real bias
     - 1.2106 mV
   * - step on the fixture
     - 1.2879 mV
   * - span, code 0 to 63
     - 76.27 mV
   * - worst INL, worst DNL
     - 0.028 mV, 0.005 mV
   * - centring unit
     - -0.604 mV
   * - low-pass corner, loss at 2 MHz
     - 107.7 kHz, 33.8 dB
   * - ripple at the low-pass input, ripple at VOUT
     - 0.525 mV, 0.0107 mV
   * - noise at codes 0, 32 and 63 (estimate)
     - 83.6, 80.0 and 83.6 uV rms
   * - reference share at codes 0 and 63 (estimate)
     - 15.0 uV rms
   * - poly resistors' share at code 32 (estimate)
     - 29.1 uV rms
   * - one-reading error, 3 sigma (estimate)
     - 251 uV

The bench took 5.6 minutes at tt on a loaded machine, most of it in the two
whole-circuit analyses.

At the three corners
^^^^^^^^^^^^^^^^^^^^

The clean-clone sign-off run at commit fb16d3a (``.ci/run``, ``signoff run
signoff/lesam.toml``) ran the bench at every corner. Model figures, with the
transistor gain from the same run (whole circuit, four blocks extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - gain, model
     - 1.0038
     - 1.0040
     - 1.0026
   * - gain, transistors
     - 1.0023
     - 1.0038
     - 1.0011
   * - ``gain_error_pct`` (row ``model_gain_error``, at most 3 %)
     - 0.149
     - 0.019
     - 0.143
   * - step with the real bias (mV, row ``model_step``)
     - 1.247
     - 1.249
     - 1.228
   * - span, code 0 to 63 (mV)
     - 78.5
     - 78.7
     - 77.3
   * - low-pass corner (kHz), loss at 2 MHz (dB)
     - 104.4, 34.7
     - 95.9, 36.3
     - 115.9, 32.7
   * - ripple at VOUT (mV)
     - 0.0087
     - 0.0069
     - 0.0082
   * - noise, worst code (uV rms, estimate from .noise)
     - 82.5
     - 77.1
     - 90.4
   * - one-reading error, 3 sigma (uV, estimate from .noise)
     - 248
     - 231
     - 271
   * - DRIFT of a 30 mV shift, model and transistors (``digital`` bench)
     - 24, 24
     - 24, 24
     - 25, 25

The planted fault ``trim_resistor_long`` was caught in the same run by
``model_step`` at every corner (2.41 to 2.46 mV).

Noise
-----

Every noise figure is an estimate from .noise. ngspice has no periodic noise
analysis and its devices are silent in transient, so the clocked parts cannot be
simulated for noise. The noise deck sets ``.option sparse`` after the corner's
options, because those select KLU, which refuses .noise. The band is 10 Hz to
100 kHz, the low-pass corner. The core's I_B sinks dominate it (45 uV rms each at
code 0, mostly channel thermal noise), because the follower passes their current
noise to OUT through its own 1/gm.

The bias fixture leaves out the two reference loops, so their resistors enter as
analytic thermal terms. The DAC unit current is set by R2, fifteen R_T segments that
carry n UT ln 8, which equals 60 steps, so its relative noise density is
sqrt(4kT R2) / (60 step). I0 is set by the 10 MOhm switched-capacitor resistor
(4kT/Req) across n UT ln 32, 100 steps. The DAC carries the first term into the
reading as abs(code - 31.5) x step, which is why the codes at the ends are the
noisiest. I0 reaches the reading only through the small difference between the two
extractors (-0.006 mV for 10% more I0 at tt). The noise of the loop transistors is
not in the estimate, apart from that of the fixture diodes.

The poly resistors make noise in ngspice: at code 32, R_T and the ladder
(res_high_po) give 29.1 uV rms of the 80.0 uV, from their ``rbody`` and ``rhead``
thermal parts in the .noise summary.

Checks against the transistors
------------------------------

Gain. The model's 1.0041 and the transistors' 1.0027 (30.08 mV for 30 mV, whole
circuit with the extracted core, in the same run) differ by 0.14%, against the 3% of
``model_gain_error``. The fixture op of the same deck reads 30.08 mV at VOUT - VREP
while OUT_S - OUT_T moves by 30.12 mV. The difference is the output conductance of
the DAC units on FIN, which the low-pass bench does not carry, so the model reads
0.04 mV high at code 32. With R_T doubled in the planted fault below, the gap
doubles too.

Step. The model's step is 1.2106 mV at tt. The ``trim`` bench fitted 1.16 to 1.25 mV
at tt (mean 1.206 mV over 20 samples) and 1.06 to 1.40 mV over the 60 samples at tt,
slow and fast, in the clean-clone sign-off run at 66046d1 (``signoff run
signoff/lesam.toml``, extracted core), and the ``step`` bench gives 1.2095 mV at 27
C (``signoff sim signoff/lesam.toml step --corner tt -j 1``, stiff sources in place
of the core). The model runs no mismatch, so it has the nominal step only. The
fixture step is 6.4% higher, because the fixture feeds the DB diodes a fixed 150.4
nA that does not follow the resistor loop, which is why only the fixture's shape is
kept.

Zero drift with a held code. The offset is threshold mismatch and is held flat over
temperature, while the correction of the stored code scales with the step. With the
weighted reference the ``step`` bench gives 1.2586, 1.2529 and 1.2421 mV at 0, 27 and
70 C at tt (``make model-records`` at commit 937e4e3), so code 41, the largest
correction of the record below, changes the zero reading by 0.05 mV at 0 C and 0.10
mV at 70 C. Before it the step was 1.1152, 1.2095 and 1.3628 mV (PTAT), code 35
changed the zero reading by 0.33 mV at 0 C and 0.54 mV at 70 C, and the held-code
runs on that bias (``make heldcode``, extracted core) gave at most 0.32 and 0.54 mV.
On the weighted reference ``make heldcode`` at commit 937e4e3 (four samples, codes 28
to 32) gave at most 0.049 and 0.085 mV.

Ripple. The model gives 0.0107 mV at VOUT, the ``ripple`` bench 0.0151 mV at tt
(``signoff sim signoff/lesam.toml ripple --corner tt -j 1``, whole circuit with the
extracted core, 98 to 102 us after EN), and VOUT in the model's own transient
0.0124 mV. The model is 29% low. It treats the peak-to-peak at OUT_S as a 2 MHz tone, while that waveform
carries harmonics, and it leaves out ripple that enters at FIN through the DAC units
from the DB line, which passes only two ladder stages. The whole circuit adds the
comparator, the logic and the pin drivers. These shares were not separated by a run.
Both figures are about 200 times below the 3 mV limit.

Planted fault
-------------

``trim_resistor_long`` (``tests/faults/trim_resistor_long.patch``) sizes R_T 64 um
long in ``xschem/lesam_lpf.sch`` and draws it so in ``layout/lesam_lpf.tcl``, instead
of the 32 um of the bias's reference segments. The whole circuit simulates the drawn
low-pass, so a change of the schematic alone would not reach it, and one of the
layout alone fails the extraction's match. The DAC current stays put, so the step
doubles. The model bench on a patched copy at tt (``git apply``, ``make all``, then
``signoff sim signoff/lesam.toml model --corner tt -j 1``, with the four blocks drawn)
printed a step of 2.359 mV and missed ``model_step``, while ``model_gain_error``
stayed met at 0.28%.

Records
-------

``make model-records`` runs the ``model`` and ``step`` benches once at tt and writes
two records into ``doc/``. Neither runs in sign-off.

NBTI sweep
^^^^^^^^^^

``model/nbti_sweep.py`` writes ``doc/model_nbti.csv`` and ``doc/model_nbti.png``:
the reading against DC stress time from 1 s to 10 years at 1.62, 1.80 and 1.98 V and
0, 27 and 70 C, with the code found for the bench's own offset. The law is eq. (3)
and (4) of "A Simple Circuit to Investigate Threshold Voltage Variation and Its
Application in Monitoring NBTI Degradation" (section 2), dVth = Kv t^(1/4) for a
device stressed from zero, with Kv growing as sqrt(Cox (Vgs - Vth)) exp(Eox / E0).
Its prefactor and constants (K = 8e4 s^-0.25 C^-0.5 nm^-2, E0 = 0.335 V/nm, Ea =
0.49 eV, T0 = 1e-8 s/nm^2) are those of the PTM NBTI model in W. Wang et al.,
"Compact modeling and simulation of circuit reliability for 65-nm CMOS technology"
(section II), as a public implementation of that model quotes them. The paper itself
was not read here, so the constants are not checked against it. The oxide is the kit's 4.23 nm (toxe of the pfet_01v8 models), and the
threshold magnitude is taken as the sense VSG at its bias. The stress is the
design's, with the gate at VSS and source, well and drain at VDD, so VDS is zero.

.. list-table::
   :header-rows: 1

   * - Stress
     - Shift after 1e5 s
     - Shift after 1e7 s
     - Shift after 10 years
   * - 1.80 V, 27 C
     - 16.5 mV
     - 52.3 mV
     - 124 mV (out of range)
   * - 1.80 V, 70 C
     - 29.9 mV
     - 94.6 mV (out of range)
     - 224 mV (out of range)

.. image:: model_nbti.png
   :alt: reading change against stress time, model

The constants describe a 65 nm process, not SKY130, so the sweep shows the shape and
the voltage and temperature scaling of the law, not a SKY130 lifetime. The model is
linear in the shift, and the bench simulates shifts up to 60 mV, where the reading
bows by 0.06%. The follower's headroom past that was not simulated. The CSV marks
every point beyond that as out of range, and the plot draws the 60 mV line.

Held code over temperature
^^^^^^^^^^^^^^^^^^^^^^^^^^

``model/heldcode_drift.py`` writes ``doc/model_heldcode.csv``: 2000 offsets drawn
normal with the plan's 3.3 mV sigma (seed 1) are trimmed at 27 C and read with the
stored code from 0 to 70 C, as an analog zero reading and as a digital reading (DRIFT)
with no shift and with a 30 mV shift. The step follows the ``step`` bench's three
temperatures, linear between them. The stored codes span 22 to 41. The analog drift
grows with the correction, so it is largest for the largest offsets, and the 27 C
residual of up to 0.63 mV (half a step) comes on top of it. Figures from ``make
model-records`` at commit 937e4e3 (weighted reference):

.. list-table::
   :header-rows: 1

   * - Temperature
     - Analog drift, sigma
     - Analog drift, worst
     - DRIFT at 30 mV
     - DRIFT change against 27 C, worst
   * - 0 C
     - 0.015 mV
     - 0.054 mV
     - 24 to 25
     - 1 code
   * - 27 C
     - 0
     - 0
     - 24 to 25
     - 0
   * - 70 C
     - 0.029 mV
     - 0.102 mV
     - 24 to 25
     - 1 code

With the PTAT step before the weighted reference the same record gave a worst
analog drift of 0.99 mV at 0 C and 1.61 mV at 70 C. A one-code change of DRIFT
comes from the quantisation of two nearest-code searches, not from the step.

Four sites
^^^^^^^^^^

``model/lesam_ms_model.py`` holds four copies of the one-site reading, each
with its own offset o_k and its own stored code c_k found by the model's
search with no shift. The site switches add a share that the model takes as
linear in the DAC current about code 31.5:

.. code-block:: text

    reading_k = gain * shift_k + o_k - correction(c_k) + mux_mv(c_k)
    mux_mv(c) = mux_end_mv * (c - 31.5) / 31.5

mux_end_mv is the four-site reading less the one-site reading at code 63,
less the same at code 32, at 1.8 V and 27 C on the bias fixture (the
``ms_dc`` bench prints it as ``mux_end_mv``; -0.048 mV at tt), and the
``ms_mux_drift`` row bounds its change over supply and temperature. A site
stressed for a fraction d of the time collects d t of stress in a time t
and follows the DC law at that stress time, so its shift is d^(1/4) times
that of a site stressed all the time. Recovery between stress periods is
not credited, which makes the shift of a part-time site an upper bound.

``make ms-records`` writes ``doc/model_ms_sites.csv`` and
``doc/model_ms_sites.png``: four sites at the model's offset, stressed at
1.8 V and 27 C with duties of 1, 0.5, 0.25 and 0.1, read in turn. After
1e7 s the reading of the site stressed a tenth of the time has moved by
29.5 mV (DRIFT 23), against 52.4 mV (DRIFT 42) for the site stressed all the
time.

What the model leaves out
-------------------------

The model has one sample, so mismatch enters only as the offset passed to it. It
assumes the offset flat over temperature and does not cover the supply. The
reference loops' transistor noise is missing from the noise estimate, and the
10 Hz lower edge of the noise band is a choice, since flicker noise grows below it.
