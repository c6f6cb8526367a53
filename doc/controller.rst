Controller logic
================

krail_ctrl_logic is the state logic of the controller. It takes the result of
each conversion from the PPD, the ring and the boost detector, integrates it
in a ten-bit up/down counter and drives the pass array's code with a
proportional term and the dither bit. Its source is rtl/krail_ctrl_logic.v,
written once and used three times: Yosys maps it to sg13g2_stdcell for the
layout, Verilator builds it into the d_cosim model of the mixed circuit, and
Icarus Verilog runs it against vector files written from the loop model's
conversion rules. The PPD, the ring, the boost detector and the delay cell of
CK_ADD are timing circuits and lie outside this module.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CK
     - input
     - 10 MHz clock. The ramps run while CK is low, and the conversion is
       taken at the rising CK.
   * - CK_ADD
     - input
     - CK delayed by a delay cell (about 10 ns). The counter and the code are
       loaded on its rising edge, and the turn counter is cleared while it is
       high.
   * - PHI_CNT
     - input
     - one pulse for each turn of the ring that the error pulse survives
   * - UP
     - input
     - from the PPD, high when PHI_OUT came first (VOUT below VREF)
   * - SEEN_REF, SEEN_OUT
     - input
     - from the PPD, high once PHI_REF or PHI_OUT has come in this conversion
   * - BUSY
     - input
     - from krail_tdc, high while PHI_ERR is open or the ring holds high (an
       edge is missing, or the error outlasts the ring)
   * - BOOST
     - input
     - from the boost detector, high when PHI_ERR outlasted tau_D
   * - BOOST_EN
     - input
     - enables boost
   * - RSTN
     - input
     - asynchronous reset, active low, to code 0
   * - OVR_EN, OVR_CODE[8:0]
     - input
     - while OVR_EN is high, every rising CK_ADD loads OVR_CODE into the
       counter and the code and clears the hold-off
   * - SLEEP
     - input
     - takes the main array off (D and D_DITHER low); the counter goes on
   * - D[8:0]
     - output
     - the array's binary code
   * - D_DITHER
     - output
     - the dither unit, the counter's fractional bit while CK is high
   * - CODE[8:0]
     - output
     - the code register, also in sleep, for test and the agree bench

Operation
---------

A period starts when CK falls and the ramps are released. The crossing of
VREF sets SEEN_REF and the crossing of VOUT sets SEEN_OUT, the error pulse
PHI_ERR runs between the two, and the ring sends one PHI_CNT pulse for every
turn that the pulse survives. PHI_CNT shifts a one into the turn counter,
a thermometer of N_max flip-flops, which saturates at N_max by its length.
A count pulse that arrives as CK rises changes a single bit of the
thermometer, so it is taken whole or not at all.

At the rising CK the taken registers hold the turn counter and the PPD's
levels. The conversion is then decided by the rules below, and a
combinational sum forms the new counter and the new code. At the rising
CK_ADD the counter and the code register load that sum together, so no
register takes a counter in mid-carry, and the turn counter is cleared while
CK_ADD stays high, which ends before the earliest crossing of the next
period.

.. list-table:: What one conversion does
   :header-rows: 1

   * - Conversion at the rising CK
     - Count
     - Counter step (half LSBs)
     - Proportional term (LSBs)
   * - both edges, finished
     - turns survived, at most N_max
     - count, times 4 in boost, up if UP
     - count, up if UP
   * - both edges, still running (BUSY)
     - N_max
     - 2 N_max, times 4 in boost, up if UP
     - N_max, up if UP
   * - PHI_OUT without PHI_REF
     - N_max
     - 2 N_max up, times 4 in boost
     - N_max up
   * - PHI_REF without PHI_OUT
     - N_max
     - 2 N_max down, times 4 in boost
     - N_max down
   * - neither edge
     - 0
     - 0
     - 0

A conversion is big when BOOST was taken high or it is an overrange. Boost
multiplies the step of a big conversion by K_bst = 4 while BOOST_EN is high
and the hold-off is clear. The hold-off is set when two consecutive big
conversions have opposite signs, and it is cleared once two consecutive
conversions have not been big. A period with neither edge leaves the sign
and size of the last conversion as they were. The counter saturates at 0 and
1023 and never wraps. The code is the counter's nine upper bits plus the
proportional term, saturated at 0 and 511, and it holds for one period. The
dither unit carries the counter's lowest bit while CK is high, the first
half of the period when it is counted from the rising CK as the loop model
counts it. From the rising CK to CK_ADD it still carries the bit of the
period before, as D still carries the code before.

No low detector is built. A collapsed output fires PHI_OUT first at every
signed-off corner (the VTC's row vtc_collapse), so a missing PHI_OUT always
means an output above the ramp's reach and counts down.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Clock
     - Reset
     - Contents
   * - turns
     - N_max
     - PHI_CNT, cleared while CK_ADD is high
     - RSTN
     - thermometer count of the running conversion
   * - taken_turns, taken_up, taken_ref, taken_out, taken_busy, taken_boost
     - N_max + 5
     - rising CK
     - RSTN
     - the conversion as it stood at the rising CK
   * - acc
     - 10
     - rising CK_ADD
     - RSTN, to 0
     - the counter, nine array bits above a fractional bit
   * - code
     - 9
     - rising CK_ADD
     - RSTN, to 0
     - the array code with the proportional term
   * - last_valid, last_up, last_big
     - 3
     - rising CK_ADD
     - RSTN, to 0
     - sign and size of the last conversion
   * - held, quiet
     - 3
     - rising CK_ADD
     - RSTN, to 0 and 2
     - the hold-off and the conversions since the last big one

Every register that holds state across periods is reset by RSTN alone. The
turn counter, which holds only the running conversion, is also cleared by
CK_ADD.

Timing
------

The counter and the code are loaded from a sum that starts at the rising CK,
so the delay of CK_ADD must cover that sum. The turn counter is cleared
while CK_ADD is high, so the same delay must end before the earliest
crossing of the next period. The CK_ADD delay is therefore bounded on both
sides.

.. list-table:: One period at ss_cold
   :header-rows: 1

   * - Time after CK falls
     - Event
   * - 0 ns
     - ramps released, CK_ADD of the last period still high, turn counter
       held clear
   * - 10 ns
     - CK_ADD falls, turn counter released 0.44 ns later
   * - 19.5 to 29.2 ns
     - crossing of VREF, from ff_cold at VIN 1.32 V to ss_cold at VIN 1.0 V
       (the sizing's end-to-end runs of the VTC schematic); the drawn VTC
       crosses later at ss_cold and ss_hot with VIN 1.0 V (the document
       "Voltage-to-time converter", section Sign-off on the extracted cells)
   * - up to 50 ns
     - count pulses, the last one 0.68 ns before CK rises at the latest
   * - 50 ns
     - CK rises and the taken registers take the conversion
   * - 58.2 ns
     - the sum has settled at the counter's and the code's inputs
   * - 60 ns
     - CK_ADD rises, the counter and the code change together, and the
       turn counter is cleared

``krail size dldo`` maps the logic with Yosys to sg13g2_stdcell with the
slow library (sg13g2_stdcell_slow_1p08V_125C), writes the mapped netlist to
build/ctrl and its SPICE netlist to build/netlist/krail_ctrl_logic.spice, and
times it with OpenSTA (rtl/sta.tcl). The library is characterised at
1.08 V and 125 C, but VIN falls to 1.0 V at -40 C, so the worst paths of the
sum and of the turn counter are simulated at transistor level as chains of
the kit's cell netlists, with each side input held at the value that lets
the path through and each stage loaded as in the mapped netlist, at the
library's condition and at ss_cold and ss_hot. The larger ratio of the two
paths between a corner and the library's condition scales every figure to
that corner. At the library's condition the chains gave 1.012 and 0.939 of
OpenSTA's delay of the same paths. Hold is checked with the fast library
(sg13g2_stdcell_fast_1p32V_m40C), which is characterised at ff_cold.

.. list-table:: Timing of the mapped logic, N_max = 4 (sizing of the CI run that landed the controller's logic)
   :header-rows: 1

   * - Figure
     - Slow library (ns)
     - ss_cold (ns)
     - ss_hot (ns)
     - Limit (ns)
   * - turn counter period, PHI_CNT to PHI_CNT
     - 0.509
     - 0.679
     - 0.620
     - 3.5, the ring period
   * - counter period, CK_ADD to CK_ADD
     - 5.350
     - 7.136
     - 6.516
     - 100, the clock period
   * - CK_ADD delay needed after CK rises
     - 6.165
     - 8.223
     - 7.508
     - 10, the CK_ADD delay
   * - release of the clear after CK_ADD falls
     - 0.330
     - 0.440
     - 0.402
     - 9.5, the earliest crossing less the CK_ADD delay

The factor from the slow library is 1.334 at ss_cold and 1.218 at ss_hot.
The hold slack is 90.3 ns from CK to the registers loaded on CK_ADD and
10.2 ns from the clear on CK_ADD to the taken registers. The mapped logic has
319 cells, 38 of them flip-flops, with 4543 um2 of cell area.

The first mapping summed the code from the new counter, two adders and two
saturations in a row, and needed CK_ADD 13.9 ns after CK at ss_cold. The code
is now summed beside the counter, as half of the old counter plus the step
and twice the count, saturated once. The two saturate at the same codes, so
the vector files were unchanged, and the sum settles in 8.2 ns.

Five nets drive more than the library's fanout limit of 8 (9 to 14 loads).
The figures above include their load, and no slew or capacitance is beyond
the library's tables, but the controller's layout must buffer them.

The turn counter is a thermometer of single flip-flops, so it needs 0.68 ns
at ss_cold against the ring period of 3.5 ns that the plan took from an
up/down counter clocked by the ring. The ring is therefore bounded by the
shortest pulse that a flip-flop takes, not by a counter.

Requirements on the timing cells
--------------------------------

The logic fixes what the PPD, the ring and the boost detector must give it.

- SEEN_REF, SEEN_OUT, UP, BUSY and BOOST must hold their values for the hold
  time of the taken registers after CK rises. They are cleared at the rising
  CK, so their clear must come from a delayed edge.
- BUSY must be low at the rising CK when the last count of a finished
  conversion has been sent, and high when a further count could still come.
  The loop model counts a pulse that survives exactly the turns that fit
  as finished. krail_tdc does not flag a pulse that is still circulating
  with fewer than N_max turns at the rising CK. The turns that fit are
  counted from the latest crossing of the VTC's schematic runs, after which
  at least one turn more than N_max fits at every signed-off corner. After
  the drawn VTC's later crossing at ss_cold and ss_hot with VIN 1.0 V the
  N_max-th count can arrive inside the turn counter's window (a review's run
  of krail_tdc on the extracted skew cell, not repeated by the project), so
  the drawn VTC's own edges can meet the case. It stands on the pending list.
- No PHI_CNT pulse may come while CK_ADD is high.

Verification
------------

The testbench rtl/tb_krail_ctrl_logic.v reads a vector file, plays the PPD,
the ring and the boost detector from the two crossing times of each period,
and compares the counter, CODE, D and D_DITHER after every add with the
file. Its front end works as the loop model's rules do: a count for every
whole T_res of error, as many count pulses as fit between the later edge and
the rising CK, BUSY at the rising CK when more counts would have come, and
BOOST when the error exceeds tau_D. The vector files hold the crossings, the
inputs and the expected counter and code of every period, with T_res of
267 ps, a ring of 3.5 ns and tau_D of 1067 ps.

``krail vectors`` writes the fixed list into tests/cases/ctrl from
krail.models.rules, the conversion rules that the loop model simulates, once
for N_max = 2 and once for N_max = 4, and a test holds the committed files
equal to the generator. ``make test`` runs every file through the testbench
under Icarus Verilog, and a test fails on any failing file that
tests/cases/ctrl/misses.txt does not list. ``krail testbench`` runs the fixed
list again and prints a score for a random draw (seed 12) of 2000 periods
for each N_max, which mixes measured errors with missing edges, late
crossings, loads, resets, sleep and BOOST_EN low. The draw is a score and
gates nothing.

.. list-table:: Fixed list (make test of the CI run that landed the controller's logic)
   :header-rows: 1

   * - Case
     - What it holds
     - N_max = 2
     - N_max = 4
   * - count_threshold
     - Errors just inside and just outside one and two counts, both signs
     - pass
     - pass
   * - nmax_saturation
     - Early crossings whose counts reach and pass N_max inside the conversion
     - pass
     - pass
   * - overrange_missing_ref
     - PHI_OUT without PHI_REF counts N_max whole LSBs up
     - pass
     - pass
   * - overrange_missing_out
     - PHI_REF without PHI_OUT counts N_max whole LSBs down
     - pass
     - pass
   * - overrange_running_up
     - A conversion still running at the rising CK, output low
     - pass
     - pass
   * - overrange_running_down
     - A conversion still running at the rising CK, output high
     - pass
     - pass
   * - holdoff_up_then_down
     - Hold-off started by a big error up then down, ended by two quiet conversions
     - pass
     - pass
   * - holdoff_down_then_up
     - Hold-off started by a big error down then up, ended by two quiet conversions
     - pass
     - pass
   * - holdoff_one_quiet
     - One quiet conversion does not end the hold-off; a small sign change starts none
     - pass
     - pass
   * - holdoff_overrange
     - Overranges of opposite sign start the hold-off as measured errors do
     - pass
     - pass
   * - saturation_zero
     - The counter and the code stop at zero
     - pass
     - pass
   * - saturation_top
     - The counter and the code stop at the top
     - pass
     - pass
   * - carry_255_256
     - The MSB carry with the proportional term on both sides
     - pass
     - pass
   * - carry_511_512
     - The half-count carry, where all ten counter bits change, and the dither bit
     - pass
     - pass
   * - ovr_en
     - OVR_EN loads the code over a conversion and clears the hold-off
     - pass
     - pass
   * - boost_en_low
     - BOOST_EN low leaves measured and overrange counts unboosted
     - pass
     - pass
   * - rstn_mid_conversion
     - RSTN low from the middle of a conversion clears everything to code 0
     - pass
     - pass
   * - no_edges
     - A period with neither edge leaves the counter and the hold-off alone
     - pass
     - pass
   * - sleep
     - SLEEP takes the main array and the dither unit off while the counter goes on
     - pass
     - pass

The random draw matched the rules in 4002 of 4002 periods in the same run.
Three logic bugs are planted as patches in tests/faults (a hold-off that
ends after one quiet conversion, overrange counts in half LSBs, a
proportional term of half an LSB per count), and a test holds that the
testbench fails each of them on its case.

d_cosim model
-------------

``make build`` compiles the same Verilog for ngspice's d_cosim code model
with ngspice's vlnggen script (Verilator), at the N_max of size.json, into
build/ctrl/krail_ctrl_logic.so. The order of the library's ports is that of
Verilator and not of the Verilog (the one-bit inputs first, RSTN ahead of UP,
then OVR_CODE), and every vector runs most significant bit first, so the
build writes the order to build/ctrl/ports.json and every deck takes its
bridge node lists from there. The build fails if a compile line of the log
carries a native target flag. The model's registers hold no value before
their first clock edge, so every bench holds RSTN low across the first
rising CK and CK_ADD.

The agree bench (``make agree``, krail.cells.ctrl_agree) drives the d_cosim
model and the mapped logic at transistor level, the kit's standard cells in
build/netlist/krail_ctrl_logic.spice, with the same waveforms, and compares
CODE at every rising CK, D and D_DITHER while CK is high and D_DITHER while
CK is low. A logic level between 20 % and 80 % of VIN fails the run. Its
17 periods are a reset with boost pulses while RSTN is low, a load of the
asymmetric code 309, counts up and down, boost, a sign change that sets the
hold-off and its release, an overrange from a missing PHI_REF, a missing
PHI_OUT and BUSY, the code's carry from 255 to 256, the counter's carry from
511 to 512, saturation at the top and SLEEP.

.. list-table:: Agree bench, N_max = 4, 319 cells (make agree on the tree that landed the controller's logic)
   :header-rows: 1

   * - Corner
     - Periods compared
     - Disagreements
     - ngspice time (s)
   * - tt (1.2 V, 27 C)
     - 17
     - 0
     - 267
   * - ss_cold (1.0 V, -40 C)
     - 17
     - 0
     - 296

The two runs take about 5 minutes of wall time on two cores, so the bench
runs outside CI, and ``make test`` holds only its wiring, its comparison and
a short run of the d_cosim model alone.

Timing cells in the mixed circuit
---------------------------------

In the mixed circuit the PPD, the ring, the held and boost flip-flops and the
CK_ADD delay of krail_tdc are replaced by krail_tdc_mixed, a subcircuit with
the same ports made of XSPICE digital primitives. ``krail cosim tdc`` writes
it to build/netlist/krail_tdc_mixed.spice from the tdc section of size.json
(``--tdc FILE`` takes the section from another file). PHI_REF, PHI_OUT and CK
enter through an adc_bridge with its threshold at half of vdd, and the eight
outputs leave through a dac_bridge that switches between 0 and vdd with
10 ps edges. IBIAS is loaded by 500 kOhm to VSS and VIN is not used.

.. list-table:: Primitives of krail_tdc_mixed
   :header-rows: 1

   * - Stage
     - Primitive
     - Delay
   * - clear (CK to the flip-flops' reset)
     - d_buffer
     - clear_s
   * - PPD flip-flops, SEEN_REF, SEEN_OUT, UP, held, BOOST
     - d_dff, D from d_pullup
     - flop_s from the clock; flop_s from reset, 2 ps in the PPD
   * - PPD reset loop (AND of the two flip-flops)
     - d_and, d_buffer, d_or
     - tau_s in all
   * - PHI_ERR, BUSY
     - d_or
     - 1 ps
   * - ring entry of PHI_ERR
     - d_buffer
     - falling edge later by the part of offset_s below zero
   * - ring join and clear (PHI_ERR or p7, and not clear)
     - d_or, d_and
     - 1 ps each
   * - skew stage
     - three d_buffer stages
     - rising edge later by offset_s (positive part), then by t_res_s; the
       first part is given back on the falling edge
   * - rest of the turn
     - d_buffer
     - ring_period_s less the stages before it
   * - PHI_CNT
     - d_buffer from p7
     - count_s
   * - boost detector
     - d_buffer of PHI_ERR and d_and
     - boost_s
   * - CK_ADD
     - d_buffer of CK
     - ck_add_rise_s and ck_add_fall_s

Every primitive has inertial_delay off. An inertial stage swallows every pulse
shorter than its own delay, and the ring's pulses are much shorter than the
ring. A transport stage whose rising delay exceeds its falling delay by d
shortens a pulse by d and drops a pulse narrower than d, which is the skew
cell's behaviour. The skew stage therefore drops a pulse narrower than
offset_s + t_res_s and shortens a surviving one by t_res_s, so a PHI_ERR of
width W survives floor((W - offset_s)/t_res_s) turns, the count rule of the
characterisation. A pulse at exactly a threshold is dropped. A PHI_ERR wider
than the ring period is still high when its head returns to the join, so
the ring holds high until the clear, the held flip-flop is set and BUSY stays
high, as in krail_tdc. The d_dff output delays add to the clock and reset
delays, so they are set to 1 ps and subtracted. The model reads t_res_s,
ring_period_s, offset_s, tau_s, boost_s, ck_add_rise_s, ck_add_fall_s,
clear_s, flop_s and count_s of each entry and none of the other figures.

A deck sees only vdd, the temperature and the corner parameters of the
cornerMOSlv section that it reads, so the delays are looked up from these.
The process is told by sg13g2_lv_nmos_ctl and sg13g2_lv_pmos_ctl, which have
a different pair of values in each of the sections tt, ss, ff, sf and fs (the
mismatch sections repeat their corner's values). The build reads the values
from the kit's cornerMOSlv.lib and fails if two sections share them. Each
figure is interpolated linearly in vdd between the characterised VIN points
of its corner, and the corner is picked by its process and by temper.

A parameter that uses temper is not a number when the netlist is parsed.
ngspice carries it as an expression into the model and instance lines of the
same subcircuit, where it is evaluated with the deck's temperature, but a
global parameter of that kind is undefined inside a subcircuit and ``.if``
cannot test it. The lookup is therefore written inside krail_tdc_mixed. A
corner that was not characterised stops the run through a behavioural source
whose instance name tells which quantity is missing and whose argument
carries its value, for example ``Error: -85 out of range for sqrt`` in line
``b.xt.bkrail_tdc_temperature_not_characterised`` for a deck at 85 C. The
process prints the negated sg13g2_lv_nmos_ctl and VIN the negated vdd. A
missing or garbled characterisation (no tdc section, a corner or a VIN point
of a signed-off corner missing, a key missing, a figure that is not a number
or a delay that is not positive) fails the build with the file, the entry and
the key.

The tests hold the lookup against the characterisation. A deck with each
signed-off corner's section, temperature and vdd prints the parameters of
every model (``showmod``), and the figures recovered from them equal the
entries of tests/cases/tdc/size_tdc.json, and at tt with vdd at 1.1 V the
interpolation worked out in the test. The same tests run decks at 85 C, at 27.01 C, at ff
and 125 C, at sf, at 0.99 V and at 1.3201 V, and each fails with the name of
what is missing. A further test drives the model with PHI_ERR widths 20 ps on
either side of each count threshold, of tau_D and of the ring period, and
checks the turns, BUSY, BOOST, UP and the CK_ADD delay.

Open-loop bench
---------------

The open-loop bench (``krail agree tdc``, krail.cells.ctrl_open, the second
step of ``make agree``) runs the whole controller in two forms with the same
PHI_REF and PHI_OUT: krail_tdc at transistor level (the kit's standard cells
and krail_tdcskew, with the delay counts of tdc.delays and the sizes of
tdcskew.sizes) with the mapped logic, and krail_tdc_mixed with the d_cosim
model. PHI_REF and PHI_OUT rise at their crossing and fall as CK rises, as the
VTC makes them, and the errors are set from the characterisation at each
corner, midway between two count thresholds. The bench compares CODE at every
rising CK at tt and ss_cold and lists each disagreement with its corner and
cycle. It also prints, for each cycle, the turns that the count rule expects,
the PHI_CNT pulses of each form and the margin of the last one to the rising
CK, and SEEN_REF, SEEN_OUT, UP, BUSY and BOOST just before the rising CK.

Its 26 cycles are a reset, a load of code 256, errors of one to three turns
of both signs, five conversions whose last turn reaches PHI_CNT 4, 2, 1, 0.5
and 0.2 ns before CK rises, one whose third turn would come 0.8 ns after it,
large errors of both signs, a missing PHI_REF, a missing PHI_OUT, a period
without edges, four large or boosted errors with BOOST_EN high followed by
small ones that leave boost, and a large error with BOOST_EN low.

The transistor form starts from zero (uic) with VDD present from the start
and runs with the gear method, a first step of 10 ps and steps of at most
0.1 ns. A VDD ramp and the trapezoidal rule both stopped with a time step
too small.

.. list-table:: Open-loop bench with the characterisation of build/size.json, N_max = 4, 319 cells (make agree on the tree that landed the timing cells)
   :header-rows: 1

   * - Corner
     - Cycles compared
     - Disagreements
     - ngspice time, transistor form (s)
     - ngspice time, mixed form (s)
   * - tt (1.2 V, 27 C)
     - 26
     - 22, from cycle 2
     - 1981
     - 1
   * - ss_cold (1.0 V, -40 C)
     - 26
     - 20, from cycle 2
     - 1953
     - 1

The transistor form carries the skew cell's schematic, whose devices have no
drain area and whose nets have no wiring, while the characterisation carries
the drawn cell's estimated diffusion and wiring. The schematic shrinks a
pulse less per turn, so the transistor form sends two or three PHI_CNT
pulses where the count rule and the mixed form give one (cycles 2 and 3 at
both corners), and the counter carries each difference into the later
codes. SEEN_REF, SEEN_OUT, BUSY and BOOST agree in every cycle with a large
error or a missing edge. In cycle 20 (an error just past tau_D) the mixed
form circulates five or six turns while the transistor form sends one pulse
and holds the ring with BUSY. The late cycles 6 to 11 count the same number
of turns in both forms where both forms send the same pulses. The
disagreements stand on the pending list. The bench is kept outside CI.

An earlier run with the characterisation of tests/cases/tdc/size_tdc.json,
whose figures are scaled from the tt figures of a first sizing and were not
measured on any drawn cell, found 21 disagreements at tt and 24 at ss_cold
in 2201 and 2267 s.
