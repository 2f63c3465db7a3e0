# lojit

lojit turns a supply droop into a clock-jitter budget that a timing engineer can defend. It
characterises clock and logic cells of sky130_fd_sc_hd and sky130_fd_sc_hdll in ngspice at DC supply
offsets around the nominal 1.80 V and writes one Liberty file per cell and corner, which OpenSTA and
Yosys read. Every number in those files comes from our own ngspice runs on netlists that Magic extracts
from the kits' GDS.

This release holds the characterisation core (`lojit cells`, `lojit driver`, `lojit scale`, `lojit refine`
and `make libs`) on the six twin cells clkbuf_2, clkbuf_8, clkinv_4, buf_4, nand2_2 and mux2_1 of both kits
at 25 C and at the cold and hot corners (-40 and 125 C), and from the kits' plain netlists, each
temperature with a driver shape of its own
(`doc/results/temperature_release.rst`), the clock chain with its DC jitter budget (`lojit chain`, `lojit sta` and the checks of
`lojit pathcheck`), and the transient jitter under supply noise that holds it to ngspice
(`lojit spice`). `lojit scale --at` writes libraries at any supply between characterised ones, and
`lojit unseen` holds them to ngspice at points that no table holds. Each input pin's capacitance is the
lumped capacitor that gives the kit's clkinv_4 and 20 fF of wire the pin's own 50% delay, raised by the
factor by which the capacitor that gives the pin's own 20-80% slew exceeds it at 1.80 V, which `lojit
pincap` holds to a second run of its deck. `lojit branch` times a branch of a clock tree whose every net
carries 16 clkinv_4 inputs and holds its path and DC budget to ngspice. Every chain and the branch of
the release pass their gates at -40, 25 and 125 C (`doc/results/fanout_release.rst`), and a chain that
misses one leaves its cell's corners out of the merged libraries and its SDC (`lojit leave-out`).
Sign-off gives SIGNOFF PASS on every configuration of the release.
`lojit relations` measures the three relations that the jitter model leans on, on clkbuf_8 of both
kits: the frequency and amplitude relations hold, and the stage-count relation fails because a chain's
first stage, behind the ideal source and, in a one-stage chain, without a next input, reads about 20%
below the others on the rising input (`doc/results/relations.rst`). The jitter model (`lojit model`)
fits each cell's stage jitter over amplitude, clock and load and adds a path's stages as phasors; on
chains of 1 to 6 stages of all twelve cells it lies within 10% or 2 ps of direct transients
(`doc/results/model_release.rst`). `signoff/pending` lists every part that is not built yet.

## Set-up and use

Two commands do everything on a fresh clone. The main job, on the embedded default (both kits, the six
cells, 25 C, the CI supplies 1.76, 1.80 and 1.84 V, mux2_1 at 1.80 V only, clkbuf_8 of both kits at -40
and 125 C and from the plain netlists, and hd clkbuf_8 at 100 C, each at 1.80 V but hd clkbuf_8 at -40 C,
which is at the CI supplies for its chain's DC gates):

```
make libs
```

The tests (the CI sample's characterisation, pytest with the relations' CI sample on hd clkbuf_8, the pin capacitance and file format checks, the
unseen-point gate on the `--at` libraries, the default chain of both kits with its timed-path, DC jitter
and transient gates, the 16-input clock-tree branch of both kits with its timed-path and DC jitter gates,
the jitter model's sample on hd clkbuf_8 held to its chain, hd's also with its timed-path and DC jitter gates at -40 C, and `signoff run` on
every configuration):

```
make check
```

Each creates the virtual environment `.venv` from `pyproject.toml` with `python3.11` when it is missing,
and builds `build/cells.json` and the extracted netlists first. Results go to `build/`. In `make check`
pytest runs beside the gates and the sign-off once the libraries are written, since it only reads them.

Every make target runs on all cores by default: make takes `-j` from `JOBS`, which defaults to the
core count, and each characterisation target borrows the slots that make's jobserver leaves idle, so
that the last and longest targets (mux2_1) spread over the cores that the others have left. Each worker
runs one ngspice thread. To use fewer cores, set `JOBS` (`make libs JOBS=2`) or give make a `-j` of its
own (`make -j2 libs`); `make -j1 libs` runs one target at a time on one core.

The EDA tools come with the machine image, not from a package registry: ngspice 45 with
`libngspice.so`, Magic 8.3, OpenSTA (`sta`), Yosys, and the kits under `$PDK_ROOT` (`sky130A` and
`sky130_fd_sc_hdll`). lojit loads libngspice with ctypes and finds it on the library path; set
`LOJIT_LIBNGSPICE` to the full path of `libngspice.so` to use another one.

Sign-off needs the `signoff` command on PATH. It is the project's sign-off tool: it reads our Liberty in
OpenSTA and Yosys, simulates the cells again and compares. Only a run whose last line is
`SIGNOFF PASS` is signed off.

`make bench` times one characterisation target (hd clkbuf_2 at 25 C and 1.80 V) cold from an empty
cache of its own and then warm, and prints ngspice's own analysis time per transient beside lojit's wall
time (`doc/results/bench.rst`); it is a report, not a gate.

`make release` characterises all eleven supplies from 1.70 to 1.90 V at -40, 25 and 125 C, hd at
tt_100C_1v80, and the plain netlists at the CI supplies, builds, times and checks the chain of every twin
in both kits at every amplitude and temperature, with noise transients at 0.02 and 0.04 V, times and
checks the 16-input branch of both kits at every temperature, leaves out
the corners of a cell whose chain misses a gate ("Clock chain and DC jitter", section "Left-out
corners"), and then runs sign-off with `-D set=release` on the libraries as written. Each kit and
temperature is signed off under its own configuration.
`make relations` runs the full sweeps of `lojit relations` on the nominal libraries that `make release` or
`make libs` wrote and rewrites the committed verdict file `grids/relations.json`, which the jitter model
reads; its plots go to `build/relations/`.
`make model` fits the jitter model of all twelve cells on the stage deck and holds it to chains of 1 to 6
stages of each (`doc/model.rst`).
`make refine` measures each kit's driver shape at every characterised temperature and rebuilds the
committed index grids in `grids/`, and `make samples` copies the nominal corner's libraries into `libs/`.

Every measured input is driven by the kit's driver shape at the same temperature, the input edge of
stage 3 of a chain of six clkinv_4 with 20 fF a stage, stretched so that its 20-80% time is the index
slew times `slew_derate_from_library`. Each library writes its temperature's shape as
`normalized_driver_waveform`, and the sign-off configuration of that temperature includes it as
`[models] waveform`.

## Commands

| command | writes |
|---|---|
| `lojit cells --lib hd,hdll clkbuf_2 clkbuf_8 clkinv_4 buf_4 nand2_2 mux2_1` | `build/cells.json`, `build/misses.txt`, `build/netlists/KIT/extracted/CELL.spice` |
| `lojit scale --vdd-noise 0.02:0.1:0.02 --temp=-40,25,125 [--flavour plain]` | `build/lib/KIT/CORNER/CELL.lib`, `build/results/KIT/CELL__TEMP.csv`, `build/results/KIT/CELL__TEMP_pins.csv`; the plain netlists' under `build/lib/KIT/plain/` and `build/results/KIT/plain/` |
| `lojit libs --cell CELL ... --supplies ...` | `build/lib/KIT/lojit_KIT__CORNER.lib`, with the named cells only |
| `lojit scale --at 1.77,1.83 --cell CELL ... --supplies ...` | the same two files at supplies between characterised ones, interpolated linearly in supply |
| `lojit unseen grids/unseen_ci.json` | `build/unseen/unseen_ci.json`: the `--at` libraries, read by OpenSTA at the committed points, against ngspice |
| `lojit driver --lib hd,hdll [--temp=-40,25,100,125]` | `grids/KIT_driver.json` with a shape for each temperature, `signoff/KIT_driver_TEMP.toml` |
| `lojit refine` | `grids/KIT.json` |
| `lojit chain --lib hdll --cell clkbuf_8 --stages 6 --wire-c 0.02pF --clk 800MHz --tr 60ps` | `build/chain/NAME/`: `chain.v`, `chain.sdc`, `chain.spef`, `chain.sp`, `chain.json` |
| `lojit sta build/chain/NAME/chain.v [--amplitude 0.03,0.04]` | `sta.json`, `chain_jitter.sdc`, `chain_vmin.sdf`, `chain_vmax.sdf` beside it |
| `lojit pathcheck build/chain/NAME [--amplitude 0.04] [--temp=-40]` | `pathcheck.json`: OpenSTA against DC transients of `chain.sp`, and beside them the DC jitter with the clock source's swing held at nominal VDD |
| `lojit branch --lib hd,hdll --supplies 1.76,1.80,1.84 [--temp=-40]` | `build/branch/NAME/`: `branch.v`, `branch.sdc` and `branch.json`, a clkbuf_8 and five clkinv_4 levels with 16 clkinv_4 inputs and 20 fF on every net, OpenSTA against DC transients of the extracted cells |
| `lojit spice build/chain/NAME/chain.v --noise sine:100MHz:0.04 [--temp=-40]` | `jitter.json`: TIE, period and cycle-to-cycle jitter under sine noise, against the DC prediction |
| `lojit leave-out build/chain/* --set release --noise 0.02,0.04 --noise-temp=-40,25,125` | `build/leave_out.json`; a cell whose chain misses a gate at T leaves the merged libraries at T and the chain's `chain_jitter.sdc`, and stands on `signoff/pending` |
| `lojit relations [--set ci] [--grids grids]` | `build/relations/relations_SET.json` and the plots `SET_frequency.png`, `SET_amplitude.png`, `SET_stages.png`; with `--grids`, the verdict file `relations.json` there |
| `lojit relations --show grids/relations.json` | the relation table of a written verdict file, on stdout |
| `lojit model --fit [--set ci]` | `build/model/SET/KIT.json`: each cell's stage and first-stage jitter tables over amplitude, clock and load |
| `lojit model --gate [--set ci --chain build/chain/NAME --report jitter_0.04.json]` | `build/model/SET/gate.json`: the model's path jitter against direct chain transients; a cell that misses leaves the model file |
| `lojit model --path build/chain/NAME [--amplitude 0.04]` | the model's TIE, period p-p and RMS of a chain beside its STA budget, on stdout |
| `lojit pincap --lib hd --cell clkinv_4 --cell clkbuf_8 --supplies 1.76,1.80,1.84` | on a second run of the pin capacitance deck, at 1.80 V the driven net's 50% delay or 20-80% slew, whichever set each written rise and fall capacitance, and at other supplies the 50% delay into the written figure over its slew factor, against the same into the pin, with the whole-edge charge figure's extra delay beside it |
| `lojit formats --lib hd,hdll` | `build/run/formats/NAME/`: each merged library maps a small design in Yosys, and OpenSTA reads both |

Corners are named as the kits name theirs (`tt_025C_1v76`). The library inside is
`lojit_sky130_fd_sc_hd__tt_025C_1v76`, and cell and pin names stay the kit's. `lojit --help` lists the
commands, and each takes `--help`.

## Layout

| path | holds |
|---|---|
| `lojit/engine/` | the simulation engine: the libngspice session, worker pool, vector cache, measurements and units |
| `lojit/library/` | kits, netlists, characterisation, corners, refinement, interpolation, Liberty and pin capacitance |
| `lojit/clock/` | the clock path: chains, OpenSTA timing, path checks, noise transients and file formats |
| `lojit/model/` | the stage deck's runner, the relations and the jitter model |
| `lojit/cli.py`, `lojit/args.py` | the `lojit` command and the argument helpers that every command shares |
| `lojit/decks/` | SPICE deck templates |
| `tcl/extract.tcl` | Magic extraction |
| `signoff/` | sign-off configurations, corner lists and `pending` |
| `grids/` | refined index grids and driver shapes, generated by `make refine`, and the relation verdicts, generated by `make relations` |
| `libs/` | committed Liberty samples, held equal to rebuilt ones by sign-off |
| `tcl/chain_sta.tcl`, `tcl/branch_sta.tcl`, `tcl/lojit_io.tcl` | the OpenSTA scripts of `lojit sta` and `lojit branch`, and the output and settings procedures that both source |
| `tools/` | the surveys behind the settle window and the pin capacitance slew, and report tables |
| `doc/` | design notes, the review table and result reports |
| `tests/` | pytest files, `cases/` (inputs we write) and `faults/` |
