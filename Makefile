CONFIG := signoff/rufsigmadelta.toml
SIGNOFF ?= signoff

.PHONY: all setup sim test unit signoff clean

all:
	$(SIGNOFF) validate $(CONFIG)

setup:
	bash tools/setup.sh

sim: all
	$(SIGNOFF) sim $(CONFIG) modulator --corner typical

unit:
	python3 -m unittest discover -s tests -v

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
