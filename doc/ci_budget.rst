CI budget
=========

CI runs ``bash .ci/run`` on a clean checkout and must end within 60 minutes
on two cores. The ledger below records the measured time of each CI stage and
of each sign-off check, and the number of runs that the sign-off limits ask of
each bench. The test ``tests/test_budget.py`` reads both tables, recounts the
bench runs from ``signoff/dldo.limits.toml`` and holds the total against
60 minutes.

Each budget counts its measured time or its allocation, whichever is greater.
Stages and checks are counted as measured wall time. A bench counts its runs
times its seconds per run, shared between the two cores. A bench that is not
built yet has no seconds, and its time is carried by the allocation of its
budget. The allocations are those of the plan's budget table (build 5 min,
DRC, LVS and extraction 10 min, benches 32 min, faults 8 min).

Measured run
------------

Every time in the ledger comes from one run of the CI script on a clean clone
of the repository, with an empty HOME, under ``taskset -c 0,1``, on the tree
that landed the measured loop section. It ended in 1571 s of wall time.
``krail size dldo`` took 451 s of the 460 s build stage cold: the LSB sweeps,
the VTC's ramps and its fifteen end-to-end benches (316 s, most of it in the
four trim decks), the replica's runs at the corners of the grid, its loop
gain and the MSB's kick, the controller's synthesis, timing and path runs,
the skew cell's ring and the timing cells, and the loop's study corners
outside sign-off with the LSB's drain sweeps. The build also compiles the
d_cosim model of the controller's logic, and the test stage runs the
controller's RTL testbench. The seconds of each bench are the mean time of
its run folders in the same run, from the start of its deck to the end of
its log.
A run of the same script a few commits earlier, before the replica's kick
runs were shortened and its loop-gain runs grouped by process and
temperature, took 563 s to build and 1657 s in all.

The agree bench of the controller's logic (``make agree``) runs outside CI.
Its two corners took 267 and 296 s of ngspice, about 5 minutes of wall time
on two cores, which the benches' allocation does not leave.

.. csv-table:: Ledger
   :header: "Item", "Kind", "Budget", "Runs", "Seconds", "Source"

   "packages", "stage", "set-up", 1, 0, "CI run under taskset -c 0,1"
   "install", "stage", "set-up", 1, 11, "CI run under taskset -c 0,1"
   "build", "stage", "build", 1, 460, "CI run under taskset -c 0,1"
   "test", "stage", "tests", 1, 50, "CI run under taskset -c 0,1"
   "pending", "stage", "set-up", 1, 0, "CI run under taskset -c 0,1"
   "proof", "stage", "tests", 1, 0, "CI run under taskset -c 0,1"
   "signoff lock", "check", "layout", 1, 0.0, "report.json of the same run"
   "signoff drc", "check", "layout", 1, 13.6, "report.json of the same run"
   "signoff lvs", "check", "layout", 1, 7.9, "report.json of the same run"
   "signoff pex", "check", "layout", 1, 7.9, "report.json of the same run"
   "signoff lef", "check", "layout", 1, 0.5, "report.json of the same run"
   "signoff spec", "check", "benches", 1, 991.9, "report.json of the same run"
   "signoff faults", "check", "faults", 1, 57.4, "report.json of the same run"
   "iq", "bench", "benches", 12, "", "not built, runs counted from the limits"
   "loadreg", "bench", "benches", 48, "", "not built, runs counted from the limits"
   "loadstep", "bench", "benches", 4, "", "not built, runs counted from the limits"
   "lsb", "bench", "benches", 4, 3.2, "run folders of the same run, extracted array"
   "ripple", "bench", "benches", 4, "", "not built, runs counted from the limits"
   "tdcrange", "bench", "benches", 3, 132.3, "run folders of the same run, extracted skew cell"
   "trim", "bench", "benches", 4, "", "not built, runs counted from the limits"
   "vgl", "bench", "benches", 44, 4.3, "run folders of the same run, extracted cells"
   "vgl_lsb", "bench", "benches", 2, 8.5, "run folders of the same run, extracted cells"
   "vgl_msb", "bench", "benches", 1, 231, "run folders of the same run, extracted cells"
   "vgl_step", "bench", "benches", 4, 17.2, "run folders of the same run, extracted cells"
   "vtc_gain", "bench", "benches", 8, 20.5, "run folders of the same run, extracted cell"
   "vtc_mc", "bench", "benches", 40, 5.3, "run folders of the same run, extracted cell"
   "vtc_noise", "bench", "benches", 4, 0.8, "run folders of the same run, extracted cell"
   "vtc_trim", "bench", "benches", 4, 147, "run folders of the same run, extracted cell"

.. csv-table:: Allocations
   :header: "Budget", "Minutes", "Covers"

   "build", 5, "sizing, tiling and netlisting of every cell"
   "layout", 10, "DRC, LVS, extraction and LEF of every cell"
   "benches", 32, "every bench run of the limits"
   "faults", 8, "every planted fault"

Bench runs
----------

A run is one corner, one set of ``at`` parameters and one mismatch sample.
Rows that share a bench, a corner and a parameter set share the run. The
loadreg bench carries 8 corner runs (four corners at VIN 1.0 and 1.32 V) and
40 mismatch samples at tt. The iq bench carries two loads at each corner and
the sleep run at 500 kHz at each corner.

The plan's cost probes put the mixed circuit at about 10 s per simulated
microsecond, so the 40 loadreg samples alone need about 17 minutes on two
cores if each sample holds two full 2 us averages after a 1 us start. That
is more than the plan's estimate of 2 x 1.5 us per sample, and it must be
measured against the benches allocation once the loadreg bench exists.
