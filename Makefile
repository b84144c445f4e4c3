MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS = $(basename $(notdir $(wildcard cells/*.tcl)))
TDLIB = $(wildcard tdlib/*.tcl) tools/emit.tcl
CONFIGS = tdlib adc4

.PHONY: all test unit signoff guardcheck clean

all: $(foreach cell,$(CELLS),build/gds/$(cell).gds build/spice/$(cell).spice)

# One Magic run writes both views of a cell.
build/gds/%.gds build/spice/%.spice &: cells/%.tcl $(TDLIB)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/log
	TDLIB_INSTANCE=$< $(MAGIC) tools/emit.tcl > build/log/$*.log 2>&1 || { tail -20 build/log/$*.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/spice/$*.spice

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: all
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

guardcheck: all
	tclsh tools/guardcheck.tcl

clean:
	rm -rf build
