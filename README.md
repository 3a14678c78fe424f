# gable-bias

gable-bias sizes MOSFET circuits from the all-region (UICM/ACM) model and inversion levels. It is proved on the threshold-voltage extractor of a wireless MOSFET dosimeter on SKY130 (sky130A, models `libs.tech/combined/sky130.lib.spice`): the tool extracts VTH, ISH and n of each device by the gm/ID method in ngspice, sizes the self-biased current source, its mode switches and the clock that orders them, calibrates them against the kit, writes W and L into their xschem schematics and writes its predictions. xschem netlists the schematics into the LVS schematics, the layouts are drawn in Magic from those netlists, and the cells are signed off after extraction.

## Set-up and use

Two commands do everything on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | makes the Python venv, sizes and calibrates the cells, writes W and L into copies of the drawings and the predictions under build/views, netlists the drawings and the testbenches with xschem, runs `gable-bias check`, draws the layouts in Magic and runs the whole sign-off |
| `make test` | makes the venv and runs the tests (pytest) |

On two cores, from a clean clone, `make test` takes about 9 minutes and `make` after it about 16, of which the sign-off was about 14 before the soa bench. With the soa bench the sign-off took 1042 s at commit 47abe84 (CI time). `make` reads the predictions' batches that `make test` left in build/. A clean-clone CI job, which runs both, took 1567 s at commit 99f750c. The tool's commands print a line a step with its count and the time so far. Cold on two cores they take:

| command | time | ngspice processes |
|---|---|---|
| `gable-bias size` | 106 s | 32 |
| `gable-bias predict` | 101 s | 24 |
| `gable-bias check` | 29 s | 10 |

Every command uses one worker, with one ngspice thread, for each core it may run on (its CPU affinity), and Ctrl-C ends it within seconds with one line and writes nothing. The figures and their runs are in "CI time".

`make views` copies the rebuilt sizing, drawings, netlists, schematic figures and predictions over the committed ones after a change of the design file. `.ci/run` is the CI job: it installs what it uses, runs `make test`, then `make`, and prints signoff/pending.

Tools the project needs, on PATH: `signoff` (the sign-off command installed on the machine, read `signoff help`), ngspice 45, xschem 3.4, Magic 8.3, netgen, KLayout, GNU make 4.3 or newer, Python 3.12 or newer, and the kit sky130A under `$PDK_ROOT`. The Python packages (numpy, scipy, sympy, pandas, spicelib, pytest) come from PyPI into `.venv`. matplotlib is left out of them until a datasheet draws its figures with it.

The venv is made with the first of `python3.13`, `python3.12` and `python3` on PATH that runs and reports Python 3.12 or newer, the floor of the pinned numpy and scipy. A pyenv shim that is on PATH but whose version is not installed for the current pyenv setting fails to run, so it is passed over. `VENV_PYTHON`, on the command line or in the environment, names the interpreter instead and is held to the same floor. When nothing new enough is found, `make` stops with one line that names the version it found (for example `need Python 3.12 or newer; python3 is 3.11.7`). `make python-version` prints the choice.

The tool caches the simulations it reuses under build/:

| folder | contents |
|---|---|
| build/gmid | the gm/ID sweeps |
| build/noise | the flicker-noise runs |
| build/crossings | the ideal-sink crossings |
| build/clocked | the clocked runs of the top cell, one folder of raw files for each deck |

Each file holds one corner's batch of runs under a hash of the batch's whole deck, so a command that builds the same batches reads back exactly the figures it would simulate, and a change of any model path, size, supply or step misses the cache. A clocked run is kept under a hash of its deck with the text of every file it includes (the kit's header and the extracted netlist), so two benches that write the same deck at one point share one run. `make clean` removes build/ with these caches, the rebuilt views and the layouts. The venv is kept.

Sign-off is `signoff run signoff/vth_extractor.toml`. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of what is not yet built or met.

## The tool

```
gable-bias extract --device sky130_fd_pr__pfet_g5v0d10v5 --w 10 --l 10 --corner tt --temp 27
gable-bias extract --device sky130_fd_pr__pfet_g5v0d10v5 --w 10 --l 10 --delvto -0.4   # a dosed sensor
gable-bias size design/vth_extractor.toml       # W/L of every transistor, calibration k
gable-bias netlist design/vth_extractor.toml    # W and L into xschem/*.sch, and the tool's own netlists in tool/
gable-bias schematic xschem/sbcs.sch --into build/views/cells    # xschem's netlist, the LVS schematic
gable-bias schematic xschem/benches/line.sch --deck --into build/benches    # a testbench deck
gable-bias schematic xschem/sbcs.sch --svg --into doc/figures    # the schematic as SVG
gable-bias predict design/vth_extractor.toml    # predictions/vth_extractor.csv, .headroom.csv, .switches.csv and .clock.csv
gable-bias check design/vth_extractor.toml      # the as-drawn sizes solved by the UICM and by ideal-sink runs
```

## Layout of the repository

| folder | contents |
|---|---|
| gable_bias/ | the tool |
| design/ | the design file and the generated sizing |
| xschem/ | the schematics and symbols of sbcs, modes, clock and vth_extractor, the testbenches in xschem/benches, and the start-up file xschemrc |
| cells/ | the netlists that xschem writes of the schematics (the LVS schematics), committed copies |
| layout/ | Magic Tcl: the layout library lib.tcl and one short script for each cell |
| benches/ | the post step loop_post.py of the line and noise testbenches, the command benches vo, startup, track and mob on sbcs, phase and soa on the top cell and clock on the clock cell (with clock_figure.py, which draws its timing diagram), and the modules they share: cellnet.py for netlists and ngspice runs, soa.py for device safety, and clocked.py, which writes and runs the clocked deck of the top cell |
| predictions/ | generated predictions |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | the datasheets of sbcs (sbcs.md), of the mode switches and top cell (modes.md) and of the clock (clock.md), with the figures in doc/figures, the review tables (design_review.rst, plan-review.md), CI times (ci-time.md) |
| tests/ | pytest, own cases in tests/cases/, listed misses in tests/misses.txt |
| tests/faults/ | deliberate test bugs as patches, which the [[fault]] entries of signoff/vth_extractor.toml plant in a copy of the project |

The locked specification is copied with `rsync -rl --exclude pending ../shared/lock/ .` and never edited.
