# Drawn core layout

MAGIC ?= magic
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYERS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: layout layout-png

build: layout

layout: build/layout/pump_core.mag

# Draw the core from the kit's device generators
# The folder is cleared first, so that no file of an earlier run is left behind.
build/layout/pump_core.mag: layout/pump_core.tcl
	rm -rf build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -f $@

# Render the picture of the core for the documentation
layout-png: doc/pump_core_layout.png

doc/pump_core_layout.png: build/layout/pump_core.mag layout/pump_core_png.py
	printf 'load pump_core\ngds write pump_core\nquit -noprompt\n' | \
		(cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC))
	$(KLAYOUT) -zz -r layout/pump_core_png.py -rd gds=build/layout/pump_core.gds -rd lyp=$(LAYERS) -rd png=$@
