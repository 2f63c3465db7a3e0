# lojit job layer: one target per (kit, cell, temperature) characterisation.

PYTHON ?= .venv/bin/python
LOJIT  := $(PYTHON) -m lojit.cli
JOBS   ?= $(shell nproc)
VENV   := .venv/lojit-installed

# Every target runs JOBS jobs at a time unless make is given a -j of its own, and clean runs alone.
# The characterisation targets take more workers from make's jobserver while its slots would otherwise
# stand idle; its named pipe and a -j set in the makefile need GNU make 4.4.
ifneq ($(shell printf '4.4\n%s\n' '$(MAKE_VERSION)' | sort -V | head -n 1),4.4)
$(error GNU make 4.4 or newer is needed, this is $(MAKE_VERSION))
endif
ifeq ($(filter -j% --jobserver%,$(MAKEFLAGS))$(filter clean,$(MAKECMDGOALS)),)
ifneq ($(strip $(JOBS)),)
MAKEFLAGS += -j$(JOBS)
endif
endif

comma  := ,
space  := $(eval) $(eval)
KITS   := hd hdll
KIT_LIST := $(subst $(space),$(comma),$(KITS))
TWINS  := clkbuf_2 clkbuf_8 clkinv_4 buf_4 nand2_2 mux2_1
# slowest first, so that make -j keeps every core busy to the end
CELLS  := mux2_1 nand2_2 clkbuf_8 clkinv_4 buf_4 clkbuf_2
AMPLITUDES := 0.02:0.1:0.02
SOURCES := $(wildcard lojit/*.py lojit/*/*.py) $(wildcard lojit/decks/*.sp) pyproject.toml

# CI SAMPLE AND RELEASE SET
# mux2_1 costs about twelve CPU-minutes a supply, so CI takes it at 1.80 V only, under
# its own sign-off configuration.
SET ?= ci
ifeq ($(SET),ci)
TEMPS := 25
CI_SUPPLIES := 1.76,1.80,1.84
# cell, temperature, kit: the cold and hot corners and hd's second kit anchor at 1.80 V only, but hd
# clkbuf_8 at -40 C at the CI supplies for its chain's DC gates
supply_arg = --supplies $(if $(filter mux2_1,$(1)),1.80,$(if $(filter 25 hd__clkbuf_8__-40,$(2) $(3)__$(1)__$(2)),$(CI_SUPPLIES),1.80))
MERGED_CELLS := $(filter-out mux2_1,$(CELLS))
MERGE_ARG := --supplies $(CI_SUPPLIES)
# clkbuf_8 at -40 and 125 C in both kits, hd clkbuf_8 at 100 C, the kit's second table, and clkbuf_8
# of both kits from the plain netlists, each at 1.80 V (hd at -40 C at the CI supplies) under the sign-off
# of its kit and temperature
EXTRA_STAMPS := $(foreach t,-40 125,$(foreach k,$(KITS),build/stamp/ci/$(k)__clkbuf_8__$(t).done)) \
    build/stamp/ci/hd__clkbuf_8__100.done
EXTRA_MERGES = $(LOJIT) scale --at $(AT_SUPPLIES) --lib hd --cell clkbuf_8 --temp=-40 --vdd-noise $(AMPLITUDES) \
    --supplies $(CI_SUPPLIES)
PLAIN_STAMPS := $(foreach k,$(KITS),build/stamp/ci/plain/$(k)__clkbuf_8__25.done)
PLAIN_SUPPLIES := 1.80
PLAIN_MERGE :=
CONFIGS := sky130hd sky130hdll sky130hd_mux2_1 sky130hdll_mux2_1 sky130hd_n40C sky130hd_100C sky130hd_125C \
    sky130hdll_n40C sky130hdll_125C sky130hd_plain sky130hdll_plain
CHAIN_CELLS := clkbuf_8
# kit, cell: hd clkbuf_8's chain is timed and checked at -40 C too
sta_arg = --amplitude 0.03,0.04 --temp=$(if $(filter hd_clkbuf_8,$(1)_$(2)),-40$(comma)25,25)
PATHCHECK_ARG := --amplitude 0.03 --amplitude 0.04
PATHCHECK_TEMPS := -40
temp_chains = build/chain/hd_clkbuf_8
NOISE_AMPLITUDES := 0.04
NOISE_TEMPS := 25
AT_SUPPLIES := 1.77,1.78,1.82,1.83
BRANCH_TEMPS := 25
BRANCH_EXTRA :=
else ifeq ($(SET),release)
TEMPS := -40 25 125
# hd's second kit anchor, tt_100C_1v80
supply_arg = $(if $(filter 100,$(2)),--supplies 1.80,)
MERGED_CELLS := $(CELLS)
MERGE_ARG :=
EXTRA_STAMPS := $(foreach c,$(CELLS),build/stamp/release/hd__$(c)__100.done)
EXTRA_MERGES := $(LOJIT) libs --lib hd $(addprefix --cell ,$(CELLS)) --temp=100 --supplies 1.80
# the plain netlists: every twin of each kit at 25 C at the CI supplies
PLAIN_STAMPS := $(foreach c,$(CELLS),$(foreach k,$(KITS),build/stamp/release/plain/$(k)__$(c)__25.done))
PLAIN_SUPPLIES := 1.76,1.80,1.84
PLAIN_MERGE := $(LOJIT) libs --flavour plain --lib $(KIT_LIST) $(addprefix --cell ,$(CELLS)) \
    --supplies $(PLAIN_SUPPLIES)
CONFIGS := sky130hd sky130hdll sky130hd_n40C sky130hd_100C sky130hd_125C sky130hdll_n40C sky130hdll_125C \
    sky130hd_plain sky130hdll_plain
CHAIN_CELLS := $(CELLS)
sta_arg =
PATHCHECK_ARG :=
PATHCHECK_TEMPS := -40 125
temp_chains = $(CHAINS)
NOISE_AMPLITUDES := 0.02 0.04
NOISE_TEMPS := -40 25 125
AT_SUPPLIES := 1.71,1.73,1.75,1.77,1.79,1.81,1.83,1.85,1.87,1.89
BRANCH_TEMPS := -40 25 125
# hd's second kit anchor holds one supply, so only its timed path is checked there
BRANCH_EXTRA := $(LOJIT) branch --lib hd --supplies 1.80 --temp=100 || status=1;
else
$(error SET must be ci or release)
endif

# CLOCK CHAINS
# Six stages, 20 fF of wire a stage, 60 ps clock edges. A phase must last the shape's three output
# transitions at every stage. Six mux2_1 stages swallow a phase of an 800 MHz clock, so their chains
# run at 3 ns (hd) and 4 ns (hdll); hdll nand2_2's 229 ps transitions need 1.6 ns.
chain_clock = $(if $(filter mux2_1,$(2)),$(if $(filter hdll,$(1)),4ns,3ns),$(if $(filter hdll_nand2_2,$(1)_$(2)),1.6ns,800MHz))
CHAINS := $(foreach k,$(KITS),$(foreach c,$(CHAIN_CELLS),build/chain/$(k)_$(c)))
# noise transients two workers each, as many at a time as the cores allow
SPICE_PARALLEL := $(shell n=$$(( $(JOBS) / 2 )); [ $$n -ge 1 ] && echo $$n || echo 1)

STAMPS := $(foreach c,$(CELLS),$(foreach k,$(KITS),$(foreach t,$(TEMPS),build/stamp/$(SET)/$(k)__$(c)__$(t).done)))

SIGNOFF_RUNS := $(addprefix signoff-,$(CONFIGS))

.PHONY: all venv cells scale libs refine points chains branch spice leave-out relations model model-sample signoff pincap formats unseen gates gates-and-signoff test check release samples clean \
    bench $(SIGNOFF_RUNS)

all: libs

# VIRTUAL ENVIRONMENT
venv: $(VENV)

$(VENV): pyproject.toml
	test -x $(PYTHON) || python3.11 -m venv .venv
	$(PYTHON) -m pip install -q -e '.[test]'
	@touch $@

# CELLS, CHARACTERISATION AND MERGED LIBRARIES
cells: build/cells.json

build/cells.json: $(VENV) $(addprefix lojit/library/,cells.py kits.py kitlib.py netlists.py) tcl/extract.tcl
	$(LOJIT) cells --lib $(KIT_LIST) --flavour both $(TWINS)

# A stamp is older than any package source, deck template or grid it was built with.
build/stamp/$(SET)/%.done: build/cells.json $(wildcard grids/*.json) $(SOURCES)
	@mkdir -p $(dir $@)
	$(LOJIT) scale --lib $(word 1,$(subst __, ,$*)) --cell $(word 2,$(subst __, ,$*)) \
	    --temp=$(word 3,$(subst __, ,$*)) --vdd-noise $(AMPLITUDES) \
	    $(call supply_arg,$(word 2,$(subst __, ,$*)),$(word 3,$(subst __, ,$*)),$(word 1,$(subst __, ,$*))) --jobs make
	@touch $@

build/stamp/$(SET)/plain/%.done: build/cells.json $(wildcard grids/*.json) $(SOURCES)
	@mkdir -p $(dir $@)
	$(LOJIT) scale --flavour plain --lib $(word 1,$(subst __, ,$*)) --cell $(word 2,$(subst __, ,$*)) \
	    --temp=$(word 3,$(subst __, ,$*)) --supplies $(PLAIN_SUPPLIES) --jobs make
	@touch $@

# The single-supply and plain targets start first: a one-supply buffer is one part that no other worker
# can share, so it must not be among the last targets to run, where the long targets take the cores
# that free up.
scale: $(EXTRA_STAMPS) $(PLAIN_STAMPS) $(STAMPS)

# the merged libraries, then those between characterised supplies (amplitude midpoints, and 1.77 and
# 1.83 V for a = 0.03 V in CI) by interpolation in supply
libs: scale
	$(LOJIT) libs --lib $(KIT_LIST) $(addprefix --cell ,$(MERGED_CELLS)) --temp=$(subst $(space),$(comma),$(TEMPS)) \
	    --vdd-noise $(AMPLITUDES) $(MERGE_ARG)
	$(LOJIT) scale --at $(AT_SUPPLIES) --lib $(KIT_LIST) $(addprefix --cell ,$(MERGED_CELLS)) \
	    --temp=$(subst $(space),$(comma),$(TEMPS)) --vdd-noise $(AMPLITUDES) $(MERGE_ARG)
	$(EXTRA_MERGES)
	$(PLAIN_MERGE)

# the driver shape first, because every refinement transient is driven with it
refine: build/cells.json
	$(LOJIT) driver --lib $(KIT_LIST) --out grids --jobs $(JOBS)
	$(LOJIT) refine --lib $(KIT_LIST) $(addprefix --cell ,$(CELLS)) --vdd-noise $(AMPLITUDES) --grids grids \
	    --jobs $(JOBS)
	$(MAKE) points

# the unseen-point lists follow the refined grids and are committed before any point is measured
points: build/cells.json
	$(LOJIT) unseen grids/unseen_ci.json --write-points --lib $(KIT_LIST) \
	    $(addprefix --cell ,$(filter-out mux2_1,$(TWINS))) --supplies 1.76,1.80,1.84
	$(LOJIT) unseen grids/unseen_release.json --write-points --lib $(KIT_LIST) $(addprefix --cell ,$(TWINS))

# each chain timed at Vmin, VDD and Vmax, then held to DC transients of its own deck
# Every chain and every temperature is checked even when an earlier one misses, so that lojit leave-out
# finds every report; the target fails at the end if any step failed.
chains: libs
	status=0; \
	$(foreach k,$(KITS),$(foreach c,$(CHAIN_CELLS),($(LOJIT) chain --lib $(k) --cell $(c) --stages 6 \
	    --wire-c 0.02pF --clk $(call chain_clock,$(k),$(c)) --tr 60ps --out build/chain/$(k)_$(c) && \
	    $(LOJIT) sta build/chain/$(k)_$(c)/chain.v $(call sta_arg,$(k),$(c))) || status=1; )) \
	$(LOJIT) pathcheck $(CHAINS) $(PATHCHECK_ARG) || status=1; \
	$(foreach t,$(PATHCHECK_TEMPS),$(LOJIT) pathcheck $(temp_chains) $(PATHCHECK_ARG) --temp=$(t) || status=1; ) \
	exit $$status

# a clock-tree branch whose every net carries 16 clkinv_4 inputs and 20 fF, timed at Vmin, VDD and Vmax
# and held to DC transients; every temperature is checked even when an earlier one misses
branch: libs
	status=0; \
	$(foreach t,$(BRANCH_TEMPS),$(LOJIT) branch --lib $(KIT_LIST) --supplies 1.76,1.80,1.84 --temp=$(t) || status=1; ) \
	$(BRANCH_EXTRA) exit $$status

# each timed chain under 100 MHz sine noise on every stage supply, held to its DC figure;
# xargs runs them all and fails when one fails
spice:
	printf '%s\n' $(foreach c,$(CHAINS),$(foreach a,$(NOISE_AMPLITUDES),$(foreach t,$(NOISE_TEMPS),$(c):$(a):$(t)))) | \
	    xargs -P $(SPICE_PARALLEL) -I RUN sh -c 'chain=$${0%%:*}; rest=$${0#*:}; a=$${rest%%:*}; t=$${rest#*:}; \
	    if [ "$$t" = 25 ]; then report=jitter_$$a.json; else report=jitter_$${a}_$${t}C.json; fi; \
	    $(LOJIT) spice $$chain/chain.v --noise sine:100MHz:$$a --temp=$$t --jobs 2 --report $$report' RUN

# a cell whose chain misses a gate at a temperature leaves the merged libraries and the chain's SDC there,
# and stands on signoff/pending by name
leave-out:
	$(LOJIT) leave-out $(CHAINS) --set $(SET) --noise $(subst $(space),$(comma),$(NOISE_AMPLITUDES)) \
	    --noise-temp=$(subst $(space),$(comma),$(NOISE_TEMPS))

# the three jitter relations in full on clkbuf_8 of both kits at 25 C, outside CI, from the nominal
# libraries that make release or make libs wrote; the verdicts go into
# the committed grids/relations.json, which the model reads in every run
relations: $(VENV) build/cells.json
	$(LOJIT) relations --set release --grids grids --jobs $(JOBS)

# the jitter model: the release fit of all twelve cells, then its gate on chains of 1 to 6 stages of each,
# outside CI and from the same nominal libraries
model: $(VENV) build/cells.json
	$(LOJIT) model --fit --set release --jobs $(JOBS)
	$(LOJIT) model --gate --set release --jobs $(JOBS)

# CI's sample of the model: hd clkbuf_8 at two amplitudes, one clock and two loads, held to the CI chain's
# noise transient at 0.04 V
model-sample:
	$(LOJIT) model --fit --set ci --jobs $(JOBS)
	$(LOJIT) model --gate --set ci --chain build/chain/hd_clkbuf_8 --report jitter_0.04.json

# SIGN-OFF AND OWN CHECKS
# the configurations run side by side, each printed whole when it ends; -k lets every verdict be written
signoff: libs
	$(MAKE) --no-print-directory -k -O $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml -D set=$(SET)

# the --at libraries read by OpenSTA at the committed unseen points, against ngspice
unseen: libs
	$(LOJIT) unseen grids/unseen_$(SET).json --jobs $(JOBS)

# the written pin capacitance against a second run of the pin capacitance deck, for an inverting and a
# non-inverting cell at the CI sample's supplies: the slew factor at 1.80 V, the delay match elsewhere
pincap: scale
	$(LOJIT) pincap --lib hd --cell clkinv_4 --cell clkbuf_8 --supplies 1.76,1.80,1.84
	$(LOJIT) pincap --lib hdll --cell clkinv_4 --supplies 1.80

# every merged library: Yosys maps a small design with it, OpenSTA reads both without a warning
formats: libs
	$(LOJIT) formats --lib $(KIT_LIST)

# committed samples: every cell of each kit at the nominal corner, held equal to the rebuilt ones by signoff
samples: scale
	$(foreach k,$(KITS),mkdir -p libs/$(k)/tt_025C_1v80 && \
	    cp $(foreach c,$(CELLS),build/lib/$(k)/tt_025C_1v80/sky130_fd_sc_$(k)__$(c).lib) libs/$(k)/tt_025C_1v80/ &&) true

test: $(VENV)
	$(PYTHON) -m pytest -q

# speed of one cell and corner, cold from an empty cache of its own and then warm (a report, not a gate)
bench: build/cells.json
	$(PYTHON) tools/bench.py --lib hd --cell clkbuf_2 --temp 25 --supply 1.80

# the tests that read built libraries run after the CI sample is characterised and merged,
# and each step prints the time it starts, for the stage table of a CI run
stage = @echo "== $(1) at $$(date +%T)"

# a run of every gate judges every corner again, so it starts without the last record of left-out corners
# pytest reads the built libraries only, so it runs beside the gates and the sign-off, each on the job
# slots that make gives it; -O prints each one's output whole when it ends
check: $(VENV)
	rm -f build/leave_out.json
	$(call stage,characterisation)
	$(MAKE) scale SET=ci
	$(MAKE) libs SET=ci
	$(call stage,pytest beside the gates)
	$(MAKE) --no-print-directory -O test gates-and-signoff SET=ci
	$(call stage,check end)

gates-and-signoff:
	$(MAKE) gates SET=$(SET)
	$(call stage,sign-off with faults)
	$(MAKE) signoff SET=$(SET)

# the own checks of a set, in order
gates:
	$(call stage,pin capacitance and formats)
	$(MAKE) pincap SET=$(SET)
	$(MAKE) formats SET=$(SET)
	$(call stage,unseen points)
	$(MAKE) unseen SET=$(SET)
	$(call stage,chains)
	$(MAKE) chains SET=$(SET)
	$(call stage,clock-tree branch)
	$(MAKE) branch SET=$(SET)
	$(call stage,noise transients)
	$(MAKE) spice SET=$(SET)
	$(call stage,left-out corners)
	$(MAKE) leave-out SET=$(SET)
	$(call stage,jitter model)
	$(MAKE) model-sample

# Sign-off comes last, on the libraries that the leave-out has written. Every step after the
# characterisation runs even when an earlier one misses, so that every verdict is written; the release
# fails at the end if any step failed.
release: $(VENV)
	rm -f build/leave_out.json
	$(MAKE) scale SET=release
	status=0; $(MAKE) unseen SET=release || status=1; $(MAKE) chains SET=release || status=1; \
	    $(MAKE) branch SET=release || status=1; \
	    $(MAKE) spice SET=release || status=1; $(MAKE) leave-out SET=release || status=1; \
	    $(MAKE) formats SET=release || status=1; $(MAKE) signoff SET=release || status=1; exit $$status

clean:
	rm -rf build
