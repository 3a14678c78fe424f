# layouts drawn by magic from the lvs schematics that xschem writes
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# draw CELL: runs layout/CELL.tcl and prints its summary lines
define draw_cell
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl </dev/null > build/layout/$(1).log 2>&1 \
		|| { tail -20 build/layout/$(1).log; exit 1; }
	grep '^$(1).tcl:' build/layout/$(1).log
endef

build/layout/sbcs.gds build/layout/sbcs.mag &: layout/sbcs.tcl layout/lib.tcl $(VIEWS)/cells/sbcs.spice
	$(call draw_cell,sbcs)

build/layout/modes.gds build/layout/modes.mag &: layout/modes.tcl layout/lib.tcl $(VIEWS)/cells/modes.spice
	$(call draw_cell,modes)

build/layout/clock.gds build/layout/clock.mag &: layout/clock.tcl layout/lib.tcl $(VIEWS)/cells/clock.spice
	$(call draw_cell,clock)

build/layout/vth_extractor.gds build/layout/vth_extractor.mag &: layout/vth_extractor.tcl layout/lib.tcl \
		$(VIEWS)/cells/vth_extractor.spice build/layout/sbcs.mag build/layout/modes.mag build/layout/clock.mag
	$(call draw_cell,vth_extractor)
