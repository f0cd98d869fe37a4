MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TILES := $(basename $(notdir $(wildcard tiles/*.tcl)))
LEAVES := $(wildcard leaf/*.mag)
TILER := $(filter-out tiler/names.tcl,$(wildcard tiler/*.tcl))
BUILT := $(foreach tile,$(TILES),build/tiles/$(tile).mag)
VIEWS := .mag .gds .lef .spice .rules.txt

# magic only warns when a cell would contain itself and still exits 0, so its log is searched.
# grep exits 2 when it cannot read the log, and that fails the check like a match does.
CIRCULAR = grep -i -B1 -A1 circular "$(1)"; test $$? -eq 1
DROP = rm -f $(addprefix build/tiles/$*,$(VIEWS))

.PHONY: all names test invariants signoff views pictures clean circular caparray-study

all: $(BUILT)

# two files naming one cell would write the same views, so the names are read before
# any tile is built
names:
	@tclsh tiler/names.tcl tiles

# the tiler refuses a name whose views exist, so a rebuild removes the old views first
build/tiles/%.mag: tiles/%.tcl $(LEAVES) $(TILER) | names
	@mkdir -p build/tiles build/log
	@$(DROP)
	$(MAGIC) tiler/build.tcl $< build/tiles > build/log/$*.log 2>&1 || { tail -20 build/log/$*.log; $(DROP); exit 1; }
	@{ $(call CIRCULAR,build/log/$*.log); } || { $(DROP); exit 1; }
	@test -s build/tiles/$*.gds && test -s build/tiles/$*.lef && test -s build/tiles/$*.spice || { $(DROP); exit 1; }

# an abutment tile reads the tile that it repeats
build/tiles/diffpair_abut.mag: build/tiles/diffpair.mag
build/tiles/abut_pn.mag: build/tiles/diffpair.mag build/tiles/pdiffpair.mag
build/tiles/abut_nn.mag: build/tiles/pdiffpair.mag

# make circular LOG=FILE
circular:
	@$(call CIRCULAR,$(LOG))

# the invariant checker on every built tile, reports in build/invariants/
invariants: all
	@mkdir -p build/log
	@status=0; for tile in $(TILES); do \
	  $(MAGIC) check/invariants.tcl build/tiles/$$tile.mag build/invariants > build/log/invariants_$$tile.log 2>&1 || status=1; \
	  echo "$$tile: `tail -1 build/invariants/$$tile.txt`"; \
	done; exit $$status

test: all invariants
	tclsh tests/all.tcl
	python3 -m pytest -q -p no:cacheprovider tests
	tclsh check/leaves_placed.tcl signoff/tiles.toml leaf build/tiles signoff/pending
	status=0; for tile in $(TILES); do python3 check/boundary.py build/tiles/$$tile.gds build/tiles/$$tile.lef || status=1; done; exit $$status
	mkdir -p build/log; status=0; for tile in $(TILES); do $(MAGIC) check/capm10.tcl build/tiles/$$tile.mag > build/log/capm10_$$tile.log 2>&1 || status=1; echo "$$tile: `tail -1 build/log/capm10_$$tile.log`"; done; exit $$status

signoff: all
	signoff run signoff/tiles.toml
	signoff run signoff/bootswitch.toml

# refresh the committed copies of the generated views
views: all
	for tile in $(TILES); do \
	  cp build/tiles/$$tile.lef lef/; \
	  cp build/tiles/$$tile.spice netlist/; \
	  cp build/tiles/$$tile.rules.txt reports/; \
	done

# the size table of the capacitor arrays in the manual
caparray-study: all
	tclsh bench/caparray_study.tcl

# layout pictures and the track-and-hold spectrum for the manual
pictures: all
	klayout -zz -r doc/pictures/render.py -rd gds=build/tiles/diffpair.gds -rd png=doc/pictures/diffpair.png
	signoff sim signoff/bootswitch.toml track_hold --schematic --corner ff_hot
	python3 doc/pictures/fft.py build/signoff/bootswitch.sim.track_hold/spec/track_hold/ff_hot/track_hold_held.txt \
	  doc/pictures/fft_ff_hot.png "ff_hot, schematic"

clean:
	rm -rf build
