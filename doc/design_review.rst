Design review
=============

The plan went through one round of review before any design work began. The round was made of three readings, each hunting one kind of failure: ordinary operation, limits with errors and mode changes, and budgets. Only a fault that could be shown with a failing case was reported. The readings worked from the plan's schematic-level deck (an ideal inductor with a series resistance), short ngspice runs, operating points and hand calculations. No layout, extraction or sign-off was run, so every figure in the findings comes from schematic runs or hand calculations. No limit was eased by any of the fixes.

The fixes are written into the plan, "ormer-bridge architecture". Where the covering test arrives with a later part, the table names that part.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With L_F at 8 nH the inductor current peaks near VDD/(4·L_F·f), about 15 to 17 mA at slow_hot, into a C_clk of about 3.5 pF. The inductor alone needs at least 63 ps to bring clk from 0.97 V down to 0.63 V, where Mp3 starts to conduct, so at tt clk never reached 10 % and duty was 58 %, and at slow_hot clk toggled at a third of the input rate.
     - high
     - Each helper gets a bypass device whose strength bounds the dead time, and leg 2 is sized for the peak inductor current. The K and helper study uses rise, fall, duty and overshoot at slow_hot, fast_cold and ss at −40 °C as pass marks before it minimises power.
     - The steady bench counts clk edges against clk_in (edge_errors, a binding row of the project's own, 0 at all six corners on the schematic, ``signoff run signoff/clock_driver.toml``). The K and helper study (``make study``, "K and helper study") runs the steady bench at slow_hot, fast_cold and ss at −40 °C for both arrangements and K from 0.25 to 4 and ranks only the points that pass; the chosen point meets every steady row at the six corners and at all 42 crossings (``make crossings``).
   * - DR-2
     - Raising stop turned Mns on 140 to 310 ps before Mph was off, while clk_in kept running. When stop arrived with clk low, the next input edge pulled clk back to 1.21 V through Mp1 (about 240 mA against 100 mA in Mns), which failed gating_recross at 2 of 4 phases at tt and at 5 of 8 at ss.
     - high
     - A park gate in front of S1, supplied from vdd and driven by the buffered stop, holds the chain in the half-cycle with clk low. Stopping parks the chain first and then turns the header off. Restart turns the header on and unparks on the same edge, which R2-1 below revisits.
     - The gating bench (``signoff run signoff/clock_driver.toml``) stops at 0, 51, 86 and 120 ps after ``clk_in`` rises at all six corners on the schematic: no recrossing, no cut or extra pulse (stop_pulses), settle at most 0.332 ns. ``make sweep`` runs every allowed phase and the phases past the window, which set the setup time in the port table. The park gate's latch is open while ``clk_in`` is high, because the driver inverts.
   * - DR-3
     - With Mns cut to a tenth (25 µm), settle stayed between 0.6 and 0.95 ns at every phase and no recrossing appeared, because L_F, leg 2 and Mn1 also drain clk. A fault entry in signoff names exactly one row, so a fault that must fail "gating_settle or gating_recross" cannot be written.
     - high
     - mns_tenth gets one fault entry for each row it is shown to fail. The gating bench must contain the stop transient after vg collapses, when Mn1 loses its gate drive and the energy left in C_G and L_F drives clk, because that case sizes Mns. If no case catches the tenth without weakening the design, the fault stays listed as a miss with its analysis.
     - Two fault entries in ``signoff/clock_driver.toml``, mns_tenth (fails spec:gating_settle) and mns_tenth_recross (fails spec:gating_recross), run the gating bench at all six corners beside the full-size run; both are caught (``signoff run signoff/clock_driver.toml``, faults 3 of 3): at slow_hot the stop settles after 1.093 ns with two recrossings, against 0.332 ns and none at full size. ``make sweep SWEEP_PATCH=tests/faults/mns_tenth.patch`` runs the fault over every phase.
   * - DR-4
     - Magic's extresist crashed (exit 139) on a TopMetal2 wire cell without MOS devices. The first model used R at 2 GHz, 1.4 to 1.9 times the DC value that Magic reports, so r_ratio could never fall inside 0.8 to 1.2, and Magic's TopMetal2 sheet resistance also moves with the extraction style (11, 15 and 7 mΩ/sq).
     - high
     - The model's series R is R_dc in the corner's own extraction style, scaled with temperature in simulation. An R-L ladder that reduces to R_dc at DC carries the AC excess and is fitted to our own filament solve of the drawn winding and compared with it at 1, 1.5, 2 and 4 GHz. Magic's R route must work on the spiral cell, and if it cannot, spiral_r stays pending with the reason while R from the drawn polygons stands in. The bench reads ``$SIGNOFF_NETLIST``.
     - The spiral_model bench at all three primitives corners, and ``tests/test_spiral_extract.py`` and ``tests/test_spiral_model.py``: a corner mismatch, a crashed extraction (a real Magic crash and a stand-in), a garbled netlist and missing variables all fail, and the model is compared with the filament solve (R within 2 %, R and Q at 2 GHz within 10 %, branch L within 3 % from DC to 4 GHz), and the solve with Rosa's bar and Grover's square loop. Magic's R route is its lumped resistance of the winding plus the TopVia2 cuts (r_ratio 1.0007 to 1.0017, ``signoff run signoff/primitives.toml --only spec``), within 1.5 % of the drawn polygons. The extresist and turned-copy routes are recorded in "Spiral inductor", section "Resistance of the winding in Magic". The ratio cases at 0.789 and 1.207 are in ``tests/test_spiral_extract.py``.
   * - DR-5
     - The plan's run counts (6 corners by 3 benches, 30 mismatch samples, the saving deck and two fault runs at every corner, each rebuilt and re-extracted) add up to about 330 CPU-minutes. That cannot finish in 60 minutes on 2 cores.
     - high
     - A clock_driver sign-off gets 100 CPU-minutes of simulation, faults included. Benches start from a stored steady state (node voltages and inductor current) and run a fixed number of cycles. The load uses fewer and larger sinks at the same capacitance, and the composed netlist merges parallel fingers.
     - The time of every configuration, printed by ``.ci/run`` at every landing. The sink load uses four large sinks (16 generated devices) for 2.25 pF. The driver's benches start from a computed state and run a fixed count of 8 periods, and the schematic sign-off of the driver takes about 2.2 CPU-minutes (``signoff run signoff/clock_driver.toml``). The merged fingers and the extracted runs wait for the driver's layout.
   * - DR-6
     - The first reference reused the driver's leg 1, which has a fan-out of about 1.7. It drew 17.7 mA where a true FO4 chain drew 9.1 mA, so the sign of the saving depended on the choice of reference.
     - medium
     - reference_chain is a true FO4 chain on the same extracted load, its last stage counting the load and the wiring, and no binding row applies to it. The saving against a chain with the driver's own leg 1 is recorded as a separate figure.
     - The saving bench runs the FO4 reference and the matched chain on their own sink_load copies, and the reference is FO4 by rule from the load. The hand_model row compares it with 4/3·C_clk·VDD²·f (0.933 at typical on the schematic). The extracted runs wait for the layout.
   * - DR-7
     - Against the first reference, equation (1) of "A 4 GHz Non-Resonant Clock Driver With Inductor-Assisted Energy Return to Power Grid" (Section IV) came to 0.41 to 0.62 of the simulated power, across the lower bound of 0.5.
     - medium
     - C_clk is all charge into the clock net per cycle over VDD (load, drains and wiring), and the ratio is formed against the true FO4 reference. The deck gave 0.89 there.
     - hand_ratio is 0.933 on the schematic (``signoff run signoff/clock_driver.toml``), and ``tests/test_hand_model.py`` has cases at 0.49 and 0.51.
   * - DR-8
     - With C_F only on vdd, every edge current passed through Mph (1.17 Ω at slow_hot). The average drop was 12 mV, but vg dipped 58 mV at the edges and the rise grew from 47 to 56 ps. Mph cannot simply grow, because it already leaks 34 µA at fast_hot.
     - medium
     - A local decap C_G on vg carries the edge currents. Leg 1 and the chain are sized with Mph, C_G and the grid model in place.
     - The steady bench prints vg_min beside the rise time: 1.009 V and 78.1 ps at slow_hot on the schematic at the starting sizes. The extracted runs wait for the layout. The header array (Mph, 2500 um) and the decap array (C_F, 50.3 pF) are drawn and pass DRC, LVS and extraction in the primitives configuration, which is still OPEN for spiral_r; C_G uses the same decap generator.
   * - DR-9
     - The kit's KLayout LVS deck gives inductor2 a third terminal for the substrate, reads the last net of the instance as that terminal, and compares w, s and d within 5 %. A two-pin instance (``X int clk inductor2``) would make clk the substrate.
     - medium
     - The pi model is a three-pin subcircuit (LA, LB, SUB) whose shunt capacitors return to SUB, the schematic passes vss to SUB, and w, s and d are written the way the deck measures them. Where signoff reads the device differently, a 'tool:' row says so and the KLayout run stands in.
     - ``make extract`` runs run_lvs.py on the spiral cell and fails unless the deck passes with the schematic's w, s and d, and ``tests/test_spiral_model.py`` runs ngspice on the three-pin model at each corner. The driver's run comes with its layout and is not built yet. Signoff's own LVS of the spiral is a 'tool:' row in signoff/pending.
   * - DR-10
     - A shield_segment patch that drops a strip from the generator's list also lowered the count the check expected, so the check passed. Deleting the whole ring around Mns left LVS and extraction clean, and a check that tests only the rings it finds passes as well.
     - medium
     - The geometric check takes its expectations from the design file and the schematic, never from the drawing. It computes the strip count with its own formula and requires every MOS region of the schematic's device list to sit inside one closed ring of the right type, with contacts at the ring's pitch. One fault deletes a whole ring.
     - The ring check (``ormer_bridge/checks/ring_check.py``, cases in ``tests/test_ring_check.py``) and the guard_ring_gap fault in the primitives configuration, landed with the first part. The shield check (``ormer_bridge/checks/shield_check.py``) with its cases and the shield_segment fault came with the spiral; its strip count comes from its own formula on the design file. The guard-ring sign-off cells each hold one device with its body on the ring's net, so signoff's LVS judges them (``signoff run signoff/primitives.toml``), and the ring check judges them from their schematics like every other cell. The guard_ring_deleted fault (no ring around Mns, the shorting_switch cell) came with the switch arrays and is caught by the ring check.
   * - DR-11
     - With clk_in static and stop low, int and clk rest at opposite levels and the full supply lies across L_F. The probe drew 40 mA at tt, and about 100 mA is expected with the real R_dc.
     - medium
     - stop must be high whenever clk_in is static. It defaults high at power-up, and the release-2 gater keeps that contract.
     - The contract bench at every corner: ``clk_in`` frozen at either level with ``stop`` low draws 38.9 mA at slow_hot, 69.6 mA at typical and 113.8 mA at fast_cold (stretch row frozen_current, no bound), and a power-up with ``stop`` high sends no pulse (powerup_pulses 0 at every corner, with a 20 um clamp on ``clk`` from the ``stop`` pin). The driver's port table states the contract.
   * - DR-12
     - When stop landed in the energy-return phase, vg rose to 1.57 V on a 1.32 V supply. Signoff does not judge voltages across devices, and the specification has no row for it.
     - medium
     - The peaks of vg and int from stop to restart are printed and recorded. Every inner node is kept at or below 1.1·VDD as a design target.
     - The gating and restart benches print gating.inner_peak_frac (at most 1.043·VDD, met) and restart.inner_peak_frac (1.049 to 1.235·VDD, over the 1.1 target at five corners). The restart's peak stands in ``signoff/pending`` beside the restart overshoot, which has the same cause ("Clock driver", section "Restart overshoot").
   * - DR-13
     - A light grid model (0.05 Ω, 100 pH) against 50 pF of C_F lifted the load to 1.109·VDD at fast_cold, while 0.1 Ω gave 1.049·VDD. The overshoot margin therefore depends on the grid model.
     - medium
     - Every bench states the grid model's values with their reasoning, and the crossings run sweeps them once.
     - The crossings run. It is not built yet and is listed in signoff/pending as study:crossings.

Cases from the second reading
-----------------------------

A second reading of the plan and the specification gave four more cases, found by reading alone with nothing simulated. Each was read against the plan as written, and all four hold. R2-3 is fixed in the spiral. The other three fixes are rules for parts not built yet, to be followed when those parts are built.

R2-1 holds because the plan (Stopping and restarting) turns Mph on and releases the chain on the same edge, and the restart bench bounds only the overshoot. R2-2 holds because neither the port table nor the release-2 gater gives stop a phase to clk_in, and the park gate is a plain gate. R2-3 holds because the plan (The spiral and its model) ties the strips to a vss ring outside the winding without cutting it, and the geometric check looks only for loops formed by strips. R2-4 holds because the overshoot_restart row spans stop through restart while the restart bench stops once, at one phase and one length, and the gating bench sweeps the phases without printing the load voltage.

The second reading gave no severities. Those below follow the scale of the first round.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - After a long stop, vg, gp and the chain nodes sit near 0 V. When the chain is released as Mph turns on, Mp1 (1150 µm) conducts while gp lags vg and pulls clk up with vg, and S2 starts from the wrong level, so the load sees a pulse that clk_in never sent, followed by partial pulses. The restart row limits only the overshoot, so every row passes.
     - high
     - Restart turns Mph on first and holds park and Mns until vg is up, then releases both after a short, bounded delay. The restart bench fails on any false or partial pulse on clk.
     - Built: Mph turns on from ``wake`` at a rising edge of ``clk_in``, a sense on ``vg`` sets ``ready``, and park and Mns are released at the first rising edge of ``clk_in`` after it. The restart bench's false_pulses row fails on any false or partial pulse, and it still counts one early first pulse in most cases (0 to 4 per corner), because L_F's current grows while the chain waits with ``vg`` up ("Clock driver", section "Restart overshoot"). Listed in ``signoff/pending`` as review:restart_false_pulse and false_pulses.
   * - R2-2
     - Because stop has no defined phase to clk_in, a stop that falls 40 ps before clk_in falls lets the park gate pass a 40 ps runt. A stop that rises just after clk_in has risen, while clk is still low, lets the edge already inside the chain raise clk before park cuts it short, which gives two recrossings against a limit of none.
     - high
     - The park gate is latched so that it changes only while clk_in is low, and the gater must change stop in that phase with a stated setup time. The gating and restart benches sweep that window and fail any short pulse.
     - Built: the park latch is open while ``clk_in`` is high (the driver inverts, so that is the half-cycle in which ``p`` is held low), and the port table states the window and the setup time of ``stop``. The gating bench fails any cut or extra pulse (stop_pulses) and the restart bench any false or partial one. ``make sweep`` found no failure at any phase of the window (0 to 120 ps after ``clk_in`` rises) at any corner; the first phase past it that lets a pulse through is 160 ps at slow_hot.
   * - R2-3
     - Drawn closed, the shield's vss ring is a shorted turn around the winding. At 2 GHz a ring of about 1 nH and 15 Ω, coupled at 0.4 to the 8 nH spiral, reflects about 8 Ω into the spiral's 12.5 Ω and lowers L, so Q falls from 8 to about 5. DRC, LVS, the spiral rows and the driver rows all pass, because L comes from a formula and R from the winding alone.
     - high
     - The vss ring is cut by a gap. The geometric check rejects every closed conductor loop around or under the winding on every metal layer, guard rings included, not only loops formed by strips.
     - Fixed with the spiral. The ring and its diffusion are cut at the south-west corner, and the shield check (``ormer_bridge/checks/shield_check.py``, cases in ``tests/test_shield_check.py``) rejects any hole in the nine conductor layers under or around IND and any loop that closes through vias, with a case for each layer.
   * - R2-4
     - With 8 nH, L_F carries about 19 mA into clk just after clk rises (1.2 V × 500 ps / (4 × 8 nH)). If park cuts the pulse there, Mp1 turns off while Mn1 waits for a bypass, because Mp3's gate is the high clk, and clk climbs about 6 mV/ps into 3 pF, past 1.1·VDD in about 20 ps. A restart bench that stops at a harmless phase still passes.
     - high
     - The restart bench sweeps every allowed stop phase and several stop lengths, from the shortest allowed, and prints the highest load voltage from stop rising to steady clocking. The port table states the minimum stop length.
     - The restart bench at every corner holds stops of one period at both ends of the window, one of four periods and one from an operating point with ``stop`` high, and ``make sweep`` restarts at every allowed phase after stops of 1, 2, 4 and 16 periods; both print the highest load voltage. The shortest stop (one period) is in the port table. overshoot_restart is missed at every corner (1.135 to 1.170·VDD), so the row stays in ``signoff/pending`` as review:restart_stop_phases beside overshoot_restart.

Review of the driver stage
--------------------------

A reading of the specification, the plan and the next four parts (repairs, the driver's
schematic, the K and helper study, stopping and restarting) gave five cases. Two were shown with
throwaway sign-off configurations, the others by counting and by the load's own figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DS-1
     - A fault that voided one corner's run while the other corners printed 1014.7 and 979.6 mV against a 500 mV bound was answered "no item went from pass to fail (1 of 3 runs gave no value)". With Mns at a tenth the restart symptom is a partial clk pulse, which would void a bench that stops at it; with Mph at a twentieth a skipped edge would hide a header drop that is still defined.
     - high
     - Benches print every figure they can and never void their own run. Counts of misbehaviour (edge_errors, false_pulses, powerup_pulses) go to binding rows of the project's own, held to 0.
     - Every bench prints every figure it can and never voids its own run. The steady bench counts wrong edges (edge_errors), the gating bench cut or extra pulses after stop (stop_pulses), the restart bench false or partial pulses (false_pulses) and the contract bench pulses at power-up (powerup_pulses), each a binding row of the project's own held to 0 in ``signoff/clock_driver.toml``. The two fault entries of mns_tenth and the one of header_twentieth run those benches (``signoff run signoff/clock_driver.toml``).
   * - DS-2
     - Six corners by 8 gating cases, 6 by 16 restart cases, and two mns_tenth entries each rerunning the sweep come to about 163 CPU-minutes at half a steady run per case (283 at a full one), against a budget of 100.
     - high
     - CI runs a fixed list of about four cases per bench and corner (the sweep's worst, the shortest and the longest stop). The full sweep runs outside CI and sets that list, and the budget is a table in the driver's document.
     - CI runs four gating and four restart cases per corner, chosen from ``make sweep``, and the budget is a table in "Clock driver", section "Budget": 21 CPU-minutes on the schematic. The extracted runs are estimated at 307 CPU-minutes, 177 after the cuts in cycles that the plan allows, so the budget stays open in ``signoff/pending`` (budget:extracted) until the driver's layout gives a measured extracted run.
   * - DS-3
     - The study chose sizes without Mns, which the stop transient later grows. At K = 0.25 the current into clk after stop is about twice that at K = 1, and the study shrinks Mn1, so Mns may grow from 250 to 500 to 1000 um, adding 0.13 to 0.40 pF to clk and 2 to 5 ps to a 49 ps edge.
     - medium
     - The study sizes Mns for each K from one stop transient at the worst phase at slow_hot and ranks the point with that Mns in place, keeping an edge margin for layout.
     - ``make study``: for each K and C_G group the study sizes Mns from a stop transient at the worst allowed phase at slow_hot, and ranks the point with that Mns on clk ("K and helper study", its Mns table). The chosen point carries 700 um of Mns.
   * - DS-4
     - Signoff records a figure only through a row. A ``[[goal]]`` on a bench figure gives "this run measured no figure", and a bench that no row reads is not run, so the locked goals could never be recorded and a contract bench would never run.
     - medium
     - The goals became stretch rows of the locked limits (saving_matched_2g, inner_peak_gating, inner_peak_restart, and jitter of the oscillator; saving_matched_1g on SKY130), and the contract bench gets rows of the project's own.
     - The locked limits hold the stretch rows, ``signoff lock`` passes, and the contract bench runs through rows of the project's own: powerup_pulses (binding, 0 at every corner) and frozen_current (stretch, no bound, 38.9 to 113.8 mA). inner_peak_gating and inner_peak_restart are printed by the gating and restart benches.
   * - DS-5
     - The extracted sink load reads 2.254 pF and the schematic 2.465 pF, because Magic writes ``pre_layout=0``. With one sink NMOS removed the schematic reads 2.167 pF and the extracted cell 1.952 pF, so a single window wide enough for both intact views lets the damaged schematic through.
     - medium
     - Each view has its own hand figure, from single-device runs with that view's ``pre_layout``, and a window of 5 % around it. ``make load`` measures both views.
     - ``make load`` and ``tests/test_load_cap.py``, which removes one sink NMOS from each built netlist (both fail) and checks each window just inside and just past its edges.

Review of the simplified arrangement at the study's point
---------------------------------------------------------

The K and helper study moved the driver to the reference's Fig. 1 arrangement (int drives
leg 1, no ZVS helpers) with a 5.6 nH spiral, leg 2 at twice its starting size, 30 pF of
C_G and 700 um of Mns, which the plan had kept as a study variant. A reading that had no
part in the study hunted faults of that change on the schematic: the steady bench with
device currents, the study's stop deck at six phases and three corners, an operating point
with stop high, and a restart made by hand from the stop deck (stop high for 5 ns, then
released). Only a fault shown with a failing case is entered.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SA-1
     - Released at phase 0.0 of clk_in after 5 ns of stop, the load reaches 1.150·VDD at fast_cold and 1.123·VDD at fast_hot, past the 1.1·VDD of overshoot_restart, and vg reaches 1.164·VDD. Released at phase 0.2 the load reaches 1.183·VDD. Mph, Mns and park are released together from one stop buffer, so the chain restarts on a rising vg with 30 pF of C_G, and the first L_F current (61 to 76 mA, against 29 mA in steady state) is pushed back into vg.
     - high
     - The planned sense on vg holds park and Mns until vg is back near vdd and releases them after a bounded delay, and the restart bench holds the fast corners in its fixed list. A slower header turn-on follows if the overshoot remains.
     - The restart bench at every corner (overshoot_restart and inner_peak_restart). With the sense on ``vg`` built, the load still reaches 1.135 to 1.170·VDD and ``vg`` 1.235·VDD, because L_F's current grows from the moment ``vg`` is up until ``int`` first falls. "Clock driver", section "Restart overshoot", records six attempts on the wake and the release and three on the parked state. The hold of direction A, with ``int`` and ``clk`` both low while ``vg`` comes up, meets the peak at every corner (``make restart_study``) but still gives partial pulses at slow_hot and costs 52 % of power at typical, so the design file keeps the ramp and overshoot_restart stays in ``signoff/pending`` with its figures.

The same reading found nothing for crowbar current between Mp1 and Mn1 (at most 0.25 pC
per cycle, at fast_hot, 2 to 4 % of Mn1's charge), steady overshoot (1.026·VDD at the load,
1.040·VDD on int), the stop transient (settle at most 0.536 ns, no recrossing, inner nodes
at most 1.039·VDD), the stopped current (32.2 uA at fast_hot, of which Mph 29.6 uA), the
header drop (17.3 mV at slow_hot) or the duty (49.4 to 50.7 %). After stop, int falls to
-0.91 V at fast_cold and forward-biases Mn2's drain junction. No limit of the plan bounds
an inner node from below, so this is not entered as a fault. The mismatch samples were not
rerun in this reading, and the restart was not run on the earlier ZVS point.

Review of the hold restart
--------------------------

The hold restart (``restart = "hold"`` in the generator, direction A of "Clock driver",
section "Restart overshoot") gives the chain a parked state with ``int`` and ``clk`` both low
and gives Mp1 a gate node of its own. A reading that had no part in it was given the plan's
driver, stop and specification sections, the template's hold blocks, the size checks and
the candidate patch ``design/sg13g2/restart/a_hold.patch``, and hunted faults with the
restart bench at four corners and the gating bench at two, with extra probes. The design
file does not take the hold, so no fix below is in the signed-off block. The fix column
says what the hold would need before it could be taken, and the last column what covers
the case now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RA-1
     - The latch that opens ``gp``'s pass sets only on the second high phase of ``int`` at slow_hot (870 ps after ``int`` first rises), so Mp1 stays off for the first two rises and L_F alone lifts ``clk`` to 0.83 and then 0.79 to 0.80·VDD. A second pulse at 0.793·VDD is a partial pulse (false_pulses). At typical and typical_low the pass opens 50 to 158 ps after ``int`` has fallen.
     - high
     - None in the design file. The hold would need the latch set from ``a`` falling or sized for speed (its set gate is a minimum gate with a fan-out of about seven).
     - ``make restart_study`` (10 partial pulses over 40 cases at slow_hot, ``doc/clock_driver_restart.rst``), and overshoot_restart and false_pulses in ``signoff/pending``.
   * - RA-2
     - With ``stop`` 120 ps after the rise of ``clk_in`` at slow_hot the park latch closes with ``park`` at 0.56 to 0.65 V, so Mns stays off and ``clk`` recrosses VDD/2 with a peak of 0.553·VDD (gating_recross). The patch's larger park gate and the hold's gate on ``park`` load the unchanged park latch.
     - high
     - None in the design file, whose park gate is unchanged and whose gating sweep has no recrossing. The hold would need a buffered copy of ``park`` for the park gate.
     - The review's gating run only. ``make restart_study`` runs no gating case, so the hold's gating is not covered by any kept run.
   * - RA-3
     - The stopped current of the hold is 51.0 uA at fast_hot against 50 uA: 3.5 uA more from Mph at 2800 um and 6.0 uA from the leakage of the hold's wide drivers on ``vdd``.
     - high
     - None in the design file (41.4 uA, sign-off run). The hold would need its drivers sized for their static loads or given longer channels, and Mph kept at 2500 um.
     - The review's gating run only; the design file's stopped_current is a sign-off row.
   * - RA-4
     - ``hold`` falls while ``clk_in`` is low at every corner run, so the delay never shortens the first high phase of ``int``, the first pulse is the highest of the restart (1.069·VDD at fast_cold against 1.030 in steady clocking), and the release costs one period more.
     - medium
     - The hold would need its release clocked by ``clk_in`` at a fixed phase. The description in "Clock driver" now says what the delay does in the runs.
     - ``make restart_study`` (restart peak per corner).
   * - RA-5
     - At fast_cold ``hold`` falls within about 10 ps of ``p`` rising, and ``s1`` bumps to 0.195 V. A longer high phase of ``clk_in`` or mismatch could turn that into a runt while Mns is still on.
     - medium
     - The clocked release of RA-4 removes the race.
     - Not covered; no bench varies the input's duty cycle.
   * - RA-6
     - ``gp`` is held only by the 10 um PMOS while the pass is shut, and the edges of ``clk`` couple it to 1.22 to 1.29·VDD. The restart and gating benches write only ``vg`` and ``int``, so inner_peak_restart cannot see it.
     - medium
     - The hold's benches would need ``gp`` and ``hold_g`` in their waveforms, and RA-1's fix shortens the time ``gp`` floats.
     - Not covered while the hold is not taken; the design file has no ``gp`` in the simplified arrangement.
   * - RA-7
     - Mns waits for ``hold`` through a NOR3 with three 9.2 um PMOS in series, and at slow_hot it clears the first rise by only 100 ps.
     - medium
     - The hold would need ``hold``'s PMOS next to the NOR3's output, or wider ones, and a restart run at ss, 1.08 V and -40 C.
     - Not covered.
   * - RA-8
     - The NMOS that pulls ``s1`` low for ``hold`` is 4 um against the 660 um input of S2, so in a one-period stop ``s1`` sits at 0.42 V for about 400 ps and S2 and leg 2 conduct through. No row fails.
     - medium
     - The hold would need ``s1_hold``'s NMOS at least as wide as S1's, with a check of that ratio.
     - Not covered.
   * - RA-9
     - ``hold_g`` takes 270 ps to close after ``hold`` rises, and meanwhile the pass ties ``gp`` to ``int`` at -0.64 V, so Mp1 conducts against Mns and ``clk`` rises to 0.12·VDD. Gating still settles.
     - low
     - The hold would need the pass closed within one stage of ``hold``.
     - Not covered.
   * - RA-10
     - The hold's steady rows pass with little margin before extraction (header drop 24.6 of 25 mV, rise 47.0 of 50 ps at slow_hot), and about 4 pF of added switched capacitance accounts for its 12 mW.
     - medium
     - None in the design file. Recorded in "Clock driver", section "Restart overshoot".
     - ``make restart_study``.
   * - RA-11
     - The size checks let through sizes the template cannot use: more than two stages of ``hold_driver``, and the hold with ``release_on = "wake"``, where ``int`` could rise before ``vg`` is up. The latch's set gate has no size of its own, and no ratio is checked.
     - low
     - ``hold_driver`` must now list exactly two stages, and the hold with ``release_on = "wake"`` is refused. The ratio checks and a size for the set gate are not added while the hold is not taken.
     - ``tests/test_restart_directions.py``.
   * - RA-12
     - At slow_hot the first full pulse of the hold comes about nine periods after ``stop`` falls, so the restart bench's ten periods see only one or two full pulses after it, and a fault on a later pulse would be missed.
     - low
     - The hold would need a longer window (after_periods) and its latency in the port table.
     - ``make restart_study`` counts the late edges (36 at slow_hot).
   * - RA-13
     - When Mph turns on after a stop at fast_cold, ``vdd`` rings and ``vg`` peaks at 1.226·VDD. This comes from the header and the decaps, which the hold does not change apart from Mph's width.
     - low
     - None. The design file's ``vg`` reaches 1.235·VDD at fast_cold on restart for the reason of the restart overshoot, recorded in inner_peak_restart.
     - inner_peak_restart (stretch) in ``signoff/pending``.

RA-1 to RA-9, RA-12 and RA-13 were shown by the reading's runs, RA-10 rests on the study's
figures and the netlist, and RA-11 on reading the checks. The reading did not run power-up,
a frozen ``clk_in``, the steady and saving benches, the fast_hot and typical_high restarts or
the crossings. Two stops raised again before the restart had finished gave no false pulse.

Drive of the inputs
-------------------

A case with the inputs driven more weakly than in the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IN-1
     - At slow_hot a 4 / 9.2 um inverter on ``stop`` fails gating_settle late in the window, and a 2 / 4.6 um one on ``clk_in`` skips edges.
     - medium
     - None. Port tables state the assumed drive.
     - Hand probes, not kept.
