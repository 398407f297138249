# groundwork-agc build and check

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
JOBS ?= 2

.PHONY: all layouts check test signoff clean

all: layouts

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# every layout and netlist, from source
layouts: $(VENV)/installed
	$(PY) -m groundwork_agc.build --build $(BUILD) --jobs $(JOBS)

test: $(VENV)/installed
	$(PY) -m pytest -q

# tests, then sign-off; the open list is printed whatever the verdict
check: layouts
	$(PY) -m pytest -q
	@status=0; signoff run signoff/primitives.toml || status=$$?; \
	echo; echo "Open rows (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD) spec
