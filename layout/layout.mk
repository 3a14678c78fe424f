# sbcs layout, drawn by magic from its lvs schematic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/sbcs.gds: layout/sbcs.tcl cells/sbcs.spice
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sbcs.tcl </dev/null > build/layout/sbcs.log 2>&1 \
		|| { tail -20 build/layout/sbcs.log; exit 1; }
	grep '^sbcs.tcl:' build/layout/sbcs.log
