CONFIG := signoff/rufsigmadelta.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff

.PHONY: all setup sim test unit signoff clean

all:
	@test -n "$(CONFIGS)" || { echo "make: no configuration in signoff/" >&2; exit 1; }
	for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done

setup:
	bash tools/setup.sh

sim: all
	$(SIGNOFF) sim $(CONFIG) modulator --corner typical

unit:
	python3 -m unittest discover -s tests -v

signoff: all
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: unit signoff

clean:
	rm -rf build
