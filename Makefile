PYTHON    ?= python3
# The layout script needs the klayout module: the tools' own Python has it.
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
SIGNOFF   ?= signoff
CELLS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELLS)/spice/sky130_fd_sc_hd.spice
CONFIGS   := $(wildcard signoff/*.toml)

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif

# SWEEPS
SWEEPS           ?= $(PYTHON) -m weyquad.sweeps --signoff $(SIGNOFF) -j $(SWEEP_JOBS)
SWEEP_JOBS       ?= 3
CROSSINGS        ?= slow_cold_rc_typ fast_1v62_hot_rc_typ fast_cold_rc_low slow_cold_rc_low \
                    slow_hot_rc_low fast_cold_rc_high fast_hot_rc_high
CROSSING_BLOCKS  ?= lna lolevel mixer ifamp loops
CROSSING_RX      ?= rx
CROSSING_FRF     ?= 2.40e9,2.48e9
CROSSING_FILTER  ?= ppf
LO_DBM           ?= 5 6 7 8 9 10 11
# slow_hot: the slow corner with the smaller switch-gate LO amplitude and the lower gain.
LO_CORNERS       ?= tt slow_hot
LO_FRF           ?= 2.44e9
MISMATCH_SAMPLES ?= 50
# slow_hot: the least image-rejection margin of the locked corners.
MISMATCH_CORNER  ?= slow_hot
MISMATCH_SEED    ?= 0
MISMATCH_FRF     ?= 2.44e9
COMPRESSION_CORNERS ?= tt slow_cold fast_hot
COMPRESSION_DBM  ?= -50 -45 -40 -35 -30 -25 -20 -15 -10
# The lowest channel, to the CH outputs at the 2 MHz channel IF
COMPRESSION_CH_FRF ?= 2.402e9
WAKE_LO_SAMPLES  ?= 8
# Each run is a 4 us receiver transient with the LO running, so at most two at a time.
WAKE_LO_JOBS     ?= 2
IMAGE_CORNERS    ?= tt slow_hot fast_hot
IMAGE_SAMPLES    ?= 8
# slow_hot: the least image-rejection margin of the locked corners.
IMAGE_SAMPLE_CORNER ?= slow_hot
# Each run is a 3.25 us receiver transient, so at most two at a time.
IMAGE_JOBS       ?= 2
CHF_CORNERS      ?= tt slow_cold slow_hot fast_hot
empty            :=
comma            := ,
space            := $(empty) $(empty)

# DATASHEET
VALUES_DIR       ?= build/signoff
CURVES           ?= $(PYTHON) -m weyquad.curves --signoff $(SIGNOFF) -j $(CURVE_JOBS)
CURVE_JOBS       ?= 2
PAD_CAPACITANCE  ?= 0 50e-15 100e-15 150e-15 200e-15 250e-15 300e-15
PLOTS            ?= $(PYTHON) scripts/plots.py

# A layout whose wires break the 1 % resistance rule must not stay behind as built.
.DELETE_ON_ERROR:

# Yosys's abc can hang where TMPDIR is long.
export TMPDIR := /tmp

.PHONY: all rx build seq layout layout-png units signoff test clean crossings lo-sweep mismatch flow \
        wake-lo datasheet gain-irr lna-curves pad-s11 wake-trace plots plot-gain-irr plot-lna plot-wake plot-lo-sweep \
        compression plot-compression image-filtered chf-response plot-chf

all: rx

# RECEIVER AT TYPICAL
rx: build
	$(SIGNOFF) sim signoff/weyquad.toml rx --corner tt

# SEQUENCER GATES
build: seq layout

seq: build/seq.spice

# FILTER LAYOUT
layout: build/gds/ppf.gds

build/gds/ppf.gds: layout/ppf.py
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/ppf.py $@

# The committed picture of the array, for the README and the datasheet.
layout-png: layout/ppf.py
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/ppf.py build/gds/ppf.gds --png doc/ppf_layout.png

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

# SEQUENCER FLOW
# The stock OpenROAD flow on the sequencer, in build/flow, as the seq_flow bench runs it.
flow:
	$(PYTHON) -m weyquad.seqflow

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

# SWEEPS OUTSIDE SIGN-OFF
crossings:
	$(SWEEPS) --out build/sweeps/crossings --doc doc/crossings.rst crossings --corners $(CROSSINGS) \
	  --blocks $(CROSSING_BLOCKS) --receiver $(CROSSING_RX) --frf $(CROSSING_FRF) --filter $(CROSSING_FILTER)

lo-sweep:
	$(SWEEPS) --out build/sweeps/lo_sweep --doc doc/lo_sweep.rst lo-sweep --corners $(LO_CORNERS) \
	  --dbm $(LO_DBM) --frf $(LO_FRF)

mismatch:
	$(SWEEPS) --out build/sweeps/mismatch --doc doc/mismatch.rst mismatch --corners tt $(MISMATCH_CORNER) \
	  --samples $(MISMATCH_SAMPLES) --seed $(MISMATCH_SEED) --frf $(MISMATCH_FRF)

# Both gain modes against input level, and the switch point that follows
compression: build
	$(PYTHON) -m weyquad.compression --signoff $(SIGNOFF) -j $(SWEEP_JOBS) --out build/sweeps/compression \
	  --doc doc/compression.rst --corners $(COMPRESSION_CORNERS) --dbm $(COMPRESSION_DBM) --ch-frf $(COMPRESSION_CH_FRF)

# The whole receiver's image rejection at the CH outputs, each corner at its model CHF_TUNE code
image-filtered: build
	$(PYTHON) -m weyquad.image_filtered --signoff $(SIGNOFF) -j $(IMAGE_JOBS) --out build/sweeps/image_filtered \
	  --doc doc/image_filtered.rst --corners $(IMAGE_CORNERS) --samples $(IMAGE_SAMPLES) \
	  --sample-corner $(IMAGE_SAMPLE_CORNER) --seed $(MISMATCH_SEED)

# The wake bench with the LO started at EN's rise
wake-lo: build
	$(PYTHON) -m weyquad.sweeps --signoff $(SIGNOFF) -j $(WAKE_LO_JOBS) --out build/sweeps/wake_lo --doc doc/wake_lo.rst \
	  wake-lo --corner tt --samples $(WAKE_LO_SAMPLES) --seed $(MISMATCH_SEED)

# DATASHEET
# The row table comes from the values.csv that signoff run leaves for each configuration.
datasheet:
	$(PYTHON) -m weyquad.datasheet signoff/weyquad.toml signoff/ppf.toml --values $(VALUES_DIR) \
	  --out doc/datasheet_rows.rst

gain-irr: build
	$(CURVES) --out build/sweeps/gain_irr --doc doc/gain_irr.rst gain-irr

lna-curves: build
	$(CURVES) --out build/sweeps/lna_curves --doc doc/lna_curves.rst lna-curves

pad-s11: build
	$(CURVES) --out build/sweeps/pad_s11 --doc doc/pad_s11.rst pad-s11 --cpad $(PAD_CAPACITANCE)

wake-trace: build
	$(CURVES) --out build/sweeps/wake_trace --doc doc/wake_trace.rst wake-trace

# The model's channel filter at each corner with the code that the factory rule gives there
chf-response: build
	$(SIGNOFF) sim sweeps/weyquad.toml chf_code --corner $(subst $(space),$(comma),$(strip $(CHF_CORNERS))) \
	  --samples 0 -j $(CURVE_JOBS) --out build/sweeps/chf_response

# PLOTS
# These read the records that the targets above and make lo-sweep leave in build/sweeps.
plots: plot-gain-irr plot-lna plot-wake plot-lo-sweep plot-compression plot-chf

plot-gain-irr:
	$(PLOTS) gain-irr build/sweeps/gain_irr doc/plot_gain_irr.png

plot-lna:
	$(PLOTS) lna build/sweeps/lna_curves doc/plot_lna.png

plot-wake:
	$(PLOTS) wake build/sweeps/wake_trace doc/plot_wake.png

plot-lo-sweep:
	$(PLOTS) lo-sweep build/sweeps/lo_sweep doc/plot_lo_sweep.png

plot-compression:
	$(PLOTS) compression build/sweeps/compression doc/plot_compression.png

plot-chf:
	$(PLOTS) chf build/sweeps/chf_response doc/plot_chf.png

clean:
	rm -rf build
