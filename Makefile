# Views of every implemented kit, and the tests.
PYTHON ?= python3
KITS ?= sg13g2
WORKERS ?= 2

.PHONY: all views update-views test pytest signoff clean

all: views

views:
	for kit in $(KITS); do $(PYTHON) -m abbrix build --kit $$kit --workers $(WORKERS) || exit 1; done

# copy the small views of a build into views/, to be committed
update-views:
	for kit in $(KITS); do mkdir -p views/$$kit && cp build/$$kit/views/* views/$$kit/ || exit 1; done

test: views pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	status=0; for kit in $(KITS); do signoff run signoff/slice_$$kit.toml || status=1; done; exit $$status

clean:
	rm -rf build spec
