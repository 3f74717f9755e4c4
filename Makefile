KIT ?= sg13g2
KITS := sg13g2
PYTHON ?= python3
TOOL := .venvs/tool/bin/python
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all setup size build views run signoff unit test clean $(addprefix build-,$(KITS)) $(addprefix signoff-,$(KITS))

all: build

# virtual environments
setup: .venvs/tool/.done .venvs/ihp/.done

.venvs/tool/.done:
	rm -rf .venvs/tool
	$(PYTHON) -m venv .venvs/tool
	.venvs/tool/bin/pip install --quiet --disable-pip-version-check pytest==9.2.0
	touch $@

.venvs/ihp/.done:
	rm -rf .venvs/ihp
	$(PYTHON) -m venv .venvs/ihp
	.venvs/ihp/bin/pip install --quiet --disable-pip-version-check ihp-hdl21==7.0.0
	touch $@

# netlists and layouts from the committed sizing records
build: $(addprefix build-,$(KITS))

$(addprefix build-,$(KITS)): build-%: setup
	$(TOOL) -m sicdsize build --kit $*

# committed views, which signoff compares with the ones just built
views: build
	for kit in $(KITS); do mkdir -p views/$$kit && cp build/$$kit/classd_unit.spice views/$$kit/; done

size: setup
	$(TOOL) -m sicdsize size --kit $(KIT)

signoff: $(addprefix signoff-,$(KITS))

$(addprefix signoff-,$(KITS)): signoff-%:
	signoff run signoff/classd_$*.toml

# the main job on one kit: size, build, sign off
run: size
	$(MAKE) --no-print-directory build-$(KIT)
	$(MAKE) --no-print-directory signoff-$(KIT)

unit: setup
	$(TOOL) -m pytest -q tests

test:
	@set -e; for step in setup build unit signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || { echo "step $$step failed after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	  echo "step $$step: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
