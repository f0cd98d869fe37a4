Design review
=============

The plan for the library and the bootstrapped switch was examined for
faults twice. In the first review, made before any design work, each
reviewer had only the requirements, the plan and the locked limits,
and looked for one kind of failure: ordinary operation, limits and
mode changes, or the budgets. That work was done by reading and hand
calculation, with a few ngspice probes of single ``nfet_01v8`` devices
at ss (ten units of W = 2 um, L = 0.15 um in parallel). Each finding
was checked against the plan and the kit's constants, and the plan was
changed for each.
The fixes are written into *localmatch-tiles architecture*, mainly in
its sections The bootstrapped switch, Invariant checker and Benches.
The second review found its cases by reading the plan and the
specification, and nothing was simulated for it. Its cases are
numbered S1 to S3. The change of the booster in the stress study (``hold``
falling together with ``kick``, and the clock generator's series and inner
nodes) was reviewed on its own by one reviewer who had only the requirements
and the revised plan of the booster, and who worked its cases by hand and with
a few-device ngspice probe of one side. Its cases are numbered B1 to B3.
The input follower that the study tried for input steps in track (attempt 3
in its section Input steps at every phase) was examined on its own, from
the requirements and the revised schematic alone, by reading and with six
ngspice runs of the whole block at tt, ff and ss. Its cases are numbered
F1 to F6. The follower was not kept, and the table says which cases hold for
the kept schematic as well. A
third review examined the first landing, the
``diffpair`` tile, from a clean clone: 24 random tiler calls taken
through sign-off DRC and LVS, a reading of the leaves, the tiler and
the extracted layout, and 200 mismatch samples of the extracted pair
at tt. Its cases start at 12.

The last column gives the test or run that must show that the fix
holds. A check that does not exist yet is named by its row in the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - At turn-on at tt with ``in`` = 1.7 V, ``MB`` lifts the floating
       domain in about 0.3 ns. In that time the weak ``ML2`` can move
       less than 20 fC into ``CK`` (25 fF), but 42 fC is needed. ``ctl``
       falls 0.6 to 0.8 V behind ``bot``, so ``MT``, ``ML1`` and ``ML2``
       see 2.2 to 2.4 V. The return step fails the same way in reverse.
     - serious
     - The kick stays fast and the domain moves are slowed to 1 to 3 ns.
       ``ctl`` may lag the domain by at most 0.3 V.
     - Schematic study and stress bench, which both print
       ``v(top) - v(ctl)`` and ``v(ctl) - v(bot)`` at ``in`` = 1.8 V at
       every corner. Pending: release1:study:topology,
       bootswitch:spec:stress_max.
   * - 2
     - ``in`` steps to 1.8 V while ``out`` holds 0 V on 2 pF. ``bot``
       (70 to 90 fF) rises about five times faster than ``out`` until
       the body junction of ``MS`` to ``out`` conducts at 0.7 to 0.8 V.
       ``gate - out`` then reaches about 2.5 V at ff_cold and 2.2 V at
       ss_hot. The node table of the plan had no row for ``out``.
     - serious
     - ``out`` is added to the node table, and the slow domain rise
       keeps ``bot`` at most 0.3 V ahead of ``out``.
     - Stress bench case on 2 pF at ff_cold with ``in`` = 1.8 V and
       ``out`` = 0 V, and the reverse, printing ``v(gate) - v(out)``.
       Pending: release1:study:topology, bootswitch:spec:stress_max.
   * - 3
     - The plan allowed 0.3 V to remain on ``bot`` after ``MB`` stops
       conducting at ``in`` = 1.8 V. ``MZ`` then holds 2.1 V from drain
       to gate, source and body until ``hold`` rises. This is worst at
       ss_cold, where ``MB`` has its highest threshold.
     - serious
     - The bump budget is 0.1 V at ``in`` = 1.8 V. A slow gate fall lets
       a small ``MB`` drain the charge, and ``hold`` is delayed past it.
       If ss_cold still fails, ``MZ`` gets a series nfet in a pocket of
       its own.
     - ``v(bot) - v(in)`` printed by the stress bench at ss_cold. The
       sizing script does not estimate the bump. Pending:
       bootswitch:spec:stress_max, release1:bench:stress_monitor.
   * - 4
     - At ss_cold, with ``MG`` at 2 um, ``MT`` at 5 um and ``CK`` of 20
       to 30 fF, the kick takes ``ctl`` only to 0.92 to 1.09 V against a
       threshold of about 0.82 V. ``MG`` needs 0.4 to 3.2 ns to turn the
       switch off, so with ``hold`` 0.5 ns after ``kick``, ``MZ`` pulls
       the domain down while ``MS`` and ``MB`` still conduct. The plan
       also gave a wrong reason for the 0.5 ns bound, because ``bot``
       floats once ``MB`` is off.
     - serious
     - ``CK`` is at least 2.4 times the other capacitance on ``ctl``,
       which lifts ``ctl`` at least 0.4 V above the threshold at
       ss_cold. ``MT`` and ``MG`` are kept small. The ``hold`` delay is
       taken from the simulated turn-off at ss_cold and capped by the
       hold gap at ff_hot with ``in`` near 0 V.
     - Schematic study at ss_cold and ff_hot, printing the margin from
       turn-off to the rise of ``hold`` at every corner. The schematic's
       first runs are in *Bootswitch study*, section Clock generator
       (``hold`` reaches 0.5 V 2.6 to 10.2 ns after the switch is off).
       Pending: release1:study:topology.
   * - 5
     - At ss_hot with high capacitance, a quarter of a 0.6 pF boost
       capacitor still gives k = 0.65 and 1.0 to 1.1 V of gate drive.
       Ron is then 120 to 160 ohm with wiring, under the specification's
       200 ohm. The largest spur stays near -84 dB because gate and body
       still follow the input. Removing three quarters of the array's
       units would also break its quadrant counts, so the tiler would
       refuse the patched call and the run would crash instead of
       catching the fault.
     - serious
     - ``CB`` is sized for area, stress and on-resistance margin only.
       The sizing script prints the quarter case, and the fault is
       planted as a unit capacitor of a quarter of the area so that the
       array still tiles. If the chosen ``CB`` hides the fault, both
       entries stand as listed misses with this analysis.
     - Quarter case printed by ``blocks/bootswitch/sizing.tcl`` (at 12
       units of 4 um it predicts k = 0.55 and a switch near its
       threshold at ff_cold, far over 200 ohm), and the ``[[fault]]``
       entries boost_cap_quarter_ron and boost_cap_quarter_sfdr.
       Pending: release1:fault:boost_cap_quarter,
       bootswitch:spec:ron_max, bootswitch:spec:sfdr_min.
   * - 6
     - Correct cells fail the quadrant and dummy rules: ``row`` tiles of
       single-unit devices such as the clock generator, the block
       itself, the lone ``MB``, ``MG`` and ``ML2`` in the switch
       pockets, and MIM units. Geometry alone does not show which rules
       apply. Extraction does not say which diffusion is the drain, so
       classing units by gate and drain nets is ambiguous. A 20 um
       switch of 2 um units has 10 units a side, which cannot be split
       into quadrants.
     - serious
     - The tiler labels its claims (class, unit letters, matched net
       pairs, ring type). The checker measures the geometry against
       them and names the rules that do not apply. Units are classed by
       gate net and the unordered pair of diffusion nets (MIM units by
       plate nets). ``MB``, ``MG`` and ``ML2`` move to pockets of their
       own, and unit counts are multiples of 4.
     - The tiler tests in ``tests/tiler_plan.test`` refuse a unit count
       that is not a multiple of 4 (10 units a side) and unequal
       quadrant counts. ``check/invariants.tcl`` reads the claim labels,
       classes units by gate net and diffusion nets, and names the rules
       that do not apply to a class (``tests/invariants.test``,
       ``tests/invariants_magic.test``). The ``row`` tile and the MIM
       units come with their primitives.
   * - 7
     - ``AABBAABB`` over ``AABBAABB`` has equal counts in every quadrant,
       yet the two centroids are two pitches apart, and no simulated
       figure shows it. A ring flooded on the leaf grid hides a cut
       narrower than one pitch.
     - moderate
     - The centroid offset of every device must be zero in both axes.
       The ring is flooded exactly on the edges of its drawn tap
       shapes.
     - The tiler refuses the ``AABBAABB`` pattern
       (``tests/tiler_plan.test``), and the checker fails it on its
       centroid offsets of 0.9 um (``tests/invariants.test``
       centroid-2). The ring rule finds an opening of one internal unit
       of 5 nm (``tests/invariant_ring.test``) and the 0.01 um corner
       opening of a flattened ``diffpair16_4row``
       (``tests/invariants_magic.test``), and the ``broken_guard_ring``
       fault, a missing 0.45 um strip, is caught in every sign-off
       run.
   * - 8
     - With shared columns, ``ABBA`` over ``BAAB`` rows end on a drain
       column, and a dummy tied to vss shorts that drain to vss.
       Breaking the diffusion instead leaves a matched finger at the STI
       edge. Inside a floating pocket, a vss-tied dummy forms a
       forward-biased junction.
     - moderate
     - The dummy leaf has its gate strapped to its own diffusion and
       takes the net of the column it shares, so netgen drops it as a
       shorted device.
     - Superseded by case 15. The checker's dummy rule
       (``tests/invariants.test`` dummies-1 to dummies-8) and the
       ``removed_dummy`` fault in every sign-off run.
   * - 9
     - The extracted netlist contains plain capacitors from ``gate`` and
       ``top`` to the substrate. In track at ff they hold 3.4 V, so a
       stress monitor that read every capacitor would fail at every
       corner.
     - moderate
     - Only kit device instances are judged. The count of each device
       type is printed and must match LVS. Extraction capacitors and
       well junctions are reported as not judged.
     - Test netlist of the monitor, with a wiring capacitor across 3 V
       that must not count and a MIM instance across 2 V that must.
       Pending: release1:bench:stress_monitor.
   * - 10
     - At 0.6 pF per side, 16 units a side with the dummy ring, routing
       channels and ring take about 2350 um2. The switch pair cannot sit
       under the array while ``out`` is kept away from it, so the block
       comes to 2800 to 2950 um2 against the specification's 3000 um2.
     - moderate
     - The area table is revised. The study weighs a smaller ``CB``,
       which also lowers the floating-domain stress.
     - ``spec:area`` in the sign-off of ``bootswitch``. Pending:
       bootswitch:spec:area, release1:study:topology. For the array
       alone, the size table of the library manual (``tclsh
       bench/caparray_study.tcl``): two groups of 8 units of 6 um take
       2249 um2 with full dummies and 1487 um2 with strips, 16 units
       a group 3699 and 2676 um2. capm.11 sets the unit pitch at 7.5 by
       7.8 um, against the 6.84 um that the plan assumed.
   * - 11
     - Units of W = 2 um, L = 0.15 um give the 10:1 mirror a ratio sigma
       of about 13 %, against 0.5 % in the stretch row. Units of L = 8 um
       bring it to about 0.3 %.
     - moderate
     - Mirrors are tiled from a long-channel leaf of their own.
     - The stretch row mirror10_ratio_sigma of ``signoff run
       signoff/tiles.toml`` (0.327 % over 40 samples with L = 8 um units),
       and the geometry study of the library manual (4.12 %, 1.63 % and
       0.327 % for L = 0.5, 2 and 8 um).
   * - 12
     - ``tile pair -name ptap_strip ...`` loads the leaf as the new
       cell. Every strip placement is then circular, Magic only warns,
       and the cell is written without its ring, so sign-off fails DRC
       and LVS on a build that exited 0. With ``-name
       nfet_unit_w2_l05`` the cell holds no units.
     - serious
     - The tiler refuses a name that is a leaf in the leaf folder or a
       cell already loaded, before anything is written. A
       circular-structure warning in a tile's Magic log fails
       ``make``.
     - ``tests/tiler_plan.test`` and ``tests/tiler_build.test``, with
       both names refused and nothing written, a fresh name that
       builds, and a log holding the warning, which must fail the
       build check.
   * - 13
     - The pair bench swept the input over plus and minus 5 mV, which
       is 1.6 sigma of the mismatch offset of the pair. 3 of 40
       samples voided their run, and the surviving samples understated
       the sigma (2.57 against 2.88 mV on the same seeds).
     - serious
     - The sweep spans plus and minus 20 mV, more than six sigma, in
       10 uV steps. The bench prints the signed ``offset_uv``, and the
       project's stretch row ``diffpair_offset_sigma`` takes its sigma
       over 40 samples.
     - ``signoff run signoff/tiles.toml``, row
       ``diffpair_offset_sigma`` (2.88 mV, every one of the 40 samples
       measured, the largest at 5.45 mV), and the sweep-edge cases of
       ``tests/bench_diffpair.test`` (19.9 mV read, 20.1 mV voided).
   * - 14
     - Plain Pelgrom scaling underestimates the kit's mismatch. The
       kit multiplies its threshold mismatch by a geometry factor
       (1.29 at W = 2 um, L = 0.5 um, about 1.73 at W = 2.5 um,
       L = 0.15 um). The offset sigma of the extracted pair was
       3.01 mV over 200 samples, against 3.05 mV with the factor and
       2.37 mV without it.
     - moderate
     - Every hand estimate of mismatch evaluates the kit's own
       expression from its model files through ``blocks/kit.tcl``.
       The estimate of the differential pedestal sigma is raised to
       0.07 to 0.09 mV.
     - ``tests/kit.test`` (factor 1.285 at W = 2 um, L = 0.5 um against
       the hand value) and the comparison of estimate and 40 samples
       in the library manual. ``blocks/bootswitch/sizing.tcl`` prints
       the pedestal sigma of ``MS`` with the factor 1.732 at W = 2.5 um,
       L = 0.15 um (0.030 mV, without the bump term).
   * - 15
     - Finding 8 assumed that a dummy tied to the body shorts the end
       drain. It does not: with its gate and outer column on the body
       net, the dummy is an off device from the drain to the body.
       Strapping all three terminals to the drain instead adds 5.8 fF
       a drain for two dummies at 0.6 V against 1.6 fF, and netgen
       drops the shorted devices, so a wrongly connected dummy passes
       LVS.
     - moderate
     - Every dummy is held off, with its gate and outer column on the
       body net of its well, and the schematic lists it as an off
       device from the end column to the body net.
     - Sign-off LVS of every tile with its dummies counted (12 devices
       in ``diffpair``), ``tests/tiler_plan.test`` netlist-5 and
       netlist-6 (no device with drain, gate and source on one net,
       each dummy on the column of the unit beside it), the checker's
       dummy rule (dummies-4, a dummy with its gate on the drain), and
       the drain
       capacitance of the extracted pair at 0.6 V (19.6 fF before,
       13.1 fF after, ``tests/cases/diffpair_drain_cap.toml`` through
       ``signoff sim`` at tt).
   * - 16
     - ``diffpair`` took 175 um2 with 4.6 % of it gate area. A third of
       the cell was ten metal 2 tracks outside the rows, a fifth was a
       ring rounded up to whole strips, and a four-row tile of 16 units
       took 316 um2 against 220 um2 for two rows of eight. The ring
       implant lay 0.125 um outside the LEF, so an abutted cell could
       fail DRC.
     - moderate
     - Source and drain tracks run over the diffusion, facing rows
       share one gate channel, the source track lies between the drain
       and gate tracks, the ring is drawn to fit, and the boundary
       covers every layer with half its spacing rule to spare.
     - The area figures of ``signoff run signoff/tiles.toml``
       (``diffpair`` 62.5 um2 against the project's row of 100 um2),
       the goal ``diffpair16_row_ratio`` and ``check/boundary.py`` on
       every tile in ``make test``.
   * - 17
     - A boundary on the outermost layer does not make abutted tiles
       clean. Two p+ rings whose implant reaches the boundary put their
       taps 0.25 um apart against 0.27 um (difftap.3). Two deep n-well
       tiles abutted put their deep n-wells 0.8 um apart against
       6.3 um, and two n-well rings on different nets merge and short
       the top plates of the boost capacitors.
     - serious
     - The boundary lies outside each layer by half its spacing rule.
       Rings of one type and net may share a strip, and all pockets of
       a block share one deep n-well.
     - ``check/boundary.py`` with its cases in ``tests/test_boundary.py``
       (an implant 0.13 um from the boundary fails), and sign-off DRC
       and LVS of ``diffpair_abut``, four ``diffpair`` tiles abutted
       side by side and stacked, of ``abut_pn``, a p ring tile beside an
       n ring tile, and of ``abut_nn``, two n-well tiles whose wells stay
       two nets (``vdd_0`` and ``vdd_1``, 1.27 um apart).
   * - 18
     - A boost array drawn over the floating-domain tiles puts plates
       across n-well, diffusion, tap, poly, li and metal 1, which capm.10
       forbids. Neither deck that sign-off runs holds that rule.
     - serious
     - No device tile is placed under a capacitor, only metal 2 passes
       under a plate, and the project checks capm.10 itself on every
       built cell. The study settles on a smaller ``CB``.
     - ``check/capm10.tcl``, run by ``make test`` on every built tile,
       with its cases in ``tests/capm10.test``: a plate across poly, one
       over metal 1 and one over n-well fail, metal 2 alone passes, a
       shape on the plate's edge passes and one internal unit into it
       fails, poly in a subcell under the parent's plate fails, and a
       missing or garbled input fails. Pending for the block:
       bootswitch:spec:area.
   * - 19
     - The outputs table of the plan still said "dummies shorted". A
       generator that followed it would write dummies that netgen drops,
       and every tile would fail LVS against its off dummies.
     - moderate
     - The table names an off device to the body net.
     - The outputs table of the library manual and sign-off LVS of
       every tile.
   * - 21
     - A gate track offered as a shield swings 1.5 V at every edge, and
       the reference and output nets of a 4:40 mirror cannot be images of
       each other.
     - moderate
     - Shields are source or body nets only. Each matched net of a
       ratioed primitive is routed as its own image about both centre
       lines and compared with its own image.
     - The checker's symmetry rule on ``mirror10`` and ``mirror9``
       (``ref``, ``out`` and ``s`` against themselves about both centre
       lines), and ``tests/invariants_magic.test`` invariants-magic-15, a
       jog on ``out`` that must fail. No tile offers a shield yet.
   * - S1
     - The startup bench passes a switch that never starts. From
       discharged capacitors with a 0.4 V differential input, a latch
       that powers up in a state the kick cannot flip leaves both
       outputs at 0 V. Every held difference is then 0, so
       ``settle_cycles`` reads 0 or 1 and meets the specification's
       limit of 2.
     - serious
     - The startup figure fails unless the last held difference lies
       within a stated tolerance of a few millivolts of the applied
       0.4 V. A test case with both outputs stuck at 0 V must fail.
     - ``bench/startup.sp`` prints no ``settle_cycles`` unless the last
       held difference lies within 5 mV of 0.4 V. In
       ``tests/bench_startup.test`` a dead stand-in whose outputs stay
       at 0 V fails, as do stand-ins 6 mV over and under, while 4 mV
       over and under pass.
   * - S2
     - Stress is never simulated with slow devices at the highest
       supply. Both ss corners run at 1.71 V, and none of the planned
       crossings puts ss at 1.89 V. An overshoot of about 0.15 V from a
       lagging node at ss reads 1.86 V at the ss corners, but about
       2.04 V on a slow die at 1.89 V, over the specification's 1.95 V.
     - serious
     - Before the corners are closed, the stress bench is run at ss and
       1.89 V at -40 and 125 C with both capacitor extremes, and the
       worst of these is kept as a checked case.
     - The project's row ``stress_max_ss_1v89`` runs the stress bench at
       ss_cold and ss_hot with 1.89 V in CI (1.923 and 1.940 V on the
       schematic), and ``bench/crossings/bootswitch.toml`` adds both
       capacitor extremes by hand (1.928 and 1.938 V with low
       capacitors). Pending until the layout exists:
       bootswitch:spec:stress_max_ss_1v89.
   * - S3
     - The symmetry rule compares length, area and via count on each
       layer. A shifted copy of a route passes it, although it is
       neither a mirror nor a point image. Routes that the block
       assembly draws between tiles carry no claim, so the rule never
       sees them.
     - moderate
     - One net's shapes are reflected or rotated about the centre and
       compared with the other net's shapes layer by layer. The block
       assembly claims its matched nets and fails when a claim is
       missing.
     - The checker turns and mirrors one net's shapes and compares them
       with the other net's layer by layer (``tests/invariant_symmetry.test``,
       where a shifted copy and a moved jog fail). The block's claims
       are not built. Pending: release1:claims:matched_nets.
   * - B1
     - ``MB`` of 0.42/0.5 um lifts ``bot`` and its 0.55 pF capacitor far
       slower than the plan's 1 to 3 ns. In the reviewer's probe ``bot``
       came within 100 mV of ``in`` 14 to 25 ns after turn-on and not at all
       at ss_hot in a 29 ns track window, where Ron read about 205 ohm.
     - serious
     - The fix proposed, ``MB`` of 2/0.15 um, and a middle step of 1/0.15
       um were run and fail stress (2.083 and 2.009 V at ss_hot with 1.89 V,
       ``ML1`` drain to source), because ``ctl`` then lags the faster
       domain rise. ``MB`` stays. The block's own benches read ``bot``
       within 100 mV of ``in`` 10 to 38 ns after the kick and Ron at the end
       of track of 30.2 to 73.9 ohm, under 200 ohm; the slow settling is left
       for the ``track_hold`` bench to judge in SFDR.
     - ``ron`` at the five corners in sign-off. Pending:
       bootswitch:spec:sfdr_min.
   * - B2
     - With ``hold`` falling together with ``kick``, ``MZ`` still does not
       hold ``bot`` at ground, because the rising gate's charge and the
       output's fall through the body of ``MS`` pull it down while ``MZ``
       turns off. The probe read ``bot`` at -66 mV and 1.956 V from
       ``vdd`` to ``bot`` on the ``MZ`` cascode at ss_hot with 1.89 V.
     - serious
     - Not shown by the block's schematic, whose cascode reads at most
       1.940 V (gate to drain at ss_hot with 1.89 V) with both sides, the
       real clock generator and the ``kick`` plates. Its fix, a stronger
       ``MB``, fails stress (B1). The margin of 10 mV is of the size of
       layout coupling, so the row must be confirmed after extraction.
     - ``stress_max`` and ``stress_max_ss_1v89`` on the schematic in
       sign-off. Pending until the layout exists: bootswitch:spec:stress_max.
   * - B3
     - The new timing is sensitive to skew between ``hold`` and ``kick``:
       in the probe, ``hold`` falling 0.5 ns before ``kick`` put 1.981 V
       on the cascode at ss_hot with 1.89 V. An input step in hold leaves
       4 to 6 mV of margin on ``MC`` (``vdd`` to ``gate``).
     - moderate
     - Both phases are now derived from ``clk_delayed`` in one clock
       generator, so their skew is set by two gate delays and the ``hold``
       edge. The skew was not varied in the block's schematic. ``MC`` reads
       1.938 V at the input steps in the block's runs.
     - Not run for the skew. ``MC`` is covered by ``stress_max``.
   * - F1
     - After the kick turns the switch off, ``bot`` floats until ``hold``
       grounds it (3.8 ns after the clock edge at ff_cold, 5.9 ns at tt,
       12.8 ns at ss_cold). An input that falls in that time makes ``MB``
       a diode from ``bot`` to ``in``, and ``MS``, whose gate sits on
       ``bot``, conducts from the held output. With a full-scale fall 0.5 ns
       after the edge the held 1.80 V fell to 0.97 V at tt and to 0.52 V at
       ff, 125 C and 1.71 V, and to 1.27 V with the fall at 3 ns. The kept
       schematic does the same (1.78 V to 1.54 V at ss_cold).
     - serious
     - Open for the kept schematic. The review proposes grounding ``bot``
       or pulling ``gate`` to ``vss`` on the undelayed turn-off edge. An
       attempt that made ``hold`` rise on that edge (attempt 4 in the study)
       did not change the stress figures and was not kept.
     - Pending: release1:review:hold_step. No bench judges the held value
       under an input step in hold yet.
   * - F2
     - With the follower and ``ML2`` of 0.42/0.8, the kick lifts ``ctl``
       only to 0.90 V over ``bot`` at ss, -40 C and 1.71 V, ``MD`` hardly
       conducts and the follower stays on in hold. A rising input 3 ns
       after the edge pulls the domain back on and the held 0 V becomes
       1.77 V.
     - serious
     - Applies to the follower only, which was not kept. With ``ML2`` of
       0.42/1.2 the same stimulus was clean.
     - The study's attempt 3 records it.
   * - F3
     - The switch is off (``gate`` under ``in`` + 0.4 V) 0.44 ns after the
       falling clock edge at ff_cold, 0.52 ns at tt and 0.9 to 1.5 ns at
       ss_cold, so a step at the end of the 0.5 ns keep-out arrives while
       the latch flips. With the follower the latch never flipped at
       ss_cold, and the next kick put 2.05 to 2.08 V on ``MT``, ``ML1``,
       ``MD`` and ``MG``. The kept schematic flipped at 1.46 ns, with the
       held value 1.49 V wrong.
     - serious
     - The keep-out stays at 0.5 ns, which is no longer than the switch
       takes to turn off at any corner. A step inside the turn-off moves
       the sample by design. The stress figures at the 0.5 ns offset are
       those of the kept schematic in the study.
     - ``stress`` at the 0.5 ns offset. Pending: bootswitch:spec:stress_max.
   * - F4
     - The follower's plate and gates add about 26 fF to the top plate's
       load and cost about 6 % of the gate drive (1.45 to 1.49 V from
       ``gate`` to ``bot`` at ss_cold, against 1.55 to 1.58 V without).
     - minor
     - Applies to the follower only. Its ``ron`` run read 32.2 to 69.8 ohm.
     - None needed.
   * - F5
     - The follower draws 0.28 to 0.39 mA from the input when it charges
       ``bot`` at the start of track, a 14 to 20 mV dip at the pin that
       settles long before the end of track.
     - minor
     - Applies to the follower only.
     - None needed.
   * - F6
     - About 6 fC of the follower's channel charge lands on ``bot``, and
       reaches the held node only through the junction and overlap of the
       off switch, about 0.1 mV. Reasoned only.
     - minor
     - Applies to the follower only.
     - None needed.
   * - D1
     - A shorter track phase at ss_hot, or one held for microseconds at
       ff_hot, can fail the on-resistance row; a ``vdd`` power-down with
       inputs driven overstresses ``MC``.
     - serious
     - Clock stated in the input drive; stress miss listed.
     - Pending: bootswitch:spec:stress_max/schematic.

A row leaves the pending list when its test or run passes in CI, and a
binding row that has passed once fails CI if it is missed again. A
planted fault that is not caught stays as a listed miss with its
analysis, and the design is not made weaker to catch it. A later change
to the architecture gets the same review, and its cases are added to
this table.
