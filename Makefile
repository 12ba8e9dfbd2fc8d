SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/scofab.toml

.PHONY: all cosim test loop signoff clean

all: cosim

# COSIM BEGIN
cosim:
# COSIM END

test: all
	$(PYTHON) -m pytest -q tests

loop: all
	signoff sim $(CONFIG) loop --corner tt --out build/loop

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
