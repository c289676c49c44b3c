PYTHON ?= python3
BUILD ?= build

.PHONY: views test signoff sizing refresh clean

$(BUILD)/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p $(BUILD) && touch $@

views: $(BUILD)/.installed
	$(PYTHON) -m rangetrim.build $(BUILD)

test: $(BUILD)/.installed
	$(PYTHON) -m pytest -q

signoff: views
	signoff run signoff/dac8.toml

# the switch sizing table, from ngspice runs at every corner
sizing: $(BUILD)/.installed
	$(PYTHON) -m rangetrim.sizing.switch doc/switch_sizing.rst

# copies the built netlists and abstracts over the committed ones
refresh: views
	cp $(BUILD)/spice/*.spice views/spice/
	cp $(BUILD)/lef/*.lef views/lef/

clean:
	rm -rf $(BUILD)
