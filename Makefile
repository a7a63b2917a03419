PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup loop test pytest signoff clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Main job: the closed loop on transistors at the typical corner
loop:
	signoff sim signoff/kettle.toml loop --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# A failing or unreadable configuration stops the target; an open one prints its pending rows
signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
