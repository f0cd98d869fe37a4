Bootswitch study
================

The block ``bootswitch`` exists as a transistor-level schematic,
``blocks/bootswitch/bootswitch.spice``, with both sides and the shared clock
generator drawn from ``nfet_01v8``, ``pfet_01v8`` and ``cap_mim_m3_1`` only.
Every unit is its own instance line and no ``m=`` is written. Its topology is
the one in *localmatch-tiles architecture*, section The bootstrapped switch,
and its sizes start from the best set of the second and third schematic
probes in that section. Nothing is laid out yet, so sign-off judges the
on-resistance and start-up rows on the schematic only, as the items
``ron_max/schematic`` and ``startup_cycles/schematic``.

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
     - 72.9 fF at tt
     - ``MS`` gate and overlap 34.8 fF, other gates and drains 13.1 fF, and
       an allowance of 25 fF for the ``top`` well and wiring that the
       layout must replace
   * - k at tt and ss_hot
     - 0.850, 0.868
     - ``CB`` / (``CB`` + ``Cp``)
   * - single-ended pedestal
     - -8.3 mV
     - tt, ``in`` = 0.9 V, half the channel charge and the overlap on 2 pF
   * - differential pedestal sigma
     - 0.030 mV
     - threshold mismatch of ``MS`` with the kit's factor 1.732, without the
       bump term that the plan adds
   * - supply current
     - 4.8 uA
     - ff_cold, (2 ``Cp`` + 2 ``CK`` + 50 fF of clock generator) vdd f
   * - SFDR
     - 115 dB
     - an upper bound, from the input dependence of the gate drive alone
   * - area
     - 2060 um2
     - ``CB`` of both sides interpolated from the capacitor size table
       (1300 um2), plus the plan's estimates for the switch pair (400), the
       floating domain (2 x 80) and the rest (200). The capacitors from
       ``bot`` to ``vss`` are not in this figure

The on-resistance is the square law in deep triode with the kit's mobility
and temperature terms, ``rdsw`` and the diffusion resistance. Checked by hand
against ngspice operating points at ss_hot and 1.404 V of gate drive, it read
70.3 ohm against 75.1 ohm, 7 % low. The ``Cp`` estimate counts the gate as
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

Clock generator timing from a scratch transient deck of one side at each
corner (not in the repository; its figures are to be replaced by the stress
bench):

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
um). At ff_cold it gives k = 0.554 and a gate drive of 1.05 V, within about
10 mV of the threshold at ``in`` = 1.8 V, so the switch barely conducts there
and the square law reads 1835 ohm and 48.6 dB. At ss_cold and ss_hot with low
capacitance it predicts the switch off from ``in`` = 0.9 V and 1.8 V. These
figures only say "far over the limit", and they rest on the 25 fF allowance.
With 16 units of 4 um or 8 units of 6 um the quarter case reads 122 and 117
ohm and 80 and 85 dB at ff_cold, under both limits, as review finding 5
expected for the larger capacitor. The fault entries are not planted yet.

Stress
------

The bench ``bench/stress.sp`` runs both sides with the block's own clock
generator and 2 pF on each output, from discharged capacitors, with the supply
and ground each through 1 ohm. The supply ramps over the first 100 ns. Both
inputs then ramp from 0 to 1.8 V (200 to 600 ns), ``inn`` ramps back to 0 V
(700 to 1100 ns), a full-scale sine at 31/64 of 10 MS/s follows in antiphase
for 16 periods (1200 to 2800 ns), and 15 input states are stepped in 100 ps,
20 ns into each hold phase, so that at every turn-on an output holds the other
rail. The largest time step is the 100 ps clock edge over ``edge_points``
(10, so 10 ps), and a run takes about 2.5 minutes on one thread. The monitor
``bench/post/stress.py`` reads the simulated netlist and the whole waveform. It
counts 47 ``nfet_01v8``, 22 ``pfet_01v8`` and 61 ``cap_mim_m3_1`` instances,
the schematic's counts, and skips the two load capacitors of the bench.

The steps wait 20 ns because ``hold`` grounds ``bot`` only 17.5 ns after the
falling edge at ss_cold. A step on the falling edge itself ends before the
switch is off (``gate`` is within 0.5 V of ``bot`` 0.25 to 0.38 ns after the
edge), and in a run of that earlier form of the deck at tt (not kept) it put
2.43 V from gate to source on ``MS`` and ``MB``, because no floating domain
that follows ``in`` over nanoseconds can follow a 100 ps step. The block
therefore needs an input that settles before the sampling edge, which the
datasheet must state.

Results on the schematic, from ``signoff run signoff/bootswitch.toml`` (five
corners) and ``signoff sim bench/crossings/bootswitch.toml stress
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

The schematic misses the specification's 1.95 V at every condition, and the
largest pair is not in the booster. It is the inner node between the switching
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

Open points
-----------

Stress is the open point of the block. The pedestal, SFDR, the supply current,
mismatch and the area with the capacitors from ``bot`` are not measured yet,
and each stands in the pending list. Both sides' plates (``CB`` and the
``bot`` capacitors) come to about 960 um2, which with the dummy rings puts the
specification's 3000 um2 at risk.
