Clock driver
============

The clock driver is an inverter chain whose last two stages form a full bridge. Leg 2
(Mn2/Mp2) drives the internal node ``int``, leg 1 (Mn1/Mp1) drives the clock node ``clk``, and
the spiral L_F joins the two. The nodes switch in antiphase, so L_F sees about ±VDD and carries
a triangular current. On a falling clock edge that current pulls ``clk`` down ahead of Mn1 and
pushes the charge through Mp2 back into the supply, and on a rising edge it precharges ``clk``
ahead of Mp1. The scheme is the ZVS-enhanced driver of "A 4 GHz Non-Resonant Clock Driver With
Inductor-Assisted Energy Return to Power Grid" (Section III.D and Fig. 4).

Every size comes from ``design/sg13g2/clock_driver.toml``. ``make benches`` renders the
schematics ``build/cells/clock_driver.spice``, ``reference_chain.spice`` and
``matched_chain.spice``, the model of L_F (``build/models/clock_driver/inductor2.spice``), and the
bench decks in ``build/benches``. The cells have no layout yet, so sign-off holds every row to
the schematic.

Operation
---------

``clk_in`` passes the park gate, S1 and S2 to node ``a``, which drives leg 2 and the two gate
drivers of leg 1. The chain inverts three times and leg 1 once more than leg 2, so ``clk`` is
the complement of ``clk_in`` (the latency is 274 ps at typical, from the steady bench).

Each gate driver has a direct side and a side through a helper. When ``a`` rises, ``gn`` falls
directly and turns Mn1 off, while ``gp`` falls through Mn3, whose gate is ``clk``, so Mp1 turns
on only as the inductor lifts ``clk``. When ``a`` falls, ``gp`` rises directly and turns Mp1
off, while ``gn`` rises through Mp3, whose gate is also ``clk``, so Mn1 turns on only once the
inductor has pulled ``clk`` down. This is the zero-voltage switching of leg 1. A bypass device
in parallel with each helper bounds the dead time. With L_F at 8 nH the peak inductor current
is only about 13 mA, far too little to move the 3.8 pF clock net within an edge (case DR-1 of
the design review), so the bypasses are twice their helpers and the driver behaves nearly like
the simplified arrangement. The direct sides are the stronger ones, so each leg-1 switch is off
before the other turns on.

The simplified arrangement of the reference's Fig. 1, where ``int`` drives leg 1 and there are
no gate drivers, is the generator's variant ``arrangement = "simplified"`` for the K and helper
study. It is not signed off.

Stopping
--------

``stop`` passes a four-stage buffer on ``vdd``. After two stages it enters the park latch, which
is open while ``clk_in`` is high. Because the driver inverts, that is the half-cycle in which
``clk`` is low, so park never cuts a clock pulse short. Park forces the park gate's output low,
which holds ``a`` low, ``int`` high and ``clk`` low. The last buffer stage drives the gates of
Mph (off when ``stop`` is high) and Mns (on), so park comes first and the header turns off
after it. C_F decouples ``vdd`` on the grid side of Mph and C_G decouples the gated rail ``vg``.

The sense on ``vg`` that holds park and Mns on restart until the rail is up is not built yet.
It comes with the gating and restart benches, which also set the stop buffer and Mns.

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
low puts the full supply across L_F (case DR-11). The nets ``vg``, ``int``, ``gp`` and ``gn``
keep these names in the schematic, so benches probe them as ``v(xdut.vg)`` and so on.

Sizes
-----

All transistors are sg13_lv devices at L = 0.13 um, in fingers of at most 5 um (NMOS) and
5.8 um (PMOS). Widths are NMOS / PMOS in um.

====================  ==================  ======================================================
Device                Size                Reason
====================  ==================  ======================================================
park gate (NOR2)      5 / 23 per input    about 60 fF at ``clk_in`` with the latch
park latch            1 / 2.3             holds park only, so minimum size
S1, S2                40 / 92, 140 / 322  taper of about 3.5 to node ``a`` (1.4 pF), so that
                                          ``a`` switches within a half-period at slow_hot
Mn2 / Mp2 (leg 2)     125 / 290           a quarter of leg 1, and the peak inductor current
Mn1 / Mp1 (leg 1)     500 / 1150          rise and fall at slow_hot, from the plan
gn driver             150 down / 240 up   turn-off side direct and stronger
Mp3 and its bypass    120 and 240 (PMOS)  bypass twice the helper, short dead time at 8 nH
gp driver             400 up / 180 down   turn-off side direct and stronger
Mn3 and its bypass    90 and 180 (NMOS)   bypass twice the helper, short dead time at 8 nH
Mph                   2500 (PMOS)         average header drop at slow_hot, leakage at fast_hot
Mns                   250 (NMOS)          from the plan; the stop transient will size it
stop buffer           2/4.6 to 100/230    four stages tapering by about four into Mph and Mns
C_F                   5 x 8 units, 28.9   50.3 pF on ``vdd``, as the primitives' decap_array
C_G                   2 x 4 units, 28.9   10 pF on ``vg`` for the edge currents past Mph
L_F                   4 turns, 336 um     the primitives' 8.0 nH spiral until the study picks K
====================  ==================  ======================================================

Gate drivers of about a quarter of leg 1 on each side did not clock at slow_hot in trial
runs of the steady deck: with the helpers in the turn-on path, ``gn`` never rose far enough
to turn Mn1 fully on within a half-period. Turn-on and turn-off sides of equal strength let Mn1
turn on while Mp1 was still on. The sizes above clock at every corner, and the K and helper
study moves them.

Reference chains
----------------

``reference_chain`` is a true FO4 chain of three inverters (PMOS 2.3 times NMOS). Its last stage
has a quarter of the load's switched capacitance at its input, and each earlier stage a quarter
of the next. The load's switched capacitance is the sinks' gate width (4 x 380 um) times the
input capacitance of a switching inverter, 1.723 fF/um. That gives 2.62 pF and stages of 23.8,
95 and 380 um. The per-um values in the design file come from
``python3 -m ormer_bridge.benches.devices`` at typical.

``matched_chain`` is the driver's own chain and leg 1 with no inductor, header or helpers: the
park gate's ``clk_in`` pair as an inverter, S1, S2, one gate driver made of both gate drivers'
devices, and leg 1, all on ``vdd``. Against it the saving shows the energy return alone.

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
slow_hot and fast_cold moved no figure by more than 0.3 ps, 0.17 % of duty, 0.09 mV of drop
or 0.3 % of power.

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

``signoff run signoff/clock_driver.toml`` (``-j 3``) took 56 s of wall time and 2.2 CPU-minutes
for the six corners of the steady bench, its 30 mismatch samples and the saving bench. It ends
OPEN, with every unmet row in ``signoff/pending``.

==============  ====  ====  =====  ======  =========  =======  ======  =====  ======
Corner          rise  fall  duty   drop    overshoot  load     power   vg     edge
                (ps)  (ps)  (%)    (mV)    (VDD)      (pF)     (mW)    min    errors
==============  ====  ====  =====  ======  =========  =======  ======  =====  ======
typical         48.8  38.0  48.0   22.7    1.035      2.416    33.70   1.109  0
typical_low     58.3  45.7  48.9   22.5    1.038      2.290    26.15   1.006  0
typical_high    44.0  33.0  48.6   23.1    1.026      2.477    42.00   1.210  0
slow_hot        78.1  58.5  55.5   27.2    1.004      1.921    24.69   1.009  0
fast_cold       39.9  27.8  49.6   18.0    1.034      2.649    44.35   1.199  0
fast_hot        48.9  33.1  51.3   22.2    1.019      2.601    46.07   1.196  0
==============  ====  ====  =====  ======  =========  =======  ======  =====  ======

Over 30 mismatch samples at typical the duty cycle stays between 46.9 and 49.3 %. The saving
bench gives, at typical:

=========================  ========  ===========  =======
Circuit                    2 GHz     1.5 GHz      Unit
=========================  ========  ===========  =======
driver                     33.80     25.61        mW
FO4 reference              10.54     7.93         mW
matched chain              29.04     21.71        mW
saving against FO4         -220.5    -222.8       %
saving against matched     -16.4     -18.0        %
=========================  ========  ===========  =======

The rise, fall, duty and header-drop rows miss at slow_hot (and rise at typical_low), and
both saving rows miss by far. Leg 1 and its gate drivers alone switch more capacitance than the
whole FO4 chain, and at 8 nH the inductor returns little charge, so the driver draws more than
even the matched chain. The plan foresaw this (its risk 2). The K and helper study works on
these rows, with smaller L_F, weaker bypasses and smaller legs.

Supply sweep
------------

``python3 -m ormer_bridge.studies.supply_sweep`` runs both benches by hand at typical process
with each supply from 1.08 to 1.32 V. Power and saving come from the saving bench at 2 GHz,
edges and duty from the steady bench. This is the counterpart of the reference's Fig. 10.

.. include:: clock_driver_supply.rst

.. figure:: clock_driver_supply.png

   Power of the three circuits and the saving against the matched chain at 2 GHz, typical
   process (``python3 -m ormer_bridge.studies.supply_sweep``).

As in the reference, the saving falls as VDD rises, here from -12.8 to -20.1 % against the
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
carries 1.09 times the clock net's charge around a falling edge, so some of it is current
through Mp1 and Mn1 together and not a share of C_clk. Equation (3) then holds at best as a
lower bound, with alpha at its largest value of 1, and at 16.2 mW it is half of the simulated
33.8 mW. The rest is the chain and gate drivers, which equation (3) counts as an FO4 chain at
4/3 of C_clk while the driver's are several times heavier. The hand model's peak current,
16.3 mA, is above the simulated 13.2 mA, since the two nodes do not switch at the same moment
and L_F sees less than the full supply for part of each period.

What waits for the layout
-------------------------

The driver, the reference chain and the matched chain have no layout yet, so DRC, LVS,
extraction and every row after extraction wait for it. The gating and restart benches (rows
stopped_current, gating_settle, gating_recross, overshoot_restart and the inner-peak stretch
rows), the sense on ``vg`` for restart, and the faults mns_tenth and header_twentieth come with
the stop and restart work.
