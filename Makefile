PYTHON3 ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/bulvgen.toml
CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' $(CONFIG) | tr -d '",')
PDK ?= sky130A
TECH_LEF := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
LAYER_MAP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).map
LIBRARY_BLOCK := block/bu_block.v
LIBRARY_TOP := bu_block
BLOCK_NETLIST ?= $(LIBRARY_BLOCK)
BLOCK_TOP ?= $(LIBRARY_TOP)
BLOCK_SITES ?=
BLOCK_ROWS ?=
BLOCK_UTILISATION ?=
BLOCK_SEED ?= 1

# a user's block goes to a folder of its own, so that build/block stays the library's block that sign-off judges
LIBRARY_OWN := $(and $(filter $(abspath $(LIBRARY_BLOCK)),$(abspath $(BLOCK_NETLIST))),$(filter $(LIBRARY_TOP),$(BLOCK_TOP)))
BLOCK_OUT := $(if $(LIBRARY_OWN),build/block,build/block/$(BLOCK_TOP))
BLOCK_SIZE := --sites "$(BLOCK_SITES)" --rows "$(BLOCK_ROWS)" --utilisation "$(BLOCK_UTILISATION)"

.PHONY: all tools gds lef extract lib verilog sta block-netlist block views test check signoff devices inverter-sizing studies paths power clean

all: tools block-netlist gds lef extract lib verilog sta block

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

# one job per cell and corner, one worker per core
lib: extract lef
	$(PY) -m bulvgen liberty

# specify delays from the typical corner's Liberty
verilog: lib
	$(PY) -m bulvgen verilog

# the pass outputs and their limits that the library's OpenSTA command reads
sta: lib
	$(PY) -m bulvgen sta

# the netlist is read and checked before any cell is drawn
# only the library's own block must use every cell that the registry marks for it
block-netlist: $(PY)
	$(PY) -m bulvgen block-netlist --netlist $(BLOCK_NETLIST) --top $(BLOCK_TOP) --folder $(BLOCK_OUT) $(BLOCK_SIZE) \
	  $(if $(LIBRARY_OWN),--every-cell)

# placed and routed with OpenROAD on the built views, then merged with the cells' GDS
block: block-netlist gds lef
	$(PY) -m bulvgen block-route --top $(BLOCK_TOP) --folder $(BLOCK_OUT) $(BLOCK_SIZE) --seed $(BLOCK_SEED) \
	  --tech-lef $(TECH_LEF) --lef build/lef/unitbu.lef $(CELLS:%=build/lef/%.lef) > $(BLOCK_OUT)/route.log 2>&1 \
	  || { tail -25 $(BLOCK_OUT)/route.log; exit 1; }
	klayout -b -r block/merge.py -rd def_file=$(BLOCK_OUT)/6_final.def -rd gds_out=$(BLOCK_OUT)/6_final.gds \
	  -rd gds_files="$(CELLS:%=build/gds/%.gds)" -rd lef_files="$(TECH_LEF) build/lef/unitbu.lef $(CELLS:%=build/lef/%.lef)" \
	  -rd layer_map=$(LAYER_MAP)

# whole paths through every pass device, in OpenSTA and in ngspice of the extracted cells
paths: lib
	$(PY) -m bulvgen paths

# the energy per period of the decoder driven by two inverters, in OpenSTA and in ngspice of the extracted cells at tt
power: lib
	$(PY) -m bulvgen power

# copies the built views into the committed folders; CI never runs this
views: lef lib verilog sta
	mkdir -p lef verilog
	cp build/lef/*.lef lef/
	for corner in build/lib/*/; do mkdir -p lib/$$(basename $$corner) && cp $$corner*.lib lib/$$(basename $$corner)/; done
	cp build/verilog/*.v verilog/
	cp build/sta/pass_outputs.tcl sta/

test: $(PY)
	$(PY) -m pytest -q

signoff: all
	signoff run $(CONFIG)

check: all test signoff

# studies whose figures the library reference quotes; none is part of check
devices: $(PY)
	$(PY) benches/device_currents.py

inverter-sizing: $(PY)
	$(PY) benches/inverter_sizing.py

# the decoder benches at both corners, where sign-off runs compare_cmos at tt alone; a missed row does not stop them
STUDIES := dec_levels compare_cmos lp12

studies: gds
	for bench in $(STUDIES); do \
	  signoff sim $(CONFIG) $$bench --corner tt,ss > build/$$bench.sim.log 2>&1; \
	  for corner in tt ss; do \
	    echo "$$bench at $$corner"; cat build/signoff/bulvgen.sim.$$bench/spec/$$bench/$$corner/post.log || exit 1; \
	  done; \
	  grep '^row ' build/$$bench.sim.log; \
	done

clean:
	rm -rf build
