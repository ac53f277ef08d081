PYTHON_BASE ?= /usr/bin/python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/nelvo.toml
CORE := signoff/nelvo_core.toml
BENCHES := dc iq step loop psr trimsteps startup trim model yield retention retloop retstep mode
CORNER ?= tt
DRAWN := nelvo_ea nelvo_buf nelvo_sre
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all test pytest signoff layout layout-png gmid ladder model venv clean

# the exit status of signoff sim is not used, because it is also 1 for a row that is measured and missed
all: $(VENV)/ready layout model
	@mkdir -p build/sim
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --out build/sim/$$bench > build/sim/$$bench.log 2>&1 & \
	done; wait
	@status=0; for bench in $(BENCHES); do \
	  log=build/sim/$$bench.log; \
	  grep -E "^(row|$$bench )" $$log; \
	  if ! grep -Eq "^$$bench [^:]*: [a-z_0-9]+=" $$log; then echo "$$bench: no result, see $$log"; status=1; \
	  elif grep -q "^row [^ ]*, not measured" $$log; then echo "$$bench: a row not measured, see $$log"; status=1; fi; \
	done; exit $$status

test: pytest layout signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# both configurations side by side, each into its own log, printed whole when both end
signoff: $(VENV)/ready layout model
	@mkdir -p build
	@signoff run $(CORE) > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) > build/signoff_nelvo.log 2>&1 & whole=$$!; \
	wait $$core; core_status=$$?; wait $$whole; whole_status=$$?; \
	cat build/signoff_core.log build/signoff_nelvo.log; \
	test $$core_status -eq 0 && test $$whole_status -eq 0

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/layout/$* build/gds
	@rm -f $@
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "$@ not written, see build/layout/$*/magic.log"; exit 1; }

model: build/model/nelvo.osdi

build/model/nelvo.osdi: model/nelvo.va
	@mkdir -p build/model
	@rm -f $@
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "$@ not written, see build/model/openvaf.log"; exit 1; }

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

gmid: $(VENV)/ready
	$(PYTHON) scripts/gmid.py

ladder: $(VENV)/ready
	$(PYTHON) scripts/gen_ladder.py

# JOBS bounds the signoff sim runs at a time, one ngspice each; the script's default is nproc
.PHONY: datasheet
datasheet: $(VENV)/ready
	$(PYTHON) scripts/datasheet.py $(if $(JOBS),--jobs $(JOBS))

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build $(VENV)
