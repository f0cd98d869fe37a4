# localmatch-tiles

localmatch-tiles is a matched-layout library for the SKY130 1.8 V devices. Leaf cells are drawn in Magic, one cell a file, and a single Tcl call tiles them into a matched primitive such as a common-centroid differential pair with outer dummies and a closed substrate guard ring. Every tiled cell comes with a schematic netlist written from its pattern, GDS, LEF and a report of the matching rules applied to it. The blocks built from the library follow, starting with a differential bootstrapped sampling switch.

The first tiled cell is `diffpair`, a shared-source nfet pair of 4 units a device (W = 2 um, L = 0.5 um a unit) in the pattern ABBA over BAAB. The reference capacitor array is `caparray`, two groups of 8 MIM units of 6 by 6 um in common centroid inside a ring of dummy units.

The first block, the differential bootstrapped switch `bootswitch`, is a schematic so far (`blocks/bootswitch/bootswitch.spice`), sized with `tclsh blocks/bootswitch/sizing.tcl` and signed off against `signoff/bootswitch.toml`; `doc/bootswitch_study.rst` compares the script's estimates with the benches. `blocks/bootswitch/README.md` gives its ports, the input drive that its figures assume and its figures on the schematic.

## Fresh machine

```
make        # builds every tiled layout, netlist, GDS, LEF and report into build/
make test   # runs the Tcl and Python tests, then checks every built tile's leaves and boundary
```

`make signoff` runs the sign-off of the library and the block, `make views` refreshes the committed copies of the LEF, netlists and reports after a change to a leaf, the tiler or a tile, `make caparray-study` runs the size table of the capacitor arrays, and `make pictures` renders the layout pictures of the manual and the block's track-and-hold spectrum.

## Tools

| Tool | Use |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the project's benches at the corners, and the comparison with the locked limits |
| Magic 8.3 | leaf cells, tiling, GDS and LEF |
| netgen, KLayout | LVS and DRC, called by `signoff` |
| KLayout Python module | the boundary check of every tile and the layout pictures |
| ngspice 45 | benches |
| tclsh 8.6 with tcltest | tiler planning and tests |
| Python with numpy, scipy and pytest | measurement post-processing and its tests |
| matplotlib | the spectrum picture of the study |

The sky130A PDK is expected under `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| `leaf/` | leaf cells, drawn directly as Magic text files |
| `tiler/` | the `tile` command (`tiler.tcl`), its planner and its drawing code |
| `tiles/` | one tiling call a tiled cell |
| `check/` | layout checks of our own |
| `blocks/` | kit constants read from the model files (`kit.tcl`), and each block's schematic and sizing script |
| `bench/` | ngspice testbenches, their post-processing (`post/`) and the configuration of the crossings run by hand outside CI (`crossings/`) |
| `signoff/` | sign-off configuration, copies of the locked limits, pending list |
| `lef/`, `netlist/`, `reports/` | committed copies of generated views, compared with the built ones by `signoff` |
| `doc/` | reference manual and design review |
| `tests/` | tcltest suites, with own inputs in `tests/cases/` |
