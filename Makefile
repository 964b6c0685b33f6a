# Views of every implemented kit, and the tests.
PYTHON ?= python3
KITS ?= sg13g2
WORKERS ?= 2

.PHONY: all views test pytest signoff clean

all: views

views:
	for kit in $(KITS); do $(PYTHON) -m abbrix build --kit $$kit --workers $(WORKERS) || exit 1; done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: views
	status=0; for kit in $(KITS); do signoff run signoff/slice_$$kit.toml || status=1; done; exit $$status

clean:
	rm -rf build spec
