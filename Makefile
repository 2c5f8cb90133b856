PYTHON ?= python3
CONFIG := signoff/canlock.toml
CORNER ?= typical

.PHONY: all lock bench test unit signoff corners plots clean

all: lock

lock:
	signoff sim $(CONFIG) lock --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# -j 26: every run up to the lock bench's starts at once (see signoff/canlock.toml, WHOLE LOOP)
signoff:
	signoff run -j 26 $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

corners:
	for corner in typical slow fast; do \
	  signoff sim $(CONFIG) lock --corner $$corner || exit 1; \
	done

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
