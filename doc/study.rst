K and helper study
==================

The study chooses L_F, the sizes of both legs and the ZVS helpers of the clock driver at
schematic level, with the pi model of every spiral it tries, so that the steady bench meets
the binding rows at the hardest corners with the least supply power. It ranked first the
simplified arrangement (the reference's Fig. 1, where ``int`` drives leg 1) with the spiral
of K = 0.7, leg 1 at its starting size, leg 2 at twice its starting size, 30 pF of C_G and a
700 um Mns. That point draws 22.70 mW at 2 GHz against 10.54 mW for the FO4 reference chain,
so it saves -115.3 % against the FO4 chain and 14.5 % against the matched chain. The 15 %
stretch saving against the FO4 chain is out of reach by 130 points, for the reasons given
under `Saving`_ below.

Every table and figure on this page comes from one run of ``make study``, which runs
``python3 -m ormer_bridge.studies.k_study`` into ``build/study`` and writes
``doc/study_results.rst`` and ``doc/study_power.png``, and then the supply sweep of the
driver's document at the sizes of the design file. The study is not run in CI.

Method
------

A point of the study is an arrangement, a value of K = L_F / L_0 with L_0 = 8.03 nH (the
primitives' sign-off spiral), a scale of leg 1 and leg 2 from the plan's starting sizes
(Mn1/Mp1 500/1150 um, Mn2/Mp2 125/290 um), a bypass share in the zvs arrangement, a C_G and
an Mns. The gate drivers of the zvs arrangement keep their starting share of leg 1 and
scale with it, and each bypass is its share of its helper. S2 is a third of the gate width
on node ``a`` and S1 a third of S2, in both arrangements. Every other size (park gate and
latch, stop buffer, Mph, C_F, the spiral's shield) comes from the design file.

**Spirals.** For each K the spiral chooser (``ormer_bridge.studies.spiral_choice``) searches
1 to 10 turns, widths of 4 to 20 um and spaces of 3 and 4 um. For each it bisects the outer
diameter on the kit grid to the current-sheet inductance nearest K L_0 and keeps the
geometries the spiral generator can draw within 5 % of it and within the plan's area budget
of 0.15 mm² (keep-out and shield ring included). It picks the one of least area times the
square of its DC resistance, so that a per cent of resistance weighs as two per cent of area,
since the spiral's loss goes with its resistance and its area only has to fit the budget.
Each chosen spiral gets its own pi model with the skin-effect ladder fitted to the filament
solve of its winding (``ormer_bridge.models.spiral``). A K that no drawable spiral reaches is
refused with an error.

.. include:: study_results.rst
   :start-after: .. study-spirals
   :end-before: .. study-phases

The model's series inductance must stay within 3 % of its 2 GHz value from DC to 4 GHz. Only
the spirals of K = 2 and 4, with narrower windings, hold that in every style. The wider
spirals of K = 0.25 to 1.4 rise 3.6 to 4.1 % above their 2 GHz value towards DC in the bcs
style, and the 15 um spirals of K = 0.35 and 1 by 3.3 and 3.2 % in the typical style too.
The chosen spiral (K = 0.7) stays within 3 % of its 2 GHz value from 0.5 GHz up and lies
3.95 % above it at DC in the bcs style. The clock's fundamental and harmonics lie at 2 GHz
and above, so the study uses these models as they are, and says so under `What the study
leaves open`_.

**Corners and rows.** A point passes when the steady bench meets rise, fall, duty,
overshoot and edge_errors at slow_hot, fast_cold and ss_cold, and header_drop at slow_hot.
ss_cold is the study's own corner (ss, 1.08 V, -40 °C, wcs), which CI does not run. The edge
rows are held at 47.5 ps, 2.5 ps (5 %) under the specification's 50 ps, for the driver's own
wiring after layout. The plan's example of 45 ps could not be kept: once Mns is sized for the
stop, no point of the study came under 45.5 ps at slow_hot, and that one (K = 0.5) missed
the rise at ss_cold (see `Pass map`_). The layout must keep the wiring from the driver to the
load's mesh within those 2.5 ps. The load itself should not eat into them, since the load
measure gives 2.254 pF for the extracted load against 2.465 pF for the schematic (review
DS-5).

**Stop transient and Mns.** Mns is part of each point (review DS-3). The study's stop deck
(``ormer_bridge.studies.stop``) lets the driver clock for four periods at slow_hot and raises
``stop`` once, through the stop path the schematic has today (stop buffer, park latch and
gate, Mph off, Mns on), and reads the gating rows from ``clk``: settle from the 50 % point of
``stop`` to the last time ``clk`` is above 0.2 VDD, and the crossings of VDD/2 after ``clk``
first falls below 0.2 VDD. The park latch is open while ``clk_in`` is high, so the gater may
raise ``stop`` only in that half period, which holds the phases 0.75, 0.875, 0 and 0.125 of
the bench's period. At the smallest K and Mns, the worst of them is the one of longest settle
among the phases with no recrossing. Where a phase shows recrossings even there, they come
from runt pulses that the park path lets through while the rail is still up, which Mns
cannot mend, and those are left to the gating work. Mns is then the least width of the
ladder 250, 350, 500, 700, 1000, 1400 and 2000 um that settles ``clk`` within 0.8 ns (20 %
under the row) with no recrossing at that phase, found by bisection with three transients
for each arrangement, C_G and K. Mns grows with C_G and, apart from K = 0.25 with 8 units, falls with K,
because the energy of C_G empties through L_F into ``clk`` once Mph is off. Every point of that arrangement, C_G
and K carries that Mns, with its drain on ``clk``.

.. include:: study_results.rst
   :start-after: .. study-phases
   :end-before: .. study-mns

.. include:: study_results.rst
   :start-after: .. study-mns
   :end-before: .. study-settings

**Chain taper and C_G.** At K = 0.7 with the starting leg 1 and twice the starting leg 2,
a chain taper of four cost 2.7 ps of rise at slow_hot against a taper of three, so every
point uses three. C_G carries the edge currents past Mph (review DR-8). Raising it from 8 to
24 units (10 to 30 pF) keeps ``vg`` above 1.013 V instead of 0.994 V at the rising edge and
shortens the rise by 1.5 ps, but it needs 700 um of Mns instead of 350 um. With 16 units and
the 350 um of Mns that suits 8 units, ``clk`` settled only after 1.05 ns. So the simplified
arrangement runs with C_G of 8 and of 24 units, each with its own Mns, and the zvs
arrangement with 8 units.

.. include:: study_results.rst
   :start-after: .. study-settings
   :end-before: .. study-pass-map

**Plan.** The coarse grid runs at slow_hot: every K with leg 1 at 0.2, 0.5 and 1.0 of its
starting size; in the simplified arrangement with leg 2 at once and at twice leg 1's scale
(a fan-out of four and of two into leg 1's gates) and C_G of 8 units, and at twice with 24
units; in the zvs arrangement with leg 2 at leg 1's scale and leg 1's scale at 0.2 and 1.0,
and bypasses of 2, 0.5 and 0.1 times their helpers, from strong to weak. A simplified group
in which no scale passes at slow_hot runs 1.2, 1.4 and 2.0 in turn until one does. Two
scales then split the step from the largest failing to the smallest passing scale. The two
smallest scales of each group that pass at slow_hot run at fast_cold and ss_cold, and two
more where neither passes everywhere. Every point that passes everywhere runs the saving
bench at typical, which gives the driver's power at 2 and 1.5 GHz with the FO4 reference
and the matched chain beside it, each on its own load. The best point of each arrangement and
K, or where none passes the point nearest to passing (fewest missed rows at slow_hot, then
the least edge excess), runs a loss deck at typical, and so does a fixed-size point at every
K for equation (3). The first point of the ranking finally runs the stop transient at all
four phases.

.. include:: study_results.rst
   :start-after: .. study-runs
   :end-before: .. study-spirals

Runs are ngspice runs of one thread each, four at a time (``STUDY_JOBS``), with a limit of 400
that stops the study when the plan would pass it. Each run writes its figures to
``figures.txt`` in its folder under ``build/study/points``, and the study reads every figure
back from those files. A run that crashed, or left a result file missing or garbled, stops
the study with the run's name. It is never skipped, and never taken as a failing point.
``build/study/manifest.json`` lists every run and ``build/study/summary.json`` every figure.

Pass map
--------

Each cell gives the driver's power at typical and 2 GHz where the point passes every row
(``ok``), ``SH ok`` where it passes at slow_hot and did not run at the other corners, and
otherwise its first missed row with the corner (SH slow_hot, FC fast_cold, SC ss_cold) and
the number of further misses. Columns are leg 1's scale.

.. include:: study_results.rst
   :start-after: .. study-pass-map
   :end-before: .. study-corners

Only K = 0.7 passes. The rise at slow_hot decides almost everywhere. Along each group it
falls as the legs grow to their starting sizes and a little beyond, and at most K it grows
again towards twice them. Its least value lies under 47.5 ps only at K = 0.5 and 0.7, and at
K = 0.5 the rise at ss_cold then misses (51.5 to 56.1 ps). With the starting fan-out of four
into leg 1 no point came under 50.48 ps. In the zvs arrangement no point came under 77.9 ps:
the turn-on side of each gate driver passes through the helper and its bypass, so ``gp`` and
``gn`` slew slowly at slow_hot, and weaker bypasses only lengthen the dead time (131.6 ps at
best with bypasses of 0.5, and no edge finished within half a period with 0.1).

The rise at slow_hot is set at its top. At the chosen point ``clk`` crosses from 10 to 80 %
in 36 ps and takes another 10 ps for the last tenth. Its 90 % level (0.972 V) lies only
89 mV under the average of ``vg`` (1.061 V, 17 mV under ``vdd`` across Mph), and ``vg``
dips by a further 48 mV while the edge draws its charge from C_G and through Mph. A larger leg
draws more charge and dips ``vg`` further, which is why the rise grows again past the
starting sizes.

Best point of each K at the three corners
-----------------------------------------

Rise, fall (ps) and duty (%) of the best point of each arrangement and K, or of the nearest
miss where none passes. A blank corner did not run.

.. include:: study_results.rst
   :start-after: .. study-corners
   :end-before: .. study-ranked

Ranked points
-------------

Power of the passing points at typical, with the FO4 reference and the matched chain from
the same run of the saving bench. The matched chain follows the point's own chain and leg 1.

.. include:: study_results.rst
   :start-after: .. study-ranked
   :end-before: .. study-losses

The second point (C_G of 8 units, 350 um of Mns, legs 6 % larger) draws 0.63 mW more at
2 GHz but 0.51 mW less at 1.5 GHz. The ranking is at 2 GHz, the driver's clock.

Where the power goes
--------------------

The loss deck is the steady deck at typical with every transistor's four terminal currents
and every node of the driver saved. A device's loss is the average over the measured periods
of its terminal currents times their node voltages (the kit's PMOS models give their
terminal currents with the opposite sign, which the study turns round), the spiral's is its
series current times the voltage from ``int`` to ``clk``, and the load's is ``clk`` times the
load's current. The rest is the supply's power less all of these, and stays within 0.9 mW in
the simplified arrangement and 1.4 mW in the zvs one; it holds what the terminal currents of
the devices' charge models and the decaps do not show. The Mp2 and Mn1
columns are the drain-current integrals per cycle of the reference's Figs. 6 and 7: Mp2's
net charge into its drain (positive when charge goes back to ``vg``), the part of it that goes
back, and Mn1's charge to ground. All figures in mW unless marked.

.. include:: study_results.rst
   :start-after: .. study-losses
   :end-before: .. study-hand

At the chosen point the bridge switches take 13.5 mW and the chain 6.0 mW of the 22.7 mW.
The bridge switches dissipate the charging of ``clk`` (load, leg 1's and Mns's drains,
3.75 pF) and of ``int`` (leg 1's gates, leg 2's drains and half of the spiral's C_ox, 3.4 pF),
and the chain that of node ``a`` (leg 2's gates and S2's drains, 1.6 pF) and of its own
stages. No charge goes back to the rail through Mp2 at any K, so the energy return of the
reference's Fig. 6 does not happen here. What the inductor saves, 3.9 mW against the matched
chain, comes from moving ``clk`` and ``int`` ahead of their switches. The spiral itself
takes 1.1 mW and Mph 0.5 mW. In the zvs arrangement at its starting legs the gate drivers and
helpers alone take 9.8 to 10.2 mW, about the whole FO4 chain's power.

The small-K direction
---------------------

The direction the plan asked to test is that of an inductor current large enough to move
``clk`` and ``int`` across the supply in the dead time (small K, weak bypasses), so that
both legs can shrink. The hand estimate below takes equation (3) with alpha at zero, that is
the inductor making the whole edge, the conduction loss of the triangular current in the
spiral's resistance at 2 GHz and the switches of legs scaled from the start, and the gate
energy of both legs with a third more for the chain. ``edge by L_F`` is the time the peak
current alone takes to swing the clock net (2.42 pF of load and leg 1's drains) through 80 %
of 1.2 V.

.. include:: study_results.rst
   :start-after: .. study-direction
   :end-before: .. study-check

Even at K = 0.25 the inductor alone would take 59 to 66 ps for an edge, and there its
conduction loss alone, 10 to 13 mW, is as large as the whole FO4 chain, because the small
legs' switches add their resistance to the spiral's; at a fifth of the starting legs the
current is no longer a triangle. Where the conduction loss is small (K of 1 and more) the
inductor alone takes 176 ps and more for an edge, so leg 1 must make it. The hand estimate's
best case, alpha at zero, comes under the FO4 chain's 10.5 mW only where the inductor alone
would take 100 ps or more for an edge.

The simulations bear this out. In the zvs arrangement with the weakest bypasses (0.1) every
point from K = 0.25 to 4 and leg scales of 0.2 and 1.0 missed rise, fall and the edge count
at slow_hot, and most of them duty too: the helpers hold the leg-1 switches off until ``clk``
has moved, the inductor current cannot move the 3.8 pF clock net within the edge, and ``clk``
stalls (250 ps, the bench's figure for an edge that does not finish in half a period). With
bypasses of 0.5 the rise took 131.6 ps at best, and did not finish at the small legs. In the simplified arrangement the small legs miss the rise
row at every K (at least 61.6 ps at leg scale 0.5 and 124 ps at 0.2).

ZVS on leg 2 was not simulated, because the hand estimate says it cannot pay. In the zvs
arrangement ``int`` carries only leg 2's drains and half of the spiral's C_ox (0.23 and
0.12 pF), whose whole switching power is 1.0 mW at 2 GHz, while gate drivers with helpers
for leg 2 at a quarter of leg 1's would take about 2.9 mW. In the simplified arrangement
``int`` carries leg 1's gates (3.3 pF); at K = 0.7 the inductor's 23 mA peak would take about
170 ps to swing it, and the edge of ``int`` is the edge of ``clk``.

Equation (3) against simulation
-------------------------------

Equation (3) of "A 4 GHz Non-Resonant Clock Driver With Inductor-Assisted Energy Return to
Power Grid" (Section IV) against the simulated supply power at typical and 2 GHz, over K at
fixed sizes: the chosen point's sizes in the simplified arrangement, the starting legs with
bypasses of twice their helpers in the zvs arrangement, each with its K's Mns. C_clk is the
load's measured charge per cycle over VDD plus leg 1's and Mns's drains (and the helpers'
gates in the zvs arrangement), alpha is Mn1's charge in the half period around each falling
edge over C_clk VDD (taken as 1 where it is above 1), and R_eq is the spiral's resistance at
2 GHz plus the average on-resistance of the two switch pairs. This is a comparison, not a
pass mark.

.. include:: study_results.rst
   :start-after: .. study-hand
   :end-before: .. study-minima

.. include:: study_results.rst
   :start-after: .. study-minima
   :end-before: .. study-direction

.. figure:: study_power.png

   Supply power at typical and 2 GHz over K at fixed sizes, simulated and from equation (3),
   with the FO4 reference and 15 % under it (``make study``, which runs ``python3 -m
   ormer_bridge.studies.k_study``). Filled markers pass every row.

Equation (3) falls with K in both arrangements, since its conduction term falls and alpha,
taken from each simulation, changes little, so its minimum lies at K = 4. The simulated
power has its minimum at K = 0.35 in the simplified arrangement and at K = 0.7 in the zvs
one. Equation (3) counts the stages before leg 1 as an FO4 chain, a third of C_clk, while
the driver's ``int`` alone is nearly as large as its clock net, so it stays 0.7 to 15 mW
under the simulation in the simplified arrangement and 15 to 21 mW in the zvs one. Its minimum is therefore no guide to K here, and the rows, not the power,
decide K.

The chosen point
----------------

``design/sg13g2/clock_driver.toml`` holds the first point of the ranking, with the reason
beside each size.

==================  ===========================  =====================================================
Item                Size                         Reason
==================  ===========================  =====================================================
arrangement         simplified                   no zvs point rose faster than 77.9 ps at slow_hot
L_F                 5 turns of 12 um, 3 um       K = 0.7 (5.62 nH), the only K at which a point met
                    space, 257.45 um outside     every row; 0.085 mm², 3.03 ohm DC
Mn1 / Mp1 (leg 1)   500 / 1150 um                the smallest that meets rise at slow_hot here
                                                 (0.79 of it gave 49.8 ps)
Mn2 / Mp2 (leg 2)   250 / 580 um                 a fan-out of two into leg 1; four never came under
                                                 50 ps at slow_hot
S1, S2              27.9 / 64.3, 83.8 / 192.8    a taper of three from node ``a``
C_G                 2 x 12 units, 30 pF          1.5 ps of rise against 8 units
Mns                 700 um                       least settle within 0.8 ns at the worst phase
==================  ===========================  =====================================================

The first point's stop transient at slow_hot, at every phase the park latch allows:

.. include:: study_results.rst
   :start-after: .. study-check

``clk`` settles within 0.58 ns with no recrossing, and the inner nodes stay under 1.05 VDD.
``signoff run signoff/clock_driver.toml`` at these sizes meets every row it measures on the
schematic at every corner; the driver's document gives its table. The supply sweep at these
sizes:

.. include:: clock_driver_supply.rst

.. figure:: clock_driver_supply.png

   Power of the three circuits and the saving against the matched chain at 2 GHz, typical
   process, at the chosen point (``python3 -m ormer_bridge.studies.supply_sweep``, run by
   ``make study``).

Saving
------

At the chosen point the driver draws 22.70 mW at 2 GHz and 16.24 mW at 1.5 GHz, typical.
Against the FO4 reference chain (10.54 and 7.93 mW) that is a saving of -115.3 % at 2 GHz
and -104.7 % at 1.5 GHz, 130 and 120 points short of the 15 % stretch rows. Against the
matched chain, the same chain and leg 1 without the inductor (26.55 and 19.87 mW), it saves
14.5 % at 2 GHz and 18.3 % at 1.5 GHz. These are the figures of the saving bench in the
study and in ``signoff run signoff/clock_driver.toml``.

The 15 % is missed because of the edge rows, not the inductor. To make 50 ps edges at
slow_hot into the 2 pF load, leg 1 needs 1650 um of gate, 4.3 times the FO4 chain's last
stage (380 um), and leg 2 twice its starting size. So the driver switches about 2.5 times the
capacitance of the FO4 chain: 3.75 pF on ``clk``, 3.4 pF on ``int``, 1.6 pF on node ``a`` and
the chain before it, against about 3.7 pF for the whole FO4 chain (its power over VDD² f). The inductor gives back 3.9 mW of that, the
saving against the matched chain. To save 15 % against the FO4 chain the driver would have
to draw under 9.0 mW, less than its clock net alone takes at alpha of 0.9 (about 10 mW).

What the study leaves open
--------------------------

* The edge margin for layout is 2.5 ps, not the 5 ps the plan suggested; the driver's
  layout has to keep its wiring to the load within it.
* The pi models of the spirals of K = 0.25 to 1.4, the chosen one included, rise up to
  4.1 % above their 2 GHz inductance towards DC in the bcs style, past the model's 3 %.
* Mns was sized against the stop path of today's schematic. At some allowed phases that path
  lets a runt pulse through while the rail is still up; those recrossings are left to the
  gating work, and the gating and restart benches must confirm Mns.
* The worst stop phase was taken at the smallest K and Mns and used for every K; the chosen
  point's own transient at all four phases settles within 0.58 ns.
* ss_cold and the 47.5 ps edge limit are the study's own; CI holds the rows at 50 ps at its
  six corners.
