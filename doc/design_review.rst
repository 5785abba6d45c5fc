Design review findings
======================

One round of review was held on the first plan, before any design work, by three reviewers who each hunted one kind of fault. Every finding changed the plan, and no requirement or limit was eased. The table gives each finding with the test or run that covers it. Where that test or run belongs to a later part of the plan, the row names the part, and its row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - ngspice drops the body temperature coefficient of ``res_xhigh_po``, so a unit reads the same at -40 C and 125 C. A reference fed through the resistor moves by about 264 mV at tt_125 once the coefficient is restored.
     - blocker
     - The trip depends on resistor ratios only. The hand equations carry the kit's coefficients, and the trip bench is run again at -40 C and 125 C with each unit's length scaled by the restored coefficient.
     - The restored unit against a hand calculation at 125 C and -40 C in ``tests/test_kit.py``. The restored trip run, pending as ``odewear:study:tc_restored``.
   * - B2
     - Tables taken at W = 1 um are 21 mV to 50 mV off at the widths a sizing picks, since the models bin by width.
     - major
     - Every transistor is a repeated unit device of one width per type, and the tables sweep exactly those units.
     - Table points against separate operating points in ``tests/test_tables.py``. The five-sizing proof, pending as ``odewear:proof:five_sizings``.
   * - B3
     - The kit's ``ss`` and ``ff`` sections keep nominal resistors, while the specification's ss and ff corners take high and low ones.
     - major
     - The tool reads its corners from ``signoff/por.limits.toml`` and composes them as signoff does.
     - One unit reads 1.15 and 0.85 times its tt_27 value at ss_27 and ff_27, in ``tests/test_kit.py``.
   * - B4
     - ``reset`` puts the temperature back to 27 C, so a hot corner would be optimised at room temperature.
     - major
     - The temperature is written in the deck text as ``.temp``.
     - An operating point at 125 C read before and after ``alterparam`` and ``reset``, in ``tests/test_spice.py``.
   * - B5
     - The thesis's ageing constants, fitted to a thin-oxide 130 nm process, give a hot-carrier prefactor 1e4 to 1e6 times too large at 3.3 V and a two-day oxide life for a 5 V device.
     - major
     - The equations are kept, and the process constants are recomputed from the kit's oxide and calibrated to the devices' rated voltage. The drift is reported as a band.
     - The ageing models, pending as ``odewear:aging:hci`` and ``odewear:aging:tddb``.
   * - L1
     - A glitch window that runs to rst_n = vdd / 2 holds the release edge, and one that ends earlier misses a 0.8 V pulse. A release time counted from vdd above 3.0 V is negative for a release at 2.85 V.
     - major
     - The specification's wording was made exact with the limits unchanged.
     - The ramp and brownout benches, pending as ``por:spec:ramp_10us_low`` and the rows beside it.
   * - L2
     - Release 1 could not be cut without a whole layout, since every binding row is held on the extracted netlist.
     - major
     - The first whole layout comes within release 1.
     - Signoff's spec items on the extracted block, pending as ``odewear:layout:top`` and ``por:spec:area``.
   * - L3
     - The halved input device planted on the sizing changes nothing that signoff reads.
     - major
     - The fault is a patch on the template and the generator, and its build remakes the netlist and the layout. Every fault patch is tried with ``patch --dry-run``.
     - The ``[[fault]]`` entry of ``tests/faults/halved_input.patch`` on the template, whose build remakes the netlist and which signoff's CI run must see fail ``trip_fall``, and the dry-run test. The block has no layout yet, so the patch reaches no generator (``odewear:layout:top``).
   * - L4
     - The hot-carrier exponent diverges in triode and at Vds = Vdsat, and the oxide time is infinite at zero gate voltage.
     - major
     - Stress counts only inside each model's domain, computed in logarithms with a cap.
     - The ageing models, pending as ``odewear:aging:hci`` and ``odewear:aging:tddb``.
   * - L5
     - ``reset`` discards ``alter`` and draws a new mismatch sample, so a drift would mix two samples.
     - major
     - Every ``alter`` follows the last ``reset``, and the seed is written in the deck text.
     - An altered ``delvto`` read back, and one mismatch draw kept across a reset, in ``tests/test_spice.py``.
   * - O1
     - A reference fed from vdd through xhigh_po tracks vdd (dVref/dvdd of 0.57), so the trip moves 3.5 times any reference error.
     - blocker
     - The reference is fed by a current that does not come from vdd through a resistor, with dVref/dvdd of 0.1 or less at the trip.
     - The threshold study in the topology notes, and the supply sensitivity of the hand equations, pending as ``odewear:sizer:equations``.
   * - O2
     - A reference whose current an xhigh_po resistor sets trips at 2.597 V and 2.835 V with the resistor 15 % high and low, which the kit's own sections would miss.
     - blocker
     - As B3.
     - As B3.
   * - O3
     - Single-width tables miss the width dependence and the body effect of stacked units, 43 mV off for a 4 um device.
     - major
     - The tables hold the drawn unit devices with a source-to-bulk axis, and the search picks whole unit counts.
     - The stacked point in ``tests/test_tables.py``. The five-sizing proof, pending as ``odewear:proof:five_sizings``.

Second review
-------------

A second reading of the plan and the specification raised four cases, without simulation. Each held for the plan as written, and each is now built into the benches. The stand-in cells of ``tests/cases/standin_por.spice`` give each bench a known waveform, and ``tests/test_bench_measures.py`` holds the measurements to it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - failing case
     - fix
     - covered by
   * - 1
     - The ramp rows end at the last rise of rst_n through 0.15 V, so rst_n that rises to 0.8 V early and stays there until release reads about 0.15 V.
     - Both ramp benches print ``low_to_2v55``, the highest rst_n from vdd = 1.0 V until vdd reaches 2.55 V, which the project holds to 0.3 V at every corner. The locked rows are unchanged.
     - ``make figures`` after the sign-off run in CI, and the plateau stand-in, which passes the locked figure and fails the project's.
   * - 2
     - The glitch ratio is taken during the 300 ns dip only, so a false reset that follows the dip is not seen.
     - ``rst_min_ratio`` is the lowest rst_n / vdd from the start of the dip until 100 us after vdd is back at 3.3 V.
     - The delayed stand-in, which resets 2 us after the dip, reads a ratio near zero.
   * - 3
     - A sweep of 1.3 V in 1 ms adds the detection and release delays to the hysteresis and lowers the falling trip.
     - The trip bench sweeps 50 ms each way, and the project holds both trips within 2 mV of a sweep at half that slope.
     - ``make slope`` in CI, at tt_27, ss_m40 and ff_125. Its CI run moved each trip by 0.7 mV or less.
   * - 4
     - No load on rst_n is stated, so the hold at low supply and the delays are judged unloaded.
     - rst_n drives at most 2 pF, to vss or to vdd. Every bench but the trip bench carries two copies of the block, one with each load, and prints the worse figure. The trip bench carries both loads on one copy, so that each mismatch sample measures one block.
     - Every bench, and the stand-in pairs in both orders in ``tests/test_bench_measures.py``.

Third review
------------

The revised plan was read once more, against the budgets and at limits and mode changes, with three cases checked in ngspice. The table gives each finding with the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A weak pull-down on the hold gate lets the glitch's 130 V/us return edge lift it and reset the block.
     - major, a blocker for the plan as written, which did not say what pulls the hold gate down
     - A full-strength inverter holds the hold gate low once the block has released, and the equations hold the gate's peak on the edge below the hold device's threshold.
     - The hold gate's peak in ``odewear/model/timing.py`` against a bench at ff_27 in ``tests/test_timing.py``, and the glitch bench at every corner.
   * - T2
     - A mirror's offset reaches the cell's input with nearly twice the pair's gain, so a sigma with the pair's factor is 1.6 times low.
     - major
     - The equations shift each group through the full cell equations.
     - The trip shift for 1 mV on the single side and each mirror against ngspice within 20 %, in ``tests/test_mismatch_shift.py``, and the searched sizing's sigma from the equations against 40 mismatch samples of ``odewear choose``, signoff's 40 samples and the 500 of ``make mc``, in the topology notes.
   * - T3
     - A least-area search shrinks the slow node and the output stage, since no equation judges the timing rows.
     - major
     - Delay and charge equations of the slow node, the hold gate and the hold device.
     - ``tests/test_timing.py``, with the slow node's delay kept as the listed miss ``odewear:miss:slow_node_delay``. The search holds the timing and charge equations with margins at every corner (fourth review, F1 and F2). ``odewear choose`` runs the trip, brownout, glitch, ramp and iq benches on its candidates at every corner.
   * - T4
     - A track grid alone does not hold met1 spacing at vias.
     - major
     - Pads lie along their track and the router takes the neighbouring tracks.
     - The router, pending as ``odewear:layout:router``.
   * - T5
     - The CI budget does not close once the oxide bench, the trip faults and extraction are added.
     - major
     - The trip bench sweeps slowly only round the trips, carries both loads on one copy, and the oxide deck repeats only the short stimuli.
     - The trip bench carries both loads on one copy and sweeps slowly only through a window round each trip, held to 2 mV at half the slope by ``make slope`` in CI, and every bench bounds its step only round its measured edges. CI of the schematic took 21.4 minutes on 2 cores on trial 779, with the signoff stage 21 s over its 12 minutes (README, CI, and ``odewear:miss:ci_stages``). The oxide bench is pending as ``por:spec:oxide_voltage``.

Fourth review
-------------

The plan was revised after the searched sizing. Every bench starts from vdd = 0 V, the search holds each corner's trip with three sigma of mismatch inside the window, the detection delay gains the comparator's slew, and CI of the schematic is held to 25 minutes on 2 cores. One reviewer read the requirements and the revised plan and worked cases through it by reading. The table gives each finding with the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The power-up hold was sized by current. On the 10 us ramp with 2 pF from rst_n to vdd at ss_m40, the hold device must remove 1.4 pC before vdd reaches 1.0 V for rst_n to sit at 0.3 V, and a device that only sinks 0.66 uA at 1.0 V leaves rst_n near vdd. The ramp equation took the hold capacitors at their oxide capacitance and read 2.4 mV against 141 mV in the bench.
     - major
     - The tables hold each unit's gate capacitance against its bias, with drain, source and body tied. The ramp equation takes the hold capacitors and the hold device's gate at that capacitance, and the search holds the charge that the hold device removes from rst_n on the ramp against what the load brings, with rst_n at the limit over the equation's tolerance of 1.5.
     - The gate capacitance against a transient of a unit driven by a current, in ``tests/test_tables.py`` and ``tests/test_timing.py``. The ramp equation against the 10 us ramp bench at ss_m40 and fs_m40 within a factor of 1.5, in ``tests/test_timing.py``. ``ramp_10us_low`` at every corner in CI.
   * - F2
     - The hold was checked at ss_m40 and fs_m40 only, while the corner with the highest NMOS threshold rests on the kit's corner files, and 80 mV of threshold is a factor of about 17 in subthreshold current at -40 C.
     - minor
     - The charge row is evaluated at every corner and the least margin taken.
     - A charge just past the margin, and the least of two unequal corners in both orders, in ``tests/test_search.py`` and ``tests/test_timing.py``.
   * - F3
     - The per-corner sigma left no room for the margin. The window less trial 794's 168 mV spread of corner trips leaves 66 mV a side, and the 30 mV design target gave 348 mV for the spread and six sigma.
     - major
     - The equations give the falling trip's sigma at every corner. The search holds each corner's falling trip, plain and restored, with three sigma of that corner inside the window less a margin of 4.2 mV, twice the largest difference that ``make bench`` has measured. The 30 mV target is gone and the sigma at tt_27 is held to the specification's limit. The equations' sigma is scaled by the samples' sigma over its own where that exceeds one, and it stays below one at the three corners sampled on trial 794.
     - The trip with three sigma just past the margin at each end, each corner with its own sigma, and the widest spread in both orders, in ``tests/test_search.py``. The sigma at ss_m40 against 40 samples of trial 794 within 0.7 to 1.4, in ``tests/test_fast.py``. ``odewear choose`` states the sampling error of each 40-sample sigma.
   * - F4
     - The Monte Carlo check ran at the corners of the extreme nominal trips, while a mirror's share of the sigma is larger in the cold, and restoring the resistor's coefficient moves the extremes.
     - minor
     - ``odewear choose`` ranks the corners by the equations' trip plus and minus three sigma, plain and restored, runs 40 samples at tt_27 and at the worst on each side, and accepts a candidate only when each of them, with three sigma of its samples, lies inside the window.
     - The ranking in both orders and a sampled spread just past the window, in ``tests/test_choose.py``, and the choice's record in ``sizing/por.toml``.
   * - F5
     - The windowed DC sweep of the search and the choice still solved its first point from nothing near 2.7 V, where the poly resistor's spurious solution can be reached.
     - minor
     - The windowed sweep starts from the equations' node voltages, the rail check reads its start, and a mismatch run fails on any failed sample.
     - The rail check's tests, the seed-4242 sample that started outside the rails, and a failed sample failing the sigma, in ``tests/test_search.py``.

Fifth review
------------

The plan was revised after trial 779. The package is split into one folder a step under import contracts, with one ngspice runner and one command line, and the crossings study gains sf and fs, a 3.0 V supply and the dips between the glitch and the brownout. One reviewer read the requirements, the plan and the draft of the package repair, and worked cases through them by reading. No requirement and no limit was eased. The package repair builds G1 and G2, and G3 but for the ageing stress, which waits for the ageing models. The crossings study of G4 and G5 is not built, and both stay pending as ``odewear:study:crossings``. The table gives each finding with the test that covers it now, or the row that holds it pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - A window of a few millivolts round the equations' trip finds no crossing for a trip 25 mV away, so a mismatch sample or an equations error larger than half the window would be a failed run, and ``make bench`` and the proof could not say how large the error was.
     - minor
     - The plan states what the built sweep already did. A window with no crossing is swept again 35 mV either side, a trip beyond that is a failed run and never a figure, and mismatch samples never come from a window.
     - A window whose centre lies 25 mV off the trip reads the same trip, in ``tests/test_runner.py``. ``odewear/spice/window.py`` fails a run whose trip lies beyond the retry, and mismatch samples run the transient trip bench, one deck and seed each.
   * - G2
     - ``reset`` keeps a draw when the seed is in the deck text. Had the repair moved the samples of ``odewear mc`` and the choice into a batch session that moves between runs with ``reset``, samples 2 to 40 would repeat sample 1 and the sigma would read 0 mV, which passes any sizing. None of the repair's own checks reads a Monte Carlo figure of the project.
     - major
     - Each sample is its own deck with its own seed, loaded as a new circuit, and the runner refuses a second seed in one circuit.
     - Three seeds run in one worker read three different operating points and one seed run twice reads the same one, and a session refuses a second seed, in ``tests/test_runner.py``.
   * - G3
     - The first layer order put the rail check with the runs at the top, above the windowed sweep that it guards (fourth review, F5), so the contract could be kept only by dropping the check, and a start outside the rails would pass as a trip. ``netlist.py`` read the sizing file from the model layer above it, the area estimate measured the generators' unit footprints from ``layout/`` above the model, and the ageing stress came from an operating point at 3.3 V with no rail check within reach of its layer.
     - major
     - The rail check lives inside the runner with no switch, the sizing reader sits beside ``kit.py``, and ``layout/`` and ``aging/`` sit below the model, ``aging/`` importing nothing from it. The ageing stress is to be taken from the settled end of a ramp from 0 V through the runner.
     - The import contracts in ``pyproject.toml``, each broken by a reversed import planted on a copy, in ``tests/test_layers.py``. A resistor node outside the rails fails a single run and a batch session, in ``tests/test_runner.py``. The seed-4242 sample now trips inside the rails from 0 V, in ``tests/test_search.py``, so trial 721 started at 3.3 V is the case that leaves them, and it fails its run through the runner in the same file. The ageing stress, pending as ``odewear:aging:hci`` and ``odewear:aging:tddb``.
   * - G4
     - ngspice drops the resistor's body temperature coefficient, so the crossings ran the resistor at its 27 C value. Restored, the block moves by +53 mV at 125 C and -19 mV at -40 C, and the crossings already use about 230 mV of the 300 mV window on trial 779. A crossing read at 2.84 V at 125 C would be about 2.89 V restored.
     - major
     - The crossings at -40 C and 125 C run as simulated and restored, and the choice holds both inside the window.
     - The crossings study, restored and not, pending as ``odewear:study:crossings``.
   * - G5
     - The dip study used only the brownout bench's 1 us edges. There a 300 ns dip keeps vdd below a 2.70 V trip for about 1.4 us, against 0.31 us in the glitch bench, and returns at 1.3 V/us instead of 130 V/us, so the hold gate takes a hundredth of the current that the glitch bench's return couples into it. The study's rule passed a runt to 0.3 vdd followed by a clean 1.2 us pulse.
     - major
     - Dips of 300 ns to 20 us run with both 10 ns and 1 us edges, and the study fails if it never brackets the dip length at which resets begin. rst_n / vdd must stay at or above 0.5 throughout the dip, or cross 0.5 once down and once up with at least 1 us below 0.1 vdd between.
     - The dips at both edge rates with the project's rule for a dip, in the crossings study, pending as ``odewear:study:crossings``.
   * - dip
     - Found by the dip bench, after the review. A released block stayed released through a dip below 1 V, and rst_n followed vdd from 1.0 V on the return.
     - major
     - A low-supply reset empties the slow node.
     - ``make dips``, ``tests/test_dips.py``.
   * - extracted dip
     - On the drawn parts a 1 us fall left the slow node charged at -40 C, and the block released at vdd = 1.0 V.
     - major
     - The flag's units stand side by side in the array.
     - ``make dips-extracted``.
