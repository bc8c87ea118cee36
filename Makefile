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

.PHONY: netlist test register-check

netlist: build/trim_register.spice

# abc writes its scratch files under TMPDIR
build/trim_register.json: rtl/trim_register.sv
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
	  write_json $@"

build/trim_register.spice: build/trim_register.json felsa/netlist.py
	python3 -m felsa.netlist $< --top trim_register --library $(CELL_NETS) --output $@

test:
	python3 -m pytest -q tests

register-check: build/trim_register.spice
	cd build && ngspice -b ../tests/cases/register_check.sp > register_check.log 2>&1 || { tail -20 register_check.log; exit 1; }
	! grep -iE "^(error|fatal)|error:|warning from" build/register_check.log
	grep -H "register check passed" build/register_check.log

# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------

CONFIG  := signoff/felsa.toml
REVIEW  := review/crossings.toml
REVIEWS := loops dac ctia_stability ctia_linearity

.PHONY: setup sequence signoff review

setup:
	bash tools/setup.sh

# the production trim in one transient at tt, offset bolometer Ra = Rb / 1.027
sequence: netlist
	signoff sim $(CONFIG) sequence --corner tt

signoff: netlist
	signoff run $(CONFIG)

# design-review benches once at tt and at the sf crossing, failures recorded too
review: netlist
	mkdir -p build/review
	for bench in $(REVIEWS); do \
	  signoff sim $(REVIEW) $$bench --corner tt --at temp=-20 > build/review/$$bench.tt.log 2>&1; \
	  signoff sim $(REVIEW) $$bench --corner sf_cold --at temp=-20 > build/review/$$bench.sf_cold.log 2>&1; \
	  grep -h "^$$bench " build/review/$$bench.tt.log build/review/$$bench.sf_cold.log; \
	done
