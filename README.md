# sicdsize

sicdsize sizes a power-gated class-D unit amplifier and its driver for an open process kit, and generates its netlist and layout. The cell, `classd_unit`, is a stacked PMOS and NMOS output pair driven by a tapered, cascode-gated inverter chain, after the unit amplifier of "A High-Voltage-Enabled Class-D Polar PA Using Interactive AM-AM Modulation, Dynamic Matching, and Power-Gating for Average PAE Enhancement" (Section III-B). With EN low both output devices are off, a split keeper of diode-connected PMOS devices holds the output at half the supply, and the output device of the N branch is held on for a few load time constants so that the tank rings down before it is released. A synchroniser lets a rising EN through to the chain only at a falling edge of IN, once the N branch holds the output again, so that a burst starts at a fixed phase of the carrier.

The tool derives device tables from ngspice runs at every condition of the specification, sizes the cell from device equations, writes the sizing record `designs/<kit>/classd_unit.toml`, and generates the schematic netlist with Hdl21 and the layout with the kit's own device generators.

| Kit | Devices | Carrier | Supply | Load per unit |
|---|---|---|---|---|
| `sg13g2` | IHP SG13G2 sg13_lv_nmos, sg13_lv_pmos | 2.4 GHz | 1.5 V | 77.5 ohm, Q 5 |

## Use

These commands start from a fresh clone and do their own set-up, including the virtual environments in `.venvs/`.

```
make run            # size, build and sign off the SG13G2 cell (KIT=sg13g2 is the default)
make report         # build every kit and compare its record's predictions with ngspice runs of the schematic
make test           # build every kit, run the unit tests, the agreement report, the load range and every sign-off run
```

| Command | Time on two cores | Run that measured it |
|---|---|---|
| `make run` | 13 min | a fresh clone of 353234f with an empty HOME, 757 s |
| `make test` | 15 min | `.ci/run` on a fresh clone of 353234f with an empty HOME, 856 s: setup 36 s, build 4 s, unit tests 154 s with the characterisation, report 41 s, signoff 621 s |
| `make report` | 2 min | a fresh clone of 353234f with an empty HOME, 137 s, of which 105 s for `sicdsize report` itself, characterisation included |
| `make range` | 2 min | `make range` on the work tree of the commit that added it, from an empty `build/sg13g2/range/`, 129 s |

The run of `make test` on 353234f had no range step yet; `make range` was timed on its own.

Each run was held to two cores with `taskset`. The runs of `make run` and `make test` on 353234f were made at the same time, each on two cores of its own; the run of `make report` was made alone. Most of the time goes to `signoff run`, which prints one line as each check ends and stays silent for several minutes while the benches run at every corner. `make run` ends by printing the specification table and the path of the report.

The individual steps are `make build`, `make report`, `make range`, `make signoff`, `make extract` and the tool itself, which is run from the repository's root as `.venvs/tool/bin/python -m sicdsize characterise|size|build|place|report --kit sg13g2` after `make setup`. The package has no dependencies of its own, so any Python 3.11 or later serves as well. `make extract` runs `signoff extract` into `build/<kit>/extracted/`, because the cell has one name on both kits and `signoff extract` on its own writes `build/extracted/` for either.

### One command at a time

A kit's build folder is used by one command at a time, sign-off included. Every `sicdsize` command and every make target holds a lock on `build/<kit>/.lock` (make holds the folder of each kit that its goals name, and of every kit for goals such as `test` and `unit`) for as long as it runs. A second command on the same kit does not wait: it stops at once with one line such as

```
sicdsize: build/sg13g2 is in use by process 41266 (make --no-print-directory run); this command stops here rather than wait
```

The lock is a `flock`, so the kernel drops it when the holder ends, however it ends, and nothing needs to be removed by hand. Runs that a holder started keep the lock while they live, because they may still write into the folder, so after a `kill -9` of the holder the line names it as ended and the lock goes with its last ngspice run. A command or make that the holder starts itself passes. The unit tests take the lock as well, so `pytest` outside make stops while a command works on `build/sg13g2`.

An interrupt (Ctrl-C, or SIGTERM) cancels the queued ngspice runs, kills the running ones and ends the command with one line and exit status 130 (143 for SIGTERM). An interrupted command writes no table, record or report, and `build` puts its two views in place only after both are made. The run folders that an interrupted command leaves are emptied by the next run before use.

### Other loads and other records

The specification's limits file in `signoff/` is a locked copy, so another operating condition is given to the tool as a file of the same form, and another record and its views go to folders of their own:

```
python -m sicdsize size --kit sg13g2 --limits my.limits.toml --output my.toml [--set NAME=VALUE ...]
python -m sicdsize place --kit sg13g2 --record my.toml
python -m sicdsize build --kit sg13g2 --record my.toml --to build/sg13g2/my
python -m sicdsize report --kit sg13g2 --limits my.limits.toml --record my.toml --to build/sg13g2/my --output my.md
```

`--limits` is taken by `characterise`, `size` and `report`, `--record` by `build`, `place` and `report`, and `--to` by `build` and `report`. `--set` holds one of the variables that the refinement will search (`search` in `sicdsize/kits.py`: the pout target, the final fanout, the two series factors, the taper, the keeper's diode width, length and count, and MP's length) at a value inside its bounds. A keeper held whole by `--set` is written even where it misses its split band or its share of leak_off, with a line that says so. The characterisation is shared by every limits file with the same points, supplies, temperatures and carrier, whatever the load. `report --limits` runs the off bench through `signoff sim` with the changed parameters given by `--at`, so it takes only a limits file whose parameters differ from the specification's alike at every corner. `place` runs the layout generator's placement in memory and writes no file, and `build` draws the layout through the same function before it writes the netlist, so a record that cannot be placed stops with one line that names the device and the reason, and no view is written. A command given an option that it does not take, a missing or unreadable file, and a value outside its bounds end in one line as well.

`make range` builds the records of `tests/cases/records/range/` and the committed record into `build/sg13g2/range/<record>/` and runs `signoff run signoff/classd_sg13g2.toml -D views=... --only drc,lvs` on each; `make test` runs it, so a floorplan that breaks one size fails CI. `make range-doc` then writes `doc/range.rst` with the pa and off benches at tt on each record's schematic, and `make range-records` writes the records and their limits files again (`scripts/range-records`).

### Device voltages

The sign-off runs the stress bench (`benches/stress.py`) at every corner: the pa, wake, disable (at four EN phases) and burst stimuli on the extracted cell, with the largest voltage across each terminal pair of every transistor of the netlist. The rows device_vmax (1.6 V at tt, slow_hot, sf and fs) and device_vmax_fast_cold (1.76 V) judge it. Each corner's run folder, `build/signoff/classd_sg13g2/spec/stress/<corner>/`, holds `stress.txt` with every device. `make stress-doc` writes the tables of `doc/stress.rst` from them after `make signoff-sg13g2`, and `scripts/soa-compare` sets the bench beside the models' own check (SWSOA=1) on one stimulus.

## Results

| Result | Where |
|---|---|
| device tables of the characterisation | `build/sg13g2/characterise/tables.json`, and one folder per ngspice run under `runs/` |
| sizing record | `designs/sg13g2/classd_unit.toml` (committed) |
| schematic netlist and layout | `build/sg13g2/classd_unit.spice`, `build/sg13g2/classd_unit.gds` |
| verdict of every check, with its figures | `build/signoff/classd_sg13g2/report.json` |
| specification table | `build/signoff/classd_sg13g2/spec/table.md`, and every value at every point in `spec/values.csv` |
| decks and logs of each run | `build/signoff/classd_sg13g2/` |
| voltage of every device at each corner | `build/signoff/classd_sg13g2/spec/stress/<corner>/stress.txt`; tables in `doc/stress.rst` |
| agreement of the predictions with ngspice | `doc/agreement_sg13g2.md` (committed) from `.venvs/tool/bin/python -m sicdsize report --kit sg13g2`; `build/sg13g2/agreement_sg13g2.md` from `make report` and `make test` |
| runs of the agreement report | `build/sg13g2/report/runs/` (R_on and driver power), `build/signoff/classd_sg13g2.sim.off/spec/off/` (off bench) |

The specification table has one line for each row of the specification: the row's description, its limit, the worst value over the corners and mismatch samples with the point where it was found, the least and greatest values, and a status of `met`, `missed`, `met (stretch)` or `missed (stretch)`. A stretch row gates nothing, so a missed stretch row shows in the table and in a `note:` under the spec check while the verdict can still be `SIGNOFF PASS`. A failure under a row of `signoff/pending` gives `SIGNOFF OPEN`, not `SIGNOFF PASS`.

`sicdsize report --kit sg13g2` (`--output PATH` writes the report elsewhere) holds the committed record's predictions of the on-resistance of MN and of MP, the driver power and the off-state supply current against ngspice runs of the schematic netlist at every evaluation point: its own decks in `benches/report/` at the five points of the pa rows, and the off bench through `signoff sim` at the 35 points of the off rows, mismatch samples included. The schematic has no wiring, so the predictions are taken with the kit's wiring allowance set to zero. The report has a table for each quantity with the error (predicted - measured) / measured at each point, the largest error of each, and the misses, the pairs further apart than 25%. It names the commit that made it, with a note when the work tree had uncommitted changes. The command prints the three largest errors and the report's path. A miss does not change its exit status; a missing netlist or record, a run that fails or prints no figure, and a figure that is not finite and positive end it with one line `sicdsize: ...` and exit 2.

## Requirements

- Python 3.11 or 3.12, with `venv` and network access to PyPI for `ihp-hdl21` and `pytest`. `ihp-hdl21` 7.0.0 and its `hdl21` accept no later Python, and the package needs 3.11 for `tomllib`. `make setup` takes `python3` when it is in that range, else `python3.12` or `python3.11`, or only the interpreter that `PYTHON` names, and stops with one line when none fits (`scripts/choose-python`).
- ngspice 45 with OSDI, KLayout 0.30 with its Python module, and Magic, on `PATH`.
- `PDK_ROOT` pointing at a folder that holds `ihp-sg13g2`.
- `signoff`, the sign-off command of this workplace, on `PATH`. It judges DRC, LVS, extraction, the specification over corners and mismatch, the committed views and the planted faults. The project writes no check of its own for any of these, and only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `sicdsize/` | kits, evaluation points, batch runner, characterisation, equations, sizing, generators |
| `designs/<kit>/classd_unit.toml` | sizing records, written by `sicdsize size` |
| `layout/<kit>/` | layout generators |
| `benches/` | ngspice testbenches and their post scripts; the agreement report's decks in `benches/report/` |
| `signoff/` | sign-off configurations, the locked specification and the open items |
| `doc/` | reference manual, design review and reports |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `scripts/` | the interpreter chooser of `make setup`, the generators of the range records, of `doc/range.rst` and of the tables of `doc/stress.rst`, and the comparison of the stress bench with the models' SOA check |
