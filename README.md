# Wimprew

Wimprew sizes switched-capacitor integrator pairs built from finite-gain-insensitive (FGI) integrators of the Nagaraj-86 and Ki-89 kinds. It takes the measured DC gain of our own op-amp and prewarps the integrating capacitors, then writes the capacitor plan, the schematic, the testbenches and a z-domain model. The design it is proven on is a 50 Hz mains-notch biquad in SKY130, built of 5 V devices on a 3.3 V supply, with a brown-out monitor that clears the integrators.

The method comes from "Reduction of the gain errors in finite gain insensitive switched-capacitor integrator pair" (sections 2 and 3).

## State

| block | state |
|---|---|
| OTA (`ota`) | sized by `wimprew size`, schematic, bench, layout with the input pair in its own n-well on the tail node, signed off by signoff/ota.toml |
| filter's cells (`cells`) | capacitor array, switches (nsw, nsum, tg), an inverter (in the library, no longer in the filter), bias and clock generator drawn one by one, DRC- and LVS-clean, the clock generator's timing judged on its extracted cell, each held to its area budget, signed off by signoff/cells.toml (Layout of the filter) |
| prewarp and z-model | `wimprew prewarp`, proven on VCVS benches (Z-model and the FGI integrators) |
| notch filter (`notch_filter`) | schematic from `wimprew size` (Notch filter at transistor level), laid out whole by layout/assemble.py, DRC- and LVS-clean, 68,597 um2 (Layout of the filter). With vin within 200 mV of vcm, every binding row that the benches measure is met on the extracted filter at every corner: the notch within 0.065 % of 50 Hz, at least 56.3 dB at 50 Hz, psrr_1khz at least 47.3 dB for ripple on vdda and vddd with vin and vcm referred to vss ("The filter after extraction" in Schematic-level runs of the notch filter). Noise between vss and the ground of the vin and vcm sources reaches vout, and no PSRR row covers it (Notch filter at transistor level, Pins). The rows psrr_1khz_vdda and psrr_1khz_vddd are pending, because the psrr bench ripples both rails together. Two faults are not caught (ki89_phase_swapped, ota_bias_to_vdda), so the configuration ends SIGNOFF OPEN |
| brown-out monitor (`brownout`) | not built (unbuilt:brownout). Its configuration holds the locked rows, every one pending, and ends SIGNOFF OPEN |

Everything not met or not built yet is a row of signoff/pending, which CI prints.

## Tools

The flow needs ngspice, xschem, Magic, netgen, KLayout (with its Python module in `$PYTHON_EXE`), the SKY130 PDK under `$PDK_ROOT`, and the machine's sign-off command `signoff`. These come with the machine, and .ci/run stops when one is missing. It installs the rest (make, patch, rsync and tcllib from Debian, numpy, sympy and pytest from PyPI).

The tool needs Python 3.11 or later, because it reads TOML with tomllib. `make` runs the tool and the tests with `$(PYTHON)`, which is `python3` unless set, so it must be the interpreter that pip installed the package into. `make PYTHON=python3.12` picks another one. The layout script runs under KLayout's Python (`$PYTHON_EXE`).

The folder beside the repository, ../shared, holds the locked limits and the reference papers. CI reads the limits only through `signoff run`, which compares the project's copies under signoff/ with the lock.

## Use

Two commands, from the repository root:

    pip install -e '.[test]' && make          # size, build every netlist and layout, check the guard rings and the wiring, signoff run on every configuration
    pip install -e '.[test]' && make test     # the tests

The last lines of `make` give one verdict per configuration, each the last line of that configuration's `signoff run`:

    ota: SIGNOFF PASS
    cells: SIGNOFF PASS
    notch_filter: SIGNOFF OPEN
    brownout: SIGNOFF OPEN

Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

To print the FGI paper's Table 1 and Table 2 beside our figures, point `PAPER` at its copy:

    make prewarp PAPER=../shared/references/fgi-integrator-pair-gain-error-reduction.txt

Every command checks its input files before it computes anything. A malformed input (a missing or unknown key, an infinite or NaN number, a name given twice, a corner flagged by the corner check) stops it with a non-zero exit and one line that names the file, the table and the key or corner, and nothing is written. tests/cases/inputs holds one case of each kind.

`make layout` draws the OTA and every cell of the filter under build/layout and assembles the filter (build/layout/notch_filter.gds). `make ringcheck` runs `python3 -m wimprew.ringcheck` on each cell and on the filter, which reports every device that no closed guard ring of its kind encloses and the width of the gap that leaves it open, and checks that one p+ ring holds the OTAs and the bias. `make picture` renews doc/cap_array.png and doc/notch_filter.png from the GDS.

`make renew` writes the committed views (design/ota.json, design/plan.json) and every schematic and symbol under xschem/ from design/ota.toml and design/filter.toml. `make benches` writes the benches' inputs under build/bench (the z-model's steady states for the PSRR and response benches, by `wimprew state`, and the response bench's random levels, by `wimprew levels`). `make crosscheck` compares the OTA bench's A0 and unity-gain frequency at tt with the hand figures from the operating point, every fitted figure of the filter with a second method (direct 50 Hz and 500 Hz tones, the operating point's current) and the PSRR bench's fit with a DFT of a 100-period record, and writes doc/crosscheck_table.rst (Cross-checks). `make gain` writes the gain table (design/ota_gain.json: A0 and the OTA's input and gate-drain capacitances per corner) from the last signoff run of the OTA. `make summing` extracts the filter and the OTA and writes each integrator's summing-node capacitance (design/summing_node.json), which the prewarp folds in as a grounded input, with the wiring at every quiet net and what each kind does to the z-model's notch (Layout of the filter, Couplings after extraction); `make renew` then renews the plan. `make prewarp` prewarps the filter at the typical A0 and capacitances and prints the corner check (the z-model's notch at every corner) and the z-model figures, and with `PAPER` also the paper's tables as plain numbers. `make vcvs` runs the VCVS benches of the integrators and the biquad and the fault predictions (build/vcvs/report.json).

`make characterise` runs the response bench with the long record (64 periods a run) at every corner and copies signoff's table of it to build/characterise, `make mc SEEDS=300` runs 300 mismatch samples at tt on the extracted filter, and `make simulator-error` writes the simulator's own error on the response bench's stimulus to tests/cases/response, where the fit's tests read it. These run outside CI.

The schematic-level studies of the filter run outside CI, each into build/<study>/report.json: `make blocks` (bias and clock generator at every corner), `make charge` (effective C3 and C6 with the filter's switches), `make probe` (CPU seconds per clock period), `make tones` (notch and 50 Hz attenuation from direct tones), `make tones-extracted` (the same with the OTA's extracted cell from its last signoff run), `make tones-one-pole` (the same with one-pole op-amps in place of the OTAs) and `make solver` (the studies' solver setting against the earlier one). `make psrr-study`, `make psrr-rails` and `make psrr-wells` run the PSRR bench for 100 periods at every corner, with one rail rippled at a time, and with the input pair's well on vdda, through `signoff sim`. `make ripple-rails` runs the 1 MHz ripple bench with one rail rippled at a time and `make ripple-reltol` runs its deck at three solver tolerances. `make crossings` runs the start-up bench with 10 ms ramps, each rail first, at every corner, and prints the worst run against the specification's limits; then the response bench on the extracted filter at every combination of the five processes, 3.0 and 3.6 V, -40 and 85 C and both passive corners (signoff/crossings.toml, written by `python3 -m wimprew.crossings`). `make noise-trnoise` sets the output-noise model against one transient noise run, a random draw, since trnoise takes no seed. Their figures are in Schematic-level runs of the notch filter and Cross-checks.

## Layout of the repository

| folder | contents |
|---|---|
| wimprew/ | the sizing tool (`wimprew size`, `plan`, `gain`, `prewarp`, `vcvs`, `state`, `levels` and the studies), the response fit (`identify`) and the benches' post scripts |
| design/ | sizing inputs and the generated sizing views |
| xschem/ | schematics and symbols, all generated by `wimprew size` |
| bench/ | ngspice testbenches: bench/ota, bench/cells and bench/notch_filter hold the sign-off benches of each cell, bench/studies the decks of the studies (vcvs: ideal switches and VCVS op-amps, for the z-model only; charge: our switches with a one-pole op-amp model; cells: bias and clock generator; the direct tones) |
| layout/ | Magic device generation (ota_devices.tcl, cell_devices.tcl, mim_devices.tcl), the shared drawing helpers (draw.py), the cell scripts (ota.py, cells.py, clockgen.py, cap_array.py), the filter's assembly (assemble.py) and the pictures (picture.py, floorplan.py) |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | design notes and the design review table |
| tests/ | pytest; tests/cases holds the project's own test inputs, tests/faults the planted faults |

netlist/ and build/ are written by the flow and never committed.
