MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TILES := $(basename $(notdir $(wildcard tiles/*.tcl)))
LEAVES := $(wildcard leaf/*.mag)
TILER := $(wildcard tiler/*.tcl)
BUILT := $(foreach tile,$(TILES),build/tiles/$(tile).mag)

.PHONY: all test signoff views clean

all: $(BUILT)

build/tiles/%.mag: tiles/%.tcl $(LEAVES) $(TILER)
	@mkdir -p build/tiles build/log
	$(MAGIC) tiler/build.tcl $< build/tiles > build/log/$*.log 2>&1 || { tail -20 build/log/$*.log; exit 1; }
	@test -s build/tiles/$*.gds && test -s build/tiles/$*.lef && test -s build/tiles/$*.spice

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/tiles.toml

# refresh the committed copies of the generated views
views: all
	for tile in $(TILES); do \
	  cp build/tiles/$$tile.lef lef/; \
	  cp build/tiles/$$tile.spice netlist/; \
	  cp build/tiles/$$tile.rules.txt reports/; \
	done

clean:
	rm -rf build
