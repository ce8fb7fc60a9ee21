PYTHON ?= python3
BUILD := build

.PHONY: all lock sequencer trigger-pulse channel test pytest signoff pending clean

all: sequencer

# the locked limits, copied from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .

sequencer: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: rtl/sequencer.sv tb/sequencer_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

$(BUILD)/trigger_pulse.vvp: rtl/sequencer.sv tb/trigger_pulse_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# sub-clock brown-out trips at several phases
trigger-pulse: $(BUILD)/trigger_pulse.vvp
	vvp -n $<

# the whole channel at typical, and the frozen record read back
channel: sequencer
	signoff sim signoff/cairn.toml channel --corner tt
	$(PYTHON) -m measure.show build/signoff/cairn.sim.channel/spec/channel/tt/record.txt

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn column for signoff/column.toml, and its picture in doc/
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout-column column-picture

layout-column:
	mkdir -p $(BUILD)/gds
	$(KLAYOUT_PYTHON) layout/column.py $(BUILD)/gds/column.gds

column-picture: layout-column
	klayout -zz -nc -rx -r layout/column.py -rd gds=$(BUILD)/gds/column.gds -rd png=doc/column.png

# every configuration, then the open items whatever the verdict
signoff: sequencer
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending || status=1; \
	exit $$status

pending:
	@cat signoff/pending

test: pytest signoff

clean:
	rm -rf $(BUILD)
