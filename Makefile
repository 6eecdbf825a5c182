# chipnotchmixer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := transconductor notch c1_bank quad bias decap
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/chipnotchmixer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

# trim twin of each trim corner: process, passives and supply of the slow or fast pair
TWIN_tt := tt
TWIN_ss := ss_cold
TWIN_ff := ff_cold

CORE_SCHEMATIC := build/core/chipnotchmixer_core.spice

.PHONY: all netlist tools typ trim corners model yield leads sweeps crossings pex straps pairs antenna band iip3-lines datasheet test pytest signoff clean

all: netlist

# Run a command with its output in a log. On a failure, print the failed rows,
# the errors and the end of the log, so that the reason shows without the log.
LOGGED = logged() { log=$$1; shift; mkdir -p "$$(dirname "$$log")"; \
    if "$$@" > "$$log" 2>&1; then return 0; else status=$$?; fi; \
    echo "make $@: '$$*' failed with exit $$status. From $$log:"; \
    grep -E "^row .*(missed|not measured)|SIGNOFF (FAIL|ERROR)|[Ee]rror|not found|[Nn]o such file" "$$log" | head -n 12 \
        || tail -n 15 "$$log"; return $$status; }; logged

# Say why a command failed whose output is already on the screen
FAILED = || { status=$$?; echo "make $@: the command above failed with exit $$status; its output above gives the reason"; exit $$status; }

# the PDK, the tools and the Python packages, checked before any run so that a missing one is named
tools:
	@[ -n "$(PDK_ROOT)" ] && [ -d "$(PDK_ROOT)/sky130A" ] || { echo "make: the PDK is missing: PDK_ROOT is '$(PDK_ROOT)', which holds no sky130A"; exit 1; }
	@for tool in ngspice xschem magic netgen signoff $(PYTHON); do \
	    command -v $$tool > /dev/null || { echo "make: $$tool is not on PATH, and the runs need it"; exit 1; }; done
	@$(PYTHON) -c "import numpy, scipy, skrf, matplotlib" 2> /dev/null || { echo "make: $(PYTHON) lacks numpy, scipy, scikit-rf or matplotlib (.ci/run installs them)"; exit 1; }

# netlist the leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $< >/dev/null
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }
	@# A symbol sets the port order of the netlist, so it must list the pins as the schematic does.
	@test "$$(sed -n 's/^\*\*\.subckt $* //p' $@)" = "$$(sed -n 's/^\*\.[io]*pin //p' $@ | tr '\n' ' ' | sed 's/ $$//')" \
	    || { echo "the symbol of $* orders its pins unlike its schematic"; rm -f $@; exit 1; }

# core schematic for LVS and extraction: the leaf netlists as subcircuits, then the core
$(CORE_SCHEMATIC): $(NETLISTS) spice/core.spice
	@mkdir -p $(@D)
	@{ echo "* chipnotchmixer_core and its leaf cells, written by make from build/xschem and spice/core.spice"; \
	  for netlist in $(NETLISTS); do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' -e '/^\*\*/d' $$netlist; \
	  done; \
	  cat spice/core.spice; } > $@

# drawn core: Magic runs the leaf scripts and the assembly, KLayout draws the picture
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS := build/layout/chipnotchmixer_core.gds

.PHONY: layout
layout: netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	klayout -zz -r layout/png.py
	$(PYTHON) layout/pins.py

$(CORE_GDS): $(wildcard layout/*.tcl) layout/fillblock.py
	@mkdir -p $(@D)
	$(MAGIC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@grep -E '^(core|notch|c1_bank|chipnotchmixer_core|strap|fillblock)' build/layout/core.log | grep -v '^core: drawing'
	@grep -q '^core: wrote' build/layout/core.log || { rm -f $@; echo "make layout: Magic stopped before writing the core, see build/layout/core.log"; exit 1; }

# whole mixer at 1.8 V, 27 C, tt: one conversion pair on the extracted core
TYP_RUN := signoff sim $(CONFIG) conversion --corner tt --samples 0
typ: tools netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	@echo "make typ: $(TYP_RUN)"
	@$(LOGGED) build/typ.log $(TYP_RUN)
	@$(PYTHON) benches/typ.py build/signoff/chipnotchmixer.sim.conversion/spec --command "$(TYP_RUN)"

# production trim of one trim twin at 27 C
trim: tools $(CORE_SCHEMATIC) $(CORE_GDS)
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "make trim: CORNER must be one of tt, ss, ff (the trim twins)"; exit 2;; esac
	@$(MAKE) --no-print-directory netlist
	@echo "make trim: signoff sim $(CONFIG) trim --corner $(TWIN_$(CORNER)) --at temp=27"
	@$(LOGGED) build/trim_$(CORNER).log signoff sim $(CONFIG) trim --corner $(TWIN_$(CORNER)) --at temp=27
	@$(PYTHON) benches/trim.py --record $(CORNER) \
	    build/signoff/chipnotchmixer.sim.trim/spec/trim/$(TWIN_$(CORNER))_temp_27.0/command.log

# every row at every corner with the committed codes, then the records of both runs
corners: tools netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	@# The core's own configuration is run too, because the datasheet records its figures beside the macro's.
	@# Both runs are recorded whatever their verdict, so a miss stays in the record and stops the target after.
	@status=0; \
	signoff run $(CONFIG) || status=$$?; \
	signoff run signoff/chipnotchmixer_core.toml || status=$$?; \
	$(PYTHON) benches/corners.py chipnotchmixer chipnotchmixer_core || { echo "make corners: no record was written"; exit 1; }; \
	$(PYTHON) benches/model.py --collect build/signoff/chipnotchmixer/spec/model || { echo "make corners: runs/model.csv was not written"; exit 1; }; \
	[ $$status -eq 0 ] || { echo "make corners: a signoff run failed (exit $$status); its verdict and failed checks are above and in runs/report_*.csv"; exit $$status; }

# the model against the transistors at one corner
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
model: tools netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	@case " $(MODEL_CORNERS) " in *" $(CORNER) "*) ;; *) echo "make model: CORNER must be one of $(MODEL_CORNERS)"; exit 2;; esac
	@echo "make model: signoff sim $(CONFIG) model --corner $(CORNER) --samples 0"
	@$(LOGGED) build/model_$(CORNER).log signoff sim $(CONFIG) model --corner $(CORNER) --samples 0
	@$(PYTHON) benches/model.py --show build/signoff/chipnotchmixer.sim.model/spec/model/$(CORNER)/command.log

# trim yield: the model trims fixed-seed mismatch samples of the extracted core at each trim twin
YIELD_CONFIG := yield/chipnotchmixer.toml
YIELD_SAMPLES ?= 30
YIELD_JOBS ?= 6
yield: tools netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	@echo "make yield: signoff sim $(YIELD_CONFIG) yield --corner tt,ss_twin,ff_twin --samples $(YIELD_SAMPLES) -j $(YIELD_JOBS)"
	@$(LOGGED) build/yield.log signoff sim $(YIELD_CONFIG) yield --corner tt,ss_twin,ff_twin --samples $(YIELD_SAMPLES) -j $(YIELD_JOBS)
	$(PYTHON) benches/trim_yield.py --collect build/signoff/chipnotchmixer-yield.sim.yield/spec/yield

# production trim and notch with the integrator's M leads at each trim twin
LEADS_JOBS ?= 3
leads: tools netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	@echo "make leads: signoff sim $(CONFIG) leads --corner tt,ss_cold,ff_cold --at temp=27 --samples 0 -j $(LEADS_JOBS)"
	@$(LOGGED) build/leads.log signoff sim $(CONFIG) leads --corner tt,ss_cold,ff_cold --at temp=27 --samples 0 -j $(LEADS_JOBS)
	$(PYTHON) benches/leads.py --collect $(foreach twin,tt ss_cold ff_cold,build/signoff/chipnotchmixer.sim.leads/spec/leads/$(twin)_temp_27.0/command.log)

# notch bench AC at all 16 codes and every corner, on the extracted core and on the schematic
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
sweeps: tools netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	@mkdir -p build/sweeps
	@rm -f build/sweeps/*.log
	@for view in extracted schematic; do for corner in $(SWEEP_CORNERS); do \
	    echo "sweeps: $$view at $$corner"; \
	    flag=$$( [ $$view = schematic ] && echo --schematic ); \
	    $(LOGGED) build/sweeps/$$view.$$corner.out signoff sim $(CONFIG) sweeps --corner $$corner --samples 0 $$flag || exit 1; \
	    cp build/signoff/chipnotchmixer.sim.sweeps/spec/sweeps/$$corner/command.log build/sweeps/$$view.$$corner.log || exit 1; \
	done; done
	$(PYTHON) benches/sweeps.py --collect build/sweeps/*.log

# extracted core netlist
pex: netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	signoff extract signoff/chipnotchmixer_core.toml chipnotchmixer_core

# p and n capacitance of each differential pair, from the extracted core
pairs: pex
	$(PYTHON) layout/pairs.py

# cost of the plain-metal straps in the notch path, run once outside CI
straps: pex
	$(PYTHON) layout/straps.py

# antenna rules of the kit on the drawn core, which signoff does not run
antenna: $(CORE_GDS)
	$(PYTHON) layout/antenna.py

# trim every crossing, run its notch and conversion benches, write the record
crossings: tools netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	$(PYTHON) crossings/crossings.py $(FAILED)

# records outside CI, on the extracted core with the committed codes
RUNS_CONFIG := runs/chipnotchmixer.toml
RUNS_JOBS ?= 2
IIP3_CORNERS := tt ss_hot
comma := ,
empty :=
space := $(empty) $(empty)

# gain and image rejection at 1.95, 2.025 and 2.1 GHz and every corner
band: tools netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	signoff sim $(RUNS_CONFIG) band --corner $(subst $(space),$(comma),$(SWEEP_CORNERS)) --samples 0 -j $(RUNS_JOBS) $(FAILED)
	$(PYTHON) benches/band.py --collect $(FAILED)

# two-tone lines over the input levels at tt and at the worst IIP3 corner
iip3-lines: tools netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	signoff sim $(RUNS_CONFIG) iip3_lines --corner $(subst $(space),$(comma),$(IIP3_CORNERS)) --samples 0 -j $(RUNS_JOBS) $(FAILED)
	$(PYTHON) benches/iip3_lines.py --collect $(IIP3_CORNERS) $(FAILED)

# datasheet and its plots from the recorded runs
datasheet:
	$(PYTHON) doc/datasheet.py

# unit tests, the antenna and pair checks, then every configuration
test: pytest antenna pairs signoff

pytest:
	$(PYTHON) -m pytest -q tests $(FAILED)

signoff: tools netlist $(CORE_SCHEMATIC) $(CORE_GDS)
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || { status=$$?; \
	    echo "make signoff: signoff run $$config failed with exit $$status; its failed checks are listed above"; exit $$status; }; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
