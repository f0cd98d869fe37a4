Bootswitch study
================

The block ``bootswitch`` exists as a transistor-level schematic,
``blocks/bootswitch/bootswitch.spice``, with both sides and the shared clock
generator drawn from ``nfet_01v8``, ``pfet_01v8`` and ``cap_mim_m3_1`` only.
Every unit is its own instance line and no ``m=`` is written. Its topology is
the one in *localmatch-tiles architecture*, section The bootstrapped switch,
and its sizes start from the best set of the second and third schematic
probes in that section. Nothing is laid out yet, so sign-off judges every
row but the area on the schematic only, as items such as
``ron_max/schematic``.

Sizes
-----

Both sides are equal. Device names follow the architecture's device table,
with the suffix ``p`` or ``n`` for the side.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Device
     - Size
     - Reason
   * - ``MS``
     - 8 units of W = 2.5 um, L = 0.15 um
     - the plan's unit, a multiple of 4 so that a pair tile splits into
       quadrants
   * - ``MB``
     - 0.42/0.5
     - a slow rise of the floating domain, as in the probes
   * - ``MG``
     - 2 units of 2/0.15
     - a fast gate discharge with a small load on ``ctl``
   * - ``MT``
     - 2/0.15
     - probe size
   * - ``ML1``, ``ML2``
     - 0.42/1.2
     - at 0.42/0.5 the latch did not flip at ff_cold, because ``ML2`` pulled
       ``ctl`` back during the kick edge and it rose only 0.7 to 0.8 V. Every
       length of 0.8 um or more flipped there
   * - ``MC``
     - 1/0.15
     - probe size
   * - ``MZ`` and its cascode
     - 2 units of 1/0.15 each, cascode gate at ``vdd``, cascode body on its
       source
     - the probes' bias of ``vdd`` - 0.2 V would need a bias circuit, and an
       ideal source is not allowed in the block
   * - ``CB``
     - 12 units of 4 by 4 um, 413 fF at tt
     - a group the capacitor array tiles (a multiple of 4 units), between
       the plan's 0.3 and 0.6 pF
   * - ``CK``
     - one plate of 3.7 by 3.7 um, about 30 fF
     - the probes' window of 30 to 35 fF
   * - capacitor from ``bot`` to ``vss``
     - 16 units of 4 by 4 um, about 0.55 pF
     - the one stress lever that worked in the third probe, kept at a
       multiple of 4 units

The clock generator makes ``kick`` = NAND(``clk``, delayed ``clk``) and
``hold`` = NOR(``clk``, delayed ``clk``), so that ``hold`` falls at the rising
edge of ``clk`` and ``kick`` falls one delay later, and ``kick`` rises at the
falling edge and ``hold`` one delay later. The delay is two current-limited
inverters, each loaded by a 3.7 um MIM plate and followed by a plain
inverter. The current devices are long (nfet 0.42/4.5, pfet 2.2/4.5) with
their gates at the rails. The last stage of ``hold`` is current-limited as
well (nfet 0.42/1, pfet 2/1) into a 6.3 um plate of about 83 fF, which gives
edges of 2 to 8 ns. A first version with plain long-channel inverters gave
only 1.6 ns of delay and let ``hold`` overshoot to 2.54 V and -0.75 V
through the channel capacitance of its long devices. ``kick`` is driven by
one nfet of 0.42/0.15 and two pfets of 1/0.15.

Estimates
---------

``tclsh blocks/bootswitch/sizing.tcl`` reads the oxide thickness, the overlap
capacitance, the threshold, the mismatch coefficient with its geometry factor
and the MIM area and edge capacitance from the combined library that the
benches simulate, and prints each estimate beside the name of the figure
that a bench measures. With its defaults (8 units of 2.5/0.15, ``CB`` of 12
units of 4 um, ``CK`` 30 fF, 2 pF, 10 MHz) it gives these figures.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Estimate
     - Basis
   * - threshold of ``MS``
     - 0.627 to 0.815 V
     - ff_hot to ss_cold, body at source, bin ``nshort_model.32``
   * - ``Cp``
     - 77.8 fF at tt
     - ``MS`` gate and overlap 34.8 fF, other gates and drains 18.0 fF, and
       an allowance of 25 fF for the ``top`` well and wiring that the
       layout must replace
   * - k at tt and ss_hot
     - 0.842, 0.861
     - ``CB`` / (``CB`` + ``Cp``)
   * - single-ended pedestal
     - -8.2 mV
     - tt, ``in`` = 0.9 V, half the channel charge and the overlap on 2 pF
   * - differential pedestal sigma
     - 0.030 mV
     - threshold mismatch of ``MS`` with the kit's factor 1.732, without the
       bump term that the plan adds
   * - supply current
     - 5.0 uA
     - ff_cold, (2 ``Cp`` + 2 ``CK`` + 50 fF of clock generator) vdd f
   * - SFDR
     - 115 dB
     - an upper bound, from the input dependence of the gate drive alone
   * - kick lift at ss_cold
     - 0.348 V
     - ``CK`` vdd / (``CK`` + ``Cctl``) less the threshold of ``MG``, with
       ``Cctl`` 16.2 fF at tt. The plan asks 0.4 V, which only 1.3 times
       ``CK`` reaches (0.441 V). The latch still flips at ss_cold in every
       bench
   * - kick current over the holding device
     - 6.08 at turn-off, 3.55 at turn-on
     - ff_cold, ``CK`` vdd / 150 ps against the saturation current of
       ``ML2`` and of ``ML1`` counted as an nfet, which overstates it
   * - area
     - 3109 um2
     - ``CB`` of both sides interpolated from the capacitor size table
       (1300 um2), the ``bot`` capacitors as plates at the capm.2a spacing
       (2 x 16 units of 4 um, 750 um2), and estimates for the switch pair
       (400), the floating domain (2 x 80), the clock generator (300) and the
       kick capacitors and routing (200)

The on-resistance is the square law in deep triode with the kit's mobility
and temperature terms, ``rdsw`` and the diffusion resistance. Checked by hand
against ngspice operating points at ss_hot and 1.404 V of gate drive, it read
70.3 ohm against 75.1 ohm, 7 % low (before ``ML1``, ``ML2`` and ``MG``
took the schematic's sizes, which moved the estimate to 71.1 ohm). The ``Cp`` estimate counts the gate as
W L Cox, where ngspice gives about 14 fF less, so k and Ron are pessimistic
by that much.

Measured on the schematic
-------------------------

The benches ``ron`` and ``startup`` ran on the schematic at the five corners
in ``signoff run signoff/bootswitch.toml`` (the items ``ron_max/schematic``
and ``startup_cycles/schematic``). The estimate is the sizing script's
``ron_CORNER_ohm``.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Corner
     - Ron max (ohm)
     - Estimate (ohm)
     - Ron at 0 and 0.9 V (ohm)
     - ``settle_cycles``
   * - tt
     - 42.99
     - 47.2
     - 41.92, 42.40
     - 2
   * - ss_cold
     - 40.08
     - 44.1
     - 38.86, 39.47
     - 2
   * - ss_hot
     - 74.50
     - 70.3
     - 62.77, 65.77
     - 2
   * - ff_cold
     - 30.20
     - 33.1
     - 29.39, 29.81
     - 2
   * - ff_hot
     - 49.74
     - 52.7
     - 47.39, 48.84
     - 2

The worst value is at ``in`` = 1.8 V at every corner, and both sides read the
same. The estimate lies within 10 % of the measured value at each corner.
``settle_cycles`` counts from t = 0, and the first cycle is the 100 ns ramp of
``vdd`` and the inputs, so the block settles within the first cycle after the
supply is up. The held difference settles at 398.4 to 398.6 mV against the
0.4 V applied (``held_error_mv`` -1.44 to -1.56 mV), so it is the switch and
not a dead output that settles. The sizing script predicts one cycle after
the supply is up, from an output time constant of 0.14 ns and a ``CB`` charge
time constant of 2.1 ns through ``MC``.

Clock generator timing of the starting schematic, from a scratch transient
deck of one side at each corner (not in the repository). The stress study
below changed the clock generator and made ``hold`` fall together with
``kick``, so the last column no longer applies, and the stress bench now
prints the kick edges of the chosen design:

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Corner
     - ``kick`` rise, fall (ps)
     - ``hold`` rise, fall (ns)
     - ``hold`` at 0.5 V after the switch is off (ns)
     - ``hold`` below 10 % before ``kick`` falls (ns)
   * - tt
     - 122, 156
     - 5.6, 3.9
     - 5.0
     - 0.84
   * - ss_cold
     - 171, 175
     - 8.5, 4.5
     - 10.2
     - 2.30
   * - ss_hot
     - 141, 263
     - 7.7, 7.8
     - 7.9
     - 0.87
   * - ff_cold
     - 117, 109
     - 3.9, 2.1
     - 2.9
     - 0.46
   * - ff_hot
     - 96, 147
     - 4.0, 3.7
     - 2.6
     - 0.39

The kick fall at ss_hot (263 ps) lies outside the probes' window of 100 to
200 ps, and the latch still flipped there. The margin between ``hold`` and the
fall of ``kick`` is thin at ff (0.39 to 0.46 ns).

Quarter boost capacitor
-----------------------

The script also prints a ``CB`` of 12 units of a quarter of the area (2 by 2
um). At ff_cold it gives k = 0.538 and a gate drive of 1.02 V, under the
threshold at ``in`` = 1.8 V, so the square law reads the switch off there. At
ss_cold and ss_hot with low capacitance it predicts the switch off from
``in`` = 0.7 V and 1.6 V. These figures only say "far over the limit", and
they rest on the 25 fF allowance.
With 16 units of 4 um or 8 units of 6 um the quarter case read 122 and 117
ohm and 80 and 85 dB at ff_cold in the script's earlier form (not run again),
under both limits, as review finding 5
expected for the larger capacitor. The section Quarter boost capacitor faults
gives the planted faults.

Stress
------

The bench ``bench/stress.sp`` runs both sides with the block's own clock
generator and 2 pF on each output, from discharged capacitors, with the supply
and ground each through 1 ohm. The supply ramps over the first 100 ns. Every
input is driven as the section Input drive states, through 50 ohm and with
2.5 ns ramps. Both inputs ramp from 0 to 1.8 V (200 to 600 ns), ``inn`` ramps
back to 0 V (700 to 1100 ns), a full-scale sine at 31/64 of 10 MS/s follows in
antiphase for 16 periods (1200 to 2800 ns), and 15 input states are stepped
20 ns into each hold phase, so that at every turn-on an output holds the other
rail. Full-scale antiphase steps then arrive at a list of offsets from the
sampling edge, which the section Input steps at every phase describes. The
largest time step is the 100 ps clock edge over ``edge_points`` (10, so 10
ps), and a run of 6.1 us takes about 4.5 minutes on one thread. The monitor
``bench/post/stress.py`` reads the simulated netlist and the whole waveform. It
counts 47 ``nfet_01v8``, 22 ``pfet_01v8`` and 72 ``cap_mim_m3_1`` instances,
the schematic's counts, and skips the two load capacitors of the bench. With
``--windows bench/stress_windows.txt`` it also prints the largest pair in each
span between two offset steps.

The first form of the bench stepped the inputs in 100 ps, only 20 ns into
hold, because ``hold`` grounds ``bot`` only 17.5 ns after the falling edge at
ss_cold. In a run of that form at tt (not kept) a step on the falling edge
itself put 2.43 V from gate to source on ``MS`` and ``MB``, because no
floating domain that follows ``in`` over nanoseconds can follow a 100 ps step.
The figures below, up to the section Input steps at every phase, are from
that first form.

Results on the starting schematic (before the study below changed the clock
generator and the timing of ``hold``), from ``signoff run
signoff/bootswitch.toml`` (five corners) and ``signoff sim bench/crossings/bootswitch.toml stress
--schematic`` (ss at 1.89 V, "low" for low resistors and capacitors). Each
figure is in V, and the pairs are the larger of the two sides, which agree
within 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 18 20 9 9 9 9 7 7 7 7

   * - Condition
     - ``vmax_v`` (device, pair)
     - gate
     - d-s
     - junction
     - MIM
     - bot - in
     - top - ctl
     - ctl - bot
     - gate - out
   * - tt
     - 6.796 (``xsd1p1`` g-s)
     - 6.796
     - 6.796
     - 6.796
     - 1.885
     - 0.502
     - 1.742
     - 1.849
     - 1.773
   * - ss_cold
     - 6.333 (``xsd1p1`` g-s)
     - 6.333
     - 6.333
     - 6.333
     - 1.870
     - 0.488
     - 1.665
     - 1.764
     - 1.725
   * - ss_hot
     - 6.284 (``xsd1p1`` g-s)
     - 6.284
     - 6.284
     - 6.284
     - 1.805
     - 0.543
     - 1.671
     - 1.758
     - 1.775
   * - ff_cold
     - 7.311 (``xsd1p1`` g-s)
     - 7.311
     - 7.311
     - 7.311
     - 1.905
     - 0.385
     - 1.806
     - 1.933
     - 1.784
   * - ff_hot
     - 7.266 (``xsd2p2`` d-s)
     - 7.266
     - 7.266
     - 7.266
     - 1.899
     - 0.347
     - 1.778
     - 1.924
     - 1.781
   * - ss, 1.89 V, -40 C
     - 6.567 (``xsd1p1`` g-s)
     - 6.567
     - 6.567
     - 6.567
     - 1.899
     - 0.490
     - 1.841
     - 1.945
     - 1.882
   * - ss, 1.89 V, 125 C
     - 6.780 (``xsd1p2`` d-s)
     - 6.686
     - 6.780
     - 6.780
     - 1.898
     - 0.530
     - 1.845
     - 1.940
     - 1.936
   * - ss, 1.89 V, -40 C, low
     - 6.567 (``xsd1p1`` g-s)
     - 6.567
     - 6.567
     - 6.567
     - 1.902
     - 0.476
     - 1.810
     - 1.947
     - 1.815
   * - ss, 1.89 V, 125 C, low
     - 6.777 (``xsd1p2`` d-s)
     - 6.683
     - 6.777
     - 6.777
     - 1.901
     - 0.465
     - 1.797
     - 1.941
     - 1.843

The starting schematic misses the specification's 1.95 V at every
condition, and the largest pair is not in the booster. It is the inner node between the switching
and the current-limiting pfet of each delay stage (``stage1_source_p``,
``stage2_source_p``), which falls to -5.1 to -6.3 V while ``vdd`` is still
under the threshold of the long pfet, 48 to 71 ns into the ramp. Two such
pfets alone on a ramped supply (a scratch deck, not kept) reproduce the
runaway (-5.9 V), and it is the same at 2, 20 and 200 ps steps and with Gear
integration, so it is what the models predict for a node that only
subthreshold and gate-induced leakage define. The nfet stages lift their inner
node to 1.9 to 2.1 V, while ``vdd`` is at 0.5 to 0.66 V, in the same way. With
the order of each stage exchanged (switching device at the rail, limiting
device at the output) the inner node stayed between the rails in the same
scratch deck. The monitor's rank lines name the next mechanisms, all in the clock
generator: the series node of the kick NAND (``xka1`` 1.91 to 2.15 V from
drain to source at the 3.0 and 3.8 us steps), the series node of the hold NOR
(``xha3`` 1.97 to 2.18 V at 150 ns) and the hold NOR output stage (``xhb1``,
``xha1`` 1.86 to 2.05 V). In the booster, ``ctl - bot`` reaches 1.933 V at
ff_cold and 1.947 V at ss with 1.89 V, the ``MZ`` cascode gate to source
reaches 1.974 V at ff_hot (rank 10), and ``bot`` rises 0.35 to 0.54 V above
``in``, over the plan's bound of 0.3 V, in the hold gap. The largest MIM
voltage (1.80 to 1.91 V) is across the ``bot`` capacitors and the delay loads.

The time step was checked once at ff_cold, the condition with the largest
figure, against a run at half the step (``signoff sim signoff/bootswitch.toml
stress --corner ff_cold --schematic --at edge_points=20``, 5 ps, 4 minutes).
Every figure moved up by at most 5.5 mV: ``vmax_v`` 7.3112 to 7.3159 V, the
kick NAND node 2.1527 to 2.1528 V, the hold NOR 2.0116 to 2.0150 V, ``ctl -
bot`` 1.933 to 1.938 V and ``gate - out`` 1.784 to 1.786 V, and the MIM
maximum stayed at 1.905 V. The 10 ps step therefore reads low by up to about
6 mV, which a design margin must cover. The inputs are behavioural
functions without breakpoints, because a run at 5 ps with source breakpoints
stopped on "timestep too small" 3.22 us into the run.

Stress study
------------

The study changes one mechanism at a time on the schematic with both sides,
the block's own clock generator and 1 ohm in the supply and in the ground, and
runs the stress bench at the five corners and at ss with 1.89 V (nine
conditions, "low" for low resistors and capacitors). The runs are
``signoff sim CONFIG stress --schematic`` on scratch copies of the schematic
with a configuration of the nine conditions (the corners of the locked limits
and of ``bench/crossings/bootswitch.toml``), at the 10 ps step. The figure is
``vmax_v`` in V, and the last column names the largest pair at the worst
condition from the monitor's rank lines.

.. list-table::
   :header-rows: 1
   :widths: 16 7 7 7 7 7 7 7 7 7 18

   * - Design
     - tt
     - ss cold
     - ss hot
     - ff cold
     - ff hot
     - ss 1.89 cold
     - ss 1.89 hot
     - ss 1.89 cold low
     - ss 1.89 hot low
     - Largest pair
   * - Starting schematic
     - 6.796
     - 6.333
     - 6.284
     - 7.311
     - 7.266
     - 6.567
     - 6.780
     - 6.567
     - 6.777
     - delay stage inner node, ``xsd1p1`` g-s during the supply ramp
   * - Attempt 1
     - 2.027
     - 1.974
     - 1.949
     - 2.138
     - 2.212
     - 2.125
     - 2.140
     - 2.123
     - 2.198
     - ``delay3`` below ground, ``xid2p`` g-s at the first falling edge
   * - Attempt 2
     - 1.915
     - 1.940
     - 1.843
     - 2.013
     - 2.001
     - 2.128
     - 2.016
     - 2.128
     - 2.016
     - series node of the hold NOR, ``xha3`` d-s at the end of the ramp
   * - Attempt 3
     - 1.885
     - 1.870
     - 1.844
     - 1.971
     - 1.977
     - 1.960
     - 1.969
     - 1.970
     - 1.982
     - ``MZ`` cascode, ``xmzcn1`` g-s at turn-on
   * - Attempt 4
     - 1.885
     - 1.870
     - 1.833
     - 1.934
     - 1.936
     - 1.938
     - 1.942
     - 1.946
     - 1.938
     - ``XKN1`` d-s, ``kick`` over the supply before it falls
   * - Chosen design
     - 1.886
     - 1.873
     - 1.833
     - 1.924
     - 1.933
     - 1.923
     - 1.940
     - 1.928
     - 1.938
     - ``MZ`` cascode g-d at ss_hot 1.89 V, ``MC`` g-s at an input step

Attempt 1 removes the floating inner nodes of the clock generator by order. In
each current-limited delay stage the switching device moves to the rail and
the long limiting device to the output, and in the kick NAND and the hold NOR
the later input (``clk_delayed``) moves to the series device next to the
output. The runaway of the inner nodes is gone, but the channel of each long
limiting device now sits on the stage output, and its channel charge pumps
``delay1`` and ``delay3`` 0.3 V below ground at every falling edge (2.21 V at
ff_hot).

Attempt 2 restores the order of the delay stages and instead holds each inner
node with a 2.2 um MIM (about 11 fF) to its rail. In a scratch deck of two
pfets on a ramped supply, 10 fF kept the node at the rail, where 1 fF still
let it reach -1.6 V. The NAND and NOR order of attempt 1 stays. tt, ss_cold
and ss_hot meet the limit. The rest fail at the clock edges, where the fast
``clk`` edge couples through the series devices into ``clk_delayed`` (0.11 V
over the supply), into ``kick_and`` through the Miller capacitance of its
inverter, and into the series node of the hold NOR, which a floating node
carries 0.24 V over the supply at the end of the ramp.

Attempt 3 keeps attempt 2 and slows those edges: MIM plates on
``clk_delayed`` (3 um), ``kick_nand`` (3 um), ``hold_nor`` (2.2 um), the
NOR's series node to ``vdd`` (2.2 um) and the inner nodes of the ``hold``
output stage (2.2 um), and the kick pull-down ``XKN1`` doubled to 0.84 um
so that ``kick`` does not dip under ground when ``ctl`` falls through ``CK``.
The clock generator then stays under 1.95 V at every condition (at most
1.946 V, ``XKN1`` at ss with 1.89 V), and tt, ss_cold and ss_hot meet the
limit with 65 to 106 mV to spare. The largest pair moves into the booster: at
each turn-on ``bot`` floats (``hold`` has fallen, ``MB`` is not yet on) and
dips about 85 mV below ground while the latch connects ``gate`` to ``top``,
and the cascode node of ``MZ`` follows it, so the cascode, with its gate at
``vdd``, sees 1.96 to 1.98 V from gate to source at ff and at ss with 1.89 V.
``MC`` sees 1.93 to 1.94 V from the same dip on ``gate``. Ron at the five
corners stays at 30.3 to 73.0 ohm.

Attempt 4 changes the timing of ``MZ`` alone: ``hold`` becomes the inverse of
``clk_delayed`` (both pull-down devices of the former NOR on
``clk_delayed``, the series pull-up always on), so it falls together with
``kick`` over its 2 ns edge instead of 2 ns after ``clk`` rises. ``MZ`` then
still grounds ``bot`` while the latch connects ``gate`` to ``top``, and the
cascode drops to 1.92 to 1.94 V. ``MB`` and ``MZ`` conduct from ``in`` to
ground together for about that edge. Every condition meets the limit, with
4 mV to spare at ss with 1.89 V, -40 C and low capacitors, where ``kick``
rises 56 mV over the supply just before it falls (``XKN1`` drain to source).

The chosen design adds 2.2 um MIM plates from ``kick_and`` and from ``kick``
to ``vss`` to attempt 4, which slow the edge of ``kick_and`` that pushes
``kick`` over the supply through the Miller capacitance of its driver. The
largest pair is 1.940 V (``MZ`` cascode gate to drain at ss_hot with 1.89 V),
10 mV under the limit, and ``MC`` sees 1.938 V from gate to source when an
input step in hold couples ``gate`` under ground. Larger ``bot`` capacitors
were tried in a scratch study on attempt 2's clock generator (not kept): 24
units of 4 um cut the cascode peak by about 20 mV (1.974 to 1.953 V at
ff_hot), and 28 units raise Ron at ss_hot with ``in`` = 1.8 V from 72 to 145
ohm, because ``MB`` cannot lift the larger capacitor in time. They also add
190 to 280 um2 a side that the area cannot spare, so the design keeps 16
units.

The on-resistance and start-up of the chosen design, from ``signoff sim``
of the ``ron`` and ``startup`` benches at the five corners (schematic):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - Ron max (ohm)
     - ``settle_cycles``
   * - tt
     - 43.01
     - 2
   * - ss_cold
     - 39.95
     - 2
   * - ss_hot
     - 73.94
     - 2
   * - ff_cold
     - 30.15
     - 2
   * - ff_hot
     - 49.89
     - 2

Window
~~~~~~

The chosen design was run again with the kick edge and ``CK`` each moved by
30 % either way, at the same nine conditions. The kick edge is moved by the
width of the final kick driver (``XKN1``, ``XKP1``, ``XKP2`` times 1/0.7 or
1/1.3), and ``CK`` by its plate area (3.10 and 4.22 um sides). The bench
prints the 10 to 90 % kick fall and rise of one period (``kick_fall_ps``,
``kick_rise_ps``); the table gives the worst ``vmax_v`` over the nine
conditions with the fall and rise at tt, and the sizing script's kick lift at
ss_cold and its kick current ratios at ff_cold for the same change
(``-ck-ff 21`` and ``39`` for ``CK``, the ``_edge70`` and ``_edge130`` lines
for the edge).

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 12 14 14 14

   * - Design
     - Worst ``vmax_v`` (V)
     - Condition
     - tt fall, rise (ps)
     - Lift at ss_cold (V)
     - Ratio off
     - Ratio on
   * - chosen
     - 1.940
     - ss_hot 1.89 V
     - 134, 206
     - 0.348
     - 6.08
     - 3.55
   * - edge 0.7
     - 1.940
     - ss_hot 1.89 V
     - 101, 143
     - 0.348
     - 8.69
     - 5.07
   * - edge 1.3
     - 1.939
     - ss_hot 1.89 V
     - 174, 271
     - 0.348
     - 4.68
     - 2.73
   * - ``CK`` 0.7
     - 2.721
     - ss_hot 1.89 V low
     - 130, 196
     - 0.209
     - 4.26
     - 2.48
   * - ``CK`` 1.3
     - 1.945
     - ff_hot, ss_hot 1.89 V low
     - 137, 220
     - 0.441
     - 7.91
     - 4.61

The edge may move 30 % either way with the figure within 1 mV, and ``CK``
may grow by 30 % with 5 mV to spare. A ``CK`` of 0.7 times fails at ss_cold
(2.24 V), ff_hot (2.69 V) and ss with 1.89 V and low capacitors (2.52 and
2.72 V): the kick no longer flips the latch reliably, and ``MG`` and ``ML1``
see the domain with ``ctl`` on the wrong side. The script predicts that case,
with the lift at 0.209 V against the plan's 0.4 V and the turn-on ratio at 2.48
against 3. The window is therefore one-sided in ``CK``: the layout must not
lose kick capacitance, and ``CK`` may be drawn up to 1.3 times larger. At the
chosen ``CK`` the lift rule itself reads 0.348 V, under the plan's 0.4 V,
although the latch flips at every condition.

Across the corners the chosen design's kick falls in 91 to 216 ps and rises
in 153 to 323 ps (ff_cold to ss_hot), so the plan's window of 100 to 200 ps
is left at both ends without a failure.

Half step and supply
~~~~~~~~~~~~~~~~~~~~

At the worst condition, ss_hot with 1.89 V, a run at half the step (5 ps,
``edge_points`` 20) read the same ``vmax_v``, 1.9395 V, with ``ctl - bot``
and ``gate - out`` within 1 mV. Supply and ground each go through 1 ohm in
every run of the study.

Area
~~~~

``tclsh blocks/bootswitch/sizing.tcl`` now prints the ``bot`` capacitors and
the clock generator's plates. With ``CB`` of 12 units and ``bot`` of 16 units
of 4 um a side, it estimates 3139 um2: the ``CB`` array 1300, the ``bot``
capacitors 750, the switch pair 400, the floating domain 2 x 80, the clock
generator 330 (15 MIM plates at the capm.2a pitch, about 205 um2, and its
devices with their ring) and the kick capacitors and routing 200. The
estimate is 139 um2 over the specification's 3000 um2, so the block does not
fit as drawn on paper. The largest lever is the ``bot`` capacitor, which
cannot shrink without the cascode peak rising again, and the next is the
dummy ring of the ``CB`` array (strip dummies are already assumed).

Track and hold
--------------

The bench ``bench/track_hold.sp`` loads each output with 2 pF and drives
``inp`` and ``inn`` in antiphase about 0.9 V, 0.8 V in amplitude (1.6 Vpp on
each side), at 31/64 of 10 MS/s, each through 50 ohm. The supply ramps over
the first 100 ns, eight periods of the input serve as warm-up, and the run
ends 64 clock periods later, with a largest time step of 20 ps. The deck
writes the differential output 40 ns after each sampling edge, inside the
hold phase, and the supply current. ``bench/post/track_hold.py`` prints
``sfdr_db`` from a rectangular-window FFT of the 64 held values, and
``idd_avg_ua`` from the supply current averaged over those 64 whole periods.
ngspice's own FFT of the same values is printed beside it as
``sfdr_spice_db`` and read the same at every corner.

The post script refuses a sample count other than 64, a value read outside
the hold phase, a tone off its coherent bin, a current window that is not a
whole number of periods, and a missing or garbled file. Its tests feed it a
synthetic tone with a third harmonic 70 dB down (70.0 dB), a stand-in that
switches a known capacitor to ``vdd`` every period (C V f within 2 %) and a
stand-in whose output differs between track and hold, which proves that the
values are taken in hold.

Results from ``signoff run signoff/bootswitch.toml`` (schematic), beside the
sizing script's figures:

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 24 24

   * - Corner
     - ``sfdr_db``
     - Estimate (dB)
     - ``idd_avg_ua``
     - Estimate (uA)
   * - tt
     - 93.59
     - 115
     - 6.78
     - 8.66
   * - ss_cold
     - 92.89
     - 115
     - 6.69
     - 8.85
   * - ss_hot
     - 91.92
     - 115
     - 7.41
     - 8.85
   * - ff_cold
     - 94.89
     - 115
     - 6.49
     - 8.46
   * - ff_hot
     - 91.50
     - 115
     - 9.90
     - 8.46

.. image:: pictures/fft_ff_hot.png

The largest spur is bin 29 at every corner, the third harmonic folded about
the sampling rate. The script's 115 dB bounds only the input dependence of
the gate drive while tracking. The measured figure is set by the sampled
charge instead, because a tone at bin 3, where tracking errors vanish, read
94.7 dB at tt in a scratch run (not kept). Three more scratch runs at tt
changed the figure by at most 0.03 dB: reltol of 1e-4 (93.62 dB), a largest
step of 5 ps (93.61 dB) and 24 warm-up periods (93.59 dB). The picture is
made by ``make pictures``.

The supply current estimate is (2 ``Cp`` + 2 ``CK`` + the clock generator's
plates + 50 fF of its gates) vdd f. It lies 20 to 30 % over the bench at four
corners and 15 % under it at ff_hot, where the junctions leak. An earlier
form of the estimate, 5.0 uA, left out the clock generator's plates, about
250 fF in all.

Pedestal
--------

The bench ``bench/pedestal.sp`` holds both inputs at 0.9 V through 50 ohm,
with 2 pF on each output, and reads the held outputs against their sources
40 ns after the sampling edges of cycles 3 to 6, after start-up. It prints,
for cycle 6, the
single-ended pedestals ``pedestal_p_mv`` and ``pedestal_n_mv``, their mean
``pedestal_cm_mv``, and ``pedestal_diff_mv`` (held differential output minus
input difference, signed) with its magnitude ``pedestal_diff_abs_mv``. The
differential figures are printed only while the common pedestal lies within
50 mV, so that a dead side cannot read as a small difference. The run uses
reltol = 1e-5, because ngspice's default moved a sample by up to 29 uV, about
the sigma being measured. A step of 0.02 ns moved a sample by at most 0.47
uV. A stand-in that injects a known charge onto 2 pF reads Q / C within 2 %,
and the sign of the figure follows the side that gets the charge.

Results from ``signoff run signoff/bootswitch.toml`` (schematic; the sigma is
over 40 fixed-seed mismatch samples), beside the sizing script's figures:

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 18 18 18

   * - Corner
     - ``pedestal_p_mv``
     - Estimate (mV)
     - Sigma of ``pedestal_diff_mv``
     - Sensitivity model (mV)
     - Script (mV)
   * - tt
     - -14.32
     - -8.2
     - 0.0355
     - 0.0384
     - 0.0784
   * - ss_cold
     - -12.99
     -
     - 0.0725
     - 0.0654
     - 0.0784
   * - ss_hot
     - -13.63
     -
     - 0.0306
     - 0.0307
     - 0.0784
   * - ff_cold
     - -14.63
     -
     - 0.0817
     - 0.0767
     - 0.0784
   * - ff_hot
     - -15.08
     -
     - 0.0251
     - 0.0293
     - 0.0784

Without mismatch the two sides match and ``pedestal_diff_abs_mv`` reads under
1e-6 mV. The single-ended pedestal at tt is 1.75 times the estimate, which
counts half the channel charge and the overlap of ``MS`` only.

The script's first sigma, 0.030 mV, counted the threshold mismatch of ``MS``
alone, and the samples reached up to 2.7 times that at ff_cold. The missing
terms are the thresholds of ``MG`` and ``ML2``, which set how fast the gate
falls and so how much of the channel charge goes to the output. Scratch runs
at each corner (not kept) shifted the gate-source voltage of each group by
5 mV either way and read the differential pedestal: ``MS`` moves it by 4.4 to
5.5 uV per mV, ``MG`` by 0.4 to 5.9 and ``ML2`` by 0.3 to 2.5 uV per mV. These
sensitivities with the kit's threshold mismatch of each device give the
column "Sensitivity model", within 17 % of the samples. The script now adds
``MG`` and ``ML2`` through the fractions ``-mg-split`` (5.9e-3) and
``-ml2-split`` (2.5e-3) of their pair offset, the largest sensitivities
found, and prints 0.0784 mV for every corner. That is 0.96 to 3.1 times
the samples, within a factor of 2 at ss_cold and ff_cold, where the sigma is
largest, and conservative at the other corners.

Quarter boost capacitor faults
------------------------------

The faults ``boost_cap_quarter_ron`` and ``boost_cap_quarter_sfdr`` share
the patch ``tests/faults/boost_cap_quarter.patch``, which replaces every unit
of both ``CB`` arrays by a 2 by 2 um plate. signoff simulates the row named
by each entry on the patched copy.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26

   * - Corner
     - Ron max (ohm)
     - ``sfdr_db``
   * - tt
     - 60.9
     - 88.6
   * - ss_cold
     - 59.2
     - 89.8
   * - ss_hot
     - 200.6
     - 77.4
   * - ff_cold
     - 44.0
     - 90.2
   * - ff_hot
     - 72.5
     - 75.1

``boost_cap_quarter_ron`` is caught at ss_hot, by 0.6 ohm over the 200 ohm
row, which is a thin margin. ``boost_cap_quarter_sfdr`` is not caught and
stands in the pending list as a miss. With a quarter of ``CB`` the gate drive
falls, but ``gate`` and ``bot`` still follow the input, so the drive stays
nearly independent of it and SFDR falls by only 3 to 16 dB. That is the case that review finding 5 describes for a
capacitor well above the plan's minimum, and the design is not made weaker
to catch it. The script reads the quarter case as "off" at ff_cold. Its
``Cp`` holds a 25 fF allowance for the ``top`` well and wiring, and the
kit's gate capacitance in ngspice is about 14 fF lower than the script's, so
its quarter k is too low. The figures are from ``signoff run
signoff/bootswitch.toml --only faults`` (644 s on two cores).

Input drive
-----------

Every figure of the block holds for inputs driven as follows, and every bench
drives them so:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - source
     - a voltage source through 50 ohm on each input
   * - range
     - 0 to 1.8 V
   * - step edge
     - full-scale steps no faster than 2 ns from 10 to 90 % (a linear
       ramp of 2.5 ns)
   * - keep-out
     - no step starts within 0.5 ns after the falling edge of ``clk``
   * - clock
     - 10 MS/s, high (track) for 50 % of the period, as every bench
       drives it

A shorter track phase fails the on-resistance row at ss_hot, because
``bot`` rises slowly through ``MB``, and a track phase held for
microseconds fails it at ff_hot, where the boosted gate droops.

The switch is off (``gate`` under ``in`` + 0.4 V) 0.39 to 0.42 ns after the
50 % point of the falling clock edge at ff_hot, 0.50 to 0.51 ns at ff_cold,
0.53 to 0.57 ns at tt and 0.87 to 0.93 ns at ss_cold, from a scratch reading
of the probe waveforms described below. The keep-out is therefore no longer
than the switch takes to turn off at every corner but ff_hot, where it is
0.08 ns longer. A step that starts inside the turn-off moves the sample, as
with any sampling switch. A sine at the track-and-hold bench's slope moves
at most 12 mV through the keep-out.

Input steps at every phase
--------------------------

From 4400 ns the stress bench steps the inputs in antiphase once a period,
first up (``inp`` to 1.8 V, ``inn`` to 0 V) and a period later down, at each
offset from the falling edge in turn: 0.5 ns (the end of the keep-out), 5 ns
and 45 ns (early and late in hold), 50 ns (the rising edge), 52 and 60 ns
(early in track, before and after the kick) and 90 ns and -2.5 ns (late in
track, the second ending on the sampling edge). ``bench/stress_windows.txt``
names the span from each step to the next, and the monitor prints its
largest pair. The table gives the larger of the up and down spans, in V, for
the kept schematic, from ``signoff sim signoff/bootswitch.toml stress
--schematic`` and ``signoff sim bench/crossings/bootswitch.toml stress``
(ss at 1.89 V, "low" for low resistors and capacitors).

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9 9

   * - Condition
     - 0.5
     - 5
     - 45
     - 50
     - 52
     - 60
     - 90
     - -2.5
     - Pair at the worst
   * - tt
     - 1.886
     - 1.886
     - 1.886
     - 1.885
     - 1.885
     - 2.068
     - 2.308
     - 2.314
     - ``MS`` g-s
   * - ss_cold
     - 1.914
     - 1.873
     - 1.873
     - 1.873
     - 1.873
     - 1.874
     - 2.117
     - 2.123
     - ``MS`` g-s
   * - ss_hot
     - 1.826
     - 1.826
     - 1.825
     - 1.825
     - 1.828
     - 1.828
     - 2.490
     - 2.499
     - ``MS`` g-s
   * - ff_cold
     - 1.920
     - 1.920
     - 1.920
     - 1.920
     - 1.922
     - 2.190
     - 2.190
     - 2.194
     - ``MS`` g-s
   * - ff_hot
     - 1.927
     - 1.927
     - 1.927
     - 1.927
     - 1.933
     - 2.198
     - 2.517
     - 2.521
     - ``MS`` g-s
   * - ss, 1.89 V, -40 C
     - 1.995
     - 1.919
     - 1.919
     - 1.919
     - 1.923
     - 2.137
     - 2.279
     - 2.284
     - ``MS`` g-s
   * - ss, 1.89 V, 125 C
     - 1.939
     - 1.932
     - 1.930
     - 1.930
     - 1.939
     - 1.939
     - 2.653
     - 2.659
     - ``MS`` g-s
   * - ss, 1.89 V, -40 C, low
     - 1.924
     - 1.924
     - 1.924
     - 1.925
     - 1.931
     - 2.190
     - 2.206
     - 2.212
     - ``MS`` g-s
   * - ss, 1.89 V, 125 C, low
     - 1.936
     - 1.928
     - 1.928
     - 1.928
     - 1.936
     - 1.974
     - 2.559
     - 2.566
     - ``MS`` g-s

Steps in hold and on the rising edge meet the limit, except the step at 0.5
ns at ss with 1.89 V and -40 C (1.995 V, ``MG`` gate to source), which
arrives while the latch flips and pulls the floating ``bot`` down under
``ctl``. Every step in track after the kick misses it, with up to 2.66 V
from gate to source on ``MS`` and ``MB``. In track only ``MB`` (0.42/0.5)
moves ``bot`` and its 0.55 pF capacitor to ``vss``, so ``bot`` lags a 2 ns
input edge by nanoseconds. When the input falls, ``bot`` is held about a
diode drop over it by the junctions of ``MS``, and ``gate``, which sits a
boost voltage over ``bot``, ends 2.1 to 2.7 V over the input. The step at
52 ns meets the limit because the switch is not on yet. The step at 60 ns
misses it at tt, ff and ss with 1.89 V and -40 C, and meets it at ss_cold
and ss_hot, where the kick comes later.

The schematic was mended in four recorded attempts, each on a copy of it and
not kept. Attempts 1 and 2 ran the whole bench; attempt 3's variants and
attempt 4 first ran a shortened copy of the bench (the offsets of 60, 90,
-2.5, 0.5 and 52 ns, 1.35 us, not kept) at tt, ss_cold, ss with 1.89 V
(-40 C low and 125 C), ff_cold and ff_hot, which read the kept schematic's
figures to within 3 mV at the conditions both ran.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Attempt
     - Change
     - Result
   * - 1
     - the 16 ``bot`` capacitor units from ``bot`` to ``in`` instead of
       ``vss``, so that ``bot`` follows ``in`` through them
     - tt only: 2.53 V (``MZ`` cascode gate to drain, 60 ns). By reasoning,
       a rising input in early hold would also lift the floating ``bot``
       and the gate with it, so the held output would not be isolated
   * - 2
     - a follower of four nfets of 1/0.15 from ``bot`` to ``in``, gate on
       ``gate``, beside ``MB``
     - 1.98 to 2.52 V at seven conditions: ``bot`` now rises fast at every
       turn-on and ``ctl``, held to ``kick`` by ``CK``, lags it (``MT`` gate
       to source 2.02 V at tt), as review case B1 found for a larger ``MB``
   * - 3
     - the follower's gate on a node ``follow`` charged from ``gate``
       through a pfet of 0.42/2 into a 3 um plate to ``bot`` and discharged
       by an nfet of 0.42/0.15 on ``ctl``, so that it turns on a few ns after
       the kick, with ``ML2`` 0.42/0.8 so that ``ctl`` follows faster in track
     - whole bench: 1.86 V at tt, 1.93 at ff, 1.87 at ss_hot, 2.00 at ss with
       1.89 V and 125 C, but 2.14 V at ss_cold and 2.24 V at ss with 1.89 V,
       -40 C and low capacitors. At ss_cold a step 0.5 ns after the edge
       drags the domain along while the latch flips, the latch never flips
       and the switch stays on through hold (review cases F2 and F3).
       Variants on the probe: the charging pfet 0.42/3 or 0.42/4, ``ML2``
       0.42/0.6, 0.42/1.0 or 0.42/1.2, two follower units, a 2.2 um plate, a
       discharging nfet of 2/0.15. With ``ML2`` 0.42/1.2 ``ctl`` lags in track
       (2.11 V at ss with 1.89 V and 125 C), and with ``ML2`` of 0.42/1.0 or
       shorter the turn-off at ss_cold misses (2.06 to 2.30 V)
   * - 4
     - attempt 3 with ``hold`` rising on the undelayed turn-off edge (its
       output stage driven from ``kick_nand``), as review case F1 proposes,
       with ``ML2`` 0.42/0.8 and 0.42/1.2
     - probe: 2.24 and 2.11 V at worst, the same as attempt 3 with the same
       ``ML2``, so the earlier rise of ``hold`` changed none of the failing
       cases

Attempts 3 and 4 meet the limit at tt and ff and move the failure to the
turn-off at ss, where the latch must flip while the domain follows the input.
The follower of attempt 3 brings the worst pair at the five corners from 2.52
to 2.14 V, but it turns a step at the end of the keep-out at ss_cold into a
switch that stays on for a whole hold phase, which is worse than the kept
schematic's behaviour. The schematic is therefore kept, and ``stress_max``
and ``stress_max_ss_1v89`` stand in the pending list as missed on the
schematic with the attempts' best figures. A mend needs a turn-off that does
not depend on the latch flipping against a moving domain, for example a
``gate`` discharge to ``vss`` through a cascode on the undelayed edge, which
changes the booster's topology and with it every bench.

The follower was examined on its own (review cases F1 to F6). Case F1 holds
for the kept schematic as well: after the kick, ``bot`` floats until ``hold``
grounds it, and an input falling in that time pulls the held output down
through ``MS`` (1.78 V to 1.54 V at ss_cold in one of the review's six runs). It stands
in the pending list, because no bench judges the held value under a step in
hold yet.

Open points
-----------

The stress rows miss on the schematic under the stated input drive, from
steps late in track and, at ss with 1.89 V and -40 C, from a step at the end
of the keep-out. A power-down of ``vdd`` while the inputs stay driven also
exceeds the limit, because ``gate`` keeps its boosted charge as ``vdd`` falls
(gate to source of ``MC``).
The four attempts above show that a mend must change how the
switch turns off, and the next schematic change must be measured with the
whole stress bench at the nine conditions. With steps only in hold the
schematic met the rows with 10 mV to spare, which is of the size of the
layout's coupling, so every stress figure must be confirmed after
extraction. An input that falls early in hold disturbs the held output
(review case F1), and no bench judges that yet. ``bot`` rises slowly at ss
(within 100 mV of ``in`` 38 ns after the kick at ss_hot), and SFDR at ss_hot
still reads 91.9 dB. The quarter-capacitor SFDR fault is a listed miss.
The area is not measured yet.
