Matched-layout library
======================

The library builds matched device arrays for the SKY130 1.8 V devices from a
few leaf cells. A leaf is drawn once, directly as a Magic text file, and every
tiled cell is made by one ``tile`` call that places leaves by abutment, adds the
dummies, routes the matched nets and closes a guard ring around the result.
The schematic netlist of a tiled cell is written from its pattern and not from
the layout, so LVS compares two independent views.

Leaf cells
----------

All leaves are placed on a grid of 0.15 um. The tiler refuses a placement off
this grid.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Leaf
     - Contents
   * - ``nfet_unit_w2_l05``
     - one ``nfet_01v8`` finger, W = 2 um, L = 0.5 um, with a full contact
       column (licon, li, mcon and a 0.26 um metal 1 strip) on each edge and
       the gate contact above the diffusion
   * - ``nfet_dummy_w2_l05``
     - the same finger with its gate strapped in li to both of its columns
   * - ``ptap_strip``
     - a 0.45 um square of p+ substrate tap with one contact, li and metal 1
       over its whole area, so that strips abut into a continuous ring

The size of a device leaf is part of its name. In W and L a leading 0 stands
for "0." and ``p`` for a decimal point, so ``l015`` is 0.15 um and ``w2p5`` is
2.5 um. The abutment box of a device leaf (its ``FIXED_BBOX``) runs from the
centre of one contact column to the centre of the other, 0.9 um, so
neighbouring units share a column whose shapes coincide exactly. It extends
0.3 um below the diffusion, so two rows that meet flipped keep 0.6 um of field
between their diffusions.

A dummy never connects to a rail. It shares the end column of its row and
takes that column's net on all three terminals, so it adds no connection that
the schematic lacks and netgen drops it as a shorted device.

A leaf is not checked on its own. Sign-off judges it in DRC and LVS where it
is placed, so every leaf under ``leaf/`` must be placed in a cell that
``signoff/tiles.toml`` lists, or stand in ``signoff/pending`` as
``library:leaf:NAME``. ``check/leaves_placed.tcl`` follows the ``use`` lines
of the built cells down to the leaves and fails on a leaf that no listed cell
holds. ``make test`` runs it on the built cells.

The tiling call
---------------

A tiled cell is described by one call in a file under ``tiles/``. ``make`` runs
each file in Magic through ``tiler/build.tcl``.

.. code-block:: tcl

   tile pair -name diffpair -leaf nfet_unit_w2_l05 -units 4 -pattern {ABBA BAAB}
   tile ring -name NAME -type p -cell CELL

``-units`` is the unit count of each device. ``-pattern`` is a list of rows,
top row first, one letter a unit. Dummies are never written in the pattern.
``tile pair`` reads its leaves from the folder given by ``-leafdir``, or from
``leaf/`` when the option is left out. That folder must also hold
``ptap_strip``, because the guard ring is drawn from it. ``tile ring`` always
reads ``leaf/``. Magic only warns when a cell would contain itself, so
``make`` searches each tile's Magic log for a circular structure, fails the
tile when it finds one and removes the views written for it.

Pair
~~~~

A pair is two matched nfets, A and B, with a common source. Every row starts
and ends with a drain column, so its columns read drain, source, drain and so
on, and the units between two columns alternate in direction. Two units that
share a drain column must be the same device. The tiler adds a dummy at both
ends of every row.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Net
     - Meaning
   * - ``da``, ``db``
     - drains of A and B
   * - ``ga``, ``gb``
     - gates of A and B
   * - ``s``
     - common source
   * - ``vss``
     - substrate body and guard ring

Rows are placed in bands of two. The upper row of a band is placed as drawn
with its gate contacts up, and the lower row is flipped. Each row is strapped
in metal 1 to its own five horizontal metal 2 tracks, above the upper row and
below the lower one. The tracks above run ``s``, ``da``, ``db``, ``ga``,
``gb`` from the row outward and the tracks below run ``s``, ``db``, ``da``,
``gb``, ``ga``, so that the routing of A is the point image of the routing of B
about the array centre. Vertical metal 1 connectors beside the array join the
tracks of each net, ``s``, ``da`` and ``ga`` on the left and ``s``, ``db`` and
``gb`` on the right at mirrored distances. Every track spans the full width,
so the tracks of matched nets have equal length and via count. Metal 3 and
above are left free.

The ports of ``da``, ``ga`` and ``s`` are labelled at the left end of the
upper tracks of the first band. The ports of ``db`` and ``gb`` are at the point
images of those places, on the lower tracks of the last band.

Ring
~~~~

Every tiled cell is enclosed in a closed ring of ``ptap_strip`` squares, at
least 0.5 um from the outermost shape and centred on the cell, with sides that
are multiples of 0.9 um. The ``vss`` port is labelled on the upper left
corner strip. ``tile ring`` draws the same ring around an existing cell. Only
``-type p`` is drawn at this release, because the n-well tap strip does not
exist yet.

Refusals
~~~~~~~~

A call that cannot meet the matching rules is refused before anything is
drawn or written. The message starts with ``tile PRIMITIVE: RULE:``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rule
     - Refused when
   * - ``primitive``
     - the primitive is not ``pair`` or ``ring``
   * - ``option``
     - an option is unknown, missing, repeated or malformed
   * - ``name``
     - the cell name is that of a leaf in the leaf folder, of a cell already
       loaded in Magic or on Magic's search path (the PDK libraries), or, for
       a ring, of the cell it holds
   * - ``leaf``
     - the leaf folder does not exist, the leaf, its dummy or ``ptap_strip``
       is missing from it, the leaf name does not give its size, or an
       earlier call in the same Magic run read the leaves from another folder
   * - ``pattern``
     - the pattern is empty, has rows of unequal length or a letter other than
       A and B
   * - ``units``
     - a device has a letter count other than ``-units``
   * - ``multiple-of-4``
     - the unit count is not a multiple of 4
   * - ``even-rows``, ``even-columns``
     - the array cannot be split into whole quadrants
   * - ``quadrant-count``
     - a device has unequal unit counts in the four quadrants
   * - ``centroid``
     - a device centroid is off the array centre (``AABBAABB`` over
       ``AABBAABB`` has equal quadrant counts and is still refused here)
   * - ``shared-drain``
     - two units of different devices would share a drain column
   * - ``point-image``
     - the pattern turned by 180 degrees with A and B exchanged is not the
       pattern itself, so the routing of A could not be the point image of the
       routing of B (``ABBA BAAB BAAB ABBA`` is refused, ``ABBA BAAB ABBA
       BAAB`` is accepted)
   * - ``grid``
     - a leaf would be placed off the 0.15 um grid
   * - ``type``
     - a ring of a type other than p is asked for

Outputs
-------

A call writes into ``build/tiles/``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``NAME.mag``
     - tiled layout with the leaf instances
   * - ``NAME.gds``
     - GDS written by Magic
   * - ``NAME.lef``
     - LEF abstract written by Magic
   * - ``NAME.spice``
     - schematic netlist, one kit device a unit and each dummy shorted
   * - ``NAME.rules.txt``
     - pattern with dummies, centroid offset and quadrant counts of each
       device, ring type, and the matched nets with their routing rule

The LEF, netlist and report of every tiled cell are committed under ``lef/``,
``netlist/`` and ``reports/`` by ``make views``. Sign-off compares each
committed copy with the one just built.

Claims
~~~~~~

The tiler writes its claims into the layout as labels on Magic's ``comment``
layer, which does not reach the GDS. The invariant checker reads them to know
which rules apply and which nets are meant to match.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Label
     - Claim
   * - ``lmt:class:pair``
     - primitive class, at the array centre
   * - ``lmt:unit:A``
     - device letter, at the gate centre of each unit
   * - ``lmt:dummy``
     - an added dummy, at its gate centre
   * - ``lmt:match:da:db``
     - a matched net pair
   * - ``lmt:ring:p``
     - ring type

Reference pair
--------------

``diffpair`` is tiled as ABBA over BAAB, 4 units a device (W = 8 um,
L = 0.5 um a device). The cell measures 11.7 um by 14.4 um (175 um2 in the
area figure of ``signoff run signoff/tiles.toml``).

Its bench ``bench/diffpair.sp`` holds both drains at ``vdd``, feeds the source
from an ideal 20 uA tail and sets the input common mode to two thirds of
``vdd``. The offset is the differential input at which the two drain currents
are equal, found on a DC sweep of plus and minus 20 mV in 10 uV steps. The
sweep spans more than six times the mismatch sigma of the pair, so no
mismatch sample falls outside it. A balance outside the sweep fails the
measure and voids the run. The offset is printed as ``offset_uv``, positive
when ``ga`` must sit above ``gb``, and as its magnitude ``offset_abs_uv``.
The specification's row ``diffpair_offset`` holds the magnitude without
mismatch at the five corners. The project's stretch row
``diffpair_offset_sigma`` takes the sigma of the signed figure over 40
mismatch samples at tt, because the sigma of a magnitude is not the sigma of
the offset.

The bench is checked in ``tests/bench_diffpair.test``. The case
configurations in ``tests/cases/`` run a copy of the bench with a known
source in series with one gate through ``signoff sim`` on the extracted pair
at tt, and the test reads the values file that signoff writes.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Case
     - Expected ``offset_uv``
     - Tolerance
   * - 1 mV in series with ``ga``
     - +1000
     - 1 uV
   * - 1 mV in series with ``gb``
     - -1000
     - 1 %
   * - 19.9 mV in series with ``ga`` or ``gb``
     - +19900 or -19900
     - 1 %
   * - 20.1 mV in series with ``ga`` or ``gb``
     - no figure
     -
   * - a case configuration naming a missing deck
     - no figure
     -

Mismatch estimate
~~~~~~~~~~~~~~~~~

The threshold mismatch of the kit is read from its model files by
``blocks/kit.tcl``, which the sizing scripts of the blocks also use. The kit
draws the threshold shift of every ``nfet_01v8`` instance with a sigma of
3.356 mV um / sqrt(W L) and multiplies it by a geometry factor,
(0.008 x 8 / L + 0.992)(0.035 x 7 / W + 0.965)(0.001 x 56 / (W L) + 0.999)
with W and L in um. The procedure evaluates the model's own expression with
the draw set to one and to zero, so the coefficient and the factor are never
typed. For ``pfet_01v8`` the kit applies the factor to the corner shift only,
and the procedure gives a factor of 1 there.

A unit of W = 2 um, L = 0.5 um has a factor of 1.285 and a threshold sigma
of 4.31 mV. Four units a device give an offset sigma of
sqrt(2 / 4) x 4.31 mV = 3.05 mV for the pair, against 2.37 mV from plain
Pelgrom scaling. The stretch row allows this estimate plus 20 % (3660 uV).

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Source
     - Offset sigma of ``diffpair``
   * - kit-scaled estimate (``kit::pair_offset_sigma``)
     - 3.05 mV
   * - 40 mismatch samples of the extracted pair at tt
       (``signoff run signoff/tiles.toml``, row ``diffpair_offset_sigma``)
     - 2.88 mV, largest sample magnitude 5.45 mV

The 40-sample figure lies 5.5 % under the estimate. A sigma taken from 40
samples has a spread of about 11 %, so the two agree.

The offset of the extracted pair was also simulated once at the supply
crossings that the specification's ranges allow, with ``signoff sim
signoff/tiles.toml diffpair --corner CORNER --at vdd=V``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Crossing
     - Corner and supply
     - ``offset_abs_uv``
   * - slow and cold at the high supply
     - ss_cold, 1.89 V
     - 0.0014
   * - slow and hot at the high supply
     - ss_hot, 1.89 V
     - 0.0011
   * - fast and hot at the low supply
     - ff_hot, 1.71 V
     - 0.0012
   * - fast and cold at the low supply
     - ff_cold, 1.71 V
     - 0.0015

The crossing of passives against transistors does not apply to this bench,
because the pair holds no kit resistor or capacitor and its extracted wiring
does not change with the corner.
