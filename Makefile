# ------------------------------------------------------------------------
# Makefile  netlists, tests and sign-off of the Brulat macro
# ------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/brulat.toml
JOBS    ?= 6

# signoff's post steps call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

GENERATED := ip/brulat.sp ip/brulat_column.sp ip/brulat_column_edge.sp benches/wireloads.inc
STIMULUS  := $(patsubst %,benches/stimulus/%.inc,array_fast array_lp read_fast read_lp power_lp standby)

.PHONY: all venv plots-venv netlists check-generated pytest signoff test typical cell-leakage read-path write-hold clean

all: netlists

# ------------------------------------------------------------------------
# Python environment, pinned
# ------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

plots-venv: venv requirements-plots.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt

# ------------------------------------------------------------------------
# Generated netlists and stimulus
# ------------------------------------------------------------------------
netlists: venv
	$(PYTHON) scripts/gen_netlists.py
	$(PYTHON) scripts/gen_stimulus.py

# The committed outputs must equal what the scripts type out now.
check-generated: netlists
	git diff --exit-code -- $(GENERATED) $(STIMULUS)

# ------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------
pytest: venv
	$(PYTHON) -m pytest -q

signoff:
	signoff run -j $(JOBS) $(CONFIG)

# The pending list is printed whatever the verdict.
test: check-generated pytest
	@status=0; signoff run -j $(JOBS) $(CONFIG) || status=$$?; \
	echo "Pending items (signoff/pending):"; \
	grep -vE '^\s*(#|$$)' signoff/pending || true; \
	exit $$status

# ------------------------------------------------------------------------
# Working runs at the typical corner
# ------------------------------------------------------------------------
typical: netlists
	signoff sim $(CONFIG) array_fast array_lp --corner tt

cell-leakage:
	signoff sim $(CONFIG) cell_leakage --corner ff

write-hold:
	signoff sim $(CONFIG) write_hold --corner ss --at vdd=1.45

read-path:
	signoff sim $(CONFIG) read_path --corner tt

clean:
	rm -rf build
