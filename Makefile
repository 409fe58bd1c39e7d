PYTHON    ?= python3
SIGNOFF   ?= signoff
CELLS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELLS)/spice/sky130_fd_sc_hd.spice
CONFIGS   := $(wildcard signoff/*.toml)

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif

# Yosys's abc can hang where TMPDIR is long.
export TMPDIR := /tmp

.PHONY: all rx build seq units signoff test clean

all: rx

# RECEIVER AT TYPICAL
rx: build
	$(SIGNOFF) sim signoff/weyquad.toml rx --corner tt

# SEQUENCER GATES
build: seq build/ppf.spice

seq: build/seq.spice

# The committed filter netlist must equal this one (signoff's rebuilt check).
build/ppf.spice: scripts/ppf_netlist.py
	@mkdir -p build
	$(PYTHON) $< $@

build/seq.json: rtl/seq.sv
	@mkdir -p build
	yosys -q -l build/seq.yosys.log -p "read_slang rtl/seq.sv; synth -top seq -flatten; \
	  read_liberty -lib $(LIBERTY); \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow*; opt_clean -purge; \
	  setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/CLK; \
	  clkbufmap -buf sky130_fd_sc_hd__clkbuf_2 X:A; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  insbuf -buf sky130_fd_sc_hd__buf_1 A X; splitnets -ports; opt_clean -purge; \
	  tee -q -o build/seq.stat stat -liberty $(LIBERTY); write_json $@"

build/seq.spice: build/seq.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(CELL_SPICE) $@

# TESTS
units:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: build units signoff

clean:
	rm -rf build
