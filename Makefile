# Urbix make targets
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# configurations whose rows are all built: only SIGNOFF PASS will do for these
SIGNED := signoff/urbix.toml signoff/urbix_core.toml

.PHONY: tables size corners mismatch p1db time-domain routes bench sim test unit signoff pending layout layout-check extract model model-sweeps datasheet antenna density spacing clean

tables:
	$(PYTHON) scripts/tables.py

size: extract
	$(PYTHON) scripts/size.py

# outside CI: crossed corners, then mismatch at the worst wake-up crossing they found
corners: layout
	$(PYTHON) scripts/corners.py

mismatch: layout
	$(PYTHON) scripts/mismatch.py

# outside CI: input P1dB of the transistors at tt and slow
p1db: layout
	$(PYTHON) scripts/p1db.py

# outside CI: supply modulation, TDD, short power-downs and the receive slot on the drawn core
time-domain: layout
	$(PYTHON) scripts/time_domain.py

# outside CI: sparams on the extracted core with its route inductances put back
routes: extract
	$(PYTHON) scripts/routes.py

bench: layout
	signoff run signoff/urbix.toml --only spec

# one bench at one corner while designing: make sim BENCH=sparams [CORNER=slow]
CORNER ?= tt
sim: layout
	@test -n "$(BENCH)" || { echo "make sim needs BENCH=name" >&2; exit 2; }
	signoff sim signoff/urbix.toml $(BENCH) --corner $(CORNER)

# README's test command: measurement tests, the layout's own checks, every configuration, the open items
test: unit layout-check antenna density spacing signoff datasheet pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		result=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$result" in \
			"SIGNOFF PASS"*) ;; \
			"SIGNOFF OPEN"*) case " $(SIGNED) " in *" $$config "*) status=1 ;; esac ;; \
			*) status=1 ;; \
		esac; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the drawn core
layout:
	$(LAYOUT_PYTHON) layout/urbix_core.py --cell urbix_core --gds build/gds/urbix_core.gds

# its nets probed for opens and shorts, and every current path against the kit's current
# densities at fast, into doc/current-density.md (kept out of layout, which builds the faults)
layout-check:
	$(LAYOUT_PYTHON) layout/urbix_core.py --cell urbix_core --gds build/gds/urbix_core.gds --check \
		--current-table doc/current-density.md

extract: layout
	signoff extract signoff/urbix_core.toml urbix_core

# the Verilog-A model compiled on its own, then its bench (fit and agreement) at tt
model: layout
	@mkdir -p build/model
	openvaf model/urbix_lna.va -o build/model/urbix_lna.osdi
	signoff sim signoff/urbix.toml model --corner tt

# outside CI: input P1dB against frequency and two tones on the model at each corner
model-sweeps: layout
	$(PYTHON) scripts/model_sweeps.py

# from build/signoff/urbix, or RESULTS=FOLDER for another run
datasheet: $(if $(RESULTS),,build/signoff/urbix/report.json)
	$(PYTHON) scripts/datasheet.py $(RESULTS)

# a clean clone has no run to describe, so make one (about 20 minutes on 8 cores)
build/signoff/urbix/report.json:
	$(MAKE) layout
	signoff run signoff/urbix.toml

# the kit's antenna rules on the drawn core, in CI
antenna: layout
	$(LAYOUT_PYTHON) scripts/kit_rules.py antenna

# the kit's density rules on the drawn core, into doc/density.md
density: layout
	$(LAYOUT_PYTHON) scripts/kit_rules.py density

# the kit's rules on the space beside wide lines (M1.e, M1.f, M2.e to M5.f, TM2.bR), measured on each metal
# of the drawn core alone, in CI; the kit's deck checks each against the metal's own wide part, which passes
# two wide lines side by side
spacing: layout
	$(LAYOUT_PYTHON) scripts/kit_rules.py spacing

clean:
	rm -rf build
