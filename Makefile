CONFIG ?= signoff/rx.toml
BENCH ?= chain
CORNER ?= tt

.PHONY: all chain sim test signoff clean

all: test

chain:
	signoff sim $(CONFIG) chain --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	python3 -m pytest tests -q

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
