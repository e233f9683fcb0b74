CONFIG := signoff/ullage_gate.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
# the klayout module comes with the EDA tools' own Python
PYTHON_EXE ?= /opt/eda/bin/python3

OPEN ?= 10
CLOSE ?= 16
PHOTON ?= 1.2n

.PHONY: all rtl logic logic-netlist flow typ corners mc cal opening drift held layout extract model datasheet test

all: rtl

rtl:
	$(MAKE) -C rtl

logic: rtl
	$(MAKE) -C rtl reset-test

flow:
	flow/run.sh

# the logic mapped onto the kit cells by Yosys, for the transistor run of its power in top; the
# committed copy in circuit/ must equal the one built from the RTL
LOGIC_NETLIST := build/logic/ullage_logic.spice

$(LOGIC_NETLIST): rtl/ullage_logic.sv rtl/ullage_sar.sv ullage/logic_netlist.py
	$(PYTHON) -m ullage.logic_netlist $@

logic-netlist: $(LOGIC_NETLIST)
	cp $(LOGIC_NETLIST) circuit/ullage_logic.spice

TYP_OUT := build/signoff/typ_$(OPEN)_$(CLOSE)_$(PHOTON)

typ: rtl layout
	$(SIM) top --corner tt --out $(TYP_OUT) --at open_tap=$(OPEN) --at close_tap=$(CLOSE) --at photon_time=$(PHOTON)
	@grep -h "^photon_counted\|^photon_from_origin_ns\|^code_value" $(TYP_OUT)/spec/top/*/run.log

corners: rtl layout
	for bench in dac_range photon gate detector top; do $(SIM) $$bench --out build/signoff/corners_$$bench || exit 1; done

# the detector's mismatch row runs outside CI, from its own configuration
mc: layout
	$(SIM) line_dnl --corner tt --samples 20 --out build/signoff/mc
	signoff sim tests/cases/detector_mc.toml detector --corner tt --samples 10 --out build/signoff/detector_mc

cal: rtl layout
	$(SIM) cal --corner tt

# the opening sweep at every corner, outside CI for its time
opening: rtl layout
	signoff sim tests/cases/opening.toml opening --out build/signoff/opening

# the span's drift with supply and temperature at the frozen code at every corner, outside CI
drift: layout
	signoff sim tests/cases/drift.toml drift --out build/signoff/drift

# the whole circuit held at each corner's other search result from done on, outside CI but for ff_cold
held: layout
	signoff sim tests/cases/held.toml held --out build/signoff/held

layout:
	$(PYTHON_EXE) layout/ullage_layout.py --schematics build/layout_work

extract: layout
	signoff extract signoff/delay_line.toml delay_line
	signoff extract signoff/phase_detector.toml phase_detector

# the model fitted at every corner, then its records under build/model, too long for CI
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

# a fit that has moved misses row model_fit_drift, which the committed fits written below then renew;
# a bench that printed no fit fails the records and fits steps
model: layout
	for corner in $(MODEL_CORNERS); do $(SIM) model --corner $$corner --out build/model/fit_$$corner \
	  || echo "model at $$corner: rows missed against the committed fits, which are written anew below"; done
	$(PYTHON) -m ullage.model records build/model $(MODEL_CORNERS)
	$(PYTHON) -m ullage.model fits build/model $(MODEL_CORNERS)

# RUNS: a whole signoff run, then any later runs whose rows replace its own
RUNS ?= build/signoff/ullage_gate

datasheet:
	$(PYTHON) -m ullage.datasheet $(RUNS)

test: rtl layout $(LOGIC_NETLIST)
	$(PYTHON) -m pytest -q tests/python
	$(MAKE) -C rtl reset-test
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done
