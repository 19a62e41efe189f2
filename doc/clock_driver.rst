Clock driver
============

The clock driver is an inverter chain whose last two stages form a full bridge. Leg 2
(Mn2/Mp2) drives the internal node ``int``, leg 1 (Mn1/Mp1) drives the clock node ``clk``, and
the spiral L_F joins the two. The nodes switch in antiphase, so L_F sees about ±VDD and carries
a triangular current. On each edge that current moves ``clk`` and ``int`` ahead of the
switches that take them to their rails. The scheme is that of "A 4 GHz Non-Resonant Clock
Driver With Inductor-Assisted Energy Return to Power Grid" (Section III). The generator draws
both of its arrangements: the simplified one of its Fig. 1, where ``int`` drives leg 1, and
the ZVS-enhanced one of its Fig. 4, where gate drivers with helpers drive leg 1. The K and
helper study (``doc/study.rst``) chose the simplified arrangement and every size below.

Every size comes from ``design/sg13g2/clock_driver.toml``. ``make benches`` renders the
schematics ``build/cells/clock_driver.spice``, ``reference_chain.spice`` and
``matched_chain.spice``, the model of L_F (``build/models/clock_driver/inductor2.spice``), and the
bench decks in ``build/benches``. The cells have no layout yet, so sign-off holds every row to
the schematic.

Operation
---------

``clk_in`` passes the park gate, S1 and S2 to node ``a``, which drives leg 2. Leg 2 drives
``int``, and ``int`` drives the gates of leg 1. The park gate, S1, S2 and both legs each
invert, so ``clk`` is the complement of ``clk_in`` (the latency is 224 ps at typical and 318 ps
at slow_hot, from the steady bench). While ``int`` is high and ``clk`` low, the current in L_F grows from ``int`` to
``clk`` through Mp2 and Mn1. When ``int`` falls, that current keeps flowing out of ``int`` and
into ``clk``, so it helps Mn2 pull ``int`` down and lifts ``clk`` ahead of Mp1. The falling
edge mirrors it. With L_F at 5.6 nH the peak current is about 23 mA at typical.

In the ZVS arrangement (``arrangement = "zvs"``) node ``a`` also drives two gate drivers of
leg 1. Each has a direct side and a side through a helper. When ``a`` rises, ``gn`` falls
directly and turns Mn1 off, while ``gp`` falls through Mn3, whose gate is ``clk``, so Mp1
turns on only as the inductor lifts ``clk``. When ``a`` falls, ``gp`` rises directly and turns
Mp1 off, while ``gn`` rises through Mp3, whose gate is also ``clk``, so Mn1 turns on only once
the inductor has pulled ``clk`` down. A bypass device in parallel with each helper bounds the
dead time. In the study no point of this arrangement rose faster than 77.9 ps at slow_hot,
because the helper sides slew the leg-1 gates slowly there, so it is not signed off.

Stopping and restarting
-----------------------

All of the stop logic runs from ``vdd``, so it works while the gated rail ``vg`` is down. Its
job is to order three events on a stop (park the chain, turn Mph off, hold ``clk`` with Mns)
and to undo them on a restart without sending the load a pulse that ``clk_in`` did not send.

**Park.** The park gate ``p = NOR(clk_in, park)`` in front of S1 holds ``a`` low, ``int`` high
and ``clk`` low. ``park`` comes from a latch that is open while ``clk_in`` is high. Because
the driver inverts, ``p`` is low in that half-cycle whatever ``park`` does, so ``park`` can
never cut a pulse short. The latch's input ``rel`` is a NOR3 of the ``stop`` pin, the
inverted ready and the inverted wake, so a stop reaches ``park`` through two gates. A stop that
arrives while ``clk_in`` is low waits for the next rising edge of ``clk_in``, and the pulse in
flight completes.

**Header and discharge.** Mph turns off once ``park`` is set: its gate driver is an AOI22 and
two inverters, and the AOI22 also turns Mph off at once while ``stop`` is high and ``vg`` is
below an NMOS threshold, as at power-up. Two inverters after Mph's gate turn on a 200 um NMOS
from ``vg`` to ``vss``. It takes C_G's charge straight to ground. Without it, ``vg`` drained
through Mp2, L_F and Mn1 over about half a nanosecond, ``int`` rang down to -0.74 V, and Mp1
(gate on ``int``) turned on against Mns while ``vg`` was still at 0.5 V. At slow_hot that lifted
``clk`` to 0.24 V, past 0.2·VDD, 1.05 to 1.1 ns after the stop (hand probe).

**Mns.** Mns is on while ``park`` is set or ``vg`` is down. A 20 um NMOS with its gate on the
``stop`` pin clamps ``clk`` from the first few tenths of a volt of a power-up, before the
logic on ``vdd`` can turn Mns on. Without it the load's own ramping supply coupled ``clk`` up to
0.24·VDD at typical_low (contract bench by hand).

**Wake.** On a restart Mph must turn on at a known time before the first pulse, because from
the moment ``vg`` is up until ``int`` first falls the full rail lies across L_F and its current
grows by VDD/L_F, about 0.21 mA/ps. ``stop`` is therefore sampled at the rising edge of
``clk_in`` by a master-slave pair, and its output ``wake`` turns Mph on.

**Ready.** A sense on ``vg`` sets ``ready`` once ``vg`` is within a fixed fraction of ``vdd``:
a diode-connected PMOS sets a reference one threshold below ``vdd``, and a wider PMOS from
``vg`` with that reference on its gate lifts ``vs`` against a weak load. The sense is biased
only while the chain is parked with ``stop`` low and ``ready`` not yet set, so it draws nothing
while the clock runs or is stopped. ``ready`` passes a latch that is open while ``clk_in`` is
low, so the park latch only ever sees a settled value. ``park`` is released at the first rising
edge of ``clk_in`` after ``ready``, Mns turns off with it, and the first pulse follows the next
falling edge of ``clk_in``.

The table gives the restart's events after ``stop`` falls, for a stop of four periods 100 ps
after a rising edge of the ideal input (hand probe of the schematic, ``build/probe``, not kept).

==============================  =========  ==========  =========
Event, ps after ``stop`` falls  typical    slow_hot    fast_cold
==============================  =========  ==========  =========
``wake`` rises                  606        830         541
Mph's gate at VDD/2             780        1185        663
``vg`` at 0.9·VDD               982        1447        822
``ready`` set                   1105       1707        890
``park`` released               1551       2242        1017
first ``clk`` rise              1796       2939        1338
L_F current at that rise        82 mA      49 mA       94 mA
==============================  =========  ==========  =========

.. figure:: clock_driver_stop.png

   A stop at slow_hot 0.2 ps after ``clk_in`` rises, and a restart at typical after a stop of
   four periods at 0 ps, from the sign-off run of ``signoff/clock_driver.toml``
   (``python3 -m ormer_bridge.studies.stop_plot --gating build/signoff/clock_driver/spec/gating/slow_hot
   --gating-case 1 --restart build/signoff/clock_driver/spec/restart/typical --restart-case 3
   --out doc/clock_driver_stop.png``).

Restart overshoot
~~~~~~~~~~~~~~~~~

The restart misses two binding rows on the schematic: the load reaches 1.11 to 1.17·VDD
(overshoot_restart, limit 1.1) and the restart bench counts one false pulse in most cases
(false_pulses, limit 0). Both come from one cause, which the simplified arrangement makes
hard to avoid. While the chain is parked, ``int`` is high and ``clk`` is low, so once ``vg`` is
up the full rail lies across L_F and its current grows by VDD/L_F, about 0.21 mA/ps at typical,
towards 90 to 120 mA through the 11 to 14 ohm of Mp2, L_F and Mn1. It grows until ``int`` first
falls, which is the sense delay, the wait for the park latch and the chain's delay of 200 to
320 ps after ``vg`` is up. The first rise then carries 50 to 95 mA against 23 to 29 mA in
steady clocking. Part of that current sags ``int`` through Mp2 before the chain's own edge
arrives, so Mp1 lifts ``clk`` about 200 ps early (the false pulse), and the rest is pushed
through Mp1 back into ``vg`` and C_G, which peak at 1.05 to 1.23·VDD (inner_peak_restart).

Removing the wait would need ``ready`` within about a quarter period of Mph turning on at
every corner, while at slow_hot ``vg`` alone takes 260 ps to reach 0.9·VDD after Mph's gate.
The first six attempts below changed the timing of the wake and the release, and none
changed the parked state:

======================================================  ============================  =======================
Attempt                                                 Worst load peak               False or partial pulses
======================================================  ============================  =======================
Mph, Mns and park from one stop buffer (review SA-1)    1.150 (fast_cold)             not counted
Header woken at ``clk_in``'s rise, sense of ``vg``,     1.156 typical, 1.206 after a  1 to 3 at 16 periods
ready straight into the park latch                      16-period stop (fast_cold)
Same, release gate upsized, Mph's gate slowed           1.175 (fast_hot)              1 to 3
Small soft header from wake, Mph at ready               1.153 (fast_cold), and no     runts
                                                        restart at slow_hot
Mns released only while ``clk_in`` is low               1.227 (fast_cold)             narrow first pulse
Design file (ready through a latch open while           1.170 (typical)               0 to 4 per corner
``clk_in`` is low), sign-off run
======================================================  ============================  =======================

The first five rows are hand probes of the restart (``build/probe``, not kept).

Two further directions were then built into the generator, each selected from the design
file, and compared at every corner with the steady bench and every restart case of
``make sweep`` (8 phases by 5 stop lengths, 40 cases per corner). Both are patches of the
design file in ``design/sg13g2/restart/``, and ``make restart_study`` gives the table
below.

**Release at wake** (``release_on = "wake"``, direction B). Park is released at the same
rising edge of ``clk_in`` that wakes Mph, without the sense of ``vg``, so ``vg`` rises only
during the half period before the first rise and L_F's ramp is shorter. The ramp then
depends on how fast ``vg`` rises, which differs by a factor of two over the corners. At
typical the load peaks at 1.053·VDD, but at the fast corners ``vg`` is up early and the
peak reaches 1.216·VDD (fast_cold), and five corners still count false or partial pulses.

**Hold** (``restart = "hold"``, direction A). From the fall of ``stop`` while parked until
a short delay after the release, S1 (now NOR(p, hold)) holds ``a`` high, so leg 2 holds
``int`` low while Mns holds ``clk`` low, and L_F carries nothing while ``vg`` comes up. The
delay was meant to shorten the first high phase of ``int``, so that the first rise would
start near the steady current. In the runs ``hold`` falls while ``clk_in`` is low, so the
first high phase is a whole half period from zero current and the first pulse is the
highest of the restart (review RA-4). Mp1 can no longer take its gate from ``int``, because a low ``int`` would
turn it on against Mns, so it gets a node of its own, ``gp``:

- an NMOS pass from ``int`` pulls ``gp`` down with ``int``, which L_F's current pulls down
  ahead of leg 2;
- an NMOS on ``a`` with a wide footer helps it, and a PMOS on ``a`` pulls ``gp`` up;
- while ``hold`` is set the pass and the footer are off and a 10 um PMOS holds ``gp`` at
  ``vg``;
- the pass opens again only once ``hold`` has fallen and ``int`` has risen after it (a latch
  of two NOR gates, reset by ``hold``), so ``gp`` cannot dip while ``a`` is still high.

Hand probes of three earlier forms of ``gp``'s driver (a NOR and inverter fork from S1, a
transmission gate from ``int``, and a NAND from ``a`` with a footer) gave rise times of 55
to 114 ps at slow_hot, because ``gp`` then lagged ``int`` by 40 to 80 ps. The pass from ``int``
keeps ``gp`` in step with ``int``'s fast fall. Two sizings of this form were run:

- with the chain at the design's sizes (``a_hold_chain_as_designed``), to measure what the
  override alone costs;
- with the front of the chain larger (park gate 12/46, S1 50/150, S2 200/460 um) and Mph at
  2800 um for the header drop at the higher current (``a_hold``).

.. include:: clock_driver_restart.rst

The rows of the design file repeat the sign-off run's figures (47.3 ps of rise at slow_hot,
1.170·VDD at typical), and its power at typical is within 0.5 % of the saving bench's 22.88
mW, so the study's benches and sign-off's agree. The false pulses are counted over the 40
cases, where sign-off runs four.

The hold removes the restart overshoot. With ``a_hold`` the load peaks at 1.032 to
1.073·VDD at five corners and 0.986·VDD at slow_hot, and those five corners have no false
pulse in any of the 40 cases. The override alone costs 17.4 ps of rise at slow_hot (64.7
against 47.3 ps), 9.3 mV of header drop there (26.6 mV, over the 25 mV row) and 34 % of
power at typical (30.9 against 23.0 mW). The cost is structural: Mp1's gate is about two
thirds of the gate width on ``int``, and in the simplified arrangement L_F's current moves
that charge on every edge, so once the gate leaves ``int`` its own driver must supply the
charge, and the chain in front of it must be larger for ``gp`` to fall with ``int``. With
that chain (``a_hold``) every steady row is met at every corner (rise 47.0 ps at slow_hot,
header drop 24.6 mV), at 52 % more power at typical (35.0 against 23.0 mW).

``a_hold`` still fails three binding rows, false_pulses at slow_hot and two that only the
review's runs show. At slow_hot, after the release, one or two clock pulses peak at 0.79 to
0.80·VDD, which count as partial pulses (10 in 9 of the 40 cases), and the first full
edge comes 9 to 10 periods after stop falls, so in 20 cases the clock is not back in step
over the bench's last four periods (36 late edges). At that corner the release path needs
about a period more than elsewhere: ``ready`` reaches the park latch late in the half period
in which the latch is open, ``park`` falls only partly before it closes, and the hold's
delay then lets ``int`` rise late in the next half period, so the first rises carry little
current. Hand probes of the fixes did not close it: a larger park latch loads ``clk_in``
and slowed the steady rise at slow_hot to 52.4 ps, a shorter fixed delay before the pass opens
(before the latch replaced it) moved the partial pulses to fast_cold, and a larger output stage of the ready latch made ``ready``
itself later. The review of the hold ("Design review", RA-1 to RA-13) found the cause of
the late first edges: the latch that opens ``gp``'s pass sets only on the second high phase
of ``int`` at slow_hot, so Mp1 stays off for the first two rises. It also found two more
binding rows that the hold misses and the study does not run. With ``stop`` 120 ps after
the rise of ``clk_in`` at slow_hot the park latch closes with ``park`` at 0.6 V, Mns stays
off and ``clk`` recrosses VDD/2 (gating_recross, RA-2). The stopped current at fast_hot is
51.0 uA against 50 uA, from the larger Mph and the leakage of the hold's wide drivers
(RA-3).

The design file therefore keeps the parked state with ``int`` high. The hold is the only
direction that brings the restart peak under 1.1·VDD at every corner, but in this sizing it
trades the restart rows for gating_recross and stopped_current, costs half again the
driver's power, and leaves 0.4 mV of header drop before extraction. The rows
overshoot_restart and false_pulses stay in ``signoff/pending`` with the design file's
figures, and the hold's figures are written beside them. Closing them with the hold would
need a release of ``hold`` at a fixed phase of ``clk_in`` (RA-4), a faster latch for the pass
(RA-1), a buffered ``park`` (RA-2), drivers that leak less (RA-3), and the power cost
accepted against the stretch rows.

Ports
-----

======  =========  ===========================================================================
Port    Direction  Description
======  =========  ===========================================================================
clk_in  input      clock from the gater, full swing; ``clk`` is its complement; 96.8 um of
                   gate, about 167 fF; the rows hold with ``clk_in`` from an 8 / 18.4 um
                   inverter, as in every bench
stop    input      high stops the clock: chain parked, header off, Mns on; high at power-up;
                   79.4 um of gate, about 137 fF
clk     output     clock node, to the load's mesh
vdd     supply     1.2 V grid, carries C_F
vss     supply     ground and substrate
======  =========  ===========================================================================

The capacitances are the gate widths on each pin times 1.723 fF/um, the input charge per
cycle of a switching inverter at typical (section "Reference chains"). On ``clk_in`` they are
the clock inverter of the latches (8 / 18.4 um), the park gate's pair (5 / 23 um) and the clock
devices of the park, wake and ready latches. On ``stop`` they are the first stage of the stop
buffer (4 / 9.2 um), one input of the release NOR3 (12 / 27.6 um), the ready gate (2 / 4.6 um)
and the 20 um clamp on ``clk``, whose drain swings with ``clk``, so that share is only a rough
figure.

The bench's 8 / 18.4 um inverter is itself driven by a 2 / 4.6 um one from an ideal pulse, and
``clk_in``'s edges at the pin take 53 to 119 ps (10 to 90 %) over the six corners. A weaker
gater misses the rows. From the 2 / 4.6 um inverter alone the edges at the pin take 225 to 230
ps at typical. At slow_hot ``clk_in`` then swings only between 0.22 and 0.83·VDD, and the
steady bench counts 2 edge errors at a duty of 56.4 % (hand probes of the steady bench at the
present sizes, not kept).

``stop`` has a timing contract with ``clk_in``, which the release-2 gater keeps:

=============================  ================================================================
Rule                           Value
=============================  ================================================================
when ``stop`` may change       while ``clk_in`` is high, from its rising edge until the setup
                               time before its falling edge
setup of ``stop`` to the       130 ps at 2 GHz (``stop`` changes within 120 ps after ``clk_in``
falling edge of ``clk_in``     rises); ``make sweep`` let a pulse through from 160 ps after the
                               rise at slow_hot, 180 ps at typical_low and 200 ps elsewhere
edge of ``stop``               30 ps (0 to 100 %) at the driver's pin, as in every bench; the
                               times of this table are taken at VDD/2 at the pins; a much
                               slower edge fails late in the window (below)
shortest stop                  one period, so that ``stop`` is high at a rising edge of
                               ``clk_in`` and the header sleeps; the restart bench's shortest
                               case
``stop`` while ``clk_in`` is   high; ``stop`` is raised while ``clk_in`` still runs, at least
static                         one high phase of ``clk_in`` before it stops, and stays high at
                               power-up
=============================  ================================================================

The window needs a fast edge of ``stop``. On a slow edge the release NOR3 falls late, the park
latch closes at the fall of ``clk_in`` with ``park`` only partly up, and ``park`` stays between
the rails until the latch opens again, so ``p`` lets a slow extra pulse through to ``clk``.
Driven through a 4 / 9.2 um inverter, ``stop`` rises in 157 to 165 ps (10 to 90 %) at the pin
at slow_hot and in 141 to 151 ps at ss, 1.08 V and -40 °C. A stop whose 50 % point comes 99 ps
or more after the rise of ``clk_in`` at slow_hot, or 96 ps at the cold corner, then leaves
``clk`` above 0.2·VDD until 1.02 to 1.16 ns after ``stop`` (gating_settle). At 114 ps at
slow_hot, and from 96 ps at the cold corner, ``clk`` also recrosses VDD/2 twice
(gating_recross). From a 16 / 36.8 um inverter the edge takes 34 to 42 ps, and stops from 30 to
119 ps after the rise then settle within 0.31 ns at slow_hot and 0.84 ns at the cold corner
with no recrossing. The 30 ps edge of the benches settles within 0.83 ns over the window at the
cold corner as well (hand probes of the gating bench at the present sizes, not kept).

The park latch only opens while ``clk_in`` is high, so a ``stop`` raised after ``clk_in`` has
stopped low never parks the chain, and a static ``clk_in`` with ``stop`` low puts the full
supply across L_F (case DR-11). The contract bench records that current: 38.9 mA at slow_hot,
69.6 mA at typical and 113.8 mA at fast_cold (row frozen_current, ``signoff run
signoff/clock_driver.toml``). The nets ``vg`` and ``int`` (and ``gp`` and
``gn`` in the ZVS arrangement) keep these names in the schematic, so benches probe them as
``v(xdut.vg)`` and so on.

Sizes
-----

All transistors are sg13_lv devices at L = 0.13 um, in fingers of at most 5 um (NMOS) and
5.8 um (PMOS). Widths are NMOS / PMOS in um.

====================  ======================  ==================================================
Device                Size                    Reason
====================  ======================  ==================================================
park gate (NOR2)      5 / 23 per input        its pair and the park latch's clock devices
                                              are 44.6 of the 96.8 um of gate on ``clk_in``
                                              (Ports)
park latch, release   12 / 27.6 each device   the setup time of ``stop``, and the park gate's
                                              load
S1, S2                27.9 / 64.3,            a taper of three from node ``a``; four cost 2.7 ps
                      83.8 / 192.8            of rise at slow_hot in the study
Mn2 / Mp2 (leg 2)     250 / 580               a fan-out of two into leg 1; with four no point of
                                              the study came under 50 ps of rise at slow_hot
Mn1 / Mp1 (leg 1)     500 / 1150              the smallest that meets rise at slow_hot with this
                                              L_F, C_G and Mns
Mph                   2500 (PMOS)             average header drop at slow_hot, leakage at
                                              fast_hot
Mns                   700 (NMOS)              settles ``clk`` within 0.8 ns of ``stop`` at the
                                              worst phase at slow_hot in the study; 0.33 ns
                                              with the stop logic (gating bench)
Mph driver            AOI22 24 / 55.2, then   Mph off within about 250 ps of ``park`` at
                      80 / 184, 240 / 552     slow_hot, so that ``vg`` collapses early
Mns driver            NOR2 4 / 9.2, then      Mns on within about 250 ps of ``park``
                      10 / 23 to 100 / 230
vg discharge          200 (NMOS), driven by   drains C_G before ``int`` rings below ``vss``
                      8 / 18.4, 32 / 73.6
clamp on ``clk``      20 (NMOS), gate on      holds ``clk`` during a power-up before the logic
                      ``stop``                works
stop logic            gates and keepers       latches, wake, ready and the detector of a low
                      2 / 4.6, clock          ``vg`` (a 1 / 0.5 um NMOS against a 0.15 / 4 um
                      inverter 8 / 18.4       PMOS)
vg sense              4 um diode, 2 / 0.5 um  trips near ``vdd`` whatever the PMOS threshold,
                      sink, 8 um sense PMOS,  and is biased only while waiting for ``vg``
                      0.6 / 2 um load
stop buffer           4 / 9.2, 8 / 18.4       ``stop_1`` and ``stop_2`` into the header's gate
C_F                   5 x 8 units, 28.9       50.3 pF on ``vdd``, as the primitives'
                                              decap_array
C_G                   2 x 12 units, 28.9      30 pF on ``vg`` for the edge currents past Mph;
                                              1.5 ps of rise against 10 pF
L_F                   5 turns of 12 um, 3 um  5.62 nH (K = 0.7), 3.03 ohm DC, 0.085 mm²: the
                      space, 257.45 um        only K at which a point of the study met every row
====================  ======================  ==================================================

The gate drivers of the ZVS arrangement (``[driver.gate_n]`` and ``[driver.gate_p]``) stay at
their starting sizes in the design file, for that variant of the generator. The simplified
arrangement does not draw them.

Reference chains
----------------

``reference_chain`` is a true FO4 chain of three inverters (PMOS 2.3 times NMOS). Its last stage
has a quarter of the load's switched capacitance at its input, and each earlier stage a quarter
of the next. The load's switched capacitance is the sinks' gate width (4 x 380 um) times the
input capacitance of a switching inverter, 1.723 fF/um. That gives 2.62 pF and stages of 23.8,
95 and 380 um. The per-um values in the design file come from
``python3 -m ormer_bridge.benches.devices`` at typical.

``matched_chain`` is the driver's own chain and leg 1 with no inductor, header or helpers: the
park gate's ``clk_in`` pair as an inverter, S1, S2, the stage that drives leg 1, and leg 1,
all on ``vdd``. The stage that drives leg 1 is leg 2 in the simplified arrangement, and in the
ZVS one a gate driver made of both gate drivers' devices. Against it the saving shows the
energy return alone.

Benches
-------

The benches are plain ngspice decks with a title line and a ``.control`` block, rendered from
the design file into ``build/benches``. signoff supplies the kit's models, the cells, the
temperature and ``{vdd}``. Each deck writes its waveforms with ``wrdata`` and its settings with
``echo``, and a post script (``python3 -m ormer_bridge.benches.steady``, for example) prints
the figures from them. The post scripts never give up on a misbehaving circuit. A missing or
stalled edge gives a failing figure, and counts of misbehaviour go to binding rows of the
project's own, held to 0 (``edge_errors``, ``false_pulses``, ``stop_pulses``, ``powerup_pulses``), because signoff takes a run that gives no value
as no catch for a fault.

Every circuit is fed from its own ideal source through the same grid model, 0.1 ohm and 50 pH
in series. The model stands for the driver's share of the on-chip grid between the bumps'
decoupling and the driver's site, and 0.1 ohm keeps the 50 pF of C_F damped (case DR-13). The
load's sinks and the bench's input inverters have supplies of their own, which are not counted.

The steady bench drives ``clk_in`` from an ideal 2 GHz pulse shaped by two bench inverters,
with ``stop`` low, into the driver and its own ``sink_load``. The run starts from an operating
point with ``clk_in`` high, in which ``int`` is held at ``clk``'s level so that L_F starts with
no current instead of the full supply across it. It runs four warm-up periods and four measured
ones. The same deck rendered with ``warmup_periods = 10`` and run by hand at typical,
slow_hot and fast_cold at the present sizes moved no figure by more than 0.42 ps, 0.18 % of
duty or 0.08 mV of drop. Power moved by 0.15 % at typical and 0.4 % at slow_hot, but by 1.6 %
at fast_cold, where C_G of 30 pF settles more slowly.

=================  ========================================================================
Figure             Definition, over the four measured periods
=================  ========================================================================
rise_ps, fall_ps   slowest 10 to 90 % edge of VDD at the load's ``clk`` pin; an edge that does
                   not complete within half a period counts as half a period
duty_pct           share of the time ``clk`` spends above VDD/2
header_drop_mv     average of ``vdd`` - ``vg``
overshoot_frac     highest ``clk`` over VDD
load_pf            charge into the load per cycle over VDD: half the difference of the charge
                   in the half-periods centred on the rising and the falling edges
power_uw           average power of the ideal source
vg_min             lowest ``vg`` in volts
edge_errors        skipped, extra and wrong-way ``clk`` edges against the ``clk_in`` edges
latency_ps         median delay from a ``clk_in`` edge to its ``clk`` edge
=================  ========================================================================

In the schematic every sink's input is the ``clk`` pin, so the load's far sink is the ``clk``
pin itself. After extraction the far sink's input is a node of its own (see the pending row
``load:far_probe``).

Edges are counted in slots. Each ``clk_in`` edge expects one ``clk`` edge of the other
direction one latency later, and the expected times cut the measured periods into slots. An
empty slot counts one, each edge beyond the first in a slot counts one, and a lone edge of the
wrong direction counts one, so a skipped pulse and a glitch both count two.

The saving bench holds the driver, the FO4 reference and the matched chain, each on its own
``sink_load``, at 2 and 1.5 GHz in one run of eight periods of 1.5 GHz. Each circuit's power is
the average power of its ideal source over the last four whole periods of its frequency. The
savings are taken against the reference and the matched chain. C_clk of equation (1) is the
reference's load charge per cycle over VDD plus its last stage's drains from the per-um values
(the schematic has no wiring), and ``hand_ratio`` is equation (1) over the reference's power at
2 GHz.

The gating, restart and contract benches (``python3 -m ormer_bridge.benches.gating``,
``.restart`` and ``.contract``) start the same way, with the latches of the stop logic set
running, or stopped when ``stop`` starts high. Their phases count from a rising edge of
``clk_in`` at the driver's pin, inside the window in which ``stop`` may change.

=====================  ============================================================================
Figure                 Definition
=====================  ============================================================================
settle_ns              from the 50 % point of ``stop`` to the last time ``clk`` is above 0.2·VDD in
                       a window of ten periods, worst of the phases
recrossings            crossings of VDD/2 by ``clk`` after it first falls through 0.2·VDD, so a
                       pulse already on its way when ``stop`` rises is not counted
stopped_ua             supply current with ``stop`` high, the higher of an operating point with
                       ``clk_in`` high and the average over two nanoseconds, ten periods after
                       ``clk_in`` has fallen from that point
false_pulses (gating)  pulses after ``stop`` that cross VDD/2 and stay under 0.8·VDD, are narrower
                       than 40 % of the period, or answer no edge of ``clk_in`` sent before stop
overshoot_frac         highest load voltage from ``stop`` rising to the end of the run, over VDD
false_pulses           excursions above 0.2·VDD that stay under 0.8·VDD, pulses narrower than 40 %
(restart)              of the period, and pulses that answer no input pulse within a quarter period
                       of the steady latency
first_edge_cycles      periods from ``stop`` falling to the first full-swing ``clk`` edge
inner_peak_frac        highest of ``vg`` and ``int`` (and ``gp``, ``gn``) over VDD
frozen_ma              supply current over the tenth period after ``clk_in`` freezes at either
                       level with ``stop`` low, the higher
powerup_pulses         excursions of ``clk`` above 0.2·VDD while every supply and ``stop`` ramp
                       from 0 over 20 periods, with ``clk_in`` clocking, frozen high and frozen low
=====================  ============================================================================

CI runs a fixed list of cases at each corner: gating at 0, 51, 86 and 120 ps after ``clk_in``
rises, and restart after stops of one period at 0 and 120 ps, of four periods at 0 ps, and
from an operating point with ``stop`` high, released at 120 ps. ``make sweep`` runs every
allowed phase, the phases past the window and stops of 1, 2, 4 and 16 periods at every corner
(``python3 -m ormer_bridge.studies.stop_sweep``), and its worst cases set that list.

To run a deck by hand, build it with ``make benches`` and run the wrapper of a corner. Each
``build/benches/hand/BENCH-CORNER/deck.sp`` loads the kit's corner libraries, the temperature,
``vdd``, the cells and the L_F model, and includes the bench deck; its folder holds a
``.spiceinit`` that loads the kit's OSDI models on one thread. For example::

    make benches
    cd build/benches/hand/steady-typical && ngspice -b deck.sp && cd -
    build/venv/bin/python -m ormer_bridge.benches.steady --dir build/benches/hand/steady-typical

Sign-off on the schematic
-------------------------

``signoff run -j 5 signoff/clock_driver.toml`` ran the six corners of every bench, the 30
mismatch samples and the three planted faults on the schematic, at the sizes above (5.4 min of
wall time for spec on a loaded machine). It ends OPEN, because the cells have no layout yet
and two rows of the restart are missed. The steady bench gives:

==============  ====  ====  =====  ======  =========  =======  ======  =====  ======
Corner          rise  fall  duty   drop    overshoot  load     power   vg     edge
                (ps)  (ps)  (%)    (mV)    (VDD)      (pF)     (mW)    min    errors
==============  ====  ====  =====  ======  =========  =======  ======  =====  ======
typical         33.5  24.1  49.0   15.2    1.014      2.432    22.97   1.115  0
typical_low     38.6  28.3  49.3   14.5    1.003      2.351    17.25   1.008  0
typical_high    30.5  21.5  48.9   15.9    1.020      2.478    29.17   1.222  0
slow_hot        47.3  37.5  51.4   17.3    0.963      2.059    16.04   1.012  0
fast_cold       26.8  18.2  49.3   12.4    1.030      2.639    30.57   1.214  0
fast_hot        32.2  22.7  50.3   15.3    1.010      2.594    31.97   1.212  0
==============  ====  ====  =====  ======  =========  =======  ======  =====  ======

The stop logic added 0.9 ps to the rise at slow_hot against the study's point (46.4 ps), from
the clamp's drain on ``clk`` and the latches' load on ``clk_in``. Over 30 mismatch samples at
typical the duty cycle stays between 48.5 and 49.6 %.

The stop, restart and contract benches give:

==============  =======  =====  =====  =========  =======  =====  =====  =======  ========
Corner          settle   re-    stop   stopped    restart  false  inner  inner    frozen
                (ns)     cross  pulse  (uA)       peak     pulse  stop   restart  (mA)
                                                  (VDD)           (VDD)  (VDD)
==============  =======  =====  =====  =========  =======  =====  =====  =======  ========
typical         0.227    0      0      0.28       1.170    4      1.017  1.146    69.6
typical_low     0.279    0      0      0.25       1.137    0      1.024  1.105    50.6
typical_high    0.192    0      0      0.34       1.142    4      1.018  1.179    90.2
slow_hot        0.332    0      0      1.36       1.135    4      1.043  1.049    38.9
fast_cold       0.157    0      0      0.37       1.149    0      1.031  1.235    113.8
fast_hot        0.173    0      0      41.42      1.151    3      1.023  1.215    100.7
==============  =======  =====  =====  =========  =======  =====  =====  =======  ========

Every stop meets gating_settle (limit 1 ns), gating_recross (0) and stopped_current (50 uA),
and no power-up sends a pulse (powerup_pulses 0 at every corner). The restart misses
overshoot_restart at every corner and false_pulses at four of the six, for the reason given
under "Restart overshoot". Of the 41.4 uA at fast_hot, most is Mph's leakage into the discharged
``vg`` (29.6 uA in the review's probe of the study's point), and the rest is the leakage of the
stop logic's drivers.

Three planted faults run in the same sign-off, each a patch of the design file that signoff
applies to a copy, and all three are caught (faults 3 of 3). With Mph cut to a twentieth
(header_twentieth), the header drops 291 mV at typical and 358 mV at slow_hot against
header_drop's 25 mV. With Mns cut to a tenth (mns_tenth and mns_tenth_recross), the stop at
slow_hot settles after 1.093 ns with two recrossings, and typical_low shows two recrossings,
so the fault fails both gating_settle and gating_recross. The case that catches it is the one
the plan foresaw: as ``vg`` collapses, ``int`` rings below ``vss``, Mp1 turns on from the
remaining ``vg`` and only Mns holds ``clk`` low.

The saving bench gives, at typical:

=========================  ========  ===========  =======
Circuit                    2 GHz     1.5 GHz      Unit
=========================  ========  ===========  =======
driver                     22.88     16.43        mW
FO4 reference              10.54     7.93         mW
matched chain              26.55     19.87        mW
saving against FO4         -117.0    -107.1       %
saving against matched     13.9      17.3         %
=========================  ========  ===========  =======

Both saving rows against the FO4 chain miss by far. The edge rows at slow_hot need leg 1 at
4.3 times the FO4 chain's last stage and leg 2 at twice its starting size, so the driver
switches about 2.5 times the FO4 chain's capacitance, and the inductor gives back only what it
saves against the matched chain. The plan foresaw this (its risk 2), and ``doc/study.rst``
says where the power goes.

Supply sweep
------------

``python3 -m ormer_bridge.studies.supply_sweep`` runs both benches by hand at typical process
with each supply from 1.08 to 1.32 V. Power and saving come from the saving bench at 2 GHz,
edges and duty from the steady bench. This is the counterpart of the reference's Fig. 10.

.. include:: clock_driver_supply.rst

.. figure:: clock_driver_supply.png

   Power of the three circuits and the saving against the matched chain at 2 GHz, typical
   process, at the sizes of the design file (``python3 -m ormer_bridge.studies.supply_sweep``,
   which ``make study`` runs).

As in the reference, the saving falls as VDD rises, here from 19.8 to 10.2 % against the
matched chain. The driver clocks without an edge error over the whole range.

Hand model
----------

Equation (1) of the reference gives the FO4 chain's power as 4/3 C_clk VDD² f, the clock net's
charge plus a third for the stages before it. Equation (3) gives the driver's power as

    P_in1 = R_eq/3 (VDD / (4 L_F f + 0.58 R_eq))² + 4/3 alpha C_clk VDD² f,

the loss of a triangular inductor current with the peak VDD / (4 L_F f + 0.58 R_eq) in R_eq,
plus the share alpha of the clock net's charge that leg 1 still takes from the supply. R_eq is
the spiral's series resistance at the bench frequency (with the skin-effect ladder) plus the
average on-resistance of the two switch pairs in the current path (Mp2 and Mn1, Mp1 and Mn2).
``ormer_bridge/models/hand.py`` implements both. It refuses non-positive or non-finite inputs,
an alpha outside 0 to 1, and an R_eq for which 0.58 R_eq reaches 4 L_F f, where the current is
no longer a triangle.

``python3 -m ormer_bridge.studies.hand_model`` compares them with the schematic at typical. It
runs the steady deck with probes of Mn1's drain current and L_F's current (which only the
schematic has) and takes alpha as Mn1's charge in the half-period around each falling edge
over the driver's C_clk VDD.

.. include:: clock_driver_hand.rst

Equation (1) is within 7 % of the FO4 reference (``hand_ratio`` 0.933). For the driver, Mn1
carries 0.906 of the clock net's charge around a falling edge, which is alpha. At 14.85 mW,
equation (3) is two thirds of the simulated 22.70 mW. The rest is the charge of ``int`` and
node ``a``, which equation (3) counts as an FO4 chain at a third of C_clk while the driver's
``int`` alone is nearly as large as its clock net. The hand model's peak current, 23.7 mA,
is within 3 % of the simulated 23.2 mA. ``doc/study.rst`` compares equation (3) with
simulation over K for both arrangements.

Budget
------

The plan gives one clock_driver sign-off 100 CPU-minutes of simulation, faults included. The
table counts the runs of ``signoff run signoff/clock_driver.toml``. The CPU time of one run on
the schematic comes from the hand wrappers at typical, scaled to the 4.1 s of a quiet steady
run by the ratio of each bench to the steady bench on the same loaded machine. The extracted
column scales by 14.6, the plan's one minute for an extracted steady run over 4.1 s.

=======================  ======  ========  ===========  ==========  ===========
Bench or fault           Runs    Corners   One run,     Schematic   Extracted,
                                           schematic    (CPU-min)   estimate
                                           (s)                      (CPU-min)
=======================  ======  ========  ===========  ==========  ===========
steady                   1       6         4.1          0.4         6.0
steady, duty_mc          30      1         4.1          2.1         30.0
saving                   1       1         16.5         0.3         4.0
gating                   1       6         41           4.1         60
restart                  1       6         36           3.6         53
contract                 1       6         19           1.9         28
header_twentieth         1       6         4.1          0.4         6.0
mns_tenth (settle)       1       6         41           4.1         60
mns_tenth (recross)      1       6         41           4.1         60
**total**                                               **21.0**    **307**
=======================  ======  ========  ===========  ==========  ===========

On the schematic the sign-off fits with room to spare. After extraction the estimate is three
times the budget, so the extracted runs cannot simply replace the schematic ones. The plan
allows the bench lengths to shrink in cycles, never in corners or samples: two warm-up periods
instead of four and windows of six periods instead of ten roughly halve gating, restart and
the mns_tenth runs, and a power-up ramp of ten periods halves the contract bench, which
together bring the estimate to about 177 CPU-minutes. The rest must come from a cheaper
extracted netlist, so the budget stays open (``signoff/pending``, budget:extracted) until the
driver's layout gives a measured extracted run.

What waits for the layout
-------------------------

The driver, the reference chain and the matched chain have no layout yet, so DRC, LVS,
extraction and every row after extraction wait for it, and so do the extracted runs of the
budget below.
