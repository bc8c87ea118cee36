# ----------------------------------------------------------------------------
# Makefile   Felsa builds and checks
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Trim register
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
CELLS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_NETS := $(CELLS)/spice/sky130_fd_sc_hd.spice

export PDK_ROOT

# recipes read PIPESTATUS
SHELL := /bin/bash

.PHONY: netlist test register-check

netlist: build/trim_register.spice build/trim_register.v

# gate-level netlist for the logic bench
# abc writes its scratch files under TMPDIR
build/trim_register.v: rtl/trim_register.sv
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/yosys.log -p "\
	  read_slang $<; \
	  read_liberty -lib $(LIBERTY); \
	  synth -top trim_register -flatten; \
	  dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; \
	  check -assert; \
	  write_verilog -noattr build/trim_register.v"

# The column's register is the routed one, with the flow's clock tree, hold
# buffers and resized cells. The flow leaves its tap and fill cells, which
# hold no devices, out of 6_final.v. The ports keep the RTL's order.
FLOW_FINAL     := build/flow/results/sky130hd/trim_register/base/6_final
REGISTER_PORTS := trim_clk trim_sdi trim_load trim_rst_n code trim_sdo

build/trim_register_routed.json: $(FLOW_FINAL).v
	TMPDIR=/tmp yosys -q -l build/yosys_routed.log -p "\
	  read_liberty -lib $(LIBERTY); \
	  read_verilog $<; \
	  hierarchy -top trim_register; \
	  check -assert; \
	  write_json $@"

build/trim_register.spice: build/trim_register_routed.json felsa/netlist.py
	python3 -m felsa.netlist $< --top trim_register --ports $(REGISTER_PORTS) \
	  --library $(CELL_NETS) --output $@

test:
	python3 -m pytest -q tests

register-check: build/trim_register.spice
	cd build && ngspice -b ../tests/cases/register_check.sp > register_check.log 2>&1 || { tail -20 register_check.log; exit 1; }
	! grep -iE "^(error|fatal)|error:|warning from" build/register_check.log
	grep -H "register check passed" build/register_check.log

# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------

CONFIG    := signoff/felsa.toml
REVIEW    := review/crossings.toml
CROSSED   := loops dac ctia_stability ctia_linearity column
COLD      := ss_cold,sf_cold,fs_cold,ff_cold_high,sf_cold_high,ss_passive_low
HOT       := ff_hot_low,fs_hot_low,ss_hot,ff_passive_high
DAC_SKEWS := sf_cold,fs_cold,fs_cold_high

.PHONY: setup sequence signoff crossings trim profile

setup:
	bash tools/setup.sh

# the production trim in one transient at tt, offset bolometer Ra = Rb / 1.027
sequence: netlist layout
	signoff sim $(CONFIG) sequence --corner tt

signoff: netlist layout lef
	signoff run signoff/skim_core.toml
	signoff run signoff/ctia.toml
	signoff run signoff/bias_gen.toml
	signoff run signoff/felsa_column.toml
	signoff run $(CONFIG)

# runs and core-minutes by bench and fault, from the last signoff runs
profile:
	python3 tools/run_profile.py build/signoff

# production trim at the slow corner: the model bench runs the trim bench's
# operating points and the block benches on each sample, then the model trims
# 640 columns drawn from the sampled parameters
TRIM_SAMPLES := 40
JOBS         ?= $(shell nproc)

trim: netlist layout
	rm -rf build/trim
	signoff sim $(CONFIG) model --corner ss --samples $(TRIM_SAMPLES) -j $(JOBS) --out build/trim \
	  > build/trim.log 2>&1 || { tail -20 build/trim.log; exit 1; }
	grep -A2 "^model ss" build/trim.log
	python3 tools/trim.py build/trim --samples $(TRIM_SAMPLES)

# crossings at their own temperature, then the trim DAC under mismatch at the
# skewed sections; every figure and verdict is kept, failures too, and the
# target fails if any of the three runs did
crossings: netlist layout
	mkdir -p build/crossings
	status=0; \
	signoff sim $(REVIEW) $(CROSSED) --corner $(COLD) --at temp=-20 --samples 0 -j 4 \
	  --out build/crossings/cold 2>&1 | tee build/crossings/cold.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	signoff sim $(REVIEW) $(CROSSED) --corner $(HOT) --at temp=80 --samples 0 -j 4 \
	  --out build/crossings/hot 2>&1 | tee build/crossings/hot.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	signoff sim $(REVIEW) dac --corner $(DAC_SKEWS) --at temp=-20 --samples 20 -j 4 \
	  --out build/crossings/dac_mismatch 2>&1 | tee build/crossings/dac_mismatch.log; \
	[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
STACKED    := skim_core ctia bias_gen
DRAWN      := $(STACKED) felsa_column

.PHONY: layout lef extract layout-plot

layout: $(DRAWN:%=build/layout/%.gds)

# One folder a block, for Magic's generated cells. Magic exits 0 after a Tcl
# error, so the GDS written last is the proof of a whole run.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "layout: no GDS for $*"; exit 1; }
	cp build/layout/$*/$*.gds $@

# The column stacks the drawn blocks on the routed register, so the flow runs
# first wherever its GDS is missing or stale.
build/layout/felsa_column.gds: $(STACKED:%=build/layout/%.gds) $(FLOW_FINAL).gds

# LEF abstracts, read back from each block's GDS
lef: $(DRAWN:%=build/lef/%.lef)

# the ports, in order, from the block's .subckt line
ports = $(shell awk '$$1 == ".subckt" && $$2 == "$(1)" {on = 1; $$1 = $$2 = ""; print; next} \
                    on && $$1 == "+" {$$1 = ""; print; next} {on = 0}' cells/$(1).spice)

build/lef/%.lef: build/layout/%.gds layout/lef.tcl cells/%.spice
	mkdir -p build/lef/$*
	cd build/lef/$* && CELL=$* PORTS="$(call ports,$*)" magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/lef.tcl \
	  < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s build/lef/$*/$*.lef || { tail -20 build/lef/$*/magic.log; echo "lef: none written for $*"; exit 1; }
	cp build/lef/$*/$*.lef $@
	awk '$$1 == "SIZE" {seen = 1; print "lef: $* is " $$2 " um wide"; \
	  if ($$2 > 34) {print "lef: $* is wider than the 34 um column"; exit 1}} \
	  END {if (!seen) {print "lef: $* has no SIZE"; exit 1}}' $@ || { rm -f $@; exit 1; }

extract: layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

layout-plot: layout
	$(PYTHON_EXE) tools/layout_plot.py build/layout/skim_core.gds skim_core doc/plots/layout.png \
	  --turn --size 1800
	$(PYTHON_EXE) tools/layout_plot.py build/layout/skim_core.gds skim_core doc/plots/layout_devices.png \
	  --turn --size 1800 --hide capm met3 via3 met4 via4 met5
	$(PYTHON_EXE) tools/layout_plot.py build/layout/ctia.gds ctia doc/plots/layout_ctia.png
	$(PYTHON_EXE) tools/layout_plot.py build/layout/ctia.gds ctia doc/plots/layout_ctia_devices.png \
	  --hide capm met3 via3 met4 via4 met5
	$(PYTHON_EXE) tools/layout_plot.py build/layout/bias_gen.gds bias_gen doc/plots/layout_bias_gen.png
	$(PYTHON_EXE) tools/layout_plot.py build/layout/felsa_column.gds felsa_column doc/plots/layout_column.png \
	  --turn --size 1800

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

.PHONY: flow

# the trim register through the stock ORFS flow, slow and fast corners
build/flow/timing.rpt $(FLOW_FINAL).v $(FLOW_FINAL).gds &: rtl/trim_register.sv $(wildcard flow/*)
	bash flow/run.sh build/flow

flow: build/flow/timing.rpt
	grep -h "^slack" build/flow/timing.rpt
