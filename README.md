# krail-sizer

krail-sizer turns a regulator specification into a sized, tiled and signed-off digital low-dropout regulator on IHP SG13G2 sg13_lv devices. The regulator follows the transient-boosted digital LDO of "A 110-nm CMOS 0.7-V Input Transient-Enhanced Digital Low-Dropout Regulator With 99.98% Current Efficiency at 80-mA Load" (Oh and Hwang, IEEE TVLSI). The command is `krail`.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first makes a Python 3.11 virtual environment in `.venv`, installs the package into it with its test dependencies, sizes the regulator and draws the pass array, the VGL replica and the voltage-to-time converter (VTC) and compiles the controller's logic for d_cosim, using `specs/aon_0v8.toml` (also embedded in the package as the default specification):

    make build

The second passes the tests:

    make test

The command `krail` lies in the virtual environment, so the environment is activated once in each shell before the commands below are typed (in bash or zsh):

    . .venv/bin/activate

The steps of `make build` can then be run one at a time:

    krail size dldo --spec specs/aon_0v8.toml
    krail tile passarray --bits 9 --from build/size.json
    krail tile vgl --from build/size.json
    krail tile vtc --from build/size.json
    krail tile tdcskew --from build/size.json
    krail cosim ctrl --from build/size.json
    krail cosim tdc --from build/size.json

`krail size dldo` writes `build/size.json` and `build/size.md`, with the LSB window, the device curves of the loop, the figures of Eqs. (3) to (7), the VTC's end-to-end figures and the VGL replica's sink, decoupling, loop gain and supply. It also synthesises the controller's logic (`rtl/krail_ctrl_logic.v`, with N_MAX from the loop's sizing) with Yosys, times it with OpenSTA (`rtl/sta.tcl`) and writes the mapped netlist to `build/ctrl` and its SPICE subcircuit to `build/netlist/krail_ctrl_logic.spice`. The slow library is characterised at 1.08 V and 125 C, so the worst paths are run at transistor level at that condition and at ss_cold and ss_hot, and the ratio of the path delays carries each timing figure to those corners. The figures and any miss go into the section ctrl of size.json and the section Controller logic of size.md. The VTC's figures come from the sign-off decks `benches/vtc_gain.sp` and `benches/vtc_trim.sp`, run on the schematic at every signed-off corner. A cold sizing took 499 s on two cores (`taskset -c 2,3`, into a fresh build folder) on the tree that landed the measured loop section, 293 s of it in the VTC's end-to-end benches, and every run is cached under `build/runs` by the hash of its deck. On a terminal the sizing shows the runs done against the runs to do in each group of runs; elsewhere (in CI) it prints one line per group. `benches/vtc_trim.sp` is written by `krail.cells.vtc.trim_deck` from the VTC sizes, and a test holds the committed deck equal to it. The sizing also picks the skew cell's sink units and the delay counts of the controller's timing cells (the document "Timing cells of the controller") from transistor-level runs of the ring, the PPD and the delay gates at every signed-off corner and at VIN 1.0 and 1.32 V, into the sections tdcskew and tdc of size.json and the section Timing cells of the controller of size.md. Once the cells are sized, the sizing gathers the loop's measured figures at the seven corners of the loop study (the signed-off corners, ff at 125 C with VIN 1.32 V, and sf and fs at 27 C with VIN 1.2 V) into the section loop of size.json and the section Loop of size.md. At the three corners that sign-off does not run it runs the VTC's gain bench, the timing cells and the replica's kick of the MSB for that purpose (the lists study_end_to_end, study_corners and decoupling.study_corners), and their misses are printed with the others. `krail cosim ctrl` writes the timing cells' structural netlist to `build/netlist/krail_tdc.spice` (with the skew cell's schematic) and `build/netlist/krail_tdc_cells.spice` (without it, for sign-off, which supplies the extracted skew cell). `benches/tdcrange.sp` is written by `python -m krail.cells.tdc_bench benches/tdcrange.sp`, and a test holds the committed deck equal to it.

`krail tile passarray` writes the GDS of each cell to `build/gds`, the schematic netlist to `build/netlist` and the LEF abstract to `build/lef`. Its `--bits` must equal the width sized in `size.json`. An array of another width (the specification reader accepts 4 to 12 bits) is sized first, by setting `pass.bits` in a copy of the specification and running `krail size dldo` on that copy. `krail tile vtc` does the same for krail_vtc and its comparator, krail_vtc_comparator, whose floorplans lie in `krail/tile/vtc.py`, `krail tile vgl` for the VGL replica krail_vgl, and `krail tile tdcskew` for the skew delay cell krail_tdcskew of the TDC, drawn as an analog block whose five pins (IN, OUT, IBIAS, VIN, VSS) lie on Metal2 at its bottom edge. Each drawn cell has its sizing and schematic netlist in `krail/cells/NAME.py` and its tiler in `krail/tile/NAME.py`, and `krail.cells.CELLS` lists them in build order. Nothing under `build/` is committed.

Values in a specification are quoted quantities with their units (`vout = "0.8 V"`, `length = "0.13 um"`), and counts are bare integers (`bits = 9`).

The loop study runs the behavioural model of the loop on `build/size.json` and writes its tables and plots to `doc/loop`. It needs the plot extra and is not part of CI. `--jobs N` runs its cases in N processes. On the tree that landed the measured loop section, the whole study took 226 s and a study with `--quick` 64 s, each with `--jobs 2` on two cores:

    pip install ".[plot]"
    krail study loop --jobs 2

`krail study vgl` runs the replica's bench `benches/vgl.sp` at the two crossings that sign-off does not run (ff at 125 C with VIN 1.0 V, ss at -40 C with VIN 1.32 V), on the extracted netlists that the last sign-off run left in `build/signoff/dldo/netlists`, and prints a table. It takes a few seconds.

    krail study vgl

The loop study checks for every module that it needs before it starts, and replaces the files in `doc/loop` only when the whole study has finished, so the tables and the plots always come from one run.

## Controller logic

The controller's state logic is `rtl/krail_ctrl_logic.v`, and the document "Controller logic" describes it. Its testbench `rtl/tb_krail_ctrl_logic.v` runs under Icarus Verilog on vector files that `krail vectors` writes into `tests/cases/ctrl` from the loop model's conversion rules (`krail.models.rules`); a test holds the committed files equal to the generator, so the files are written again whenever the rules change:

    krail vectors

`make test` runs the fixed list through the testbench, and a failing file fails the tests unless `tests/cases/ctrl/misses.txt` lists it with its reason. `krail testbench` runs the fixed list again and prints the score of a random draw with a fixed seed, which gates nothing:

    krail testbench

The controller's logic (`rtl/krail_ctrl_logic.v`) is compiled for ngspice's d_cosim code model by `krail cosim ctrl`, which runs ngspice's vlnggen script (Verilator) with N_MAX set to `loop.n_max` of `build/size.json`. It writes `build/ctrl/krail_ctrl_logic.so` and `build/ctrl/ports.json`, which holds the order of the library's ports. That order is Verilator's and not the order of the Verilog ports (the one-bit inputs come first, with RSTN moved ahead of UP, then OVR_CODE), and every vector runs most significant bit first, so decks take their node lists from `ports.json`. The compiler's commands are read from the vlnggen log, and the build fails if one of them carries a native target flag. The registers of the model hold no reset value before their first clock edge, so every bench holds RSTN low across the first rising CK and CK_ADD.

The agree bench drives the d_cosim model and the netlist mapped by Yosys (at transistor level, with the kit's standard cells) with the same input waveforms at tt and ss_cold, and compares CODE at every rising CK, and D and D_DITHER while CK is high and low:

    make agree

Its 17 cycles cover reset, a load of the asymmetric code 309 through OVR_EN, counts up and down, boost, the hold-off after a sign change and its release, overrange up and down from a missing edge and from BUSY, the carries from code 255 to 256 and from counter 511 to 512, saturation at the top and SLEEP. Each disagreement is listed with its corner, cycle and the two values, and the command fails if there is one. In the run of `make agree` on the tree that landed the controller's logic (N_MAX = 4, 319 cells), the two streams agreed at every cycle at both corners, and ngspice took 267 s at tt and 296 s at ss_cold, so the bench is not part of `make test` or CI.

`make agree` then runs the open-loop bench, `krail agree tdc`, which drives the whole controller in two forms with the same PHI_REF and PHI_OUT sequences: the timing cells krail_tdc at transistor level with the mapped logic, and their XSPICE model krail_tdc_mixed with the d_cosim model. It compares CODE at every rising CK at tt and ss_cold and lists every disagreement. The XSPICE model is written by `krail cosim tdc` from the tdc section of size.json, the characterisation of the timing cells at the signed-off corners (`--tdc FILE` takes the section from another file). The document "Controller logic" describes the model, its lookup of the corner and the bench.

## Tools the project needs

The machine must provide ngspice 45, Yosys (with read_slang built in), OpenSTA (`sta`), Icarus Verilog (`iverilog`, `vvp`), Verilator 5 with make and a C++ compiler, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and the sign-off command `signoff`. The Python packages (numpy, klayout, pytest) come from PyPI through `make build`.

Sign-off is run from the repository root:

    signoff run signoff/dldo.toml

`make signoff` builds first and then runs the same command. After it, `make proof` compares the LSB current that sign-off measured on the extracted array with the sizing's prediction, and `make check-guard` runs the project's guard-ring rule check on the built array. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which holds every row, cell and fault of the specification that is not built or not met yet.

## Comparator noise

The bench `benches/vtc_noise.sp` runs a .noise analysis of one krail_vtc_comparator held at its trip point (LEVEL at 0.8 V, CK low, RAMP where the second stage sits at half of VIN), biased from an ideal 1 uA IBIAS through the same bias devices as in krail_vtc. It integrates the noise at the second stage from 1 kHz to 10 GHz, refers it to RAMP by the gain at 1 kHz and prints it as `vn_in`. The two comparators of the VTC are taken as independent, although they share their bias, so `sigma_period`, which is sqrt(2) times `vn_in`, is the spread of the difference of their inputs, and the row comparator_noise holds it under 1 mV. On the schematic (`signoff sim signoff/dldo.toml vtc_noise --schematic`) it is 0.16 mV at tt and 0.22 mV at ss_hot, the largest of the four corners, and on the extracted comparator, in the sign-off run of the CI script, 0.15 and 0.20 mV. `tests/test_vtc_noise.py` compares the figure at tt with the shot noise of the first stage and with a transient that injects white noise at RAMP.

A trnoise source does not repeat under signoff's fixed seed, while trrandom does: two runs of `tests/cases/trnoise/repeat.sp` print different rms values for trnoise and the same for trrandom, and `tests/test_trnoise_repeat.py` repeats that check. The long benches therefore inject comparator noise with trrandom, one Gaussian value per clock period of 100 ns with the sigma of comparator_noise, written `trrandom(2 100n 0 {sigma} 0)` (type 2 is Gaussian; then the step, the delay, the sigma and the mean). `krail.noise.from_file` reads that sigma from signoff's `values.csv` or from the bench's printed output.

## Repository

| Folder | Contents |
|---|---|
| krail/ | the Python package: specification reader, sizing, netlister, tiler, LEF writer |
| specs/ | regulator specifications |
| benches/ | ngspice decks of the benches |
| rules/ | the project's own layout rule checks |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| doc/ | the design review table, a document for each drawn cell and the CI budget |
| tests/ | pytest tests, with inputs written here in tests/cases and the planted faults in tests/faults |
| .ci/run | the CI script |
