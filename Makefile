CONFIG := signoff/rufsigmadelta.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
PYTHON_EXE ?= python3

.PHONY: all setup sim test unit signoff clean layout crossings trim-transfer plots

all: layout
	@test -n "$(CONFIGS)" || { echo "make: no configuration in signoff/" >&2; exit 1; }
	for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done

layout:
	$(PYTHON_EXE) layout/integrator1.py build/gds/integrator1.gds

setup:
	bash tools/setup.sh

sim: all
	$(SIGNOFF) sim $(CONFIG) modulator --corner typical

unit:
	python3 -m unittest discover -s tests -v

signoff: all
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: unit signoff

# each block's shortest bench at the crossed corners, outside CI; logs in build/crossings
crossings:
	$(SIGNOFF) validate crossings/crossings.toml
	mkdir -p build/crossings
	status=0; \
	for bench in startup clockgen comparator loop_int1 hold_int1 cmfb_int1 loop_int2 hold_int2 cmfb_int2; do \
	  for corner in slow_cold fast_hot_low_supply slow_mos_fast_rc fast_mos_slow_rc; do \
	    log=build/crossings/$$bench.$$corner.log; \
	    { date -u '+%Y-%m-%d %H:%M UTC'; echo "$(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner"; } > $$log; \
	    $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner >> $$log 2>&1 || status=1; \
	    grep -h "^row " $$log || { echo "$$bench $$corner: no row judged, see $$log"; status=1; }; \
	  done; \
	done; \
	exit $$status

# all 32 trim codes on the extracted first integrator at typical, outside CI; writes bench/trim_transfer.csv
CODES := $(shell seq -s, -16 15)
trim-transfer: all
	mkdir -p build/trim_transfer
	{ date -u '+%Y-%m-%d %H:%M UTC'; git describe --always --dirty; } > build/trim_transfer/run.txt
	$(SIGNOFF) sim $(CONFIG) trim_transfer --corner typical --at code=$(CODES) --out build/trim_transfer/signoff \
	  > build/trim_transfer/transfer.log 2>&1 || { cat build/trim_transfer/transfer.log; exit 1; }
	cat build/trim_transfer/transfer.log
	python3 bench/transfer.py build/trim_transfer/transfer.log bench/trim_transfer.csv \
	  "$$(tr '\n' ' ' < build/trim_transfer/run.txt | sed 's/ $$//')"

# the datasheet's plots from the last sign-off run, for example make plots RUN="CI run of 0123abc"
plots:
	@test -n "$(RUN)" || { echo "make plots: name the run, RUN=\"...\"" >&2; exit 1; }
	python3 doc/plots.py build/signoff/rufsigmadelta "$(RUN)"

clean:
	rm -rf build
