# berth-trim-ldo build and checks

PYTHON ?= python3
BUILD := build

.PHONY: all logic typical test clean

all: logic typical

# build the trim logic for d_cosim
logic: $(BUILD)/trim_sar

$(BUILD)/trim_sar: rtl/trim_sar_cosim.sv rtl/trim_sar.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# run the whole regulator at tt
typical: logic
	signoff sim signoff/ldo.toml regulation quiescent loop loadstep psrr startup trim --corner tt --samples 0

test: logic
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/corners.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done
	@echo "pending:"; cat signoff/pending

clean:
	rm -rf $(BUILD)
