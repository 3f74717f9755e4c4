KIT ?= sg13g2
KITS := sg13g2
TOOL := .venvs/tool/bin/python
export PYTHONDONTWRITEBYTECODE := 1

# every pinned package accepts these; ihp-hdl21 7.0.0 accepts nothing later
PYTHONS := 3.11 3.12
CHOOSE := scripts/choose-python $(PYTHONS)

# One command at a time per kit's build folder. The outermost make takes the lock of every build folder that its goals
# use and becomes the make that does the work, which keeps the locks until it and its children end; a second command
# on the same folder stops at once. The makes and tools that it starts pass, because they see its SICDSIZE_HELD.
ifeq ($(findstring $(CURDIR)/build/,$(SICDSIZE_HELD)),)
goals := $(or $(MAKECMDGOALS),all)
kit_of = $(strip $(foreach kit,$(KITS),$(if $(filter %-$(kit),$(1)),$(kit))))
folders_of = $(if $(call kit_of,$(1)),build/$(call kit_of,$(1)),$(if $(filter run size extract,$(1)),build/$(KIT),$(addprefix build/,$(KITS))))
# a fresh checkout makes its virtual environments first, and two makes must not make them at once
venvs := $(if $(wildcard .venvs/tool/.done),$(if $(wildcard .venvs/ihp/.done),,.venvs),.venvs)

.PHONY: $(goals)
$(firstword $(goals)):
	@python=$$($(CHOOSE)) && exec $$python -m sicdsize.lock $(sort $(venvs) $(foreach goal,$(goals),$(call folders_of,$(goal)))) -- \
	  $(MAKE) --no-print-directory $(MAKECMDGOALS)
$(filter-out $(firstword $(goals)),$(goals)): $(firstword $(goals)) ; @:

else
.PHONY: all setup size build views run signoff unit report test clean extract range range-records range-doc stress-doc \
  $(addprefix build-,$(KITS)) \
  $(addprefix signoff-,$(KITS)) $(addprefix report-,$(KITS)) $(addprefix extract-,$(KITS))

all: build

# virtual environments
setup: .venvs/tool/.done .venvs/ihp/.done

.venvs/tool/.done:
	@echo "setup: .venvs/tool with pytest (about 10 s)"
	rm -rf .venvs/tool
	python=$$($(CHOOSE)) && $$python -m venv .venvs/tool
	.venvs/tool/bin/pip install --quiet --disable-pip-version-check pytest==9.2.0
	touch $@

.venvs/ihp/.done:
	@echo "setup: .venvs/ihp with ihp-hdl21 and its dependencies (about 40 s)"
	rm -rf .venvs/ihp
	python=$$($(CHOOSE)) && $$python -m venv .venvs/ihp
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

# signoff judges what was just built from the committed record, never what an earlier build left
$(addprefix signoff-,$(KITS)): signoff-%: build-%
	@echo "signoff: classd_$* takes about 10 minutes on two cores; each check prints a line as it ends"
	@status=0; signoff run signoff/classd_$*.toml || status=$$?; \
	  report=build/signoff/classd_$*; \
	  echo; if [ -f $$report/spec/table.md ]; then echo "specification table ($$report/spec/table.md):"; cat $$report/spec/table.md; \
	  else echo "no specification table: signoff wrote no $$report/spec/table.md"; fi; \
	  echo; echo "report: $$report/report.json"; \
	  exit $$status

# the main job on one kit: size, build, sign off
run: size
	$(MAKE) --no-print-directory signoff-$(KIT)

unit: setup
	$(TOOL) -m pytest -q tests

# predictions of the committed record against ngspice runs of the schematic just built from it; this copy stays under
# build/, and doc/agreement_KIT.md is written by the same command without --output
report: $(addprefix report-,$(KITS))

$(addprefix report-,$(KITS)): report-%: build-%
	$(TOOL) -m sicdsize report --kit $* --output build/$*/agreement_$*.md
	@echo; cat build/$*/agreement_$*.md

# the records of the load range and of the searched variables' bounds, each built into a folder of its own and
# through DRC and LVS; the committed record stands for 77.5 ohm
RANGE := r77.5=designs/sg13g2/classd_unit.toml $(foreach record,$(filter-out %.limits.toml,$(wildcard \
  tests/cases/records/range/*.toml)),$(basename $(notdir $(record)))=$(record))

range: setup
	@failed=; for entry in $(RANGE); do \
	  name=$${entry%%=*}; record=$${entry#*=}; echo "range: $$name from $$record"; \
	  { $(TOOL) -m sicdsize build --kit sg13g2 --record $$record --to build/sg13g2/range/$$name && \
	    signoff run signoff/classd_sg13g2.toml -D views=build/sg13g2/range/$$name --only drc,lvs \
	      --out build/signoff/range/$$name; } || failed="$$failed $$name"; \
	done; \
	if [ -n "$$failed" ]; then echo "range: failed for$$failed"; exit 1; fi

range-records: setup
	TOOL=$(TOOL) scripts/range-records

range-doc: range
	$(TOOL) scripts/range-doc

# the tables of doc/stress.rst, from the stress runs of the last sign-off run
stress-doc: setup
	$(TOOL) scripts/stress-doc

test:
	@set -e; for step in setup build unit report range signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || { echo "step $$step failed after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	  echo "step $$step: $$(( $$(date +%s) - start )) s"; \
	done

# extraction with signoff's own tools into the kit's folder, because the cell has one name on both kits
extract: $(addprefix extract-,$(KITS))

$(addprefix extract-,$(KITS)): extract-%: build-%
	signoff extract signoff/classd_$*.toml --to build/$*/extracted

# the lock files stay, so that a command that starts meanwhile still finds the lock held
clean:
	rm -rf $(filter-out $(addprefix build/,$(KITS)),$(wildcard build/*)) $(addsuffix /*,$(addprefix build/,$(KITS)))

endif
