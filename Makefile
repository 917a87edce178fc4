# ---------------------------------------------------------------------------
# Makefile   Jerra tables, typical-corner benches and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/jerra.toml
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BENCHES := pmsweep vos ac offset wakeup idd noise pdcur follower function startup \
           model
JOBS    ?= $(shell nproc)
RUNS    ?= 3

export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all tables layout plots typical crossings records curves characterise test unit signoff clean

all: tables layout typical

# gm/ID tables
tables:
	$(PYTHON) sizing/gmid.py build

# drawn blocks, built from source, the dual's power-down join among them
CELLS := jerra_input jerra_summing jerra_output jerra_bias jerra_channel_bias jerra_powerdown \
         jerra_pdjoin

layout: build/gds/jerra.gds build/lef/jerra.lef build/extracted/jerra.joined.spice

build/gds/%.gds: layout/%.py layout/cells.py
	$(PYTHON) $< $@

# the macro, its abstract and its extraction with the bias core's fingers joined
build/gds/jerra.gds: layout/jerra.py layout/cells.py $(CELLS:%=build/gds/%.gds)
	$(PYTHON) layout/jerra.py $@

# Magic's lef write dies now and then on a segmentation fault (tests/test_lef.py),
# so a run killed by a signal is repeated, three times at most.
build/lef/jerra.lef: build/gds/jerra.gds layout/lef.tcl
	@for attempt in 1 2 3; do \
	    LEF_CELL=jerra LEF_GDS=$< LEF_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null \
	        && exit 0; \
	    status=$$?; \
	    [ $$status -gt 128 ] || exit $$status; \
	    echo "magic died on signal $$((status - 128)), run $$attempt of 3" >&2; \
	done; exit 1

build/extracted/jerra.spice: build/gds/jerra.gds $(wildcard ip/*.spice)
	signoff extract signoff/jerra_macro.toml

build/extracted/jerra_bias.spice: build/gds/jerra_bias.gds ip/jerra_bias.spice
	signoff extract signoff/jerra_bias.toml

build/extracted/jerra.joined.spice: build/extracted/jerra.spice build/extracted/jerra_bias.spice layout/fingers.py
	$(PYTHON) layout/fingers.py build/extracted/jerra.spice $@ xbias build/extracted/jerra_bias.spice

plots: $(CELLS:%=doc/plots/%_layout.png) doc/plots/jerra_layout.png

doc/plots/%_layout.png: build/gds/%.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# every bench once at the typical corner, then the rows they judge
# The benches run side by side, JOBS at a time and the longest first, each
# into its own log, which is printed whole once all have ended. Each bench
# may run RUNS simulations at once, so that vos, with 90 of them, ends
# with the two halves of pmsweep and not after them.
typical: layout
	@rm -rf build/signoff/jerra.sim.* build/logs/typical
	@mkdir -p build/logs/typical; \
	status=0; \
	printf '%s\n' $(BENCHES) | xargs -P $(JOBS) -n 1 sh -c \
	    'signoff sim $(CONFIG) $$1 --corner tt -j $(RUNS) > build/logs/typical/$$1.log 2>&1' run || status=1; \
	for bench in $(BENCHES); do \
	    cat build/logs/typical/$$bench.log; \
	done; \
	exit $$status
	@echo
	@head -n 2 $$(ls build/signoff/jerra.sim.*/spec/table.md | head -n 1)
	@tail -q -n +3 build/signoff/jerra.sim.*/spec/table.md

# crossing corners, outside CI
# As at the typical corner, side by side into one log each. Each corner of
# a bench gets its own run folder, since a bench's default one is emptied by
# every run of that bench. The block benches run in their leaves' own
# configurations, since the macro's extraction holds no leaf.
CROSSINGS      := ss_hot_low ff_hot_low ss_cold_bcs ff_hot_wcs
CROSS_BENCHES  := pmsweep ac offset wakeup follower startup
CROSS_BLOCKS   := bias channel_bias input summing output

crossings: layout
	@rm -rf build/signoff/crossings.sim.* build/logs/crossings
	@mkdir -p build/logs/crossings; \
	status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSS_BENCHES); do echo benches/crossings.toml $$bench $$corner; done; \
	    for block in $(CROSS_BLOCKS); do echo benches/crossings_$$block.toml block_$$block $$corner; done; \
	done | xargs -P $(JOBS) -n 3 sh -c \
	    'signoff sim $$1 $$2 --corner $$3 -j $(RUNS) --out build/signoff/crossings.sim.$$2.$$3 \
	        > build/logs/crossings/$$2.$$3.log 2>&1' run || status=1; \
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSS_BENCHES) $(CROSS_BLOCKS:%=block_%); do cat build/logs/crossings/$$bench.$$corner.log; done; \
	done; \
	exit $$status

test: unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, even when one fails
# The configurations of the drawn leaves and of the macro are short and run
# side by side, each into its own log, which is printed whole once all have
# ended. jerra.toml, every row on the whole macro, runs last on every core.
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: tables layout
	@mkdir -p build/logs; \
	status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	    signoff run $$config -j 2 > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# model records at tt with one transistor spot check each, outside CI
MODEL_RUN := build/signoff/jerra.sim.model/spec/model/tt/parameters.json
RECORDS   := offset noise load

records: layout
	@signoff sim $(CONFIG) model --corner tt
	@mkdir -p build/model
	@for record in $(RECORDS); do \
	    $(PYTHON) model/jerra_model.py $(MODEL_RUN) --record $$record > build/model/$${record}_tt.csv || exit 1; \
	done
	@echo "model spot figures at tt"
	@$(PYTHON) model/jerra_model.py $(MODEL_RUN) --spots
	@echo "transistor spot checks at tt"
	@signoff sim $(CONFIG) offset --corner tt
	@signoff sim $(CONFIG) noise --corner tt
	@signoff sim $(CONFIG) ac --corner tt --at cload=20p -j 1
	@echo "kit resistors at tt and ff_hot"
	@signoff sim benches/curves.toml resistors --corner tt,ff_hot -j 1

# datasheet curves, outside CI
# The open-loop curve takes its three corners in one command, because every
# signoff sim empties its own run folder first.
MODEL_OFFSET   ?= build/model/offset_tt.csv
CURVE_BENCHES  := curve_ugf_pm curve_offset curve_noise curve_wakeup

curves: records
	@signoff sim benches/curves.toml curve_open_loop --corner tt,ss_cold,ff_hot -j 3
	@for bench in $(CURVE_BENCHES); do \
	    signoff sim benches/curves.toml $$bench --corner tt -j 1 || exit 1; \
	done
	$(PYTHON) benches/curves/plot.py --model $(MODEL_OFFSET)

# characterisation curves, outside CI
# Each bench takes all its corners in one command, one simulation at a time,
# and the commands run side by side, CHAR_JOBS at a time and the longest
# first, each into its own log, which is printed whole once all have ended.
CHAR_JOBS     ?= 3
CHAR_BENCHES  := curve_slew:tt,ss_cold,ff_hot curve_psrr:tt,ss_cold,ff_hot \
                 curve_swing:tt,ss_cold,ff_hot curve_noise:tt curve_idd:tt

characterise: layout
	@rm -rf build/logs/characterise
	@mkdir -p build/logs/characterise; \
	status=0; \
	printf '%s\n' $(CHAR_BENCHES) | xargs -P $(CHAR_JOBS) -n 1 sh -c \
	    'bench=$${1%%:*}; signoff sim benches/curves.toml $$bench --corner $${1#*:} -j 1 \
	        > build/logs/characterise/$$bench.log 2>&1' run || status=1; \
	for entry in $(CHAR_BENCHES); do \
	    cat build/logs/characterise/$${entry%%:*}.log; \
	done; \
	exit $$status
	$(PYTHON) benches/curves/plot.py --group characterise

clean:
	rm -rf build
