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
invert, so ``clk`` is the complement of ``clk_in`` (the latency is 214 ps at typical, from the
steady bench). While ``int`` is high and ``clk`` low, the current in L_F grows from ``int`` to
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

Stopping
--------

``stop`` passes a four-stage buffer on ``vdd``. After two stages it enters the park latch, which
is open while ``clk_in`` is high. Because the driver inverts, that is the half-cycle in which
``clk`` is low, so park never cuts a clock pulse short. Park forces the park gate's output low,
which holds ``a`` low, ``int`` high and ``clk`` low. The last buffer stage drives the gates of
Mph (off when ``stop`` is high) and Mns (on), so park comes first and the header turns off
after it. C_F decouples ``vdd`` on the grid side of Mph and C_G decouples the gated rail ``vg``.

The sense on ``vg`` that holds park and Mns on restart until the rail is up is not built yet.
It comes with the gating and restart benches, which also set the stop buffer. Mns comes from
the K and helper study's stop transient at slow_hot (``doc/study.rst``), and those benches
must confirm it.

Ports
-----

======  =========  ===========================================================================
Port    Direction  Description
======  =========  ===========================================================================
clk_in  input      clock from the gater, full swing; ``clk`` is its complement
stop    input      high stops the clock: chain parked, header off, Mns on; high at power-up
clk     output     clock node, to the load's mesh
vdd     supply     1.2 V grid, carries C_F
vss     supply     ground and substrate
======  =========  ===========================================================================

``stop`` must be high whenever ``clk_in`` is static, because a static ``clk_in`` with ``stop``
low puts the full supply across L_F (case DR-11). The nets ``vg`` and ``int`` (and ``gp`` and
``gn`` in the ZVS arrangement) keep these names in the schematic, so benches probe them as
``v(xdut.vg)`` and so on.

Sizes
-----

All transistors are sg13_lv devices at L = 0.13 um, in fingers of at most 5 um (NMOS) and
5.8 um (PMOS). Widths are NMOS / PMOS in um.

====================  ======================  ==================================================
Device                Size                    Reason
====================  ======================  ==================================================
park gate (NOR2)      5 / 23 per input        about 60 fF at ``clk_in`` with the latch
park latch            1 / 2.3                 holds park only, so minimum size
S1, S2                27.9 / 64.3,            a taper of three from node ``a``; four cost 2.7 ps
                      83.8 / 192.8            of rise at slow_hot in the study
Mn2 / Mp2 (leg 2)     250 / 580               a fan-out of two into leg 1; with four no point of
                                              the study came under 50 ps of rise at slow_hot
Mn1 / Mp1 (leg 1)     500 / 1150              the smallest that meets rise at slow_hot with this
                                              L_F, C_G and Mns
Mph                   2500 (PMOS)             average header drop at slow_hot, leakage at
                                              fast_hot
Mns                   700 (NMOS)              settles ``clk`` within 0.8 ns of ``stop`` at the
                                              worst phase at slow_hot in the study
stop buffer           2/4.6 to 100/230        four stages tapering by about four into Mph and
                                              Mns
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

Both benches are plain ngspice decks with a title line and a ``.control`` block, rendered from
the design file into ``build/benches``. signoff supplies the kit's models, the cells, the
temperature and ``{vdd}``. Each deck writes its waveforms with ``wrdata`` and its settings with
``echo``, and a post script (``python3 -m ormer_bridge.benches.steady`` or ``.saving``) prints
the figures from them. The post scripts never give up on a misbehaving circuit. A missing or
stalled edge gives a failing figure, and the count of wrong edges goes to the binding row
``edge_errors`` of the project's own, held to 0, because signoff takes a run that gives no value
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

To run a deck by hand, build it with ``make benches`` and run the wrapper of a corner. Each
``build/benches/hand/BENCH-CORNER/deck.sp`` loads the kit's corner libraries, the temperature,
``vdd``, the cells and the L_F model, and includes the bench deck; its folder holds a
``.spiceinit`` that loads the kit's OSDI models on one thread. For example::

    make benches
    cd build/benches/hand/steady-typical && ngspice -b deck.sp && cd -
    build/venv/bin/python -m ormer_bridge.benches.steady --dir build/benches/hand/steady-typical

Sign-off on the schematic
-------------------------

``signoff run signoff/clock_driver.toml`` took 74 s of wall time for the six corners of the
steady bench, its 30 mismatch samples and the saving bench, at the sizes above. It ends OPEN:
every binding row it measures is met on the schematic, and the rows stay open because the cells have
no layout yet and the gating and restart benches are not written yet.

==============  ====  ====  =====  ======  =========  =======  ======  =====  ======
Corner          rise  fall  duty   drop    overshoot  load     power   vg     edge
                (ps)  (ps)  (%)    (mV)    (VDD)      (pF)     (mW)    min    errors
==============  ====  ====  =====  ======  =========  =======  ======  =====  ======
typical         33.1  24.2  48.8   15.3    1.017      2.433    22.74   1.116  0
typical_low     38.2  28.4  48.9   14.7    1.008      2.353    17.15   1.009  0
typical_high    30.1  21.5  48.9   15.9    1.020      2.478    28.79   1.222  0
slow_hot        46.4  36.7  50.7   17.3    0.966      2.066    15.77   1.013  0
fast_cold       26.8  18.1  49.4   12.5    1.026      2.637    30.28   1.213  0
fast_hot        32.5  22.6  50.7   15.4    1.007      2.591    31.69   1.210  0
==============  ====  ====  =====  ======  =========  =======  ======  =====  ======

Over 30 mismatch samples at typical the duty cycle stays between 48.3 and 49.6 %. The saving
bench gives, at typical:

=========================  ========  ===========  =======
Circuit                    2 GHz     1.5 GHz      Unit
=========================  ========  ===========  =======
driver                     22.70     16.24        mW
FO4 reference              10.54     7.93         mW
matched chain              26.55     19.87        mW
saving against FO4         -115.3    -104.7       %
saving against matched     14.5      18.3         %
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

What waits for the layout
-------------------------

The driver, the reference chain and the matched chain have no layout yet, so DRC, LVS,
extraction and every row after extraction wait for it. The gating and restart benches (rows
stopped_current, gating_settle, gating_recross, overshoot_restart and the inner-peak stretch
rows), the sense on ``vg`` for restart, and the faults mns_tenth and header_twentieth come with
the stop and restart work.
