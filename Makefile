# ---------------------------------------------------------------------------
# Makefile   Jerra tables, typical-corner benches and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/jerra.toml
BENCHES := ac offset vos wakeup idd noise pdcur follower function startup \
           block_input block_summing block_output block_bias block_powerdown

export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all tables typical test unit signoff clean

all: tables typical

# gm/ID tables
tables:
	$(PYTHON) sizing/gmid.py build

# every bench once at the typical corner
typical:
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: unit signoff

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: tables
	signoff run $(CONFIG)

clean:
	rm -rf build
