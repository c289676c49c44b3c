# rangetrim

rangetrim is a Python library of typed layout primitives for the SKY130 1.8 V devices, and of the
tiles built from them. Every primitive is a frozen dataclass that checks its parameters against the
kit's design rules when it is made, and writes its SPICE netlist, its layout (klayout.db) and its LEF
abstract. The first tile, rt_dac8, is an 8-bit bit-serial charge-redistribution DAC with a two-stage
Miller buffer, which stimulates a biopotential front end from stored test vectors.

## Setting up and running

On a fresh machine, from the project's root:

    make views    # installs the Python packages, then writes build/gds, build/spice and build/lef
    make test     # installs the Python packages, builds the views, then runs the tests

Both need Python 3.11, `pip` and the machine tools below. `make signoff` builds the views and runs
`signoff run signoff/dac8.toml`; `.ci/run` does all of it, as CI runs it, and prints the wall and core
time of each stage and the Newton iterations and core seconds of every transient run of the tile.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, spicelib, klayout and pytest | the library, the sizing code and the tests (installed by `make`) |
| ngspice | sizing runs and the tests that simulate |
| the sky130A kit under `$PDK_ROOT` | device models and rules |
| `signoff` | the project's sign-off: DRC in Magic and KLayout, LVS in netgen, extraction in Magic, LEF, benches and the specification |

Only a run of `signoff run signoff/dac8.toml` whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on signoff/pending, the list of what is
not built or not met yet.

CI extracts rt_dac8 with wiring capacitance alone (`extraction = "c"` in signoff/dac8.toml) and rt_buffer
with wire resistance too. `make signoff-rc` runs the whole sign-off again with `-D extraction=rc`, outside
CI, beside a run with capacitance alone at the same commit, and writes doc/signoff_rc.rst. A release needs
both runs to pass at one commit.

## Layout of the repository

| path | contents |
|---|---|
| rangetrim/ | the package: tech.py (layers and rules), draw.py, lef.py, route.py (channel routing), rings.py (ring continuity), primitives/, tiles/, cells.py, sizing/ (with the gm/ID tables and the measured ratio bits), benches/, spice.py, stimulus.py (the clock, serial inputs, references and trims that the benches and the sizing code apply to the tile), simulation.py (the transient settings of every deck of the tile and the control) |
| benches/ | the ngspice decks of the signoff benches (loop, slew and window of rt_buffer, ratio, convert, frame and settle of rt_dac8; the settle and supply rows name the figures of the frame bench) |
| views/ | the committed SPICE netlists and LEF abstracts, which signoff compares with the rebuilt ones |
| signoff/ | dac8.toml, the locked specification dac8.limits.toml, and pending |
| tests/ | pytest files, with cases/ for inputs the project writes, fixtures/ for files from elsewhere and faults/ for the planted faults |
| doc/ | the sizing tables, the buffer's input window, the capacitor budget, the conversion run, the linearity after trim, the Monte Carlo, the simulator study, the sign-off with wire resistance, the cells and the design review |

After a change to a generator, `make refresh` copies the rebuilt netlists and abstracts into views/.
`make tables` regenerates the gm/ID tables, `make sizing` the sizing documents, the capacitor budget and
the capacitance of each ratio bit on the extracted array at tt that the tester's program holds
(rangetrim/sizing/tables/ratio_bits.json),
`make window` the window document, `make convert` the conversion run of a few codes on the extracted
tile, `make settle` the settling time of codes 1, 16, 85, 128 and 255 at every corner (doc/dac_settle.rst),
`make linearity` the dac, carry and dac10 benches at every corner (doc/dac_linearity.rst) with the record
at tt that tests/test_dac.py reads (tests/cases/dac_tt.json), and `make mc SAMPLES=200` that many mismatch
samples of the dac bench at tt, one process per core (doc/monte_carlo.rst). `make study` compares transient settings of the extracted tile with a tight reference at tt,
ss_cold and ff_hot, keeps the one with the fewest Newton iterations whose C2 levels, OUT levels and OUT
carry (OUT at word 128 less OUT at word 127) stay within their bounds, writes doc/simulation.rst and prints the kept STEP and OPTIONS, which
rangetrim/simulation.py holds. `make currents` prints the supply current of the bias, the buffer, the
control and the rest of the tile at tt and ff_hot, against their budgets, with the core time of each run.
Each generated document names the commit that made it. `make rings` checks that every guard ring of the
cells in RINGS (rt_switch, rt_buffer and rt_dac8) is one closed loop around their devices, and prints
'ring closed' or 'ring open' for each, and 'inside a closed ring' for each well or substrate tie.
