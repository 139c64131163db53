PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.slate-installed

.PHONY: setup lib test sample unseen searches constraint-searches budget signoff clean

setup: $(STAMP)
	$(PY) -m slate.tools

$(PY):
	python3 -m venv $(VENV)

# reinstall only when pyproject.toml changes
$(STAMP): pyproject.toml | $(PY)
	$(PY) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# The summary gates the rest. A table that the unseen check finds over its
# bound is left out of the written library and listed in signoff/pending. The
# sample library in lib/sample/ is the sample's subset of the full results.
lib: setup
	$(PY) -m slate characterize --config configs/lib.toml
	$(PY) -m slate summary --config configs/lib.toml
	$(PY) -m slate unseen --config configs/lib.toml --leave-out
	$(PY) -m slate write --config configs/lib.toml
	$(PY) -m slate install --config configs/lib.toml
	$(PY) -m slate sample-lib --config configs/sample.toml --results lib
	$(PY) -m slate corners --config configs/lib.toml

# pytest exits with 5 when it collects nothing, which counts as a failure here
test: setup
	@$(PY) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no tests" >&2; fi; \
	exit $$status

sample: setup
	$(PY) -m slate characterize --config configs/sample.toml
	$(PY) -m slate write --config configs/sample.toml

unseen: $(STAMP)
	$(PY) -m slate unseen --config configs/sample.toml

# the wide and the seeded search on the committed tables, not run in CI
searches: setup
	$(PY) -m slate searches --config configs/lib.toml

# the old and the new setup and hold search on the same grid, not run in CI
constraint-searches: setup
	$(PY) -m slate constraint-searches --config configs/lib.toml --corners tt

budget: $(STAMP)
	$(PY) -m slate budget --config configs/sample.toml

signoff:
	signoff run signoff/sample.toml
	signoff run signoff/slate.toml

clean:
	rm -rf build
