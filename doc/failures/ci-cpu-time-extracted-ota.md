# CI over its CPU budget once the OTA was extracted

## Cause
The clean-clone CI run of commit b086bb5 (CI 3) was green and took 21.5 minutes on 8 cores, but `signoff run` of the section took 9,801 s of user time (163 CPU-minutes), over the 150 CPU-minutes that keep CI within two hours on a 2-core machine. CI 2, with the OTA as a schematic, took 8,409 s. Every whole-section deck had grown slower: the power-up runs from 4.6 to 5.0 minutes to 6.0 to 6.7, the ring-down runs from 3.6 to 4.0 to 4.7 to 5.7, and each start-up run took 19.3 to 20.3 minutes.

Magic extracts every gate finger as a device of its own, so signoff's extracted OTA has 325 MOS instances against the schematic's 60, and the section's decks spend most of their time in the transistor models. Two `signoff sim` ring-down runs at tt on commit b086bb5, side by side on an otherwise idle machine, took 4.87 minutes with the OTA as a schematic (`--schematic`) and 5.77 minutes extracted, 18% more.

## Attempts
1. Fingers merged with m (commit 3af90dc). A script ran Magic's own flat extraction of the drawn OTA and merged the fingers of each device into one instance with m set to their count and the mean junction areas, so that the totals stayed Magic's (654.47 pm2 of junction area and 3,982 um of perimeter, as in signoff's extraction) with every extracted capacitance (1,907.7 fF against 1,904.2 fF). Both configurations named it as their `extracted` netlist, and signoff's lvs and pex passed on it. Copies of the ring-down deck that signoff wrote at tt, six at a time, took 455 to 459 s with the fingers apart and 398 to 399 s merged, 13% less, and read q 27.595 and 27.565. In CI 4, the clean-clone run of that commit, ota_offset failed at 6.02 mV (3 sigma, 30 samples) against 6 mV. The kit's mismatch draws the width and length deviations once for each instance, so with m those of all the fingers move together, where on the schematic's device of the total width they average out.
2. Fingers merged into one device of their total width with ng fingers, as the schematic writes it, with the summed junction areas and perimeters (commit cfb41fb). ota_offset read -4.78 to 5.93 mV (sigma 1.79 mV, against 1.71 mV in CI 3), and dmloop pm_deg 70.53, 73.76, 74.12 and 68.17 deg at tt, ss_cold, ss_hot and ff_hot, 1.3 deg below the 71.86, 75.03, 75.39 and 69.47 deg of signoff's extraction in CI 3. In CI 5, the clean-clone run of that commit, the ring-down deck at ss_cold found no operating point and the power-up deck at ss_cold stopped at 2.26 us on a clock edge, where both run through with signoff's extraction. CI 5's section run took 10,942 s of user time.
3. A 0.3 ns maximum step in the comparator_trip deck (against 0.1 ns) moved the trip ratio at ss_cold from 0.5059 to 0.5208 and stopped one mismatch sample, so that deck keeps its step.

The ring-down decks (the ringdown bench and the drift ring-down of startup) now end at 1.4 us instead of 1.7 us, with a window of 0.75 to 1.35 us (17 samples). A transient is the same up to its end whatever its length here, since the maximum step is set, so this moves only the window. On the CI 3 records the shorter window moved Q by at most 0.05% and f0 by at most 0.002%:

| Record of CI 3 | q to 1.65 us | q to 1.35 us |
|---|---|---|
| ringdown tt | 27.5950 | 27.5963 |
| ringdown ss_cold | 27.6658 | 27.6665 |
| ringdown ss_hot | 26.6322 | 26.6459 |
| ringdown ff_hot | 27.1555 | 27.1632 |
| drift after tt (125 C) | 28.0067 | 28.0183 |
| drift after ss_cold (125 C) | 26.6322 | 26.6459 |
| drift after ss_hot (-40 C) | 28.6491 | 28.6494 |
| drift after ff_hot (-40 C) | 28.7315 | 28.7289 |

The machine's own speed moves as well. comparator_trip, whose deck did not change, took 19.0 CPU-minutes in CI 3, 25.9 in CI 4 and 17.8 in CI 6 (commit 7410d9d).

## Fix
Not mended. The configurations simulate signoff's own extraction again, and the shorter ring-down decks are the only saving kept. CI 6, the clean-clone run of commit 7410d9d, was green in 20.3 minutes, and its section run took 9,201 s of user time (153.3 CPU-minutes): startup 72.9, powerup 25.9, comparator_trip 17.8, ringdown 17.0 and gain 14.4 CPU-minutes, every other bench 3.9 together, and the planted fault's reruns the rest. The ring-down figures were those of the table above. CI's CPU time stays on signoff/pending (ci_cpu_time) with the figure of the last run. Meeting the budget needs fewer transistors in the whole-section decks, or a merged OTA netlist that the kit's models treat as they treat the per-finger one.

## CI 9
CI 9, the clean-clone run of commit dc42620, took 57.8 minutes on 8 cores, and the section's signoff run took 16,912 s of user time (281.9 CPU-minutes) and 56.2 minutes of wall time. The planted trim fault now reruns a trim bench of about 1 CPU-minute instead of the model bench, and the faults took 86 s. Against that, the model bench's block ring-down adds about 3.5 CPU-minutes a corner, the preamplified comparator's trip deck is slower (30 samples and four corners), the settling and booster benches are new, and the settling deck ran into signoff's 30-minute time-out at ff_hot. Not mended.

## Cuts after CI 9
We timed each bench of the section once at tt on commit 1a63c19 with `/usr/bin/time -v signoff sim -j 1 --samples 0 signoff/curlew_if.toml BENCH --corner tt`, two runs at a time while other simulations shared the machine, and again after each change. Every figure below is CPU time (user) of one run. The section column multiplies the run by the runs that a section run makes (four corners, plus the samples at tt), so it assumes every corner and sample costs what tt does.

| Bench | Runs in a section run | Before, min | After, min | Section before | Section after |
|---|---|---|---|---|---|
| startup | 4 | 16.16 (16.2 wall) | 15.75 (14.0 wall) | 64.6 | 63.0 |
| model | 4 | 9.80 | 8.68 | 39.2 | 37.2 |
| image | 12 | 2.23 | not changed | 26.8 | 26.8 |
| powerup | 4 | 5.67 | not changed | 22.7 | 22.7 |
| calibration | 8 | 2.70 | 2.10 | 21.6 | 20.2 |
| comparator_trip | 34 | 0.63 | 0.53 | 21.5 | 18.1 |
| comparator | 4 | 4.12 | 4.01 | 16.5 | 16.0 |
| ringdown | 4 | 3.69 | 2.85 | 14.8 | 13.5 |
| gain | 1 | 13.15 | not changed (11.76 in a second run) | 13.2 | 13.2 |
| dmloop | 4 | 0.88 | not changed | 3.5 | 3.5 |
| ota_offset | 34 | 0.09 | not changed | 3.2 | 3.2 |
| cmloop | 4 | 0.65 | not changed | 2.6 | 2.6 |
| noise | 4 | 0.51 | not changed | 2.0 | 2.0 |
| trim | 4 | 0.30 | not changed | 1.2 | 1.2 |
| switch_ron | 4 | 0.26 | not changed | 1.0 | 1.0 |
| total | | | | 254.4 | 244.2 |

The ringdown figures come from the old and new deck run side by side, and the comparator_trip figures are the mean of a nominal run and two mismatch samples, run back to back before and after. Only tt had the transient operating point, so at the other corners the ring-down saves only its shorter record (about 4%), and the model bench saves about 18 s a corner. The calibration run's 22% saving is mostly the machine's load, since the change in its decks saves about 10 s, and the section column counts those 10 s only. The gain deck did not change and ran 11% faster the second time, which is the size of that load effect. The settling and booster benches, the planted faults, and the logic and flow benches (which need `make flow`) were not timed here.

### What changed
- The ring-down deck dropped its bias nodesets (doc/failures/ringdown-slow-cold-bcs-operating-point.md). At tt its operating point took 55 s through the transient fallback, and now takes 9 s by dynamic gmin stepping. Its record now ends at 1.35 us, with the window, because the last phie fall that the window reads is at 1.329 us. The ringdown bench at tt read q 27.6083, f0 10.69788 MHz and q_fs8 9.3082, against 27.6111, 10.69790 MHz and 9.2964 from the transient operating point. At ss_cold, ss_hot and ff_hot it converged by dynamic gmin stepping as well and read q 27.6546, 26.7818 and 27.2065 (3.3, 3.5 and 3.2 minutes). Those corners converged by gmin stepping before too, and were not run again on the old deck. The model bench runs the same deck, so its q_error_pct at tt moved from 0.0750% to 0.0648% and no other figure of it moved.
- The start-up bench runs its drift ring-down beside the search deck. The search logic's co-simulation wrapper writes the trim code to search_code.txt one phie fall after done rises, and scripts/startup.tcl starts the drift deck as soon as that file holds a code. The search deck's ring-down after done then runs alongside it. If the code that the search deck prints differs from the one reported, the drift run is killed and run again with the printed code, so the figures always come from the printed code. At tt the bench took 14.0 minutes instead of 16.2, and at ss_cold 14.4 minutes instead of 16.5 (both pairs run beside each other on this machine). Every figure it printed was the same as before, at tt (code 15, cal_cycles 107.0613, q 28.0945, q_drift 27.6277) and at ss_cold (code 16, q 27.6531, q_drift 26.7818). For about 3.5 minutes of each run the bench uses two cores.
- The search deck's record ends at 4.53 us instead of 4.6 us, just after 4.518 us, the last phie fall that its ring-down window reads. The trim bits are read at 4.52 us.
- The bisection decks (comparator_trip, the comparator bench and the model's comparator split) set V1 and V2 by altering the two PWL sources in place. alterparam needs a reset, and a reset parses the whole deck again, about 1.1 s a run. Every decision and every printed trip ratio stayed the same, at tt and on the first two mismatch samples of comparator_trip (0.50806, 0.51019 and 0.50594). The comparator bench's runs are long (18 slots), so it saves only 3%.
- Command benches keep ngspice's stdout in ngspice.log and its stderr in ngspice.err. Figures are read from stdout alone, and both files are checked for errors.

### The extracted OTA's share
We ran the ringdown bench at tt beside a copy of the configuration without the OTA's layout entry, so that the OTA is simulated from its schematic. The extracted run took 188.0 s and the schematic one 161.1 s, so signoff's extraction of the OTA costs 17% more in a whole-section deck. It also moves Q from 27.713 to 27.608 and f0 from 10.69866 to 10.69788 MHz, so it stays. Single runs at other times spread by over 20% with the machine's load, which is why these are taken side by side.

We also tried attempt 2's netlist again, to see whether it now runs. The merge of scripts/ota_pex.tcl at commit cfb41fb was applied to signoff's own extraction of the OTA (301 MOS instances merged into 61), and a scratch copy of the configuration named it as the OTA's `extracted` netlist. The ring-down deck now runs with it at tt and at ss_cold, where CI 5 found no operating point. The tt ring-down pair ran side by side, the other runs singly:

| Run (tt unless named) | Per-finger extraction | Fingers merged |
|---|---|---|
| ringdown q, f0, CPU | 27.6083, 10.69788 MHz, 174.4 s | 27.6207, 10.69797 MHz, 156.1 s |
| ringdown at ss_cold q, f0 | 27.6546, 10.69769 MHz | 27.6655, 10.69776 MHz |
| dmloop pm_deg, ugf_light_mhz | 68.823, 118.89 | 68.635, 122.56 |
| cmloop pm_deg, ugf_light_mhz | 93.796, 95.65 | 92.424, 101.37 |

The ring-down moves by 0.05% and runs 10% faster, but the loop bandwidths move by 3 to 6% and the common-mode phase margin by 1.4 degrees, far more than simulation noise. The merged netlist stays out.

### What was not cut
- The model bench repeats the ringdown bench's transistor ring-down at code 16, about 3 minutes a corner now. Benches share no results, so the model bench cannot take q from the ringdown bench. The repeat goes only if q_model_agreement reads a bench that runs both the ring-down deck and the model.
- The comparator bench, 4.0 minutes a corner, is judged by no row, and signoff does not run it in the section's run (its report says so), so it costs CI nothing. `make review` and `make crossings` run it.
- The power-up deck keeps its 2.5 us record. At ff_hot the section settles 0.87 us after the ramp and then needs its 0.5 us hold, which ends at 2.37 us.
- The gain deck keeps its 4.6 us record. Its fit reads the phie falls up to 4.588 us, and the supply current is averaged from 4.0 to 4.6 us.
- The image and calibration benches rerun every block deck in every sample, because each deck holds parts that the sample's mismatch moves (the C1 and C2 capacitors, the OTA, the bias block and the comparator).
- No transient tolerance or maximum step was changed.

## CI 10
The clean-clone CI run of commit 71a575c (CI 10), with the cuts above, the OTA's wider input pair and the settling deck's sturdier start, took 31.4 minutes on 8 cores and 218.2 CPU-minutes of user time for the whole CI, against 57.8 minutes in CI 9. The longest benches were startup (13.7 to 14.6 minutes a corner), gain (13.1 minutes at tt), model (8.4 to 9.0 minutes a corner) and powerup (5.2 to 5.7 minutes a corner), each from its folder's first to its last file. Every bench stayed under 15 minutes. The ring-down deck at ss_cold found no operating point in that run, so its ring-down and the model bench at that corner stopped early, and the CPU time is a few minutes short of a full run. The CPU time is still over its 150 CPU-minutes. The start-up bench's search deck, about 63 CPU-minutes over the four corners, is the largest share, and it simulates only the 4.5 us that the search and its ring-down need.

## CI 11 and CI 12
CI 11 (commit d55de58) took 32.2 minutes and 223.6 CPU-minutes for the whole CI, and the section's run 29.6 minutes and 220.1 CPU-minutes, with every bench within 15 minutes (startup 13.6 to 14.6). CI 12 (commit 067f277), with the same circuits and benches and the same figures, took 35.6 minutes and 248.0 CPU-minutes, and startup took 15.2 to 16.6 minutes a corner and gain 15.2 minutes. The start-up bench sits within about 10% of its limit, so the machine's load decides whether it meets it. Not fixed.
