PYTHON ?= python3

.PHONY: all check test signoff

all:
	@echo "the whole IP is not built yet; see signoff/pending"
	@exit 1

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/bacsint.toml

check: test signoff
