# ------------------------------------------------------------------------
# Makefile  netlists, tests and sign-off of the Brulat macro
# ------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/brulat.toml
JOBS    ?= 6

GENERATED := ip/brulat.sp ip/brulat_column.sp ip/brulat_column_edge.sp benches/wireloads.inc
STIMULUS  := $(patsubst %,benches/stimulus/%.inc,array_fast array_lp read_fast read_lp power_lp standby)

.PHONY: all netlists check-generated pytest signoff test typical cell-leakage read-path write-hold clean

all: netlists

# ------------------------------------------------------------------------
# Generated netlists and stimulus
# ------------------------------------------------------------------------
netlists:
	$(PYTHON) scripts/gen_netlists.py
	$(PYTHON) scripts/gen_stimulus.py

# The committed outputs must equal what the scripts type out now.
check-generated: netlists
	git diff --exit-code -- $(GENERATED) $(STIMULUS)

# ------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------
pytest:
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
