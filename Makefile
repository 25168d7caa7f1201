PYTHON3 ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/bulvgen.toml
CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' $(CONFIG) | tr -d '",')

.PHONY: all tools gds lef extract views test check signoff devices inverter-sizing clean

all: tools gds lef extract

$(PY): pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $(PY)

tools: $(PY)
	$(PY) -m bulvgen tools

gds: $(PY)
	$(PY) -m bulvgen gds $(CELLS)

lef: $(PY)
	$(PY) -m bulvgen lef $(CELLS)

extract: gds
	signoff extract $(CONFIG)

# copies the built views into the committed folders; CI never runs this
views: lef
	mkdir -p lef
	cp build/lef/*.lef lef/

test: $(PY)
	$(PY) -m pytest -q

signoff: all
	signoff run $(CONFIG)

check: all test signoff

# studies whose figures the library reference quotes; neither is part of check
devices: $(PY)
	$(PY) benches/device_currents.py

inverter-sizing: $(PY)
	$(PY) benches/inverter_sizing.py

clean:
	rm -rf build
