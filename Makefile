# ------------------------------------------------------------------------------
# Makefile : netlist, layout, tests and sign-off of the 8T bitcell
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# The machine's default kit is another one, and ngspice reads PDK.
export PDK := ihp-sg13g2

KIT       := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGIC     := magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc
XSCHEM    := xschem -n -s -q -x --rcfile $(KIT)/xschem/xschemrc
CELL      := cells/sram8t
ARRAY     := cells/sram8t_array

# Eight workers where the machine has them
DOE_WORKERS ?= $(shell n=$$(getconf _NPROCESSORS_ONLN); [ $$n -gt 8 ] && n=8; echo $$n)

.PHONY: all packages netlist layout doe compare test signoff sweep clean

all: netlist layout

# ------------------------------------------------------------------------------
# Packages
# ------------------------------------------------------------------------------

# Installs the missing packages of .ci/packages with apt-get, through sudo
# where the user is not root, and does nothing where all are there.
packages:
	bash .ci/install .ci/packages

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

netlist: build/netlist/sram8t_cell.spice build/netlist/sram8t_tile.spice build/schematic/sram8t_cell.sch \
         build/netlist/sram8t_array.spice \
         build/benches/pattern.sp build/benches/pattern_full.sp build/benches/read_time.sp

build/netlist/sram8t_cell.spice: $(CELL)/sram8t_cell.sch $(CELL)/sram8t_cell.sym $(CELL)/sizes.tcl
	rm -f $@
	mkdir -p build/netlist "$$HOME/.xschem"
	cd $(CELL) && $(XSCHEM) --tcl "set top_is_subckt 1; source [file normalize sizes.tcl]" \
		-o $(CURDIR)/build/netlist -N sram8t_cell.spice sram8t_cell.sch
	grep -q '^XMpd_l ' $@

# The 2 x 2 tile holds instances only; sram8t_cell.spice gives the cell.
build/netlist/sram8t_tile.spice: $(CELL)/block_netlist.tcl
	mkdir -p build/netlist
	tclsh $< sram8t_tile 2 2 > $@

build/schematic/sram8t_cell.sch: $(CELL)/make_schematic.tcl
	mkdir -p build/schematic
	tclsh $< > $@

build/netlist/sram8t_array.spice: $(ARRAY)/netlist.tcl $(CELL)/block_netlist.tcl
	mkdir -p build/netlist
	tclsh $< > $@.partial
	mv $@.partial $@

# The committed pattern decks are compared with these by signoff.
build/benches/pattern.sp: benches/pattern_deck.tcl
	mkdir -p build/benches
	tclsh $< short > $@

build/benches/pattern_full.sp: benches/pattern_deck.tcl
	mkdir -p build/benches
	tclsh $< full > $@

build/benches/read_time.sp: benches/pattern_deck.tcl
	mkdir -p build/benches
	tclsh $< column > $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: build/mag/sram8t_cell.mag build/mag/sram8t_tile.mag build/mag/sram8t_array.mag

build/mag/sram8t_cell.mag: $(CELL)/layout.tcl $(CELL)/geometry.tcl $(CELL)/sizes.tcl
	rm -f $@ build/gds/sram8t_cell.gds
	$(MAGIC) $(CELL)/layout.tcl
	test -s $@ && test -s build/gds/sram8t_cell.gds

# 2 x 2 cells, mirrored about both axes, placed by block.tcl
build/mag/sram8t_tile.mag: $(CELL)/block.tcl $(CELL)/block_netlist.tcl build/mag/sram8t_cell.mag
	rm -f $@ build/gds/sram8t_tile.gds
	BLOCK_NAME=sram8t_tile BLOCK_ROWS=2 BLOCK_COLUMNS=2 $(MAGIC) $(CELL)/block.tcl
	test -s $@ && test -s build/gds/sram8t_tile.gds

# 8 x 8 cells placed by block.tcl, with a vdd strap below row 0
build/mag/sram8t_array.mag: $(ARRAY)/layout.tcl $(CELL)/block.tcl $(CELL)/block_netlist.tcl \
                            build/mag/sram8t_cell.mag
	rm -f $@ build/gds/sram8t_array.gds
	$(MAGIC) $(ARRAY)/layout.tcl
	test -s $@ && test -s build/gds/sram8t_array.gds

# ------------------------------------------------------------------------------
# DOE study of the bitcell
# ------------------------------------------------------------------------------

# Each step ends on its verdict line and exits 0 on PASS or OPEN, so make
# goes on to the next and ends on the sizing step's verdict.
doe: packages
	rm -rf build/doe/sram8t build/doe/sram8t_point build/doe/sram8t_point_round* build/doe/pick
	mkdir -p "$$HOME/.xschem"
	bin/doe study studies/sram8t.tcl -workers $(DOE_WORKERS)
	bin/doe study studies/sram8t_point.tcl -workers $(DOE_WORKERS)
	bin/doe analyse studies/sram8t_point.tcl -workers $(DOE_WORKERS)
	bin/doe pick studies/sram8t.tcl -workers $(DOE_WORKERS)

# The Monte Carlo comparison on the committed design-point run tables, which
# CI runs on every change without the full study
compare: packages
	mkdir -p "$$HOME/.xschem"
	bin/doe analyse studies/sram8t_point.tcl -tables tests/cases/doe/sram8t_point \
		-workers $(DOE_WORKERS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The bench cases simulate the schematic netlist and copy the layout.
test: packages netlist layout
	tclsh tests/run.tcl

signoff: netlist layout
	signoff run signoff/sram8t.toml

sweep: netlist layout
	tclsh tests/faults/weak_pulldown_sweep.tcl

clean:
	rm -rf build
