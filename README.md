# LESAM

LESAM is a threshold-voltage aging monitor IP for SKY130, designed at transistor level. It reports the NBTI drift of a stressed pfet_01v8 sense device against an unstressed twin as an analog voltage, VOUT minus VREP, with a gain of one. Each device sits in a flipped-voltage-follower (FVF) extractor biased by a self-biased loop whose reference current is set by a switched-capacitor resistor of 10 MOhm (50 fF at 2 MHz). A 6-bit trim current DAC nulls the offset between the two paths. Its unit current comes from a second self-biased loop referenced to res_high_po segments drawn like the trim resistors, so its 1.2 mV step follows neither the resistor, capacitor nor clock corners. The trim code is found once at production test by a StrongARM comparator and a SystemVerilog SAR, stored off-block, and applied through pins at every enable. Between bursts the sense device sits under DC NBTI stress once STRESS_EN is raised, and the twin is relaxed.

The same search gives a digital reading. On READ_START it runs again with a reading segment of 32 DAC units switched onto FIN_S, which lowers the reading by 16 steps, and DRIFT reports the applied code plus 16 less the found code: the shift in DAC steps, for a host without an ADC. The DAC unit current is a weighted sum of a PTAT term (the resistor loop's n UT ln 8 / R2) and a CTAT term (VBE of a substrate pnp over R3, drawn like R2), so the step, the digital reading's gain, is 1.24 to 1.26 mV from 0 to 70 C at every corner. A reading applies the stored code again when it ends, and DONE and CODE_OUT report trims only.

```
 CLK ──► nonoverlap ──P1/P2──► screq (50 fF) ═══ bias ──NB/PB/DB──┬────────────┬────────────┐
 EN  ──►                                                          ▼            ▼            │
                                        ┌─ core: sense FVF ─ OUT_S ─R_T─ FIN_S ─ lpf ─┬─► VOUT
                                        │                            │   │             │
                                        │                      trimdac  readseg   strongarm ─► ctrl (SV)
                                        │                            │                 │          │
                                        └─ core: twin FVF ── OUT_T ─R_T─ FIN_T ─ lpf ─┴─► VREP    ├─► CODE_OUT, DONE
                                                                                                  ├─► DRIFT, READ_DONE, RANGE
 TRIM_START, READ_START, STRESS_EN, CODE_IN, RST_N ──────────────────────────────► ctrl ─CODE─► trimdac
                                                                                   ctrl ─RD─► readseg
                                                                                   ctrl ─CORE_EN, SENSE_ON─► core
```

## Corners

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| slow | ss | 1.62 V | 0 C | high |
| fast | ff | 1.98 V | 70 C | low |

Rows with mismatch run 20 fixed-seed samples at each corner. The crossings that the ranges allow are run once outside sign-off by `make crossings`: ff at 1.62 V and 70 C, ss at 1.80 V and 70 C, ff at 1.98 V and 70 C with high resistors and capacitors, and ss at 1.62 V and 0 C with low ones (`benches/crossings.toml`). Their results are in `doc/design_review.rst`.

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit fb16d3a with an empty HOME: the four block configurations and `signoff run signoff/lesam.toml` all ended SIGNOFF PASS (44 rows and the three stretch rows met, six planted faults caught, 133 tests passed), and `signoff/pending` held only R20, the multi-site monitor's fault, which is not built yet. The run took 149 minutes on 8 cores and 1069 CPU minutes. A second clean-clone run at commit 38e1381, where identical runs of different benches are taken once and the longest run starts first, gave the same figures (all 634 values of `spec/values.csv` equal, to the printed digits) in 99 minutes and 695 CPU minutes, still against the specification's aim of 30 minutes and a budget of 400 CPU minutes; `signoff/pending` lists that budget as `ci_cpu`, and `doc/design_notes.rst` gives the time by bench. A third at commit 9908b92, with the site leaf's configuration added to the run and the multi-site configuration kept out of it, again gave all 634 values equal, in 96 minutes and 637 CPU minutes. A reading is the mean of VOUT minus VREP from 90 to 100 us after EN. Whole-circuit benches simulate the core, the trim DAC, the low-pass and the comparator as extracted by Magic (capacitance only; the DAC's, low-pass's and comparator's parallel units merged) and the bias, the switched-capacitor resistor, the non-overlap generator and the reading segment as schematics, which signoff reports as "on the schematic". The model's figures come from the Python model with its parameters simulated by the `model` bench at the same corner, and the logic's timing from its routed layout in the stock OpenROAD flow. Where a row covers several corners or samples, the range and the worst value are given. The datasheet is `doc/datasheet.rst`, and the model is described in `doc/model.rst`.

| row | limit | result | corners | from |
|---|---|---|---|---|
| core_gain_30mv, core alone, OUT_S minus OUT_T for 30 mV | 27 to 33 mV | 30.08 to 30.12 mV | tt, slow, fast | extracted core |
| trimdac_step, DAC step on its fixture, block alone | 1.0 to 1.5 mV | 1.162 to 1.390 mV | tt, slow, fast | extracted DAC |
| lpf_corner_khz, low-pass corner, block alone | 60 to 160 kHz | 95.9 to 115.9 kHz | tt, slow, fast | extracted low-pass |
| decisions_wrong, delay_worst_ns, comparator at plus and minus 1 mV, 0.81 and 1.02 V | 0, at most 250 ns | 0, 60.96 to 74.07 ns | tt, slow, fast | extracted comparator |
| gain_30mv, output change for a 30 mV shift | 27 to 33 mV | 30.03 to 30.11 mV | tt, slow, fast | four blocks extracted |
| offset_trimmed, residual offset after trim | at most 6 mV | 1.53 mV worst | 20 samples at each corner | four blocks extracted |
| offset_trimmed_stretch (stretch) | at most 3 mV | 1.53 mV worst | 20 samples at each corner | four blocks extracted |
| offset_untrimmed (reported) | at most 39.375 mV | 5.15 mV worst | 20 samples at each corner | four blocks extracted |
| ripple_pp, output ripple | at most 3 mV | 0.014 mV worst | tt, slow, fast | four blocks extracted |
| trim_time, search after its start | at most 120 us | 96.12 us | 20 samples at each corner | four blocks extracted |
| valid_time, output valid after enable | at most 150 us | 49.03 to 49.39 us | tt, slow, fast | four blocks extracted |
| supply_change, reading change 1.62 to 1.98 V | at most 2 mV | 0.01 to 0.33 mV | tt, slow, fast | four blocks extracted |
| burst_current, mean from EN to the end of the reading (100 us) | at most 20 uA | 10.55 uA, logic as the kit's cell netlists, without junction areas or wiring capacitance, which understates its share | tt | four blocks extracted |
| function_tt, reading of a 30 mV shift after trim and re-enable | 25.75 to 34.25 mV | 30.69 mV | tt | four blocks extracted |
| function, the same at every corner | 25.75 to 34.25 mV | 30.65 to 30.76 mV | tt, slow, fast | four blocks extracted |
| fvf_phase_margin, worst of both extractor loops (codes 0, 32, 63, two bias sets) and the bias's VBE loop | at least 45 deg | 55.66 to 59.50 deg (VBE loop 75.5 to 78.8 deg) | tt, slow, fast | extracted core, DAC and low-pass on a bias fixture |
| bias_startup, NB and DAC unit currents settled | at most 100 us | 22.49 to 24.92 us | tt, slow, fast | schematic |
| logic_failures, logic_unknown_outputs | 0 | 0, 0 | logic | RTL in Icarus |
| model_gain_error, model gain against the whole circuit | at most 3 % | 0.02 to 0.15 % | tt, slow, fast | model against four blocks extracted |
| flow_setup_slack, flow_hold_slack, worst of the slow and fast libraries, 5% derate | at least 0 ns | 148.8 ns, 0.132 ns | slow and fast libraries in one run | routed logic |
| flow_violations, routing DRC and antenna | 0 | 0 | | routed logic |
| stress_current (own), supply current with EN low | at most 1000 nA | 36.5 to 565 nA, logic as the kit's cell netlists, without junction areas or wiring capacitance, which understates its share | tt, slow, fast | four blocks extracted |
| gates_settle, gates_code, gates_done (own), the logic as kit gates running in the stress bench | 39.5 to 40 us, code 32, at most 0.2 V | 39.63 us, 32, 6.4 uV | tt, slow, fast | four blocks extracted |
| stress_drop (own), sense VSG below VDD, STRESS_EN high | at most 20 mV | 0.053 mV worst | tt, slow, fast | four blocks extracted |
| relaxed_before_trim (own), sense VSG with STRESS_EN low | at most 20 mV | 0.0012 mV worst | tt, slow, fast | four blocks extracted |
| startup_level_low, startup_level_high (own), NB unit at the end of every start-up case | 60 to 160 nA | 99.3 to 109.4 nA | tt, slow, fast | schematic |
| startup_db_low, startup_db_high (own), DAC unit at the end of every start-up case | 12 to 30 nA | 17.6 to 20.8 nA | tt, slow, fast | schematic |
| enable_level_low, enable_level_high (own), final VOUT and VREP | 0.75 to 1.25 V | 0.815 to 1.017 V | tt, slow, fast | four blocks extracted |
| strobe_lag (own), reading's change over the 5 us before a strobe | at most 0.3 mV | 0.043 mV worst | 20 samples at each corner | four blocks extracted |
| held_trim_start (own), strobes with TRIM_START held high at enable | 0 | 0 | logic | RTL in Icarus |
| comparator_offset (own), sigma at 0.85 V common mode | at most 1 mV | 0.53 to 0.54 mV | 20 samples at each corner | extracted comparator |
| bias_settle (own), latest bias line within 1% from EN | at most 40 us | 39.09 us worst (fast) | 20 samples at each corner | extracted core and DAC as loads of the schematic bias |
| shunt_current (own), M3 of the side carrying all 63 DAC units, codes 0 and 63 | at least 200 nA | 805 nA lowest | 20 samples at each corner | extracted core and DAC on the schematic bias |
| dac_step (own), trim step fitted from the search | 1.0 to 1.5 mV | 1.200 to 1.287 mV | 20 samples at each corner | four blocks extracted |
| model_step (own), the model's trim step with the real bias | 1.0 to 1.5 mV | 1.228 to 1.249 mV | tt, slow, fast | model |
| step_drift (own, stretch), step at 0 or 70 C against 27 C | at most 5 % | 0.59 to 1.20 % | tt, slow, fast | schematic bias and extracted DAC |
| vbe_headroom (own), least vds less vdsat in the VBE loop | at least 100 mV | 226 to 391 mV | tt, slow, fast | schematic bias |
| digital_30mv (own), DRIFT for a 30 mV shift, code trimmed at the same corner | 22 to 26 codes | 24 to 25 | tt, slow, fast | four blocks extracted |
| digital_30mv_in_range (own), RANGE after that reading | 0 | 0 | tt, slow, fast | four blocks extracted |
| digital_zero (own), DRIFT with no shift, magnitude | at most 1 code | 0 | tt, slow, fast | four blocks extracted |
| read_keeps_code (own), analog reading after a digital reading in the same burst, change | at most 0.1 mV | 0.001 mV | tt | four blocks extracted |
| digital_heldcode (own), DRIFT of 30 mV at 0 and 70 C, code trimmed at 27 C, change | at most 2 codes | 1 | tt | four blocks extracted |
| digital_range (own), largest shift read without RANGE from each stored code | at least 40 mV | 52.7 mV lowest | 20 samples at each corner | four blocks extracted |
| model_drift (own), model DRIFT against the transistors' at 30 mV | at most 1 code | 0 | tt, slow, fast | model against four blocks extracted |

Six planted faults were caught in that run: a sense finger's well tie left out of the core's layout (`floating_sense_well`, LVS of `signoff/lesam_core.toml`), one DAC unit's gate contact drawn without its vias (`unit_gate_open`, LVS of `signoff/lesam_trimdac.toml`), the bias's start-up kick device left unconnected (`startup_kick_open`, caught by `startup_level_low`), the trim resistor sized 64 um long in the low-pass's schematic and layout (`trim_resistor_long`, caught by the model's `model_step`), the comparator strobe one clock late in the logic (`strobe_late`, caught by `logic_failures`), and the drift subtraction's operands swapped in the logic, so that DRIFT is the found code less the applied one, plus 16 (`drift_sign`, caught by `logic_failures`). The design review, the crossing runs, the comparison of the whole circuit with the core alone drawn and the held-code readings are in `doc/design_review.rst`.

## Drawn blocks

Five blocks are drawn in Magic Tcl with the kit's device generators and wired by hand, one script a block under `layout/`. Each passes DRC in KLayout and Magic and LVS in its own configuration of kind analog, with its own rows on the block alone from its own fixture bench, and the whole circuit simulates it as extracted (capacitance only; lesam_site in lesam_ms only). The bias, the switched-capacitor resistor, the non-overlap generator and the reading segment are simulated as schematics with estimated wire loads.

| block | size (um) | area (um2) | extracted wiring (fF) | matching | own row |
|---|---|---|---|---|---|
| lesam_core | 56.3 x 65.5 | 3686 | 413 | common-centroid A-BB-A sense pair with dummies, every follower finger in its own well with equal gaps, I_P units in a checkerboard | `core_gain_30mv` |
| lesam_trimdac | 152.8 x 127.8 | 19517 | 1155 | 8 by 8 unit array in a ring of 36 dummies, each binary group common-centroid, one DB comb, steering switches mirrored | `trimdac_step` |
| lesam_lpf (placed twice) | 55.0 x 41.8 | 2301 | 125 | equal straight res_high_po segments with end dummies, capacitors as 4/16 units in two mirrored columns | `lpf_corner_khz` |
| lesam_strongarm | 60.6 x 72.3 | 4386 | 315 | input pair as a cross-coupled quad with dummies, latch rows mirrored about the clock devices, inputs between shields | `decisions_wrong`, `delay_worst_ns` |
| lesam_site (four times in lesam_ms) | 38.6 x 60.1 | 2316 | 185 | S and T sides mirrored, the trim resistors drawn as the low-pass's R_T with end dummies | `site_leak_pa`, `site_bias_level_uv`, `site_bias_tau_ns`, `site_bias_leak_pa`, `site_bias_shift_uv` |

The whole circuit takes the drawn DAC, low-pass and comparator from signoff's extraction with each group of parallel units merged into one kit device with m and mult and the dummies dropped (`benches/merge_units.py`), which keeps every wiring capacitance and cut the time of a whole-circuit run by a quarter.

![Layouts](doc/lesam_layout.png)

*The four drawn blocks at one scale, from their GDS (`make plot`): the extractor core (I_P units in two rows at the top, the A-BB-A follower row with its dummies, the nfet row and the two MIM caps), the trim DAC (the 8 by 8 unit array in its ring of dummies, with the steering switches mirrored below it), the low-pass (capacitor units in two mirrored columns about the resistor array) and the comparator (the input quad in two rows, the latch rows about the clock devices, and the logic at the top right).*

## Curves

![Offset before and after trim](doc/lesam_offset.png)

*Offset at zero shift before trim and after a trim at the same corner, 20 mismatch samples at each corner (`trim` bench, four blocks extracted, clean-clone run of fb16d3a; `make plots`).*

![Reading error against shift](doc/lesam_gain.png)

*Reading change less the sense shift: model lines with the `model` bench's parameters at each corner and transistor dots from the `gain` bench at 30 mV (clean-clone run of fb16d3a), and crosses at 10, 20, 45 and 60 mV from `make gain-sweep` (run at commit bb2a325, whose circuits and benches are those of fb16d3a; the run at 17076f1, before the weighted reference, differed by 4.6 uV at most), all with the four blocks extracted.*

![DRIFT against shift](doc/lesam_drift.png)

*DRIFT of the digital reading against the sense shift at the three corners, code trimmed and held at the same corner: model lines with the `model` bench's parameters at each corner (the step with the real bias) and transistor dots at 0 and 30 mV from the `digital` bench (four blocks extracted, clean-clone run of fb16d3a; `make plots`).*

![DAC step over temperature](doc/lesam_step.png)

*DAC step at 0, 27 and 70 C at the three corners, with the schematic bias and the extracted DAC: dashed, the PTAT step of commit a288a3f before the weighted reference (`make step-before`); solid, the weighted step of the `step` bench in the clean-clone run of fb16d3a.*

## Multi-site configuration (lesam_ms)

lesam_ms is a second top level of the IP (`spice/lesam_ms.spice`) that monitors four places of a chip through one readout. Each site is a drawn lesam_core with its own trim resistor pair, and the four sites share the bias, the switched-capacitor resistor, the trim DAC and reading segment, the two low-pass ladders, the comparator and the logic. A site joins the readout through `lesam_site`, a drawn leaf with the site's R_T pair (drawn as the low-pass's R_T), two T switches in series with the DAC's sinks, two T switches from its FIN nodes to the shared ladder inputs, where no DC current flows, and two switches that give its core the bias lines only while it is selected. An unselected site's core therefore sits in exactly the one-site stress state (NB at VSS, PB at VDD, OUT held at VDD) through every burst of another site, and its sense device stays under stress. Each T switch is two pfet_01v8_lvt in series with an nfet holding their middle at VSS when off, so the device at a shared node sees 1 V of reverse gate drive when its site is unselected.

```
              ┌ core 0 ─ OUT_S0/OUT_T0 ─ site 0 (R_T pair, T switches, bias switches) ┐
 NB, PB ──────┼ core 1 ─ OUT_S1/OUT_T1 ─ site 1                                        ├─ DS, DT ─ trimdac, readseg
 (shared)     ┼ core 2 ─ OUT_S2/OUT_T2 ─ site 2                                        │
              └ core 3 ─ OUT_S3/OUT_T3 ─ site 3                                        ┴─ LS, LT ─ lpf ─► VOUT, VREP ─ strongarm
 SITE[1:0], AUTO, EN ──► lesam_ms_ctrl (lesam_ctrl, site register, round-robin counter) ─ SEL[3:0], CORE_EN[3:0], SENSE_ON[3:0]
                                                                                        └─► SITE_OUT[1:0]
```

The logic is lesam_ctrl inside `rtl/lesam_ms_ctrl.sv`, which adds the site register and the round-robin counter. At the first CLK edge after EN rises, the register loads SITE (AUTO low) or the counter (AUTO high), and the counter then holds the loaded site plus one, so bursts with AUTO high read sites 0, 1, 2, 3, 0 and so on after reset. SITE_OUT keeps the site until the next burst, but every site is cut off from the shared lines between bursts, because a stressed site's FIN nodes sit at VDD and would hold the shared lines there across the other sites' off switches. RST_N returns the register to site 0. Production trim runs once for each site with STRESS_EN low, and the host stores the four codes and applies the selected site's code on CODE_IN at every later burst.

| pin | direction | description |
|---|---|---|
| all pins of lesam | | as in the one-site IP |
| SITE[1:0] | input | site of the next burst, sampled at the first CLK edge after EN rises; a change while EN is high waits for the next burst |
| AUTO | input | 1: each burst takes the next site in turn instead of SITE |
| SITE_OUT[1:0] | output | site being read, from the first CLK edge of the burst until the next burst |

Its configuration, `benches/lesam_ms.toml`, holds the locked corners and runs only what differs from lesam. A whole run of it takes about 420 CPU minutes (15 mismatch samples of a per-site trim and an aged reading at about 20 CPU minutes each, since a lesam_ms transient costs 2.1 times as much a simulated microsecond as lesam), which does not fit CI's two hours beside `signoff/lesam.toml`, so it runs outside CI by `make ms-signoff`, and `signoff/pending` lists it as `ms_cpu`. That whole run has not been made yet. The figures below come from `signoff sim` of its benches at the three corners on the circuits and logic of commit 0403bd7 (the sites bench with the nominal device only, which trims and reads site 0, not its 15 mismatch samples), of the dc bench at the three corners with five mismatch samples, and of the logic bench and flow. The cores, sites, DAC, low-pass and comparator are extracted, the rest is schematic.

| row | limit | result | where |
|---|---|---|---|
| ms_function, reading of a 30 mV shift on the site that the sample trimmed (sample N trims site (N - 1) mod 4), fresh enable with its stored code | 25.75 to 34.25 mV | 30.65 to 30.76 mV (site 0) | tt, slow, fast, nominal device |
| ms_gain, that reading less the site's reading after its trim | 27 to 33 mV | 30.02 to 30.08 mV | tt, slow, fast, nominal device |
| ms_trim, residual offset after a per-site trim (stretch 3 mV) | at most 6 mV | 0.62 to 0.67 mV | tt, slow, fast, nominal device |
| ms_digital, DRIFT of the 30 mV shift | 22 to 26 codes | 24 to 25 | tt, slow, fast, nominal device |
| ms_valid_time, fresh enable of the aged site | at most 150 us | 49.37 to 49.94 us | tt, slow, fast, nominal device |
| ms_site_change, valid time of site 3 after a burst on site 2 | at most 150 us | 49.41 to 49.94 us | tt, slow, fast |
| ms_level_low, ms_level_high, VOUT and VREP after the site change | 0.75 to 1.25 V | 0.834 to 0.998 V | tt, slow, fast |
| ms_auto, ms_site_order, SITE_OUT in manual and AUTO bursts | 0 errors | 0 | tt, slow, fast |
| ms_crosstalk, change of site 0's reading when site 3 is aged by 30 mV and the reverse, dc on the bias fixture | at most 0.1 mV | 0.045 uV worst | tt, slow, fast, 5 samples each |
| ms_leakage, reading of an aged site 0 with the three stressed sites joined against cut off, dc | at most 0.1 mV | 0.019 uV worst | fast, 5 samples |
| ms_mux_drift, change of the four-site reading less the one-site reading at codes 0 and 63 over 1.62 to 1.98 V and 0 to 70 C, less that at code 32, dc | at most 0.3 mV | 0.0075 mV | tt |
| ms_stress_current, EN low, four sites stressed, logic as the kit's cell netlists, without junction areas or wiring capacitance, which understates its share | at most 1000 nA | 36.9 to 674.7 nA (64.9 at tt) | tt, slow, fast |
| ms_stress_drop, stress VSG of the sense devices below the supply | at most 20 mV | 0.065 mV worst | tt, slow, fast |
| ms_burst_current, from EN to the end of the reading (100 us), logic as the kit's cell netlists, without junction areas or wiring capacitance, which understates its share | at most 20 uA | 10.92 uA (9.27 whole circuit with the logic in d_cosim, 1.65 gate netlist alone) | tt |

![Four sites aging under different duty](doc/model_ms_sites.png)

*Four sites stressed at 1.8 V and 27 C for all, half, a quarter and a tenth of the time, read one at a time through the shared readout: the change of VOUT minus VREP and DRIFT from the model (`model/lesam_ms_model.py`), with the one-site model's parameters from the `model` bench at tt and the site switches' share from the `ms_dc` bench at tt (`make ms-records`). A part-time site ages by the DC law at its accumulated stress time, with no credit for recovery; the NBTI constants are the PTM ones of `doc/model.rst`, not SKY130's.*

![Four cores with their sites](doc/lesam_ms_layout.png)

*The four drawn cores, each with its site leaf on its left (lesam_site, 38.6 by 60.1 um), placed at a 70 um pitch (`layout/lesam_ms_sites.tcl`, 98.8 by 275.5 um), beside the shared trim DAC, low-pass (placed twice) and comparator at one scale (`make plot-ms`). The placement is not routed between the cells.*

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (the tools below are part of that machine):

| command | what it does |
|---|---|
| `make main` | installs the Python packages, netlists the leaf cells, builds the logic for d_cosim, the four drawn blocks' layouts and their extraction, and runs the whole circuit at the typical corner (production trim, then a re-enable with the stored code and a 30 mV shift) |
| `make test` | the same set-up, then the project's own tests (`pytest`), as `.ci/run` calls it |

`.ci/run` installs what it uses, builds everything from source (netlists, logic, layouts and their extraction), runs `signoff run` whole on the five drawn blocks' configurations (`signoff/lesam_core.toml`, `lesam_trimdac.toml`, `lesam_lpf.toml`, `lesam_strongarm.toml`, `lesam_site.toml`), then on `signoff/lesam.toml`, prints `signoff/pending`, and runs `make test`.

| target | what it does |
|---|---|
| `make bench-NAME CORNER=slow` | one bench of `signoff/lesam.toml` at one corner (`SIM_FLAGS=--schematic` for the block benches that probe the core's devices by name) |
| `make layout`, `make plot` | the four blocks' GDS under `build/layout/`, and `doc/lesam_layout.png` from them |
| `make merged` | the drawn DAC, low-pass and comparator as the whole circuit simulates them: signoff's extraction with each group of parallel units merged into one device and the dummies dropped (part of `make all`) |
| `make crossings` | each block's shortest bench at the corner crossings |
| `make gain-sweep` | the reading change at 10, 20, 45 and 60 mV of shift at the three corners, written into `doc/lesam_gain_sweep.csv` |
| `make core-only` | the whole-circuit benches at tt with the core alone drawn, for the comparison in `doc/design_review.rst` |
| `make heldcode` | trim at 27 C, then the zero reading with that code held at 0, 27 and 70 C |
| `make gates` | the logic synthesised by Yosys on sky130_fd_sc_hd, as a SPICE netlist of kit cells for the `current` and `stress` benches, with the kit cells it uses in a file beside it (part of `make all`) |
| `make flow` | the logic through the stock OpenROAD flow at the slow and fast corners, as the `flow` bench runs it |
| `make weights` | the weights of the DAC unit current from the kit's devices: VBE of the pnp, I R2 of the resistor loop and the R3 segment count that makes the step flat from 0 to 70 C |
| `make step-before` | the `step` bench at the three corners on the commit before the weighted reference (a288a3f), written into `doc/lesam_step_before.csv` for the step plot |
| `make model-records` | the model's NBTI sweep and held-code drift over temperature, written into `doc/` |
| `make plots RUN=build/signoff/lesam` | the datasheet plots from the folder of a whole sign-off run |
| `make ms-signoff` | `signoff run` of the multi-site configuration, `benches/lesam_ms.toml`, whole (about 420 CPU minutes, outside CI) |
| `make bench-NAME CONFIG=benches/lesam_ms.toml` | one bench of the multi-site configuration at one corner |
| `make ms-records`, `make plot-ms` | the four-site model record and plot, and the plot of the four cores with their sites, written into `doc/` |

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim | every bench; the logic runs in it through Icarus |
| xschem | leaf-cell schematics and symbols, netlisted by `make` |
| Magic 8.3 | the five drawn blocks, one script each under `layout/`, with the kit's device generators, and the placement of lesam_ms's four cores |
| KLayout, Netgen | the blocks' DRC and LVS inside `signoff`; the layout plot (`make plot`, klayout module of `$PYTHON_EXE`) |
| Icarus Verilog | the logic in d_cosim and its testbench |
| Yosys 0.69 (read_slang built in) | the logic's gate netlist for the `current` and `stress` benches |
| OpenROAD and its flow scripts (ORFS under `$FLOW_HOME`, platform sky130hd) | the logic's place and route, slack and routing checks (`flow` bench) |
| Python 3 with numpy, pytest and matplotlib (`requirements.txt`) | benches' scripts, the model, the tests and the plots |
| SKY130 (sky130A under `$PDK_ROOT`) | device models, standard cells |

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for analog and logic |
| CLK | input | 2 MHz clock for the switched-capacitor resistor and the logic, edges of 2 ns or less; must run while EN is high |
| EN | input | burst enable: 1 measure, 0 stress |
| RST_N | input | asynchronous logic reset, active low |
| TRIM_START | input | a 0-to-1 change while EN is high starts the trim search |
| STRESS_EN | input | 1 lets the sense device age between bursts; kept at 0 until the trim code is stored |
| CODE_IN[5:0] | input | stored trim code, applied while EN is high unless a search has run since EN rose |
| CODE_OUT[5:0] | output | code found by the last trim, valid until EN falls; a reading leaves it unchanged |
| DONE | output | trim finished |
| READ_START | input | a 0-to-1 change while EN is high runs the search as a digital reading; held until CORE_EN like TRIM_START |
| DRIFT[6:0] | output | code applied when READ_START rose, plus 16, less the found code, two's complement, one LSB a DAC step; valid with READ_DONE until EN falls |
| READ_DONE | output | reading finished |
| RANGE | output | the reading ended at code 0 or 63, or DRIFT was clipped, so it may be clipped |
| VOUT | analog output | sense path after the low-pass, about 0.3 MOhm source, for a high-impedance ADC input |
| VREP | analog output | twin path, same impedance; the reading is VOUT minus VREP |

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a file, each with its symbol |
| `layout/` | the extractor core, trim DAC, low-pass, comparator and site leaf in Magic Tcl, one script a block, the placement of the four cores with their sites (`lesam_ms_sites.tcl`), and their shared drawing primitives (`draw.tcl`) |
| `spice/` | the top levels (`lesam.spice`, `lesam_ms.spice`) and the logic's d_cosim wrappers |
| `rtl/`, `tb/` | the logic (`lesam_ctrl.sv`, the multi-site wrapper `lesam_ms_ctrl.sv`, and the `_cosim` modules, which pack their ports for d_cosim) and their self-checking testbenches |
| `flow/` | the logic's stock OpenROAD flow (configuration, constraints, script) and the gate netlist writer |
| `model/` | the Python model of the reading, its NBTI law and its records |
| `benches/` | ngspice decks, the aging-shift helper, the trim waveform reader, the model bench, the gain sweep, the unit merger for extracted arrays, and the multi-site benches with their configuration (`lesam_ms.toml`, run outside CI) |
| `signoff/` | the sign-off configurations that CI runs (`lesam.toml` for the whole circuit, one of kind analog for each drawn block), the locked limits and the pending list |
| `doc/` | the datasheet (`datasheet.rst`), the model's reference page (`model.rst`), design review, design notes, plots and their scripts |
| `tests/` | own tests, their cases and the planted faults |

The design review is in `doc/design_review.rst` and the failures met while designing are in `doc/design_notes.rst`. The source papers are "An energy-efficient threshold voltage extractor with the burst-mode operation and extended long-term variations using FVF" (sections 3.1 and 3.2, the switched-capacitor bias, the FVF extractor and the low-pass with replica branch) and "A Simple Circuit to Investigate Threshold Voltage Variation and Its Application in Monitoring NBTI Degradation" (section 2, the stressed and unstressed pair).
