PYTHON ?= python3
TCLSH ?= tclsh
CC ?= cc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= dc
CORNER ?= tt
# benches run through the Newton-limiting shim, at typical (README, "Simulator aid")
SHIM_BENCHES ?= dc sine
LIMSHIM := build/limshim/limshim.osdi

.PHONY: all sim test check limshim limshim-run clean

all: sim

sim:
	signoff sim signoff/luazero.toml $(BENCH) --corner $(CORNER)

test: $(LIMSHIM)
	$(PYTHON) -m pytest -q tests/unit
	$(TCLSH) tests/tcl/all.tcl

# a simulator aid, not part of the IP: the kit's PSP103 with Newton limiting
$(LIMSHIM): sim/limshim/limshim.c
	@mkdir -p $(dir $@)
	$(CC) -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ $< -ldl -lm

# one bench at one corner through the shim
limshim-run: $(LIMSHIM)
	$(TCLSH) sim/limshim/rundeck.tcl $(BENCH) $(CORNER)

# the shim's benches at typical, one process each, all of them run even if one fails
limshim: $(LIMSHIM)
	@status=0; pids=""; \
	for bench in $(SHIM_BENCHES); do \
		$(TCLSH) sim/limshim/rundeck.tcl $$bench tt > build/limshim/$$bench.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(SHIM_BENCHES); do cat build/limshim/$$bench.log; done; \
	exit $$status

# the sign-off of every configuration, with the shim's benches running beside it; signoff
# runs at a lower priority so that the two long shim runs keep a core each (its own runs
# are bounded by their bench minutes, the shim's runs by nothing but the CI limit)
check: test
	@mkdir -p build
	@$(MAKE) --no-print-directory limshim > build/limshim.log 2>&1 & shim=$$!; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		nice -n 10 signoff run $$config | tee build/$$name.signoff.log || true; \
		verdict=$$(tail -n 1 build/$$name.signoff.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$verdict"; status=1 ;; \
		esac; \
	done; \
	echo "== simulator aid: benches through the Newton-limiting shim (not a sign-off)"; \
	if wait $$shim; then cat build/limshim.log; \
	else cat build/limshim.log; echo "limshim: FAILED"; status=1; fi; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build spec
