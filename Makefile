PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup sim check test signoff antenna build layout plots datasheet tables resistors crossings clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

sim: layout
	signoff sim signoff/nelda_ref.toml main --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

build: layout
	$(PYTHON) -m nelda.gmid --folder build/gmid --out build/tables > /dev/null

layout: setup
	$(PYTHON) layout/nelda_core.py

antenna: layout
	$(PYTHON) -m nelda.antenna --gds build/gds --out build/antenna

plots: layout
	$(PYTHON) layout/plot.py

signoff: build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# plots of the datasheet, from the runs of the last signoff run on nelda_ref
datasheet: setup
	$(PYTHON) -m nelda.datasheet --run build/signoff/nelda_ref --out doc
	$(PYTHON) layout/plot.py

# sign-off runs even when the antenna check fails, so that both results are seen, and check fails at the end
check: test
	@status=0; \
	$(MAKE) --no-print-directory antenna || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

tables: setup
	$(PYTHON) -m nelda.gmid

resistors: setup
	$(PYTHON) -m nelda.resistors

# the blocks at every crossing, then stab_buf under mismatch at slow MOS with low passives, -40 C and 1.62 V
crossings: setup
	$(PYTHON) -m nelda.crossings; blocks=$$?; $(PYTHON) -m nelda.crossings --bench stab_buf; samples=$$?; exit $$(( blocks || samples ))

clean:
	rm -rf build/signoff build/run
