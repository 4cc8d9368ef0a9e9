# hydrobridge-amp
CONFIG := signoff/hydrobridge.toml
CORNER ?= tt

.PHONY: all setup cells main test signoff bench pending gmid crossings clean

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
main: cells
	signoff sim $(CONFIG) tran --corner tt

# one bench at one corner while designing: make bench BENCH=loop CORNER=ss_cold
bench: cells
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: cells
	python3 -m pytest -q tests

signoff: cells
	signoff run $(CONFIG)

# gm/Id curves of the kit at tt, 25 C, |vds| 0.6 V, which the first-cut sizes came from
gmid: setup
	mkdir -p build/char
	cp char/gmid.sp build/char/
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/char/.spiceinit
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/char/kit.spice
	cd build/char && ngspice -b gmid.sp > gmid.log 2>&1
	python3 char/gmid_table.py build/char/gmid.out

# every bench once at the specification's corner crossings, outside CI; results go in doc/crossings.md
CROSSINGS := ss_cold_passives_low ff_cold_passives_high ff_hot_low_supply ss_hot_passives_low
BENCHES := noise loop ac dcgain mismatch power tran startup
crossings: cells
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --at g64=0,1; \
	done; done 2>&1 | tee build/crossings/crossings.log

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
