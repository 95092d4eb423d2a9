# poclay build, test and sign-off

PDK ?= ihp-sg13g2
export PDK
export OMP_NUM_THREADS = 1

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS = $(basename $(notdir $(wildcard cells/*.tcl)))
POCLAY = $(wildcard poclay/*.tcl)
GDS = $(CELLS:%=build/gds/%.gds)
SPICE = $(CELLS:%=build/spice/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all signoff test clean

all: $(GDS) $(SPICE)

build/gds/%.gds build/spice/%.spice: cells/%.tcl $(POCLAY) flow/build_cell.tcl
	@mkdir -p build/gds build/spice build/log
	POCLAY_CELL=$< $(MAGIC) flow/build_cell.tcl < /dev/null > build/log/$*.magic.log 2>&1 || { cat build/log/$*.magic.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/spice/$*.spice

# every configuration runs, and any FAIL or ERROR verdict fails the target
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "time signoff $$(basename $$config .toml): $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

test:
	tclsh tests/run.tcl

clean:
	rm -rf build
