# odewear

odewear sizes, draws and signs off always-on supervisors for SKY130. Its first block, `por`, is a 3.3 V power-on reset with brown-out detection built only from `sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5` and `sky130_fd_pr__res_xhigh_po`. The specification is `signoff/por.limits.toml`, and what is not met or not built yet is listed in `signoff/pending`.

## Use

On a fresh Debian machine with the tools below, as root:

```
make setup all
make test
```

The first command installs what the project needs (Debian's `python3-venv`, `patch` and `rsync`, and the Python packages of `pyproject.toml` from PyPI into `.venv`), writes every netlist in `cells/` and every layout in `build/gds/` from source, and runs `signoff run signoff/por.toml`. The second builds the device tables of the fifteen corners in `build/lut` if they are missing (about 3.5 minutes on 2 cores), then runs the test suite with pytest and pytest-xdist. Every run uses `JOBS` cores, by default as many as `nproc` gives the run, so a run pinned to 2 cores uses 2 and a larger machine uses all of its own.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/por.toml` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## CI

`.ci/run` installs what it uses, builds the tables, runs the README's test command, builds every netlist and layout from source, runs `signoff run signoff/por.toml` whole, then `make figures`, `make slope` and `make dips-extracted`, and prints each stage's time and `signoff/pending`. CI must end within 60 minutes on 2 cores, and the schematic's run is held to 25 minutes so that extraction can take the rest.

| stage | budget on 2 cores | clean clone pinned to 2 cores |
|---|---|---|
| setup | 4 min with the tables | 21 s |
| tables | | 186 s |
| tests | 6 min | 289 s |
| build | | 1 s |
| signoff | 12 min | 741 s |
| figures and slope | 2 min | 45 s |
| whole run | 25 min | 1283 s, 21.4 min |

A clean clone of 352ba6e, with the trip proof and the halved-input fault added, took 1790 s, 29.8 min, pinned to 2 cores while `make mc` ran on three others: setup 32 s, tables 227 s, tests 358 s, proof 150 s, build 3 s, signoff 972 s and figures 48 s. A clean clone of ee20125 took 1700 s, 28.3 min, the same way with no other long run: setup 26 s, tables 188 s, tests 315 s, proof 129 s, build 2 s, signoff 998 s and figures 41 s. Both are over the 25 minutes, a listed miss. A clean clone of 3a651d2, the package regrouped by step, took 1856 s, 30.9 min, the same way while another signoff run and ngspice runs loaded four other cores: setup 27 s, tables 185 s, tests 328 s, proof 147 s, build 1 s, signoff 1110 s and figures 58 s, and signoff's figures of the schematic were those of a run of b1e5c15 to the last digit. One of 958036f, with the 18 drawn parts signed off as cells, took 2025 s, 33.8 min, under the same load: setup 31 s, tables 244 s, tests 411 s, proof 137 s, build 2 s, signoff 1150 s, of which drc, lvs and pex took 25 s, 10 s and 10 s for the 19 drawn cells, and figures 50 s. One of e7e84f5, with the resistor array, took 1731 s, 28.9 min, and one of bc637b3, with the router's two test cells, 1663 s, 27.7 min, pinned to 2 cores while one other clean-clone run used two more: setup 28 s, tables 192 s, tests 306 s, proof 114 s, build 2 s, signoff 976 s, of which drc, lvs and pex took 20 s, 18 s and 18 s for the 22 drawn cells, and figures 45 s. One of 97ba082, with the low-supply reset, took 1851 s, 30.9 min, pinned to 2 cores while the other cores were nearly idle: setup 23 s, tables 173 s, tests 468 s, proof 123 s, build 3 s, signoff 1016 s, of which drc, lvs and pex took 24 s, 19 s and 19 s for the 24 drawn cells and the faults 197 s, and figures 45 s. One of 437c361, with the dips on the drawn parts, took 2665 s, 44.4 min, pinned to 2 cores while ngspice runs of the project loaded up to five other cores during its tests: setup 33 s, tables 202 s, tests 551 s, proof 142 s, build 3 s, signoff 1253 s, of which drc, lvs and pex took 31 s, 30 s and 30 s for the 24 drawn cells and the faults 216 s, figures 48 s and `make dips-extracted` 433 s.

The times are of one run of `.ci/run` on a clean clone of 5635366, with an empty HOME and `CI=true`, pinned to 2 cores of an 8-core machine with `taskset` while the other cores were nearly idle. The whole run meets its 25 minutes, but signoff took 741 s against 720 s, a listed miss. A run of f438fda, the same but for the documents, took 1469 s, with 250 s of setup and tables and 826 s of signoff, while short jobs ran on the other cores, and one of c3a26db took 1241 s, with 691 s of signoff. Trial 779, the sizing that the search now chooses, takes longer to simulate than trial 794 in every bench. Summed over signoff's run folders, the benches took 573 s (trip, 55 runs), 302 s (brownout), 224 s (glitch), 140 s (ramp_10us), 111 s (ramp_10ms) and 110 s (iq) of a core, against 541 s, 248 s, 179 s, 124 s, 98 s and 87 s for trial 794 in the same kind of run of 3a58752, which took 1259 s in all. Before either, a run of 71348af took 3913 s (tables 429 s, tests 1196 s, the specification's benches 2126 s), on a machine that other runs loaded. About 6 s of a brownout, glitch or iq run at tt_27 is the power-up, most of it round the release. How each bench bounds its step is in the design notes, Time steps.

## Other runs

`odewear --help` lists every command of the project in the order of the flow, and each command takes `--help` of its own. The make targets below call them.

| command | what it runs |
|---|---|
| `make tables` | device tables of the unit devices at the fifteen corners, in `build/lut` |
| `make predict` | the fast hand equations of `sizing/por.toml` at every corner, from the tables (`odewear predict --scalar` solves them corner by corner, as before) |
| `odewear timing sizing/por.toml` | the timing and charge equations at every corner, and with `--compare` their bench points on `cells/por.spice` |
| `odewear area sizing/por.toml` | the area estimate of a sizing from its groups' drawn footprints |
| `make study` | the threshold study of the candidate topologies at the fifteen corners, about 15 minutes on 2 cores |
| `make hand` | the chosen block's hand estimate of the falling trip at every corner |
| `make restored` | the trip bench at -40 C and 125 C with the resistor's temperature coefficient restored |
| `make slope` | the trip bench at half the sweep slope, which must move neither trip by more than 2 mV |
| `make dips` | the dip bench `benches/dips.sp` on `cells/por.spice` at tt_27, ss_m40, fs_m40 and ff_125, with dips to 0.8 V and 0 V held 2 us, 200 us and 1 ms and a return in 10 us, and one to 0.8 V held 200 us with a return in 10 ms, each case held to the ramp rows of its return and the worst printed first, and with `--flag` the flag bench `benches/flag.sp` at the fifteen corners, whose flag must rise between the dips' 0.8 V and the glitch's 2.0 V |
| `make dips-extracted` | the drawn parts as `signoff extract` extracts them, wired as `cells/por.spice` wires their devices, in the dip bench at fs_m40, ss_m40, sf_m40 and tt_m40 with dips to 0 V and 0.8 V held 2 us, and at fs_m40 also to 0 V held 200 us and 1 ms, each with a return in 10 us |
| `make figures` | the project's own figures from the last sign-off run: `low_to_2v55` of the ramp benches, and every run of every bench, corner and sample read for a node of its initial transient solution, or a resistor node of the threshold cells during the run, more than 1 V outside the rails |
| `odewear parts sizing/por.toml --schematics cells --layouts build/gds` | the schematic and the layout of every transistor group of `por`, which `make build` writes |
| `make route` | the router's time and wire length on its test cells and on a case of the size of `por` |
| `make check-rings` | the guard ring check on the built layouts |
| `make bench` | the equations against ngspice's windowed trip sweep in batch sessions, on 20 candidates at the fifteen corners |
| `make bench-op` | the operating point of one batch session against one ngspice process a candidate |
| `make size` | the least-area search and the choice of its best candidate in ngspice, which writes `sizing/por.toml` and `cells/por.spice` |
| `make proof` | the equations' falling and rising trips against ngspice's windowed sweep on the five sizings of `tests/cases/proof.toml` at the fifteen corners |
| `make mc` | 500 fixed-seed mismatch samples of the trip bench at tt_27 on `cells/por.spice`, with a histogram of the falling trip in `build/mc` |

## Hand equations

The hand equations are the search's fast model. `odewear/model/fast` solves them for many candidates and corners at once, and `tests/test_fast.py` holds it to the figures of the earlier scalar code, kept in `tests/cases/por_predicted.toml`, within 1 mV and 0.01 uA at every corner.

| run, one candidate at the fifteen corners, one core | processor time |
|---|---|
| `odewear predict sizing/por.toml --scalar --workers 1` | 169 s |
| `odewear predict sizing/por.toml`, after 9 s to 10 s loading the tables and the kit | 2.3 s and 2.8 s in two runs |

Both were pinned to one core with `OPENBLAS_NUM_THREADS=1` while other jobs loaded the same 8-core machine. A lone candidate took more than 2 s there. Candidates solved together take about half as long each, since every step of the solvers serves all rows, and `make bench` below gives that time for 21 candidates. The fast runs cover every figure that the search holds: both trips, hysteresis, supply current, the trip and current with the resistor's temperature coefficient restored, the sigma at every corner, the hold at ss_m40 and fs_m40, and the timing and charge figures.

## Batch simulation

`make bench` draws 20 candidates round `sizing/por.toml` with a fixed seed, the committed sizing first, and compares the equations' trips with ngspice's at the fifteen corners. ngspice runs one batch session a corner, and each candidate is an `alterparam` of the counts and lengths of one swept netlist, with a DC sweep of vdd through a window of 6 mV in steps of 1 mV round each of the equations' trips. A window with no single crossing is swept again 70 mV wide.

The sessions keep the HSPICE-compatible mode (`ngbehavior=hsa`) that signoff sets for sky130. In that mode ngspice's DC transfer-curve analysis solves every point afresh from the devices' initial junction voltages, so a sweep of the block keeps no state from one point to the next, restarts gmin stepping at some points and takes several times the Newton iterations. Without the mode each point continues from the last, but ngspice then picks another model bin for a unit whose length lies on a bin's edge. At 1, 2, 4 and 8 um a unit's current moved by up to 6.5 % at ff_125 (`tests/test_modes.py`, a listed miss), so the sessions stay in the mode and the windows are narrowed instead. Every point starts from nodesets on the threshold cells' resistor nodes at the equations' voltages there, the mean of the two trips, and a point whose resistor node lies more than 1 V outside the rails fails the candidate-corner.

| `make bench JOBS=3`, 20 candidates at 15 corners | seconds | a candidate-corner |
|---|---|---|
| equations, every figure, 25 candidates solved together on one core | 37.1 | 0.099 s |
| ngspice, 3 workers, with the 15 model loads | 136.3 | 1.33 s of a core |
| ngspice without the loads | | 1.24 s of a core |
| ngspice as before, 70 mV windows without nodesets, with the loads | 519.9 | 4.90 s of a core |

Both ngspice rows come from `make bench JOBS=3` in two clones, the current one and the one before the narrow windows, started ten minutes apart on the same 8-core machine, so the earlier code ran beside the later for part of its run and alone for the rest. The narrow windows cut ngspice's time 3.7 times, and the equations take 0.07 of it. The two runs' trips agree within 1 uV at every candidate-corner, no window had to be swept again, and no candidate-corner failed. The equations' largest difference from ngspice was +1.37 mV on the falling trip and +1.28 mV on the rising trip, both at candidate 15 at sf_125. Five drawn candidates had a trip outside 2.2 V to 3.4 V and were drawn again. The candidates are written to `build/bench/candidates.toml`.

`make bench-op` is the earlier comparison, the same 50 candidates at tt_27 both ways, an operating point of five transistor units and one resistor unit.

| run of `make bench-op` | one `ngspice -b` a candidate | batch session | ratio | ratio with the session's model load |
|---|---|---|---|---|
| first | 9.99 s | 1.09 s | 9.2 | 5.7 |
| second | 9.92 s | 1.18 s | 8.4 | 5.4 |

The session's one model load took 0.67 s in both runs. Both runs were made as `make bench`, before it was renamed, while other ngspice jobs ran on the same 8-core machine. The ratio is below the 50 that the plan expected, because the corner's model text, composed with whole paths as signoff composes it, loads in about 0.15 s, and `reset` re-reads the kit's model cards in about 20 ms a candidate. It stays open in `signoff/pending`.

## Search

`make size` runs `odewear search`, then `odewear choose`. The search is Optuna's TPE sampler over the unit counts and the tables' lengths that `sizing/search.toml` bounds, with the seed given there, and it keeps every trial in `build/search/por.db`. Its first trial is the first sizing, `sizing/por_first.toml`. The ladder's offset is not sampled but set for each trial, the count that puts the equations' falling trips inside the window with the most margin. A trial's figure is its area estimate, and it is feasible when the fast equations hold every row below at every corner.

| row | held to |
|---|---|
| falling trip, plain and with the resistor's coefficient restored, plus and minus three times the equations' sigma at its own corner | the specification's window less 4.2 mV at each end |
| hysteresis | the specification's window |
| supply current, plain and restored | the specification's limit less 0.5 uA |
| ladder current | 1.0 uA, or 1.3 uA restored |
| sigma of the two tap ratios | 0.3 % |
| sigma of the falling trip at tt_27 | the specification's limit |
| slow node's delay at the fastest corner | above 1.2 times the glitch's dip |
| detection at the slowest corner: the rest of the brownout's edge below 2.85 V, the comparator's slew into the gain stage and the slow node's fall | below the detection limit over 1.25 |
| hold gate's peak on the glitch's return edge | 0.1 V below the hold device's threshold |
| charge that the hold device removes from rst_n while the 10 us ramp brings vdd to 1.0 V, at every corner | the 2 pF load times 1.0 V less the ramp's limit over 1.5, 1.6 pC |

The windows, limits and stimuli are read from `signoff/por.limits.toml` and the benches. The margins are the plan's budgets. The trip's margin is twice the largest difference between the equations and the windowed sweep that `make bench` has measured, 2.1 mV. The factors 1.25 and 1.5 are the tolerances within which `tests/test_search.py` and `tests/test_timing.py` hold the detection to the brownout bench at ss_m40 and the ramp equation to the 10 us ramp bench at ss_m40 and fs_m40. The capacitors of the slow node, the gain stage and the output stage are taken at their capacitance at bias, which the tables hold for each unit with drain, source and body tied. The equations' sigma is scaled by the samples' sigma over its own where that exceeds one. On trial 779 the 500 samples of `make mc` read 1.04 times the equations' sigma at tt_27, so the scale is 1.04. It was 1 when the search below ran, and trial 779, the best feasible trial of that search, stays feasible with 1.04. The search was not run again. A search that is killed is resumed by running it again on the same storage. Trials left running are solved again from their stored values, and a batch that the kill left half drawn is marked failed and drawn again, which its own seed repeats.

`odewear choose` runs the best four feasible trials in ngspice at the fifteen corners, with the windowed trip sweep of the batch sessions. The smallest whose trips are met has its offset centred on the simulated trips by SciPy's `brentq`, the middle of the falling trips over the corners interpolated between whole counts, each count simulated once. The specification's trip bench then runs at every corner. Its trips must lie in their windows and within 5 mV of the windowed sweep. In every bench that the choice runs, no node may start the transient more than 1 V outside the rails, and no resistor node of the threshold cells may pass that bound during the run. The brownout, glitch, both ramp and iq benches follow at every corner, in that order, and a candidate stops at its first miss. Last come 40 mismatch samples of the trip bench, seeds 1 to 40, at tt_27 and at the two corners where the equations put the falling trip plus three sigma highest and less three sigma lowest, each plain or with the resistor's coefficient restored as the ranking finds it. Each of these corners' trip, plus and minus three sigma of its samples, must lie inside the window, and the choice states the sampling error of a 40-sample sigma, about 11 %, beside each. The first candidate that passes all of these is written to `sizing/por.toml`, with the seed, the trial count and the run in its first lines, and `cells/por.spice` from it. That sizing is signed off only by `signoff run`.

| last run | figure |
|---|---|
| search, 800 trials on six worker processes (`odewear search --workers 6`) | 515 s, 81 feasible |
| best area estimate | 5399.9 um2, trial 779 |
| choice in ngspice on six workers (`odewear choose --workers 6` on that storage) | 1409 s |
| chosen | trial 779, 5399.9 um2 |
| falling trip sigma, 40 samples of the trip bench | 20.9 mV at tt_27, 21.2 mV at ss_125 restored, 20.8 mV at ff_125; equations 23.8 mV, 24.1 mV and 23.4 mV |
| falling trip less and plus three sigma of the samples | 2.6241 V to 2.7493 V at tt_27, 2.7020 V to 2.8295 V at ss_125 restored, 2.5753 V to 2.7002 V at ff_125 |
| brownout detection at ss_m40 | 11.54 us in the bench, 11.43 us by the equations |

The two commands are the two steps of `make size JOBS=6`, run on an 8-core machine. The first choice of this search failed when one of its ngspice runs was killed from outside it, and the run above is a second one, from the start. The earlier search, whose choice was trial 794 (4640.3 um2), held the trip sigma at tt_27 to a 30 mV design target and no spread over the corners, and trial 794's trip plus three sigma at ss_m40 read 2.871 V. Its trials 721, 769 and 794 are kept as cases in `tests/cases`, and the design notes compare trial 794 with trial 779.

## Trip proof

`make proof` compares the equations' falling and rising trips with ngspice's on five sizings at the fifteen corners, and fails on a difference past 20 mV, a failed simulation on either side, or a sizing that is missing or cannot be read. CI runs it after the tests. The five are the chosen sizing, `sizing/por.toml`, and four in `tests/cases`, written by `odewear proof draw` from `sizing/search.toml` and the search's storage: every count and length at its lowest, every one at its highest, and the two of 20000 points drawn with seed 1 that lie farthest from the 800 trials of the search, each with its ladder's offset centred as the search centres it. ngspice's trips come from the windowed sweep of `make bench`, on one netlist that every sizing sets by its parameters.

| sizing | largest difference, equations less ngspice |
|---|---|
| chosen | +0.64 mV, sf_125, rising |
| fewest units | +1.07 mV, sf_125, falling |
| most units | -1.99 mV, ss_125, rising |
| far 1 | -3.36 mV, ss_m40, rising |
| far 2 | -0.76 mV, ss_m40, falling |

The figures are of one run of `odewear proof --workers 3`, which took 90 s on an 8-core machine that other runs loaded. One sizing-corner was swept again in a 70 mV window. The proof stage of the CI run of 352ba6e gave the same largest difference.

## Mismatch

`make mc` runs 500 samples of the trip bench at tt_27 on the committed schematic, seeds 1 to 500, one ngspice a sample on `JOBS` cores. It prints the mean, the sigma and the lowest and highest trip, writes the samples to `build/mc/samples.csv` and a histogram of the falling trip to `build/mc/trip_fall.png`, and fails if any sample fails. `tests/cases/mc_tt_27.csv` keeps the run below.

| falling trip at tt_27, trial 779 | sigma | lowest | highest | run |
|---|---|---|---|---|
| 500 samples of the trip bench | 24.7 mV | 2.6062 V | 2.7659 V | `make mc JOBS=3`, 30.6 and 32.2 minutes in two runs that gave the same figures, while other runs loaded the 8-core machine |
| 40 samples of the trip bench | 20.9 mV | 2.6241 V less three sigma | 2.7493 V plus three sigma | `odewear choose`, seeds 1 to 40 |
| 40 samples in signoff | 20.9 mV | | | CI run of 352ba6e |
| equations | 23.8 mV | | | `make predict` |

The mean of the 500 is 2.6873 V, and the rising trip's sigma is 25.6 mV.

## Area

Every transistor group of `por` is drawn by the project's own generators as a cell of its own inside its guard ring: the groups by `odewear/layout/row.py` and the two threshold cells by `odewear/layout/threshold.py`. Every resistor unit is drawn in one array by `odewear/layout/array.py`. `odewear parts sizing/por.toml` writes each part's schematic into `cells/` and its layout into `build/gds/`, and `make build` runs it. Every part is a cell of `signoff/por.toml`, judged by drc, lvs and pex.

A candidate's area is the sum of its parts' drawn areas, rings included. Routing between the parts is not in the figure yet. The top generator will measure it. The table is `odewear area sizing/por.toml` on the committed sizing, trial 779 with the low-supply reset.

| part | groups | drawn as | units | area um2 |
|---|---|---|---|---|
| `por_mh` | mh, the hysteresis switch | parallel | 1 | 12.3 |
| `por_ncell` | mna and mnb, the NMOS threshold cell | threshold | 22 | 852.2 |
| `por_mpl` | mpl, the NMOS cell's mirror | parallel | 1 | 102.7 |
| `por_mpm` | mpm, the NMOS cell's mirror | parallel | 1 | 102.7 |
| `por_pcell` | mpa and mpb, the PMOS threshold cell | threshold | 21 | 968.5 |
| `por_mnl` | mnl, the PMOS cell's mirror | parallel | 1 | 90.9 |
| `por_mnm` | mnm, the PMOS cell's mirror | parallel | 1 | 90.9 |
| `por_mcc` | mcc, the gain stage's capacitors | capacitor | 2 | 91.2 |
| `por_mgn` | mgn, the gain inverter | parallel | 1 | 14.3 |
| `por_mgp` | mgp, the gain inverter | parallel | 1 | 17.3 |
| `por_msn` | msn, the slow node's NMOS stack | series | 6 | 339.7 |
| `por_msp` | msp, the slow node's PMOS stack | series | 6 | 351.4 |
| `por_mcs` | mcs, the slow node's capacitors | capacitor | 7 | 313.9 |
| `por_mo1n` | mo1n, the output stage | parallel | 1 | 12.3 |
| `por_mo1p` | mo1p, the output stage | parallel | 11 | 56.3 |
| `por_mch` | mch, the hold capacitors | capacitor | 26 | 843.2 |
| `por_mo2n` | mo2n, the hold device | parallel | 18 | 67.5 |
| `por_mo2p` | mo2p, the output stage | parallel | 1 | 15.0 |
| `por_mfs` | mfs, the low-supply reset's sense device | parallel | 1 | 18.3 |
| `por_mfk` | mfk, the low-supply reset's kill device | parallel | 1 | 12.3 |
| `por_resistors` | every resistor unit: rl, ro, rg, rt, rnd, rnc, rpd, rpc and rf, and two dummies | array | 123 | 2394.0 |
| sum | | | | 6766.8 |

The transistor parts take 4373 um2 and the array 2394 um2 for 123 units, 19.5 um2 a unit with its share of the dummies, the tracks and the ring, against 31.2 um2 for one unit drawn alone with its own marker (1.27 um by 24.56 um) and 13.6 um2 for the footprint that the estimate took before, times 1.17. The block's parts take 6767 um2 before routing. Trial 779 as chosen, before the low-supply reset, took 6473 um2, against the estimate of 5400 um2 before the parts were drawn, and its transistor parts 4374 um2 against 3155 um2 for the same groups' unit footprints in the estimate before (3691 um2 with its factor of 1.17), which the area command of b1e5c15 printed. The search that chose trial 779 ran on that earlier estimate and was not run again.

The array's bodies stand at a pitch of 0.56 um, the body's 0.35 um and the 0.21 um that both decks ask between poly: the kit's KLayout deck as poly.2 and Magic's rules as the distance between precision resistors. A run of signoff's drc at 0.55 um failed on both. The units of each chain that sets a ratio are placed so that its centroid lies at the centre of those chains' bodies, and the flag's 16 units stand side by side after them, which `odewear/layout/array.py` does with `odewear/layout/order.py` and `tests/test_array.py` reads back from the GDS. Under a gradient of 1 % per 100 um the worst ratio error of the drawn order is 2e-16, against 9.6e-4 (tap_n falling) with each chain's units side by side, both from `worst_error` of `odewear/layout/order.py` on the committed counts at the array's pitch. Signoff's lvs merges series resistors and does not compare bodies, so the same test counts each chain's bodies in the GDS against the sizing.

## Router

The block will be wired by the project's own router, `odewear/layout/router`. It is an A* maze router over the track grids of met1 and met2, with met3 where a net needs it, taking its nets from a subcircuit's netlist and its pins from the placed parts' labelled ports. Every placed shape on a routed layer is an obstacle grown by its spacing. Nets are routed most pins first, then by name, each as a tree grown from its first pin, so one input always gives one layout, and a net that cannot be routed fails with its name and its pins.

| layer | tracks | pitch | from |
|---|---|---|---|
| met1 | horizontal | 0.34 um | half a via pad's short side (via.1a, via.4a), m1.2 and half of m1.1 |
| met2 | vertical | 0.34 um | the same with m2.2 and m2.1 |
| met3 | horizontal | 0.68 um | half a via2 pad on met3 (m3.4), m3.2 and half of m3.1, on every second met1 track |

A via's pad lies with its long side along its track, and the router takes the neighbouring tracks over the pad's length. Two test cells, `router_inverter` (an inverter of two drawn groups) and `router_dense` (a ring of three inverters, with vias on neighbouring tracks and in one column), are routed by it, written by `odewear route --layouts build/gds` within `make build`, and signed off as cells. `make route` prints the router's time and wire length. The table is one run of `odewear route --benchmark` on an 8-core machine that signoff and ngspice runs loaded.

| case | nets | pins | time | wire | vias |
|---|---|---|---|---|---|
| `router_inverter` | 4 | 8 | 0.01 s | 24.1 um | 6 |
| `router_dense` | 5 | 24 | 0.05 s | 102.7 um | 12 |
| 15 blocks in three rows, seed 13 | 40 | 123 | 3.6 s | 3842 um | 228 |

## Tools the project needs

These are not installed by the project and must be on the machine.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice 45 | every simulation |
| Magic and Netgen | extraction and LVS, called by `signoff` |
| KLayout | DRC, called by `signoff` |
| the SKY130 kit `sky130A` under `$PDK_ROOT` | device models and rules |

## Layout of the repository

| folder | content |
|---|---|
| odewear/ | the Python package and its command line `odewear` |
| odewear/templates/ | Jinja2 templates of netlists |
| sizing/ | committed sizings, one file each |
| cells/ | schematics written from the sizings |
| benches/ | ngspice decks |
| signoff/ | `por.toml`, the locked `por.limits.toml`, `pending` |
| tests/ | pytest suite, with `cases/`, `fixtures/` and `faults/` |
| doc/ | design notes |
| build/ | everything a run makes, never committed |

`odewear/` is grouped by step, in the order of the flow.

| step | what it holds |
|---|---|
| `kit.py`, `sizing.py` | the kit's files, corners and models, and the one reader and writer of sizings |
| `spice/` | the one ngspice runner, for batch sessions and single runs, with the rail check inside it, the log reader, the composition of decks from benches, corners and restored resistors, the bench runs and the windowed trip sweep |
| `tables.py` | device tables of the unit devices at every corner |
| `netlist.py` | schematics from sizings and the templates |
| `layout/` | the layout generators of units, rows, threshold cells, the resistor array and the parts, the block wired from its parts' netlists, the router, the guard ring check and the footprints of drawn units |
| `model/` | the hand equations of the ladder and the cells, their fast solver, and the timing and area equations |
| `search/` | the least-area search and the choice of its best candidates in ngspice |
| `runs/` | the trip proof, the mismatch samples, the bench comparison, the threshold study, the reference and timing comparisons, slope and restored, the dips on the schematic and on the drawn parts and the flag, and the figures and checks on signoff's runs |
| `cli.py` | the command line `odewear` |

A folder `aging/` for the ageing flow will sit between `layout/` and `model/`. Each step imports only from the steps before it, an import-linter contract in `pyproject.toml` that `tests/test_layers.py` runs.
