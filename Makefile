# lojit job layer: one target per (kit, cell, temperature) characterisation.

PYTHON ?= .venv/bin/python
LOJIT  := $(PYTHON) -m lojit.cli
JOBS   ?= $(shell nproc)

comma  := ,
space  := $(eval) $(eval)
KITS   := hd hdll
KIT_LIST := $(subst $(space),$(comma),$(KITS))
TWINS  := clkbuf_2 clkbuf_8 clkinv_4 buf_4 nand2_2 mux2_1
# slowest first, so that make -j keeps every core busy to the end
CELLS  := nand2_2 clkbuf_8 clkinv_4 buf_4 clkbuf_2
TEMPS  := 25
AMPLITUDES := 0.02:0.1:0.02

# CI SAMPLE AND RELEASE SET
SET ?= ci
ifeq ($(SET),ci)
SUPPLY_ARG := --supplies 1.76,1.80,1.84
else ifeq ($(SET),release)
SUPPLY_ARG :=
else
$(error SET must be ci or release)
endif

STAMPS := $(foreach c,$(CELLS),$(foreach k,$(KITS),$(foreach t,$(TEMPS),build/stamp/$(SET)/$(k)__$(c)__$(t).done)))

.PHONY: all cells scale libs refine signoff test check release samples clean

all: libs

cells: build/cells.json

build/cells.json: lojit/cells.py lojit/kits.py lojit/kitlib.py lojit/netlists.py tcl/extract.tcl
	$(LOJIT) cells --lib $(KIT_LIST) $(TWINS)

build/stamp/$(SET)/%.done: build/cells.json $(wildcard grids/*.json)
	@mkdir -p $(dir $@)
	$(LOJIT) scale --lib $(word 1,$(subst __, ,$*)) --cell $(word 2,$(subst __, ,$*)) \
	    --temp $(word 3,$(subst __, ,$*)) --vdd-noise $(AMPLITUDES) $(SUPPLY_ARG) --jobs 1
	@touch $@

scale: $(STAMPS)

libs: scale
	$(LOJIT) libs --lib $(KIT_LIST)

refine: build/cells.json
	$(LOJIT) refine --lib $(KIT_LIST) $(addprefix --cell ,$(CELLS)) --vdd-noise $(AMPLITUDES) --jobs $(JOBS)

signoff: libs
	signoff run signoff/sky130hd.toml -D set=$(SET)
	signoff run signoff/sky130hdll.toml -D set=$(SET)

# committed samples: the nominal corner of each kit, held equal to the rebuilt ones by signoff
samples: libs
	@mkdir -p $(addprefix libs/,$(KITS))
	$(foreach k,$(KITS),cp build/lib/$(k)/lojit_$(k)__tt_025C_1v80.lib libs/$(k)/;)

test:
	$(PYTHON) -m pytest -q

check: test
	$(MAKE) -j$(JOBS) scale SET=ci
	$(MAKE) signoff SET=ci

release:
	$(MAKE) -j$(JOBS) scale SET=release
	$(MAKE) signoff SET=release

clean:
	rm -rf build
