PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/tsense.toml

.PHONY: all render draw signoff test pytest clean

all: signoff

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@mkdir -p build && touch $@

render: build/requirements.stamp
	$(PYTHON) -m rimtas render

draw: render
	$(PYTHON) -m rimtas draw

signoff: draw
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pytest: render
	$(PYTHON) -m pytest -q tests

# pytest runs on one core, so it runs beside signoff.
test:
	$(MAKE) --no-print-directory -j2 --output-sync=target pytest signoff

clean:
	rm -rf build
