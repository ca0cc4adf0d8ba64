PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := cdac_unit cdac_dummy cdac_bridge cdac_abut cdac_edge cdac_sw1 cdac_sw109
GDS := $(CELLS:%=build/gds/%.gds)
SWITCHES := $(filter cdac_sw%,$(CELLS))
NETLISTS := $(SWITCHES:%=build/spice/%.spice)

# a failed recipe leaves no target that looks whole
.DELETE_ON_ERROR:
.PHONY: all test clean kit results rules trim measure
all: $(GDS) $(NETLISTS) build/gds/cdac12.gds

# the array: gledac build plans it and writes its netlist and the Magic
# script that draws it
ARRAY_SOURCES := bin/gledac $(wildcard lib/gledac/*.tcl) cells/capcells.tcl cells/switch.tcl
build/cdac12/tile.tcl build/spice/cdac12.spice &: $(ARRAY_SOURCES) cells/cdac12.trim
	@mkdir -p build/cdac12
	bin/gledac build -trim cells/cdac12.trim > build/cdac12/build.txt.tmp || { cat build/cdac12/build.txt.tmp; rm -f build/cdac12/build.txt.tmp; exit 1; }
	@mv build/cdac12/build.txt.tmp build/cdac12/build.txt
	@cat build/cdac12/build.txt

build/gds/cdac12.gds build/lef/cdac12.lef &: build/cdac12/tile.tcl cells/tile.tcl cells/draw.tcl cells/capcells.tcl cells/switch.tcl | kit
	@mkdir -p build/log
	rm -f build/gds/cdac12.gds build/lef/cdac12.lef
	CELL=cdac12 $(MAGIC) cells/draw.tcl > build/log/cdac12.log 2>&1 < /dev/null || { tail -40 build/log/cdac12.log; rm -f build/gds/cdac12.gds.tmp build/lef/cdac12.lef.tmp; exit 1; }
	@test -s build/gds/cdac12.gds.tmp && test -s build/lef/cdac12.lef.tmp || { echo "no GDS or LEF written for cdac12"; tail -40 build/log/cdac12.log; rm -f build/gds/cdac12.gds.tmp build/lef/cdac12.lef.tmp; exit 1; }
	mv build/lef/cdac12.lef.tmp build/lef/cdac12.lef
	mv build/gds/cdac12.gds.tmp build/gds/cdac12.gds

kit:
	@test -f $(MAGICRC) || { echo "make: no ihp-sg13g2 kit under PDK_ROOT = $(PDK_ROOT) ($(MAGICRC) is missing); set PDK_ROOT to the folder that holds ihp-sg13g2"; exit 1; }

# switch schematics, committed in cells/ and compared by signoff's rebuilt check
build/spice/cdac_sw%.spice: cells/switch_netlist.tcl
	@mkdir -p build/spice
	tclsh cells/switch_netlist.tcl $* $@

build/gds/%.gds: cells/capcells.tcl cells/switch.tcl cells/draw.tcl | kit
	@mkdir -p build/log
	CELL=$* $(MAGIC) cells/draw.tcl > build/log/$*.log 2>&1 < /dev/null || { cat build/log/$*.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; cat build/log/$*.log; exit 1; }

# The extraction of the array drawn with the committed trim: the
# capacitance per MIM, its spread over the MSB capacitors, the couplings
# to TOP and Cp of LTOP, and the trim that follows, in build/cdac12.trim
# when Cp is within the trim range. make trim fails where it is not.
measure: build/cdac12/trim.txt

trim: build/cdac12/trim.txt
	@test -s build/cdac12.trim || { echo "make: no trim in build/cdac12.trim, see build/cdac12/trim.txt"; exit 1; }

# the report of the array's own rule checks, for the area of the Metal5
# gaps under each LTOP sheet (SLOT_UM2)
build/cdac12/array.txt: build/gds/cdac12.gds build/lef/cdac12.lef rules/array.py rules/gds.py
	rm -f $@
	klayout -b -r rules/array.py -rd gds=build/gds/cdac12.gds -rd lef=build/lef/cdac12.lef -rd report=$@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

build/cdac12/trim.txt: build/gds/cdac12.gds build/spice/cdac12.spice build/cdac12/array.txt
	rm -f build/extracted/cdac12.spice build/cdac12.trim
	signoff extract signoff/cdac12.toml cdac12
	bin/gledac build -trim cells/cdac12.trim -extracted build/extracted/cdac12.spice -slots build/cdac12/array.txt > build/cdac12/trim.txt.tmp || { cat build/cdac12/trim.txt.tmp; rm -f build/cdac12/trim.txt.tmp; exit 1; }
	@mv build/cdac12/trim.txt.tmp build/cdac12/trim.txt
	@sed -n '/^UNIT_MSB_FF_P/,$$p' build/cdac12/trim.txt

# the project's wide-metal space and LU.b checks on every leaf cell and
# on the array; a rules/ folder exists, so the target is phony
rules: $(GDS) build/gds/cdac12.gds
	@status=0; for cell in $(CELLS) cdac12; do echo "$$cell:"; bin/gledac rules build/gds/$$cell.gds || status=1; done; exit $$status

test: all rules measure
	tclsh tests/all.tcl
	bin/gledac check

# per-corner results of the last signoff run, for doc/results.rst
results:
	tclsh doc/results.tcl build/signoff/cdac12 doc/results.rst

clean:
	rm -rf build
