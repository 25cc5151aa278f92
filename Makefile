# Cupwell library

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all layout lef test unit signoff clean

all: layout

layout:
	$(PYTHON) -m cupwell.build

lef: layout
	cp build/lef/*.lef lef/

unit:
	$(PYTHON) tests/run.py

signoff:
	$(SIGNOFF) run signoff/cupwell.toml

test: layout unit signoff

clean:
	rm -rf build
