# dorow: two commands do all the set-up (README).
#   make library   builds both templates' libraries from source and signs them off
#   make test      the test ladder (what .ci/run calls); prints GAPS.md, with its count of rows, last
PYTHON311 ?= python3.11
VENV      := .venv
PY        := $(VENV)/bin/python
export PYTHONHASHSEED := 0
export OMP_NUM_THREADS := 1

.PHONY: venv library test gaps corners benchmark clean

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

library: venv
	$(PY) -m dorow build $(if $(UPDATE),--update)

test: venv
	@start=$$(date +%s); \
	$(PY) -m pytest -v tests; status=$$?; \
	echo "== test ladder took $$(( $$(date +%s) - start )) s on $$($(PY) -c 'import os; print(len(os.sched_getaffinity(0)))') cores"; \
	$(PY) -m dorow gaps --show; \
	exit $$status

# GAPS.md and docs/checks.md from the project's state (deliverables, checks, cell table, views, tests)
gaps: venv
	$(PY) -m dorow gaps

# every remaining corner (CI runs tt and ss only; R7)
corners: venv
	$(PY) -m dorow build --corners all

# the retargeter's benchmark (R2.7): every library and test cell, seconds per cell and stage, on one core
benchmark: venv
	$(PY) -m dorow benchmark

clean:
	rm -rf build
