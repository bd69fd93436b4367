# kodyn

PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python3.12
VENV := .venv
PYTHON := $(VENV)/bin/python
UV := $(VENV)/bin/uv
export UV_CACHE_DIR := $(CURDIR)/.uv-cache
export UV_PYTHON_DOWNLOADS := never
export PYTHONPATH := $(CURDIR)
# Cells drawn before their Liberty form exists get a model with no specify block
TIMED := INV_X4 TAP FILL CCDREF CCDOR8 DFF2
UNTIMED :=
CELLS := $(TIMED) $(UNTIMED)
CELL ?=
BLOCK := build/block
THREADS ?= $(shell nproc)
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

# Run a step and print its wall time
define timed
	@start=$$(date +%s); $(1); status=$$?; echo "time: $@ $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all venv cells lef views extract lib verilog compare route merge tracks block picture timing check test signoff pending cell redraw clean

all: cells lef extract lib verilog compare block timing

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	@test -x $(PYTHON312) || { echo "venv: no Python 3.12 at $(PYTHON312); set PYTHON312"; exit 1; }
	$(call timed,$(PYTHON312) -m venv $(VENV) \
	  && $(VENV)/bin/pip install --quiet --disable-pip-version-check uv \
	  && $(UV) pip install --quiet --python $(PYTHON) 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf pytest \
	  && $(UV) pip install --quiet --python $(PYTHON) --no-deps ihp-gdsfactory==2.0.1 \
	  && touch $@)

cells: venv
	$(call timed,$(PYTHON) -m kodyn.build $(CELLS))

cell: venv
	$(PYTHON) -m kodyn.build $(CELL)
	$(PYTHON) -m kodyn.lef $(CELL)
	signoff extract signoff/kodyn.toml $(CELL)
	$(if $(filter $(CELL),$(UNTIMED)),@echo "cell: $(CELL) has no Liberty form yet and is not characterised",$(PYTHON) -m kodyn.characterise $(CELL) --output build/cell/lib)

# Redraw one cell and its LEF, as a planted fault needs
# signoff extracts the redrawn layout itself, so the fault reaches lvs and the benches.
redraw: venv
	$(PYTHON) -m kodyn.build $(CELL)
	$(PYTHON) -m kodyn.lef $(CELL)

lef: cells
	$(call timed,$(PYTHON) -m kodyn.lef $(CELLS))

# Copy rebuilt views over the committed ones
views: lef verilog compare
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	mkdir -p doc/compare && cp build/doc/compare/*.md doc/compare/

extract: cells
	$(call timed,signoff extract signoff/kodyn.toml $(CELLS))

lib: extract lef
	$(call timed,$(PYTHON) -m kodyn.characterise $(TIMED))

verilog: lib
	$(call timed,$(PYTHON) -m kodyn.verilog $(TIMED) --untimed $(UNTIMED))

# Compare each timed cell with the kit, CCDOR8 with the kit's static tree at every Liberty corner
compare: lib
	$(call timed,$(PYTHON) -m kodyn.compare $(TIMED) --untimed $(UNTIMED))

# Place and route the central-five block
route: lef
	@mkdir -p $(BLOCK)
	$(call timed,$(PYTHON) -m kodyn.block template $(BLOCK)/template.tcl \
	  && BLOCK_DIR=$(BLOCK) openroad -exit -no_init -threads $(THREADS) flow/block.tcl > $(BLOCK)/flow.log 2>&1 \
	  || { tail -20 $(BLOCK)/flow.log; exit 1; })
	@grep -E '^(taps|route):' $(BLOCK)/flow.log

# Merge the routed DEF with the cells' GDS
merge: route
	$(call timed,$(PYTHON) -m kodyn.merge $(BLOCK)/6_final.def $(BLOCK)/6_final.gds)

# Keep signal Metal3 off the VREF track and its neighbours
tracks: merge
	$(call timed,$(PYTHON) -m kodyn.vref_tracks $(BLOCK)/6_final.def $(BLOCK)/6_final.gds)

# Write the block's CDL from its structural Verilog, and extract the routed block for the vref bench's tests
block: tracks
	$(call timed,$(PYTHON) -m kodyn.netlist block/central_five.v $(BLOCK)/central_five.cdl)
	$(call timed,signoff extract signoff/kodyn.toml central_five)

# Draw the merged block for the documentation
picture: block
	$(PYTHON) -m kodyn.picture $(BLOCK)/6_final.gds doc/central_five.png

# Extract the routed block and time it at every Liberty corner
timing: block
	$(call timed,BLOCK_DIR=$(BLOCK) openroad -exit -no_init -no_splash -threads $(THREADS) flow/extract.tcl > $(BLOCK)/extract.log 2>&1 \
	  || { tail -20 $(BLOCK)/extract.log; exit 1; })
	$(call timed,for corner in $(CORNERS); do CORNER=$$corner BLOCK_DIR=$(BLOCK) sta -no_init -no_splash -exit flow/timing.tcl || exit 1; done)
	$(call timed,$(PYTHON) -m kodyn.timing $(BLOCK)/timing > /dev/null)
	@cat $(BLOCK)/timing/summary.md

test: all
	$(call timed,$(PYTHON) -m pytest -v tests)

# Refuse a merged GDS that is not the routed DEF's before signoff reads both
signoff: all
	$(PYTHON) -m kodyn.merge --check $(BLOCK)/6_final.def $(BLOCK)/6_final.gds
	$(call timed,signoff run signoff/kodyn.toml)

pending:
	@echo "Open rows in signoff/pending:"
	@cat signoff/pending

check: all test signoff pending

clean:
	rm -rf build
