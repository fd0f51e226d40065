# Arimul: every output is a file target. `make` is the main job on the default specification; `make test`
# builds the same prerequisites, runs the tests and every sign-off configuration, then prints the pending list
# and each stage's time (DR-8).
SPEC ?= specs/ldo.yaml
SIZING ?= designs/ldo.sizing.yaml
PYTHON ?= python3
VENV := .venv
ARIMUL := $(VENV)/bin/arimul
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# signoff's post scripts call python3: the project's environment comes first on PATH.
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

$(ARIMUL): pyproject.toml
	$(STAGE) venv sh -c '$(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"'
	touch $@

# A fresh render into build/render; signoff's [[rebuilt]] holds the committed copies to it.
build/render/.done: $(ARIMUL) $(SPEC) $(SIZING) $(PY_SRC)
	$(STAGE) render $(ARIMUL) render --spec $(SPEC) --sizing $(SIZING) --out build/render
	touch $@
render: build/render/.done

# The committed netlists, benches and layout scripts, renewed from the fresh render.
views: build/render/.done
	for f in $(RENDERED); do cmp -s build/render/$$f $$f || cp build/render/$$f $$f; done

build/gds/%.gds: layout/%.tcl
	rm -rf build/gds/$* && mkdir -p build/gds/$*
	$(STAGE) layout-$* sh -c 'cd build/gds/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 || { tail -30 magic.log; exit 1; }'
	test -s $@
gds: $(CELLS:%=build/gds/%.gds)

signoff: render gds
	@for c in $(CONFIGS); do $(STAGE) signoff-$$(basename $$c .toml) signoff run $$c || exit 1; done

pytest: $(ARIMUL)
	$(STAGE) pytest $(VENV)/bin/python -m pytest -q

pending:
	@echo "== signoff/pending: what is not built or not met yet =="
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

test: render gds pytest signoff pending
	@tools/stage --report

clean:
	rm -rf build
