PYTHON ?= python3
BUILD := build

.PHONY: all lock sequencer trigger-pulse channel test pytest signoff pending clean tolerance crossings inl-mismatch startup write-buffer-runs merged bench-cpu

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
channel: sequencer merged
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

# the drawn read amplifier (read_amp_core and read_amp_reset) for signoff/read_amp.toml, and its picture in doc/
.PHONY: layout-read-amp read-amp-picture read-amp-runs

layout-read-amp:
	mkdir -p $(BUILD)/gds
	$(KLAYOUT_PYTHON) layout/read_amp.py $(BUILD)/gds

read-amp-picture: layout-read-amp
	klayout -zz -nc -rx -r layout/read_amp.py -rd gds=$(BUILD)/gds -rd png=doc/read_amp.png

# the read amplifier's own runs outside CI, on its drawn cells: one read's settling, and the gain and
# loop benches at the crossings of the specification's ranges (benches/read_amp_runs.toml)
READ_AMP_RUNS ?= read_amp_read:tt read_amp_read:ff_hot \
  read_amp_gain:ss_cold read_amp_gain:ff_hot_low read_amp_gain:ss_bcs read_amp_gain:ff_wcs \
  read_amp_loop:ss_cold read_amp_loop:ff_hot_low read_amp_loop:ss_bcs read_amp_loop:ff_wcs

read-amp-runs: layout-read-amp
	mkdir -p $(BUILD)/read_amp_runs
	status=0; : > $(BUILD)/read_amp_runs/figures.txt; \
	for run in $(READ_AMP_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  signoff sim benches/read_amp_runs.toml $$bench --corner $$corner -j 1 \
	    --out $(BUILD)/read_amp_runs/$$bench-$$corner >> $(BUILD)/read_amp_runs/figures.txt 2>&1 || status=1; \
	done; cat $(BUILD)/read_amp_runs/figures.txt; exit $$status

# each accuracy bench at its worst corner, at the configuration's tolerances and at reltol 1e-4;
# the figures go to build/tolerance/ and the README records them
TOLERANCE_RUNS ?= inl:ff_hot pedestal:ff_hot step:ff_hot droop:ff_hot reread:ss_cold

tolerance: sequencer merged
	mkdir -p $(BUILD)/tolerance
	sed 's/reltol=1e-3/reltol=1e-4/' signoff/cairn.toml > $(BUILD)/tolerance/fine.toml
	status=0; : > $(BUILD)/tolerance/figures.txt; \
	for run in $(TOLERANCE_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; at=""; \
	  case $$bench in droop) at="--at temp=125";; esac; \
	  for config in signoff/cairn.toml $(BUILD)/tolerance/fine.toml; do \
	    signoff sim $$config $$bench --corner $$corner $$at -j 1 --out $(BUILD)/tolerance/$$bench-$$(basename $$config .toml) \
	      >> $(BUILD)/tolerance/figures.txt 2>&1 || status=1; \
	  done; \
	done; cat $(BUILD)/tolerance/figures.txt; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, once, outside CI:
# slow and cold at 3.0 V is the corner ss_cold, fast and hot at low supply is ff_hot at 3.0 V, and
# the passives are taken against the transistors in two corners of this target's own
CROSSING_BENCHES ?= write_buffer_loop ref_buffer_loop read_amp_loop read_amp_gain write_path write_timing

crossings: sequencer merged
	mkdir -p $(BUILD)/crossings
	{ cat signoff/cairn.toml; \
	  printf '\n[[corner]]\nname = "ss_passives_fast"\nprocess = "ss"\nvdd = 3.0\ntemp = -40\nres = "bcs"\ncap = "bcs"\nhbt = "bcs"\nparams = { vdd_logic = 1.08 }\n'; \
	  printf '\n[[corner]]\nname = "ff_passives_slow"\nprocess = "ff"\nvdd = 3.6\ntemp = 125\nres = "wcs"\ncap = "wcs"\nhbt = "wcs"\nparams = { vdd_logic = 1.32 }\n'; \
	} > $(BUILD)/crossings/cairn.toml
	status=0; : > $(BUILD)/crossings/figures.txt; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in "ss_cold" "ff_hot --at vdd=3.0" "ss_passives_fast" "ff_passives_slow"; do \
	    signoff sim $(BUILD)/crossings/cairn.toml $$bench --corner $$corner -j 1 \
	      --out $(BUILD)/crossings/$$bench-$${corner%% *} >> $(BUILD)/crossings/figures.txt 2>&1 || status=1; \
	  done; \
	done; cat $(BUILD)/crossings/figures.txt; exit $$status

# the select path's own benches, once, outside CI: the largest |Vgs|, |Vgd| and |Vds| of its devices
# at 3.6 V, and the reset switch's lead over the bottom switch at the start of a read, every corner
.PHONY: select-path

select-path: merged
	mkdir -p $(BUILD)/select_path
	{ cat signoff/cairn.toml; \
	  printf '\n[[bench]]\nname = "select_voltages"\ndeck = "benches/select_voltages.sp"\n'; \
	} > $(BUILD)/select_path/cairn.toml
	status=0; : > $(BUILD)/select_path/figures.txt; \
	for corner in sf_cold ff_hot; do \
	  signoff sim $(BUILD)/select_path/cairn.toml select_voltages --corner $$corner -j 1 \
	    --out $(BUILD)/select_path/voltages-$$corner >> $(BUILD)/select_path/figures.txt 2>&1 || status=1; \
	done; \
	for corner in tt ss_cold ff_hot sf_cold fs_hot; do \
	  signoff sim $(BUILD)/select_path/cairn.toml select_read --corner $$corner -j 1 \
	    --out $(BUILD)/select_path/read-$$corner >> $(BUILD)/select_path/figures.txt 2>&1 || status=1; \
	done; cat $(BUILD)/select_path/figures.txt; exit $$status

# the largest |Vgs|, |Vgd| and |Vds| of every block's devices at 3.6 V through a short write and read,
# once, outside CI; each figure's device and instant are in the post script's lines after the figures
.PHONY: device-voltages

device-voltages: sequencer merged
	mkdir -p $(BUILD)/device_voltages
	{ cat signoff/cairn.toml; \
	  printf '\n[[bench]]\nname = "device_voltages"\ndeck = "benches/device_voltages.sp"\npost = "python3 -m measure.voltages"\n'; \
	} > $(BUILD)/device_voltages/cairn.toml
	status=0; : > $(BUILD)/device_voltages/figures.txt; \
	for corner in sf_cold ff_hot; do \
	  signoff sim $(BUILD)/device_voltages/cairn.toml device_voltages --corner $$corner -j 1 \
	    --out $(BUILD)/device_voltages/$$corner >> $(BUILD)/device_voltages/figures.txt 2>&1 || status=1; \
	  cat $(BUILD)/device_voltages/$$corner/spec/device_voltages/$$corner/post.log >> $(BUILD)/device_voltages/figures.txt || status=1; \
	done; cat $(BUILD)/device_voltages/figures.txt; exit $$status

# the write buffer's block benches, outside CI: its bandwidth, slew and gain, the write line's
# settling after a cell closes on a 1.8 V step, and the offsets at both ends of the range with the
# step where the pairs hand over, at every corner and under 30 mismatch seeds at tt
write-buffer-runs: sequencer merged
	mkdir -p $(BUILD)/write_buffer_runs
	{ cat signoff/cairn.toml; \
	  printf '\n[[bench]]\nname = "write_line_settle"\ndeck = "benches/write_line_settle.sp"\n'; \
	  printf '\n[[bench]]\nname = "write_buffer_offset"\ndeck = "benches/write_buffer_offset.sp"\n'; \
	} > $(BUILD)/write_buffer_runs/cairn.toml
	status=0; : > $(BUILD)/write_buffer_runs/figures.txt; \
	for bench in write_buffer_ac write_line_settle write_buffer_offset; do \
	  for corner in tt ss_cold ff_hot sf_cold fs_hot; do \
	    signoff sim $(BUILD)/write_buffer_runs/cairn.toml $$bench --corner $$corner -j 1 \
	      --out $(BUILD)/write_buffer_runs/$$bench-$$corner >> $(BUILD)/write_buffer_runs/figures.txt 2>&1 || status=1; \
	  done; \
	done; \
	signoff sim $(BUILD)/write_buffer_runs/cairn.toml write_buffer_offset --corner tt --samples 30 -j 1 \
	  --out $(BUILD)/write_buffer_runs/write_buffer_offset-tt-mismatch >> $(BUILD)/write_buffer_runs/figures.txt 2>&1 || status=1; \
	cat $(BUILD)/write_buffer_runs/figures.txt; exit $$status

# the time from power-up to valid writes, with each supply first, from 0 V in 100 ns, at tt, ss_cold
# and ff_hot, outside CI; SIM_JOBS runs the two orders of a corner side by side
startup: sequencer merged
	mkdir -p $(BUILD)/startup
	{ cat signoff/cairn.toml; \
	  printf '\n[[bench]]\nname = "startup"\ndeck = "benches/startup.sp"\npost = "python3 -m measure.startup"\n'; \
	} > $(BUILD)/startup/cairn.toml
	status=0; : > $(BUILD)/startup/figures.txt; \
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(BUILD)/startup/cairn.toml startup --corner $$corner --at vdd_first=1,0 -j $(SIM_JOBS) \
	    --out $(BUILD)/startup/$$corner >> $(BUILD)/startup/figures.txt 2>&1 || status=1; \
	done; cat $(BUILD)/startup/figures.txt; exit $$status

# INL under five mismatch seeds at the typical corner and both extremes, outside CI; SIM_JOBS runs
# the seeds of a corner side by side
SIM_JOBS ?= 1

inl-mismatch: sequencer merged
	mkdir -p $(BUILD)/inl_mismatch
	status=0; : > $(BUILD)/inl_mismatch/figures.txt; \
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/cairn.toml inl --corner $$corner --samples 5 -j $(SIM_JOBS) \
	    --out $(BUILD)/inl_mismatch/$$corner >> $(BUILD)/inl_mismatch/figures.txt 2>&1 || status=1; \
	done; cat $(BUILD)/inl_mismatch/figures.txt; exit $$status

# the CPU time of every bench at tt, one at a time, for the README's bench table; droop runs at 125 C
# as its row does, and the pedestal bench once without mismatch, which costs what one of its seeds does
CPU_BENCHES ?= cairn:channel cairn:inl cairn:pedestal cairn:step cairn:droop cairn:reread cairn:power \
  cairn:noise cairn:write_buffer_loop cairn:ref_buffer_loop cairn:read_amp_loop cairn:write_buffer_ac \
  cairn:ref_buffer_settle cairn:read_amp_gain cairn:write_timing cairn:write_path cairn:select_read \
  cairn:trigger column:column_hold read_amp:read_amp_loop read_amp:read_amp_regulator_loop

bench-cpu: sequencer merged
	mkdir -p $(BUILD)/bench_cpu
	status=0; : > $(BUILD)/bench_cpu/times.txt; \
	for run in $(CPU_BENCHES); do \
	  config=$${run%%:*}; bench=$${run##*:}; options=""; \
	  case $$bench in droop) options="--at temp=125";; pedestal) options="--samples 0";; esac; \
	  /usr/bin/time -f "$$config $$bench user %U s, system %S s, wall %e s" -a -o $(BUILD)/bench_cpu/times.txt \
	    signoff sim signoff/$$config.toml $$bench --corner tt $$options -j 1 --out $(BUILD)/bench_cpu/$$config-$$bench \
	    > $(BUILD)/bench_cpu/$$config-$$bench.log 2>&1 || { status=1; echo "$$config $$bench failed" >> $(BUILD)/bench_cpu/times.txt; }; \
	done; cat $(BUILD)/bench_cpu/times.txt; exit $$status

# the drawn blocks' extracted netlists with their parallel fingers merged, which signoff/cairn.toml simulates
merged: layout-column layout-read-amp
	signoff extract signoff/column.toml column --to $(BUILD)/magic
	signoff extract signoff/read_amp.toml read_amp_core read_amp_reset --to $(BUILD)/magic
	for cell in column read_amp_core read_amp_reset; do \
	  $(PYTHON) layout/merge.py $(BUILD)/magic/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
	done

# every configuration, then the open items whatever the verdict
signoff: sequencer merged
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
