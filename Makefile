# hydrobridge-amp
CONFIG := signoff/hydrobridge.toml
CORNER ?= tt

.PHONY: all setup cells main test signoff results datasheet bench pending gmid headroom noise-shares crossings clean model model-check range-change-rc \
	range-change chop-zero-x8 signoff-rc

all: cells

setup: build/setup.done

build/setup.done: tools/setup.sh
	bash tools/setup.sh
	mkdir -p build && touch $@

# the ladder and the headroom check are typed out by their generators, and the committed copies must match
cells: setup
	python3 cells/hb_ladder.py > build/hb_ladder.spice
	cmp build/hb_ladder.spice cells/hb_ladder.spice || { echo "Error: cells/hb_ladder.spice differs from its generator's output"; exit 1; }
	python3 benches/lib/headroom.py > build/headroom.inc
	cmp build/headroom.inc benches/lib/headroom.inc || { echo "Error: benches/lib/headroom.inc differs from its generator's output"; exit 1; }

# 1 kHz bridge transient through the whole channel at typical, both ranges
main: cells netlist
	signoff sim $(CONFIG) tran --corner tt

# one bench at one corner while designing: make bench BENCH=loop CORNER=ss_cold
bench: cells netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: cells
	python3 -m pytest -q tests

signoff: cells netlist
	signoff run signoff/hydrobridge.toml
	signoff run signoff/hb_opamp.toml
	signoff run signoff/fast_hot.toml

# results tables of the last sign-off runs, each figure with its source and run
results:
	python3 tools/results.py hydrobridge
	python3 tools/results.py hydrobridge chop
	python3 tools/results.py hb_opamp
	python3 tools/results.py fast_hot

# datasheet and its plots from the last runs of both configurations, which it does not start
datasheet: setup
	python3 tools/datasheet.py doc/datasheet.md
	python3 tools/plots.py doc

# gm/Id curves of the kit at tt, 25 C, |vds| 0.6 V, which the first-cut sizes came from
gmid: setup
	mkdir -p build/char
	cp char/gmid.sp build/char/
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/char/.spiceinit
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/char/kit.spice
	cd build/char && ngspice -b gmid.sp > gmid.log 2>&1
	python3 char/gmid_table.py build/char/gmid.out

# a run kept in build/records/NAME.log, failing when the run fails or prints an Error line
COMMA := ,
RECORD = mkdir -p build/records && status=0 && { $(2) > build/records/$(1).log 2>&1 || status=1; } && \
	cat build/records/$(1).log && test $$status = 0 && ! grep -q Error build/records/$(1).log

# device listings on the schematic, which no row of the sign-off names; results go in doc/schematic-listings.md
# each run's lines are kept in build/listings/BENCH.log, and the target fails when a run fails or prints an Error line
CORNERS := tt ss_cold ss_hot ff_cold ss_hot_passives_low
LISTING = mkdir -p build/listings && rm -f build/listings/$(1).log && status=0 && \
	for corner in $(CORNERS); do \
	  signoff sim $(2) $(1) --corner $$corner --at g64=0,1 --schematic >> build/listings/$(1).log 2>&1 || status=1; \
	  for post in build/signoff/$(3).sim.$(1)/spec/$(1)/*/post.log; do \
	    test -f $$post && { echo "post script, $$post:"; cat $$post; } >> build/listings/$(1).log; \
	  done; \
	done; cat build/listings/$(1).log; \
	test $$status = 0 && ! grep -q Error build/listings/$(1).log

# range change under a 1 kHz signal at ss_cold in both directions, on the extracted op-amp, and the
# same on its extraction with wire resistance, where each record takes hours of one core
range-change: cells netlist
	@$(call RECORD,range_change,signoff sim $(CONFIG) range_change --corner ss_cold --at g64=0$(COMMA)1 --out build/signoff/range_change)

range-change-rc: cells layout
	@$(call RECORD,range_change_rc,signoff sim $(CONFIG) range_change --corner ss_cold --at g64=0$(COMMA)1 -D parasitics=rc -D extracted= -j 2 --out build/signoff/range_change_rc)

# the chopped offset at x8 over the 30 mismatch samples, which CI leaves to this target
chop-zero-x8: cells netlist
	@$(call RECORD,chop_zero_x8,signoff sim $(CONFIG) chop_zero --corner tt --at g64=0 --samples 30 --out build/signoff/chop_zero_x8)

headroom: cells
	@$(call LISTING,headroom,$(CONFIG),hydrobridge)

noise-shares: cells
	@$(call LISTING,noise_shares,$(CONFIG),hydrobridge)

# the op-amp core, drawn by its Magic script; the script stops before writing when it fails,
# and the old GDS goes first so that a stale drawing never passes for a new one
.PHONY: layout netlist layout-png
layout:
	mkdir -p build/layout
	rm -f build/layout/hb_opamp.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/hb_opamp.tcl > build/layout/hb_opamp.log 2>&1
	test -s build/layout/hb_opamp.gds || { tail -5 build/layout/hb_opamp.log; exit 1; }

# the channel's netlist of the core: Magic's capacitance-only extraction with its fingers merged
netlist: layout
	mkdir -p build/extracted
	rm -f build/extracted/hb_opamp_merged.spice
	signoff extract $(CONFIG) -D parasitics=c -D extracted= hb_opamp --to build/extracted/magic > build/layout/extract.log 2>&1 || { tail -5 build/layout/extract.log; exit 1; }
	python3 tools/merge_fingers.py build/extracted/magic/hb_opamp.spice > build/extracted/hb_opamp_merged.spice

# the channel's locked rows on Magic's extraction with wire resistance, unmerged, outside CI
# because it takes several CPU-hours; its log is kept in build/records/signoff_rc.log
RC_JOBS ?= 4
signoff-rc: cells layout
	@$(call RECORD,signoff_rc,signoff run rc/hydrobridge_rc.toml -j $(RC_JOBS) --out build/signoff/hydrobridge_rc)

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/hb_opamp.gds doc/hb_opamp_layout.png

# every bench once at the specification's corner crossings, outside CI; results go in doc/crossings.md
CROSSINGS := ss_cold_passives_low ff_cold_passives_high ff_hot_low_supply ff_hot_high_supply
BENCHES := noise loop ac dcgain mismatch power tran startup
LISTED := headroom noise_shares
crossings: cells
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --at g64=0,1; \
	done; \
	for bench in $(LISTED); do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --at g64=0,1 --schematic; \
	done; done 2>&1 | tee build/crossings/crossings.log

# the behavioural model (doc/model.md) in both simulators; the model's parameters are plusargs at run time
MODEL_BUILD ?= build/model
MODEL_SOURCES := model/hb_model_pkg.sv model/hb_opamp_model.sv model/hb_ladder_model.sv model/hb_refbuf_model.sv \
	model/hb_channel_model.sv model/hb_model_tb.sv

model: $(MODEL_BUILD)/verilator/Vhb_model_tb $(MODEL_BUILD)/icarus/hb_model_tb.vvp

$(MODEL_BUILD)/verilator/Vhb_model_tb: $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)/verilator
	verilator --binary -j 2 --top-module hb_model_tb -Mdir $(MODEL_BUILD)/verilator -o Vhb_model_tb $(MODEL_SOURCES)

# the model's x64 bandwidth at tt from a fresh model bench run, against the specification's 80 kHz
model-check: cells netlist
	python3 model/check_bandwidth.py

$(MODEL_BUILD)/icarus/hb_model_tb.vvp: $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)/icarus
	iverilog -g2012 -s hb_model_tb -o $@ $(MODEL_SOURCES)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
