PYTHON ?= python3
BUILD ?= build

.PHONY: views test signoff signoff-rc sizing tables window rings convert settle linearity mc study currents refresh clean

$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p $(BUILD) && touch $@

views: $(BUILD)/.installed
	$(PYTHON) -m rangetrim.build $(BUILD)

# the tests read the built views, so they are built first
test: views
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/dac8.toml

# the whole sign-off with wire resistance in rt_dac8, outside CI, beside a run with capacitance alone at the same
# commit; about 7 core-hours
RC_CORES ?= 8
signoff-rc: views
	$(PYTHON) -m rangetrim.benches.signoff_rc doc/signoff_rc.rst --cores $(RC_CORES)

# the switch and buffer sizing tables, from ngspice runs and the gm/id tables at every corner, the ratio bits that
# the tester's program holds, and the capacitor budget
sizing: views
	$(PYTHON) -m rangetrim.sizing.switch doc/switch_sizing.rst
	$(PYTHON) -m rangetrim.sizing.buffer doc/buffer_sizing.rst
	$(PYTHON) -m rangetrim.sizing.trims rangetrim/sizing/tables/ratio_bits.json
	$(PYTHON) -m rangetrim.sizing.dac doc/dac_sizing.rst

# gm/id tables of nfet_01v8 and pfet_01v8, from ngspice sweeps at every process and temperature
tables: $(BUILD)/.installed
	$(PYTHON) -m rangetrim.sizing.gmid rangetrim/sizing/tables

# the follower's input window on the extracted buffer, at tt, sf_cold and fs_hot
window: views
	$(PYTHON) -m rangetrim.benches.window doc/buffer_window.rst

# codes 0, 1, 127, 128 and 255 at tt on the extracted tile
convert: views
	$(PYTHON) -m rangetrim.benches.convert doc/dac_conversion.rst

# codes 1, 16, 85, 128 and 255, each after a frame of code 0, at every corner on the extracted tile
settle: views
	$(PYTHON) -m rangetrim.benches.settle doc/dac_settle.rst

# the dac, carry and dac10 benches at every corner on the extracted tile, and the tt record that the tests read
linearity: views
	$(PYTHON) -m rangetrim.benches.dac_report doc/dac_linearity.rst

# more mismatch samples of the dac bench at tt than CI runs, one process per core; SAMPLES=200 by default
SAMPLES ?= 200
mc: views
	$(PYTHON) -m rangetrim.benches.monte_carlo $(SAMPLES) doc/monte_carlo.rst

# transient settings of the extracted tile against a tight reference at tt, ss_cold and ff_hot
study: views
	$(PYTHON) -m rangetrim.benches.study doc/simulation.rst

# supply current of the bias, the buffer, the control and the rest of the tile at tt and ff_hot
currents: views
	$(PYTHON) -m rangetrim.benches.currents

# guard-ring continuity of the built cells that hold devices
RINGS ?= rt_switch rt_buffer rt_dac8
rings: views
	$(PYTHON) -m rangetrim.rings $(RINGS:%=$(BUILD)/gds/%.gds)

# copies the built netlists and abstracts over the committed ones
refresh: views
	cp $(BUILD)/spice/*.spice views/spice/
	cp $(BUILD)/lef/*.lef views/lef/

clean:
	rm -rf $(BUILD)
