# ----------------------------------------------------------------------------
# Makefile
# Builds every netlist and layout from the sizing
# ----------------------------------------------------------------------------

PYTHON   ?= python3
ODELA    := $(PYTHON) -m odela

SIZING   := design/fia_comparator.toml
TEMPLATE := odela/templates/fia_comparator.spice.j2
NETLIST  := odela/netlist.py
LAYOUT   := $(filter-out %/guard_check.py,$(wildcard odela/layout/*.py))
GUARD    := design/fia_comparator.guard.toml
FIA      := build/fia

LUT_DEVICES := nfet_01v8_lvt pfet_01v8_lvt nfet_01v8
LUT_CORNERS ?= tt,ss,ff,sf,fs

.PHONY: all fia lut size test test-first test-second check-guard signoff clean

all: fia

# ---------------------------------------------------------------- comparator

fia: $(FIA)/fia_comparator.spice $(FIA)/fia_comparator.gds

$(FIA)/fia_comparator.spice: $(SIZING) $(TEMPLATE) $(NETLIST)
	$(ODELA) netlist --sizing $(SIZING) --out $(FIA)

# The layout reads the same sizing, and a template change reaches it
# through the netlist.
$(FIA)/fia_comparator.gds $(FIA)/fia_comparator.mag $(FIA)/fia_comparator.lef &: \
		$(SIZING) $(FIA)/fia_comparator.spice $(LAYOUT)
	$(ODELA) layout $(FIA) --sizing $(SIZING)

# The committed copy that signoff compares with the build. It is regenerated
# only on request, never by all.
design/fia_comparator.spice: $(SIZING) $(TEMPLATE) $(NETLIST)
	$(ODELA) netlist --sizing $(SIZING) --out design

# ---------------------------------------------------------------- tables

# The gm/ID tables that the hand model reads. nfet_01v8 is swept for MRN.
# CI asks for tt only, with LUT_CORNERS=tt.
lut:
	$(ODELA) lut $(LUT_DEVICES) --vdd 1.2 --l 0.35,0.5,1.0 --corners $(LUT_CORNERS)

# ---------------------------------------------------------------- sizing

SPEC := specs/comparator.toml

size:
	$(ODELA) size fia-comparator --spec $(SPEC) --trials 0 --seed 7

# The front of doc/sizing.rst, drawn by odela size. Regenerated only on
# request, never by all.
doc/fia_front.png doc/fia_front.csv &: $(SPEC) $(SIZING) odela/size.py odela/model.py
	$(ODELA) size fia-comparator --spec $(SPEC) --trials 0 --seed 7 --out build/size
	cp build/size/front.png doc/fia_front.png
	cp build/size/front.csv doc/fia_front.csv

# ---------------------------------------------------------------- checks

# Two pytest lanes side by side, because each keeps one core busy. The
# second holds the study's tests with the extracted trial and the tran
# step test, which in CI (runs/study_ci.txt) makes the lanes about equal.
SECOND_LANE := tests/test_study.py tests/test_tran_step.py

test:
	$(MAKE) -j2 --output-sync=target test-first test-second

test-first:
	pytest -q --durations=5 $(addprefix --ignore=,$(SECOND_LANE))

test-second:
	pytest -q --durations=5 $(SECOND_LANE)

check-guard: $(FIA)/fia_comparator.gds
	$(PYTHON) -m odela.layout.guard_check $(FIA)/fia_comparator.gds --rules $(GUARD)

signoff:
	signoff run signoff/comparator.toml

clean:
	rm -rf build
