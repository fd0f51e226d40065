# Arimul build
SPEC ?= specs/ldo.yaml
SIZING ?= designs/ldo.sizing.yaml
PYTHON ?= python3
VENV := .venv
ARIMUL := $(VENV)/bin/arimul
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Put .venv first on PATH, because signoff runs each post script as a bare python3.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OMP_NUM_THREADS := 1
STAGE = tools/stage
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PY_SRC := $(wildcard arimul/*.py) $(wildcard arimul/templates/*.j2)
RENDERED := netlist/capmult.spice benches/ceq.sp layout/capmult.tcl
CELLS := capmult

.PHONY: all test render views gds signoff pytest pending clean
.DELETE_ON_ERROR:

all: views gds signoff

# Install the package in .venv
$(ARIMUL): pyproject.toml
	$(STAGE) venv sh -c '$(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"'
	touch $@

# Render afresh into build/render
build/render/.done: $(ARIMUL) $(SPEC) $(SIZING) $(PY_SRC)
	$(STAGE) render $(ARIMUL) render --spec $(SPEC) --sizing $(SIZING) --out build/render
	touch $@
render: build/render/.done

# Renew the committed views
views: build/render/.done
	for f in $(RENDERED); do cmp -s build/render/$$f $$f || cp build/render/$$f $$f; done

# Run Magic on a layout script
build/gds/%.gds: layout/%.tcl
	rm -rf build/gds/$* && mkdir -p build/gds/$*
	$(STAGE) layout-$* sh -c 'cd build/gds/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 || { tail -30 magic.log; exit 1; }'
	test -s $@
gds: $(CELLS:%=build/gds/%.gds)

# Run every sign-off configuration
signoff: render gds
	@for c in $(CONFIGS); do $(STAGE) signoff-$$(basename $$c .toml) signoff run $$c || exit 1; done

# Run the tests, one line per test
pytest: $(ARIMUL)
	$(STAGE) pytest $(VENV)/bin/python -m pytest -v

# Print the pending list
pending:
	@echo "== signoff/pending: what is not built or not met yet =="
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# Run everything and print the stage times
test: render gds pytest signoff pending
	@tools/stage --report

clean:
	rm -rf build
