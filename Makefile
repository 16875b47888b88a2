PYTHON ?= python3
TCLSH ?= tclsh
CC ?= cc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= dc
CORNER ?= tt
# benches run through the Newton-limiting shim, at typical (README, "Simulator aid")
SHIM_BENCHES ?= dc sine quantizer
LIMSHIM := build/limshim/limshim.osdi
# the dc deck at the other locked corners and at the crossings of fast devices at 85 C, and the
# benches run at the crossed corners
SHIM_CORNERS ?= ss_hot ss_cold ff_cold ff_hot_lv ff_hot_hv
CROSSED_BENCHES ?= stability settle clockgen swing quantizer trim
CROSSED_CORNERS ?= $(shell $(TCLSH) sim/limshim/rundeck.tcl --crossed)
CROSSED_JOBS ?= 6
# signoff's runs at once: one and a half a core, so that every trim run starts in the first
# minutes rather than behind the whole-circuit decks, which hold their workers until they stop
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))
# the extracted netlists of the blocks that signoff/luazero.toml gives a layout, which the
# shim's runs simulate in place of their schematics
EXTRACTED := $(shell $(TCLSH) sim/limshim/rundeck.tcl --extracted)

.PHONY: all sim test check layout limshim limshim-run limshim-corners crossed clean

all: sim

# the opamp's layout, drawn by KLayout in batch from the kit's PCells
# The kit's PCell library writes preprocessed copies of its modules under TMPDIR and deletes
# them after loading, so two KLayout runs that share TMPDIR fail to load it: each run gets
# its own.
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_BATCH = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -n sg13g2
OPAMP_GDS := build/gds/luazero_opamp.gds

layout: $(OPAMP_GDS)

$(OPAMP_GDS): layout/luazero_opamp.py
	@mkdir -p $(dir $@)
	@rm -f $@
	$(KLAYOUT_BATCH) -rd out=$@ -r layout/luazero_opamp.py; status=$$?; rm -rf $$tmp; exit $$status
	@test -s $@ || { echo "layout: klayout wrote no $@"; exit 1; }

# the datasheet's layout plot, generated from the GDS and committed
.PHONY: plots
plots: doc/luazero_opamp.png

doc/luazero_opamp.png: $(OPAMP_GDS) layout/plot_layout.py
	$(KLAYOUT_BATCH) -rd gds=$< -rd png=$@ -r layout/plot_layout.py; status=$$?; rm -rf $$tmp; exit $$status

sim:
	signoff sim signoff/luazero.toml $(BENCH) --corner $(CORNER)

test: $(LIMSHIM)
	$(PYTHON) -m pytest -q tests/unit
	$(TCLSH) tests/tcl/all.tcl

# a simulator aid, not part of the IP: the kit's PSP103 with Newton limiting
$(LIMSHIM): sim/limshim/limshim.c
	@mkdir -p $(dir $@)
	$(CC) -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ $< -ldl -lm

# the opamp's netlist extracted from its layout
build/extracted/luazero_opamp.spice: $(OPAMP_GDS) cells/luazero_opamp.spice
	signoff extract signoff/luazero.toml luazero_opamp

# one bench at one corner through the shim
limshim-run: $(LIMSHIM) $(EXTRACTED)
	$(TCLSH) sim/limshim/rundeck.tcl $(BENCH) $(CORNER)

# the shim's benches at typical, one process each, all of them run even if one fails
limshim: $(LIMSHIM) $(EXTRACTED)
	@status=0; pids=""; \
	for bench in $(SHIM_BENCHES); do \
		$(TCLSH) sim/limshim/rundeck.tcl $$bench tt > build/limshim/$$bench.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(SHIM_BENCHES); do cat build/limshim/$$bench.log; done; \
	exit $$status

# the dc deck at SHIM_CORNERS, one process each, all of them run even if one fails
limshim-corners: $(LIMSHIM) $(EXTRACTED)
	@status=0; pids=""; \
	for corner in $(SHIM_CORNERS); do \
		$(TCLSH) sim/limshim/rundeck.tcl dc $$corner > build/limshim/dc.$$corner.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(SHIM_CORNERS); do cat build/limshim/dc.$$corner.log; done; \
	exit $$status

# every crossed bench at every crossed corner, outside CI, CROSSED_JOBS at a time; the
# trim bench alone takes 20 CPU-minutes or more a corner
crossed: $(LIMSHIM) $(EXTRACTED)
	@test -n "$(CROSSED_CORNERS)" || { echo "crossed: no crossed corners read"; exit 1; }
	@mkdir -p build/limshim/crossed; rm -f build/limshim/crossed/*.log build/limshim/crossed/*.status
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
		echo $$bench $$corner; \
	done; done | xargs -P $(CROSSED_JOBS) -L 1 sh -c \
		'$(TCLSH) sim/limshim/rundeck.tcl "$$0" "$$1" > build/limshim/crossed/$$0.$$1.log 2>&1; \
		echo $$? > build/limshim/crossed/$$0.$$1.status' || true
	@status=0; table=""; \
	echo "== crossed corners through the Newton-limiting shim (not a sign-off)"; \
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
		run=build/limshim/crossed/$$bench.$$corner; \
		cat $$run.log 2>/dev/null || echo "limshim: $$bench at $$corner left no log"; \
		code=$$(cat $$run.status 2>/dev/null); \
		if [ "$$code" = 0 ]; then result=pass; else result="FAIL (exit $${code:-none})"; status=1; fi; \
		table="$$table$$(printf '%-12s %-12s %s' $$bench $$corner "$$result")\n"; \
	done; done; \
	echo "== summary"; printf "$$table"; \
	exit $$status

# the sign-off of every configuration, with the shim's benches and the unit tests running
# beside it; the shim's dc and sine runs are the longest of CI, so they start first, and signoff
# runs at a lower priority so that they keep a core each (its own runs are bounded by their
# bench minutes, the shim's runs by nothing but the CI limit)
# the extracted netlists are made first, because signoff run empties build/signoff/<config>/
# and two signoff commands at once in one checkout mix their folders
# tcl/cpu_watch.tcl notes the CPU of every simulator process by its run folder throughout
check: layout $(EXTRACTED) $(LIMSHIM)
	@mkdir -p build; rm -f build/cpu.stop build/cpu.tsv
	@$(TCLSH) tcl/cpu_watch.tcl build/cpu.tsv build/cpu.stop & watch=$$!; \
	$(MAKE) --no-print-directory limshim > build/limshim.log 2>&1 & shim=$$!; \
	$(MAKE) --no-print-directory test > build/test.log 2>&1 & tests=$$!; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		nice -n 10 signoff run -j $(SIGNOFF_JOBS) $$config | tee build/$$name.signoff.log || true; \
		verdict=$$(tail -n 1 build/$$name.signoff.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$verdict"; status=1 ;; \
		esac; \
	done; \
	echo "== unit tests"; \
	if wait $$tests; then cat build/test.log; \
	else cat build/test.log; echo "tests: FAILED"; status=1; fi; \
	echo "== simulator aid: benches through the Newton-limiting shim (not a sign-off)"; \
	if wait $$shim; then cat build/limshim.log; \
	else cat build/limshim.log; echo "limshim: FAILED"; status=1; fi; \
	touch build/cpu.stop; wait $$watch || status=1; \
	echo "== CPU of each run (tcl/cpu_watch.tcl)"; \
	$(TCLSH) tcl/cpu_report.tcl build/cpu.tsv || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build spec
