PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= dc
CORNER ?= tt

.PHONY: all sim test check clean

all: sim

sim:
	signoff sim signoff/luazero.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests/unit

check: test
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config | tee build/$$name.signoff.log || true; \
		verdict=$$(tail -n 1 build/$$name.signoff.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$verdict"; status=1 ;; \
		esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build spec
