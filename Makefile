# berth-trim-ldo build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD := build

.PHONY: all logic model cards layout extracted picture plots typical crossings mismatch test clean

all: logic model typical

# build the trim logic for d_cosim
logic: $(BUILD)/trim_sar

$(BUILD)/trim_sar: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# compile the Verilog-A model and the pushing module for ngspice
model: $(BUILD)/ldo.osdi $(BUILD)/pushing.osdi

$(BUILD)/%.osdi: model/%.va
	mkdir -p $(BUILD)
	openvaf $< -o $@

# fitted cards of the model at each corner for the logic bench, from the model bench
# signoff sim's status is left to the card writer, which fails when the run wrote no fitted card.
CARD_CORNERS := tt slow_cold fast_hot

cards: model extracted
	for corner in $(CARD_CORNERS); do \
	  signoff sim signoff/ldo.toml model --corner $$corner --out $(BUILD)/cards/$$corner; \
	  $(PYTHON) -m ldo_measure.logic card $$corner $(BUILD)/cards/$$corner || exit 1; \
	done

# draw ldo_core in Magic from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/ldo_core.gds

$(BUILD)/layout/ldo_core.gds: layout/ldo_core.tcl layout/place.tcl layout/extblock.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo_core.tcl < /dev/null
	test -f $@
	$(PYTHON_EXE) layout/extblock.py $@

# Magic's netlist of ldo_core with its fingers joined, which the benches simulate
extracted: $(BUILD)/extracted/ldo_core_merged.spice

$(BUILD)/extracted/ldo_core_merged.spice: $(BUILD)/layout/ldo_core.gds spice/ldo_core.spice spice/ea.spice spice/bias.spice layout/merge_fingers.py layout/extract.toml
	signoff extract layout/extract.toml ldo_core
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/ldo_core.spice $@ spice/ldo_core.spice

# picture of the drawn core for the layout notes
picture: $(BUILD)/layout/ldo_core.gds
	$(PYTHON_EXE) layout/render.py $< doc/ldo_core_layout.png

# datasheet curves from a whole run of signoff/ldo.toml (make test leaves one in build/signoff/ldo), and
# the noise curve from its own run, since signoff run leaves out a bench that no row uses
RUN ?= $(BUILD)/signoff/ldo
NOISE_RUN ?= $(BUILD)/sim_noise
PLOTS ?= doc
plots:
	$(PYTHON) -m ldo_measure.plots $(RUN) --out $(PLOTS) $(foreach curve,load_step model_step start_up psrr loop codes,--only $(curve))
	signoff sim signoff/ldo.toml noise --corner tt,slow_cold,fast_hot -j 3 --out $(NOISE_RUN)
	$(PYTHON) -m ldo_measure.plots $(NOISE_RUN) --out $(PLOTS) --only noise

# run the whole regulator at tt
typical: logic extracted
	signoff sim signoff/ldo.toml regulation quiescent loop loadstep psrr startup trim --corner tt --samples 0

# long sweeps outside CI, at most SWEEP_JOBS simulations at once; each exits non-zero once every run is done
SWEEP_JOBS ?= 2
CROSSINGS := $(BUILD)/crossings
MISMATCH := $(BUILD)/mismatch

# each crossing of doc/crossings.rst with the shortest bench of each block
crossings: extracted
	$(PYTHON) -m ldo_measure.sweeps crossing-config $(CROSSINGS)/crossing.toml
	status=0; \
	signoff sim $(CROSSINGS)/crossing.toml bias codes comparator stress --corner slow_cold_vin_high \
	  -j $(SWEEP_JOBS) --out $(CROSSINGS)/slow_cold_vin_high || status=1; \
	signoff sim $(CROSSINGS)/crossing.toml regulation --corner fast_hot_vin_low --at iload=0,10e-3 \
	  -j $(SWEEP_JOBS) --out $(CROSSINGS)/fast_hot_vin_low || status=1; \
	signoff sim $(CROSSINGS)/crossing.toml bias codes --corner tt,tt_wcs,tt_bcs \
	  -j $(SWEEP_JOBS) --out $(CROSSINGS)/passives || status=1; \
	signoff sim $(CROSSINGS)/crossing.toml vin_ramp --corner tt_vin_high,slow_cold_vin_high,fast_hot \
	  -j $(SWEEP_JOBS) --out $(CROSSINGS)/vin_ramp || status=1; \
	exit $$status

# offset, load shift and comparator offset over 100 samples at tt and 30 at the outer corners
mismatch: extracted
	status=0; \
	signoff sim signoff/ldo.toml offset comparator --corner tt --samples 100 \
	  -j $(SWEEP_JOBS) --out $(MISMATCH)/tt || status=1; \
	signoff sim signoff/ldo.toml offset comparator --corner slow_cold,fast_hot --samples 30 \
	  -j $(SWEEP_JOBS) --out $(MISMATCH)/corners || status=1; \
	$(PYTHON) -m ldo_measure.sweeps mismatch $(MISMATCH)/tt $(MISMATCH)/corners --csv $(MISMATCH)/samples.csv || status=1; \
	exit $$status

test: logic model extracted
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done
	@echo "pending:"; cat signoff/pending

clean:
	rm -rf $(BUILD)
