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
       the gate contact above the diffusion, under a metal 1 pad 0.74 um tall
       that two gate tracks can reach
   * - ``nfet_dummy_w2_l05``
     - the same finger without a pad, its gate strapped in li to its left
       column
   * - ``pfet_unit_w2_l05``
     - one ``pfet_01v8`` finger of the same size and outline, with its gate
       contact 0.05 um higher to keep licon.9 with psdm.5a; the tiler draws
       the n-well
   * - ``pfet_dummy_w2_l05``
     - the pfet finger without a pad, its gate strapped in li to its left
       column
   * - ``nfet_unit_w2_l2``, ``nfet_dummy_w2_l2``
     - long-channel unit and dummy for mirrors, L = 2 um, 2.4 um apart
   * - ``nfet_unit_w2_l8``, ``nfet_dummy_w2_l8``
     - long-channel unit and dummy for mirrors, L = 8 um, 8.4 um apart
   * - ``ptap_strip``
     - a 0.45 um square of p+ substrate tap with one contact, li and metal 1
       over its whole area, so that strips abut into a continuous ring
   * - ``ntap_strip``
     - the same square of n+ tap, for rings in an n-well
   * - ``mim_unit_6``, ``mim_unit_4``
     - one ``cap_mim_m3_1`` plate of 6 by 6 um (4 by 4 um) with a via array
       to a metal 4 pad of the plate's size, its metal 3 bottom plate 0.14 um
       larger on every side, and a tab below it with a via2 to a metal 2 pad
   * - ``mim_dummy_6``, ``mim_dummy_4``
     - the unit with a via3 beside the via2 in a wider tab, which joins the
       top plate to the bottom plate
   * - ``mim_dummy_6_col``, ``mim_dummy_6_row``, ``mim_dummy_6_corner``
       (and the same for 4)
     - dummy strips 2 um wide at the unit's spacing, for the sides, the ends
       and the corners of a capacitor array

A long-channel leaf is the L = 0.5 um leaf stretched in x, with its gate 0.2 um
from each contact column and its poly contact and pad centred on the gate.
Its pitch, L + 0.4 um, stays on the placement grid. The tiler reads the pitch
and the gate centre from the leaf file.

The size of a device leaf is part of its name. In W and L a leading 0 stands
for "0." and ``p`` for a decimal point, so ``l015`` is 0.15 um and ``w2p5`` is
2.5 um. The abutment box of a device leaf (its ``FIXED_BBOX``) runs from the
centre of one contact column to the centre of the other, 0.9 um, so
neighbouring units share a column whose shapes coincide exactly.

A capacitor leaf is spaced by two rules rather than by capm.2a (0.84 um
between plates). A plate must keep 1.34 um from metal 3 that is not its own
bottom plate (capm.11), and a via2 must keep 0.1 um from a plate (capm.8), so
the bottom plate's tab reaches 0.405 um below the plate. The plates of
neighbouring units are therefore 1.5 um apart across a row (1.55 um for the
4 um unit) and 1.8 um (1.85 um) between rows, and the 6 um unit takes 7.5 by
7.8 um. The plate is centred in the leaf's box, so a unit turned by 180
degrees fills the same place.

A dummy shares the end column of its row with the last unit and is held off.
Its gate and its outer column are tied to the body net of its well, ``vss``
for an nfet in the substrate and ``vdd`` for a pfet in its n-well. It therefore loads the end column with its junction only and forms
no forward-biased junction. The right-hand dummy of a row is placed mirrored,
so that its strapped column is always outside. The schematic lists every
dummy as an off device from the end column to the body net, so LVS counts
the dummies and fails on a wrongly tied one.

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
   tile caparray -name caparray -leaf mim_unit_6 -groups {A 8 B 8} -dummyring 1
   tile ring -name NAME -type p -cell CELL
   tile abut -name NAME -cell CELLS -columns C -rows R

``-units`` is the unit count of each device. ``-pattern`` is a list of rows,
top row first, one letter a unit. Dummies are never written in the pattern.
``tile pair`` reads its leaves from the folder given by ``-leafdir``, or from
``leaf/`` when the option is left out. That folder must also hold
``ptap_strip``, because the guard ring is drawn from it. ``tile ring`` always
reads ``leaf/``. Magic only warns when a cell would contain itself, so
``make`` searches each tile's Magic log for a circular structure, fails the
tile when it finds one and removes the views written for it.

Magic reads the path of an instance from the folder of the file that holds
it, so the tiler rewrites every path of a saved tile from that folder. A tile
in ``build/tiles`` names its leaves as ``../../leaf``, and a built tile that it
holds, which lies beside it, with no path. A saved tile therefore opens in
Magic from any working folder.

Pair
~~~~

A pair is two matched devices, A and B, with a common source. The leaf
decides the device type: an nfet pair sits in the substrate inside a p ring
on ``vss``, and a pfet pair sits in an n-well inside an n ring on ``vdd``.
``-ring`` may name the ring type, and a type that does not suit the leaf is
refused. Every row starts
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
   * - ``vss``, ``vdd``
     - body net and guard ring, ``vss`` for nfets and ``vdd`` (the n-well)
       for pfets

Rows are placed in bands of two that face a shared gate channel. The upper
row of a band is flipped, with its gate contacts down, and the lower row is
placed as drawn, with its gate contacts up. Bands are stacked 0.6 um apart.

The source and drain tracks run in metal 2 over the diffusion of each row,
with vias straight onto the contact columns. From the gate side outward they
are ``s``, ``da``, ``db`` over a lower row and ``s``, ``db``, ``da`` over an
upper row, so that no drain track runs beside a gate track. The gate tracks
run in the channel over the pads of the units, two for each row, with
``ga`` next to the diffusion of a lower row and ``gb`` next to the diffusion
of an upper row. Each pad has a via onto the track of its own device. Every
metal 2 track spans the full row.

Metal 3 straps join the tracks of each net across the rows. The ``s`` strap
lies on the vertical centre line, the ``da`` and ``db`` straps 0.65 um to
either side of it and the ``ga`` and ``gb`` straps 1.3 um to either side. The
routing of A is therefore the point image of the routing of B about the array
centre, with equal length, width and via count on every layer. Each strap is
the port of its net. Metal 4 and above are left free.

The drawing numbers are kept in one table at the top of ``tiler/draw.tcl``,
one value a line with its label.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Quantity
     - Value
     - Set by
   * - metal 2 track width
     - 0.28 um
     - a via2 on every track
   * - metal 3 strap width and pitch
     - 0.35 um, 0.65 um
     - met3.4 enclosure of via2, met3.2 spacing
   * - band height
     - 5.85 um
     - two 2 um rows and two pads with 0.14 um between them, on the
       placement grid
   * - field between bands
     - 0.6 um
     - two poly end caps and poly.2, on the placement grid
   * - dummy column to ring
     - 0.45 um
     - diff/tap.3 from the dummy's diffusion
   * - row end to ring
     - 0.3 um
     - diff/tap.3
   * - ring to boundary
     - 0.315 um
     - the psdm that Magic grows 0.125 um around the tap, plus half of psdm.1

Mirror
~~~~~~

.. code-block:: tcl

   tile mirror -name mirror10 -leaf nfet_unit_w2_l8 -ratio {4 40} -pattern auto

A mirror is a diode-connected reference R and an output O that share the gate
and a common source. ``-ratio`` gives the unit counts of R and O, each a
multiple of 4. The pattern uses the letters R and O and must be its own image
about both centre lines, because each net of a ratioed primitive is routed as
its own image. ``-pattern auto`` tries the fewest even rows first, places a
quarter of each device in the upper left quadrant and mirrors it into the
others, keeps the placements in which no two devices share a drain column,
and takes the one with the reference nearest the centre. The report says
that the pattern was chosen by ``auto``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Net
     - Meaning
   * - ``ref``
     - drain of R and the shared gate, where the reference current enters
   * - ``out``
     - drain of O
   * - ``s``
     - common source
   * - ``vss``
     - body net and guard ring

The tracks over the rows are ``s``, ``ref`` and ``out`` from the gate side
outward in every row, and the gate track is ``ref``. The ``ref`` and ``out``
straps come in pairs, 0.65 um and 1.3 um to either side of the ``s`` strap on
the centre line, so each net is its own mirror image. The tiler claims
``ref``, ``out`` and ``s`` as self-symmetric (``lmt:self:NET``).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Ratio
     - Pattern chosen by ``auto``
   * - 4:4
     - ORRO over ORRO
   * - 4:36
     - two rows of 20 with RR on the centre
   * - 4:40
     - two rows of 22 with R at both ends, the only places where a single
       reference unit shares no drain column with an output unit

Array
~~~~~

``tile abut`` places R rows of C instances of a tile that is already built, so
that the boundaries of neighbouring instances touch exactly. The pitch is the
width and height of the boundary of CELL, which is its ``FIXED_BBOX`` when set
and its bounding box otherwise. Row 0 is at the top, and instance I is placed
in column I mod C of row I / C. The array gets its own ``FIXED_BBOX`` over all
instances. CELL is read from the output folder, so it must be built first, by
its own ``make`` target or by an earlier call in the same Magic run. Its layout
ports and the ``.subckt`` line of its netlist must name the same nets.

Every port of every instance is labelled in the array on top-level metal over
the instance's port and is named NET_I (``da_0``, ``db_0`` and so on up to
``s_3``). The body net ``vss`` remains one port, labelled on the ring of each
instance, because every ring taps the same substrate. The netlist holds one X
line an instance and a copy of the subcircuit of CELL, so LVS of the array
needs no other cell. ``diffpair_abut`` is a 2 x 2 array of ``diffpair``, so
it holds one abutment side by side and one stacked.

``-cell`` can also name a list of built cells, one for each column or one for
each instance in row order, for example ``tile abut -name abut_pn -cell
{diffpair pdiffpair} -columns 2 -rows 1``. The instances of a row are placed
from left to right with their boundaries touching and their upper edges
aligned, and the rows are stacked with their left edges aligned. When there
is more than one row, every instance of a row must have the same boundary
height, because a shorter one would leave a gap against the next row. Rows
of unequal width, and instances of unequal height in a single row, are
accepted, and the boundary of the array is the rectangle over all instances.
The netlist holds one copy of the subcircuit of each distinct cell.

Only ``vss`` is shared by the instances, because every p ring taps the same
substrate. Every other net is brought up per instance, including the n-well
net ``vdd`` of a pfet tile, because the wells of two abutted tiles are
separate pockets. ``abut_nn`` (two ``pdiffpair`` tiles) has the ports
``vdd_0`` and ``vdd_1``, and ``abut_pn`` (``diffpair`` beside ``pdiffpair``)
has ``vdd_1`` and ``vss``. The wells of two abutted pfet tiles are 1.27 um
apart (nwell.2a).

The boundary of a tile is
not a multiple of the 0.15 um placement grid, so the leaves of the later
instances of an array lie off that grid. They stay on the 5 nm manufacturing
grid.

Capacitor array
~~~~~~~~~~~~~~~

``tile caparray`` places two groups of equal unit counts, a multiple of 4,
as point images of each other. The pattern is rows of ABBA and BAAB in turn,
four units wide or a multiple of that, in the squarest array that gives each
quadrant whole units (4 by 4 for 8 units a group, 8 columns by 4 rows for 16,
8 by 8 for 32). ``-pattern`` may give another, which must meet the same
rules as a pair's: even rows and columns, a quarter of each group in every
quadrant, both centroids on the centre, and the image of the pattern turned
by 180 degrees with the letters exchanged equal to itself. ``-dummyring 1``
is required, because every array needs its ring of dummies, and a ring of
more than one unit is not drawn. ``-dummies strip`` rings the array with the
2 um strips instead of full dummies. Group A's plates are the ports ``a_top``
and ``a_bot`` and group B's ``b_top`` and ``b_bot``, and the dummies and the
ring are on ``vss``.

Units of group B and the dummies of the upper row and right column are turned
by 180 degrees, and a strip in the lower right or upper left corner is
flipped, so the whole array except its ring is its own point image and every
dummy's tab faces the ring. Each gap between rows holds four tracks. The top
plates of group A below the gap rise in metal 4 to its lower track, and those
of group B above it fall to its upper track. The bottom plates of group A
above the gap fall in metal 2 to its upper track, and those of group B below
it rise to its lower one. No two tracks of one layer cross. The metal 4
tracks keep 0.4 um from the pads, as met4.5b asks beside metal wider than
3 um. Group A's tracks end in a metal 4 and a metal 2 collector in the gap
left of the array, which run up over the ring to the top of the boundary,
where its ports are. Group B's collectors are their images on the right and
reach the bottom. Each dummy's metal 2 pad runs straight to the ring and
lands on its metal 1 by a via1. Only metal 2 passes under a plate.

The netlist lists every unit as its own ``cap_mim_m3_1``, top plate first,
and every dummy as one from ``vss`` to ``vss`` with its own plate size. The
report gives the pattern inside its ring of dummies, the dummy leaves used,
the centroid and quadrant counts of each group, and the length of each net's
routing on each layer.

Ring and boundary
~~~~~~~~~~~~~~~~~

Every tiled cell is enclosed in a closed ring on its body net, drawn to fit
the routed core at the spacings above. A p ring is p+ tap in the substrate
on ``vss``. An n ring is n+ tap on ``vdd`` in an n-well that covers the ring
by 0.18 um (diff/tap.10) and everything inside it. Each side is made of tap strip leaves
from its start, and the part shorter than a strip at its end is painted as
tap, li and metal 1 without a contact, which the neighbouring strips serve.
The outer column of every dummy is joined to the ring in metal 1. The body
port is labelled on the upper left corner of the ring. ``tile ring`` draws the
same ring 0.45 um outside the bounding box of an existing cell, on ``vss``
for ``-type p`` and on ``vdd`` for ``-type n``. It reads the layouts of the
cell and its children and refuses a ring type that does not suit a device in
them.

The boundary of a tile (its ``FIXED_BBOX``, which is also the LEF size) lies
outside every drawn layer by at least half the spacing rule of that layer, so
that two tiles abutted at their boundaries are DRC clean. The implant sets the
margin of a p ring tile (0.315 um beyond the tap). The n-well sets that of an
n ring tile, 0.18 um of well beyond the tap and half of nwell.2a (1.27 um)
beyond the well, 0.815 um in all, so that two n-wells on different nets
abutted keep their spacing. ``check/boundary.py`` measures the least margin of every GDS layer of
a built tile against the LEF boundary and fails below half the layer's
spacing rule. ``make test`` runs it on every tile.

Refusals
~~~~~~~~

A call that cannot meet the matching rules is refused before anything is
drawn or written. The message starts with ``tile PRIMITIVE: RULE:``.

The cell name of every primitive is checked against the PDK. The tiler reads
every ``.subckt`` and ``.model`` name in the files under
``$PDK_ROOT/sky130A/libs.tech/combined`` and every cell in the ``mag`` and
``maglef`` folders of ``$PDK_ROOT/sky130A/libs.ref``, once a session, and
refuses a name that matches one of them without regard to case, because SPICE
ignores case. A tile named ``sky130_fd_pr__nfet_01v8`` would otherwise be a
subcircuit whose devices instantiate itself. The planner does the same check
in plain ``tclsh``. When ``PDK_ROOT`` is not set, or the library holds no
model line, a model line without a name or no Magic cell, the call fails with
the rule ``kit``.

A name whose views (``.mag``, ``.gds``, ``.lef``, ``.spice`` or
``.rules.txt``, in any case) already exist in the output folder is refused,
and those views are left as they are. ``make`` removes the views of a tile
before it rebuilds it. Before any tile is built, ``make`` runs
``tiler/names.tcl`` on ``tiles/``. It reads each file in a safe interpreter in
which ``tile`` only records its arguments, and fails when two files give one
``-name`` (compared without case), when a file holds other than one ``tile``
call, or when a call cannot be read or gives no ``-name``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rule
     - Refused when
   * - ``primitive``
     - the primitive is not ``pair``, ``mirror``, ``caparray``, ``ring`` or
       ``abut``
   * - ``option``
     - an option is unknown, missing, repeated or malformed
   * - ``name``
     - the cell name is that of a leaf in the leaf folder, of a model,
       subcircuit or cell of the PDK, of a cell already loaded in Magic or on
       Magic's search path, of a tile whose views exist in the output folder,
       or, for a ring or an array, of a cell it holds
   * - ``kit``
     - ``PDK_ROOT`` is not set, or the PDK's names cannot be read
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
   * - ``mirror-image``
     - a mirror pattern is not its own image about both centre lines
   * - ``auto``
     - ``-pattern auto`` finds no legal placement, or would have to try
       more than 20,000
   * - ``point-image``
     - the pattern turned by 180 degrees with A and B exchanged is not the
       pattern itself, so the routing of A could not be the point image of the
       routing of B (``ABBA BAAB BAAB ABBA`` is refused, ``ABBA BAAB ABBA
       BAAB`` is accepted)
   * - ``shape``
     - a 1 x 1 array is asked for, which has no abutment, a list of cells
       has a length other than 1, the column count or the instance count,
       or, in an array of more than one row, a row holds boundaries of
       unequal height
   * - ``cell``
     - the cell of an array is not built (its ``.mag`` or ``.spice`` is
       missing from the output folder), is already loaded in Magic from
       another folder, has no complete ``.subckt`` in its netlist, or has a
       boundary that is not four integers with a positive width and height
   * - ``port``
     - the cell of an array has no port, a port labelled on a layer other
       than metal 1 to 5, or layout ports that differ from its ``.subckt``
   * - ``ring-type``
     - the ring type asked for does not suit the devices of the leaf or of
       the enclosed cell (an n ring around nfets, a p ring around pfets)
   * - ``grid``
     - a leaf would be placed off the 0.15 um grid
   * - ``type``
     - a ring of a type other than p or n is asked for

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
     - schematic netlist, one kit device a unit and one off device a dummy
   * - ``NAME.rules.txt``
     - pattern with dummies and their nets, centroid offset and quadrant
       counts of each device, ring type, and the matched nets with their
       routing rule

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
     - primitive class, at the array centre (``pair``, ``mirror``,
       ``caparray``)
   * - ``lmt:unit:A``
     - device letter, at the gate centre of each unit (the plate centre of a
       capacitor unit)
   * - ``lmt:dummy``
     - an added dummy, at its gate centre
   * - ``lmt:match:da:db``
     - a matched net pair
   * - ``lmt:ring:p``
     - ring type, and on a cell that holds tiles the claim that it draws a
       ring of its own
   * - ``lmt:class:abut``, ``lmt:cell:diffpair``
     - an array of abutted tiles and the tile it repeats

Invariant checker
-----------------

The matching invariants cannot be seen by extraction or simulation, so they
are measured on the drawn layout. ``check/invariants.tcl`` runs in Magic on a
built tile:

.. code-block:: sh

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
       check/invariants.tcl build/tiles/diffpair.mag build/invariants

It reads the leaves from ``leaf/``, loads the tile, flattens it, extracts the
flat cell and selects the shapes of every claimed net from its port label.
The claims only say which rules apply and which nets are meant to match.
Every rule is measured on the flat geometry and the extracted connectivity.
``make invariants`` runs the checker on every tile, and ``make test`` fails
when any rule fails.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Rule
     - Measured as
   * - dummies
     - Devices are grouped into runs that share one diffusion, found where
       the diffusion covers the gap between two gates of a row. Every run
       that holds a claimed unit must have at least three devices and end
       on each side with a claimed dummy, whose gate and outer column are
       on the body net and whose other column is a column of its
       neighbour. The end gate must also end the diffusion: what continues
       past its outer edge, with gate shapes counted as diffusion, may be
       no longer than the column that it shares with its neighbour, so an
       erased or partly erased gate fails even when the extracted circuit
       looks right. The outer column is found by position, placing the
       column nets from left to right along the run, and a run whose nets
       cannot be placed in one way fails. A dummy claim that lies on no
       gate fails.
   * - centroid
     - Units are classed by gate net and the unordered pair of diffusion
       nets. The array is split at the centre of the units' gate shapes.
       Every class must have equal counts in the four quadrants and a
       centroid offset of exactly zero in both axes, taken in integer units
       of 2.5 nm. A unit on a centre line fails, because the array does not
       split into quadrants.
   * - ring
     - The tap shapes are flooded from outside the cell on a grid whose
       lines are the distinct edges of the tap rectangles, so every grid
       cell lies wholly inside or wholly outside the tap and the flood is
       exact. An opening of one internal unit (5 nm) is found, and tap
       rectangles that abut or overlap stay closed. The ring is open when
       a flooded cell shares area with a gate, and of the wrong type when
       the tap that bounds the flood is not the type that the ring table
       asks for (p+ around nfets, n+ around pfets).
   * - symmetry
     - The shapes of one net of each claimed pair are turned by 180 degrees
       and mirrored about both centre lines of the units, and the transform
       with the least unmatched area is kept. On every layer the areas and
       the lengths (half the perimeter of the union) must agree within 1 %,
       the unmatched area must be at most 1 % of the larger area, and the
       count of each via and contact must be equal. Beyond these totals, any
       unmatched piece at least 0.01 um wide and tall fails, because it is a
       shape without an image. Slivers of one grid step, which a centre on
       the half grid leaves, pass. A net that is claimed as its own image
       (``lmt:self:NET``, in a mirror) is compared with itself about each
       centre line in turn.

The ring rule shows that no gate can be reached from outside through the
tap. It does not show that the ring is tied to the body net, that each
primitive of a block has a ring of its own, or that a gate lying wholly under
tap is enclosed, and tap bars that meet only at a corner count as closed. In a
block with rings of both types it would read both as one mixed ring, so it
must be run on each primitive. The symmetry rule takes 1 % of the larger of
two values.

A rule that does not apply to the class is named as not applicable with its
reason. An array of abutted tiles has none of its own, because each tile in it
is checked in place as described below. The checker fails, with the reason in place of
the rules, on a layout it cannot read, a device that lies in no gate shape, a
claimed net without a label, a missing class claim, a class without rules
and a unit on a centre line.

The report ``build/invariants/NAME.txt`` gives the runs with their device
letters, the quadrant counts and centroid offsets of every class in um, the
ring's verdict and the number of gates reached, and for every
matched pair the transform with the unmatched areas of the others, then the
area, length, unmatched area and via count of each layer, and the worst
layer. Its last line is the verdict.

On a capacitor array the units are the extracted ``cap_mim_m3_1`` devices,
each placed at the centre of its merged plate and classed by its top and
bottom plate nets. The groups come from the match claims, the first net of
each claim forming one group and the second the other, and each group's
letter claims must agree with its units. A unit whose plates fit neither
group fails the centroid rule as unclassified. The dummies rule counts
positions on the unit pitch one outside the claimed units, so a strip dummy
belongs to the position that holds the centre of its plate. Every such
position must hold exactly one capacitor with both plates on one net, and no
unit may stand in the ring. The centroid rule splits the array at the centre
of the units' plates, and the ring rule floods to the capacitors as it does
to gates, where a capacitor needs a p ring. The symmetry rule counts the
``mimcapcontact`` areas like vias. A caparray claim on a cell without a
capacitor fails.

Tiles in a hierarchy
~~~~~~~~~~~~~~~~~~~~

A cell can hold built tiles, as a ring drawn by ``tile ring`` around a tile
and an abutted array do, and as a block will. The checker follows the ``use``
lines of the cell down through its hierarchy, reading each layout from the
file that Magic loaded, and composes the transforms of the instances. Every
instance whose own layout holds a class claim is a tile. Its claims and its
boundary (``FIXED_BBOX``) are moved into the frame of the top cell, and its
rules are applied to the devices whose gates lie inside that boundary and to
the flat layers clipped to it, so that whatever the cell around it draws over
the tile is measured too. Its claimed nets are selected in the flat cell from
its own port labels and clipped in the same way. The report gives each tile
under its instance path (``diffpair_abut_0/diffpair_1``) with its boundary in
um, and a failed rule is named by the path and the rule.

A cell without a class claim of its own is judged by its tiles and by its own
ring. When it claims a ring (``lmt:ring:p``, as ``tile ring`` writes), the ring
rule is run on its tap shapes with the area of every tile left out, so the
outer ring must close without the help of the tiles' own rings, and every
device of the cell must lie inside it. A cell that draws no ring of its own
names that rule as not applicable. A cell with neither a class claim nor a
tile fails. A subcell that Magic cannot find fails the check, because its area
would otherwise be flattened as empty, and so do an arrayed instance, an
instance without a transform and a tile below the top without a boundary.

Faults
~~~~~~

Two faults of the specification are planted in every sign-off run. In
``removed_dummy`` the script ``tests/faults/remove_dummy.tcl`` deletes the
right dummy of the upper row from the built ``diffpair``, and in
``broken_guard_ring`` the script ``tests/faults/break_ring.tcl`` deletes one
ring strip halfway up its left side, a gap of 0.45 um. Signoff then runs the
checker on the damaged copy and expects ``rule dummies: fail`` and
``rule ring: fail``. Two more are planted in the reference capacitor array.
``tests/faults/caparray_missing_dummy.tcl`` deletes one dummy of the ring, and
the checker must say ``rule dummies: fail``.
``tests/faults/caparray_unequal_quadrants.tcl`` exchanges an A unit with the B
unit below it across the horizontal centre line, each with its stubs and its
unit claim, so both groups keep 8 units but the quadrants hold 2, 1, 3, 2 and
2, 3, 1, 2, and the checker must say ``rule centroid: fail``.

Capacitor rule capm.10
----------------------

The kit forbids a MIM plate across n-well, diffusion, tap, poly, li or metal 1
(capm.10), and neither the KLayout deck nor Magic's rules that sign-off runs
hold that rule. ``check/capm10.tcl`` runs in Magic on a built cell, flattens
it and compares every rectangle of ``mimcap`` and ``mimcapcontact`` with every
rectangle of a type that holds one of those layers. A shared edge is allowed
and any overlap of area fails. Its table of Magic types was taken from the
``types``, ``contact`` and ``aliases`` sections of the sky130A Magic
technology file, so a contact or a transistor counts for each layer it holds
(``viali`` for li and metal 1, ``nmos`` for diffusion and poly). A type that is
in neither that table nor its list of harmless types fails the check, so that
a new type cannot pass unread. The check also fails on a missing, garbled or
non-Magic file and on a subcell that Magic cannot find, and it says so when a
cell holds no capacitor. ``make test`` runs it on every built tile.

Reference pair
--------------

``diffpair`` is tiled as ABBA over BAAB, 4 units a device (W = 8 um,
L = 0.5 um a device). Two tiles of 16 units a device show how the layout
scales with the number of rows, and ``diffpair_abut`` holds four ``diffpair``
tiles abutted at their boundaries.

.. image:: pictures/diffpair.png
   :width: 60 %

The picture is rendered from the built GDS by ``make pictures``
(``doc/pictures/render.py`` in KLayout).

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Tile
     - Pattern
     - Size (um)
     - Area (um2)
   * - ``diffpair``
     - ABBA over BAAB
     - 7.83 x 7.98
     - 62.48
   * - ``diffpair16_2row``
     - two rows of 16
     - 18.63 x 7.98
     - 148.67
   * - ``diffpair16_4row``
     - four rows of 8
     - 11.43 x 14.43
     - 164.93
   * - ``diffpair_abut``
     - 2 x 2 ``diffpair``
     - 15.66 x 15.96
     - 249.93
   * - ``pdiffpair``
     - ABBA over BAAB, pfets
     - 8.83 x 8.98
     - 79.29
   * - ``abut_pn``
     - ``diffpair`` beside ``pdiffpair``
     - 16.66 x 8.98
     - 149.61
   * - ``abut_nn``
     - two ``pdiffpair``
     - 17.66 x 8.98
     - 158.59

The areas are the figures of ``signoff run signoff/tiles.toml``, taken over
the boundary. The first drawing of ``diffpair``, with its tracks outside the
rows and a ring in whole strips, took 175.07 um2 in the same figure. The
project's row ``diffpair_area`` holds the pair to 100 um2. The goal
``diffpair16_row_ratio`` asks the four-row tile for at most 1.1 times the
two-row one and reads 1.109, which stays on the pending list. Four rows need
a second gate channel and a 0.6 um field between the bands, and the 0.15 um
placement grid does not let either shrink.

The dummies now load the drains with their junction only. The capacitance of
``da`` at 0.6 V, with every other port held, was simulated on the extracted
pair at tt with ``signoff sim tests/cases/diffpair_drain_cap.toml drain_cap
--corner tt``. It reads 13.1 fF, against 19.6 fF for the first drawing, whose
dummies had all three terminals on the drain. The wiring part of it, summed
from the extracted netlist, fell from 9.0 fF to 5.6 fF.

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
     - 2.73 mV

The 40-sample figure lies 10 % under the estimate. A sigma taken from 40
samples has a spread of about 11 %, so the two agree. The first drawing of
the pair read 2.88 mV on the same seeds, with the largest sample at 5.45 mV.
The seeds follow the order of the devices in the extracted netlist, which
changed with the drawing.

The offset of the extracted pair was also simulated once at the supply
crossings that the specification's ranges allow, with ``signoff sim
signoff/tiles.toml diffpair --corner CORNER --at vdd=V`` on the present
drawing. At the five sign-off corners it reads 0.000016 to 0.000018 uV.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Crossing
     - Corner and supply
     - ``offset_abs_uv``
   * - slow and cold at the high supply
     - ss_cold, 1.89 V
     - 0.000015
   * - slow and hot at the high supply
     - ss_hot, 1.89 V
     - 0.000017
   * - fast and hot at the low supply
     - ff_hot, 1.71 V
     - 0.000019
   * - fast and cold at the low supply
     - ff_cold, 1.71 V
     - 0.000018

The crossing of passives against transistors does not apply to this bench,
because the pair holds no kit resistor or capacitor and its extracted wiring
does not change with the corner.

Reference pfet pair
-------------------

``pdiffpair`` is the pfet counterpart of ``diffpair``, tiled as ABBA over
BAAB with 4 units of ``pfet_01v8`` a device (W = 2 um, L = 0.5 um a unit) in
an n-well inside an n+ ring on ``vdd``. It measures 8.83 um by 8.98 um
(79.3 um2), larger than ``diffpair`` because its boundary lies 0.815 um
outside the ring.

Its bench ``bench/pdiffpair.sp`` holds the well and ring at ``vdd``, feeds
the common source from an ideal 20 uA tail out of ``vdd`` and holds both
drains at 0 V. The input common mode is one sixth of ``vdd``, because at one
third the tail lifts the source 35 mV above the well at ss_cold. At one sixth
the source stays at least 0.19 V below ``vdd`` and each pfet has at least
1.26 V across it, with ``|Vgs|`` 0.10 V above ``|Vth|`` at every corner and
crossing (read once on the schematic with ``signoff sim --schematic``). The
kit draws the threshold shift of ``pfet_01v8`` with 5.856 mV um / sqrt(W L)
and no geometry factor, which gives an offset sigma of 4.14 mV for the pair.
The sweep is therefore widened to plus and minus 30 mV, six times the
4970 uV limit of the stretch row ``pdiffpair_offset_sigma`` (the estimate
plus 20 %). The offset is printed as for ``diffpair``, and the project's row
``pdiffpair_offset`` holds its magnitude without mismatch to 50 uV at the
five corners.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Source
     - Offset sigma of ``pdiffpair``
   * - kit-scaled estimate (``kit::pair_offset_sigma``)
     - 4.14 mV
   * - 40 mismatch samples of the extracted pair at tt
       (``signoff run signoff/tiles.toml``, row ``pdiffpair_offset_sigma``)
     - 3.96 mV

The largest of the 40 samples is 6.84 mV. Without mismatch, the offset reads
0.000022 to 0.000044 uV at the five corners, and 0.000026 to 0.000046 uV at
the four supply crossings (ss_cold and ss_hot at 1.89 V, ff_hot and ff_cold
at 1.71 V), with ``signoff sim signoff/tiles.toml pdiffpair --corner CORNER
--at vdd=V``. The bench is checked in ``tests/bench_pdiffpair.test`` with the
same cases as ``diffpair``. A 1 mV source in series with ``ga`` or ``gb``
reads +1000 or -1000 uV within 1 uV, 29.9 mV reads within 1 %, and 30.1 mV
gives no figure.

Reference mirror
----------------

``mirror10`` is the 10:1 mirror of the specification, 4 reference and 40
output units of ``nfet_unit_w2_l8`` (W = 2 um, L = 8 um). Its bench
``bench/mirror10.sp`` feeds 10 uA into ``ref``, holds ``out`` at the voltage of
``ref`` with a controlled source and prints ``ratio``, the output current
over the reference current. It also prints ``gm_id`` of one unit, from a 1 %
step of the reference with the drain's own slope taken out by a 1 mV step of
the output drain alone. The hand checks in ``tests/bench_mirror10.test`` run
the bench on the schematics through ``signoff sim --schematic``: 4:40 reads
10.00 and the 4:36 tile ``mirror9`` reads 9.00, each within 0.1 %.

The ratio and its mismatch depend on the unit geometry, as the reference
slides on matching show. Three geometries of 4:40 were extracted and run with
``signoff sim tests/cases/mirror_study.toml BENCH --corner CORNER`` at the
five corners and with ``--samples 40`` at tt. The estimate is
``kit::mirror_ratio_sigma``, gm/Id of one unit times its kit-scaled threshold
sigma times sqrt(1/4 + 1/40), with gm/Id from the bench at tt on the
schematic. The kit draws no current-factor mismatch for ``nfet_01v8``, so the
threshold term is the whole estimate.

.. list-table::
   :header-rows: 1
   :widths: 14 16 22 16 16 16

   * - Unit L
     - Area (um2)
     - Ratio at five corners
     - Sigma, 40 samples
     - Estimate
     - gm/Id (1/V)
   * - 0.5 um (``mirror10_l05``)
     - 191.8
     - 10.003 to 10.005
     - 4.12 %
     - 4.08 %
     - 18.1
   * - 2 um (``mirror10_l2``)
     - 479.0
     - 10.007 to 10.011
     - 1.63 %
     - 1.27 %
     - 12.8
   * - 8 um (``mirror10``)
     - 1628.2
     - 10.013 to 10.020
     - 0.327 %
     - 0.309 %
     - 6.45

``mirror10`` uses the 8 um unit, because only it meets the stretch row
``mirror10_ratio_sigma`` (0.5 %). The longer channel lowers the threshold
sigma by sqrt(W L) and gm/Id with it, at 8.5 times the area of the shortest
unit. The tile is 204.03 um by 7.98 um, because 44 units fit even rows and
columns only as two rows of 22. The 2 um sample sigma lies 28 % over its
estimate, more than the 11 % spread of a 40-sample sigma. 200 samples of its
schematic read 1.26 %, so the 40 seeds of the extracted run fall high.
The ratio of ``mirror10`` in ``signoff run signoff/tiles.toml`` reads 10.013
to 10.020 at the five corners against the specification's 9.9 to 10.1.

Reference capacitor array
-------------------------

``caparray`` holds two groups of 8 units of ``mim_unit_6`` in the pattern
ABBA, BAAB, ABBA, BAAB inside a ring of 20 full dummies. It is 46.53 by 48.33
um (2248.8 um2). Its bench ``bench/caparray.sp`` drives each of the four
plate nets in turn with 1 V at 1 MHz while every other net, ``vss``
included, is held by its own 0 V source, and reads the capacitance matrix
from the currents. The top plates sit at ``vdd``, as a charged boost
capacitor's do, which moves no figure of the linear kit model and wiring.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``ca_ff``, ``cb_ff``
     - total capacitance at ``a_top`` (``b_top``) with every other net held,
       the group's capacitance with its wiring
   * - ``ratio_pct``
     - 100 (``cb_ff`` / ``ca_ff`` - 1)
   * - ``ratio_error_pct``
     - its magnitude, the figure of the row ``caparray_ratio``
   * - ``ca_plate_ff``, ``cb_plate_ff``
     - coupling of a group's top plate to its own bottom plate
   * - ``a_sub_ff``, ``b_sub_ff``
     - coupling of a group's two nets to ``vss``
   * - ``ab_ff``
     - coupling of any net of group A to any net of group B

The hand checks in ``tests/bench_caparray.test`` run the bench through
``signoff sim --schematic`` on stand-ins of the subcircuit. Plain capacitors
of 1.000 and 1.010 pF read a ratio error of 1.000 %, and exchanged 0.990 %.
A stand-in with wiring capacitors of unequal values reads every sum as
written by hand, and exchanged groups exchange them. Sixteen kit units a
group read 1210.32 fF, 16 times 2 fF/um2 times 6.15 um squared, because the
kit widens the plate by 0.15 um.

In ``signoff run signoff/tiles.toml`` the extracted array reads a ratio error
of 1.6e-9 % at tt, 1.8e-9 % at ss_cold and ss_hot and 1.4e-9 % at ff_cold
and ff_hot, against 0.1 %. Both groups, their wiring and the dummies are
exact point images, so extraction finds the same capacitance for each, and
the figure is rounding. Gradients and etch are not in the extracted netlist,
so the mismatch row is the array's real figure. The kit draws a relative
sigma of 4.7e-3 / sqrt(W L) for each plate, with W and L widened by 0.15 um,
from ``sw_mm_cmim`` in the combined library that the benches use, so that
``kit::mim_ratio_sigma`` gives 0.0764 % for one 6 um unit and 0.0382 % for the
ratio of two groups of 8. Over 40 samples at tt the extracted array reads
0.0418 %, against the stretch row ``caparray_ratio_sigma`` of 0.046 %. A
stand-in of 16 kit units a group reads 0.0214 % over 40 samples and 0.0287 %
over 300, against 0.0270 %, so each unit gets its own draw. A unit written
with ``m=`` would not, because the kit's ``mult`` parameter does not follow
it, and the sigma of 8 merged units reads about 2.8 times high.

Size table
~~~~~~~~~~

``tclsh bench/caparray_study.tcl``, after ``make``, builds a configuration of
every array tile and runs the bench on each extracted array at tt. Area is
the LEF boundary. The capacitances are those of group A, and group B's agree
to within rounding in every row. The sigma is ``kit::mim_ratio_sigma`` for
the group size. The table below is from its run on the tiles of this
checkout.

.. list-table::
   :header-rows: 1
   :widths: 16 6 6 8 8 10 10 10 10 8 8

   * - Tile
     - Unit (um)
     - Units a group
     - Dummies
     - Area (um2)
     - Plate (fF)
     - Total at top (fF)
     - To ``vss`` (fF)
     - Between groups (fF)
     - Ratio error (%)
     - Ratio sigma (%)
   * - ``caparray``
     - 6
     - 8
     - full
     - 2249
     - 633.0
     - 656.3
     - 23.79
     - 32.70
     - 2e-09
     - 0.0382
   * - ``caparray_6_8s``
     - 6
     - 8
     - strip
     - 1487
     - 633.0
     - 655.6
     - 22.65
     - 32.70
     - 1e-09
     - 0.0382
   * - ``caparray_6_16``
     - 6
     - 16
     - full
     - 3699
     - 1265.8
     - 1314.7
     - 39.45
     - 75.54
     - 1e-08
     - 0.0270
   * - ``caparray_6_16s``
     - 6
     - 16
     - strip
     - 2676
     - 1265.8
     - 1314.0
     - 38.38
     - 75.54
     - 1e-08
     - 0.0270
   * - ``caparray_6_32``
     - 6
     - 32
     - full
     - 6086
     - 2531.8
     - 2631.8
     - 68.92
     - 163.78
     - 6e-08
     - 0.0191
   * - ``caparray_6_32s``
     - 6
     - 32
     - strip
     - 4783
     - 2531.8
     - 2631.1
     - 68.00
     - 163.78
     - 4e-08
     - 0.0191
   * - ``caparray_4_8``
     - 4
     - 8
     - full
     - 1276
     - 288.9
     - 305.1
     - 16.05
     - 22.66
     - 4e-10
     - 0.0566
   * - ``caparray_4_8s``
     - 4
     - 8
     - strip
     - 946
     - 288.9
     - 304.8
     - 15.49
     - 22.66
     - 3e-10
     - 0.0566
   * - ``caparray_4_16``
     - 4
     - 16
     - full
     - 2089
     - 577.6
     - 611.9
     - 26.24
     - 52.90
     - 4e-09
     - 0.0400
   * - ``caparray_4_16s``
     - 4
     - 16
     - strip
     - 1653
     - 577.6
     - 611.6
     - 25.72
     - 52.90
     - 3e-09
     - 0.0400
   * - ``caparray_4_32``
     - 4
     - 32
     - full
     - 3424
     - 1155.3
     - 1225.6
     - 45.39
     - 114.93
     - 9e-09
     - 0.0283
   * - ``caparray_4_32s``
     - 4
     - 32
     - strip
     - 2868
     - 1155.3
     - 1225.3
     - 44.97
     - 114.93
     - 6e-09
     - 0.0283

Strips save a third of the area of an 8-unit array and a fifth of a 32-unit
one, and change the total at the top plate by 0.1 %, because the routing and
the edge units' neighbours stay the same. Magic's extraction does not model
the etch at a plate's edge, so what a full dummy gains over a strip is not in
these figures. The coupling between the groups, 32.7 fF for 8 units of 6 um,
is 5 % of a group. It was not split by layer, but the tracks of the two
groups share every gap between rows. For the boost capacitors of the two
sides of the switch this is a path from one boosted gate to the other, which
the block's study must weigh. A group's wiring to ``vss`` is 2.7 % to 5.6 % of
its plate, the most for the smallest array of 4 um units.
