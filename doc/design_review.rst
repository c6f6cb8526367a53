Design review table
===================

The design review table lists the failing cases that have been found in the
plan of the regulator. Each case is given with its severity, the fix that was
taken or the reason why there is none, and the test or run that must show the
fix to work. A case stays in the table after its fix lands, so that every
covering run can be traced back to the failure it is meant to catch.

The plan is the project's architecture document, "krail-sizer architecture",
and is cited here as the plan. The findings of the first table come from
"Design review of the plan", cited as the review. The regulator follows the
transient-boosted DLDO of Oh and Hwang, cited as the paper.

Built parts
-----------

At this point the project contains the specification file (aon_0v8), the
specification reader, the LSB operating-point sweeps and width window of
``krail size dldo``, and the pass array krail_passarray (netlister, tiler and
LEF abstract), which is signed off for DRC, LVS, extraction and LEF. The
array's faults gate_short, spacing_cut and guard_ring are planted in sign-off,
the guard-ring rule check is written, and the lsb bench on the extracted array
proves the LSB current of the sizing. The behavioural loop model and its study
(the document "Loop study") choose V_res, N_max and the ripple measure, and run
the loop with K_bst = 4 on the figures that the sizing measures on the cells.
The VTC krail_vtc and its comparator krail_vtc_comparator are sized end to end
on the schematic, drawn, and signed off for DRC, LVS, extraction and LEF, with
benches of the time gain, the edge order of a collapsed output, the trim, the
mismatch of the balance point and the comparator noise on the extracted
cells.
The VGL replica krail_vgl is sized, drawn and signed off for DRC, LVS,
extraction and LEF, with its benches on the extracted cell and array, and the
array has its dither unit.
The controller's logic (turn counter, overrange, boost hold-off, counter,
proportional term and dither) is written in Verilog, held against the loop
model's rules by a testbench, mapped to standard cells and timed. The skew
cell krail_tdcskew is sized, drawn and signed off for DRC, LVS, extraction
and LEF, and the PPD, the ring, the boost detector and the CK_ADD delay are a
structural netlist whose timing is characterised at transistor level and run
by the tdcrange bench. The closed-loop benches and the macro do not exist
yet.

Nearly every covering run below is therefore not built yet. Its status names
the part that will carry it and the step of the plan's build order (the plan,
section Build order) in which that part is built.

The severities of the first table are those of the review. The second table
uses the same scale, in which high means that a binding row or the function of
the regulator can fail, and medium means that a margin, a stretch row or the
strength of a test is at stake.

Findings of the review
----------------------

The figures in this table come from the review's operating-point probes,
cost probes, counter mapping and discrete-time models of the loop. None of
them has been repeated by the project.

.. list-table:: Findings of the review of the plan
   :header-rows: 1
   :widths: 14 26 7 23 16 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - Boost makes the loop oscillate at the fast corner
     - At ff_cold with the gate at VSS the LSB carries 122 uA, which is
       12.2 mV per code per period on 1 nF. With V_res = 12 mV the per-cycle
       gain G is about 1 and boost makes it 4. The review's models oscillated
       at 180 to 750 mV peak-to-peak after 1 to 5 mA and 0.1 to 10 mA steps.
     - high
     - The VGL replica holds an on unit near 21 uA at every corner (2.1 mV per
       code per period). V_res is chosen so that K_bst G stays at or below 1
       (at least 8.4 mV in the review).
       BOOST is held off after UP changes sign. The skew cell is biased from
       IBIAS with a MIM load, so T_res tracks C_C/I_C.
     - Behavioural loadstep at ff_cold and ss_cold over 10 step phases, with
       boost on and off. Mixed loadstep at ff_cold.
     - Loop study on the measured figures with K_bst = 4 (the loop study at commit a025c8e0148b):
       settles after 1 to 5 mA and 0.1 to 10 mA steps at ff_cold over ten
       phases in 3.7 to 4.2 us with a tail of 0.6 mV, and after disturbances
       of 40 to 100 mV at every corner. The sizing's K_bst G reaches 1.06 at
       ff_cold, where V_res is 4.7 mV. The loadstep bench is not built yet.
   * - The PPD and TDC have no defined behaviour for large errors
     - In the review's models the 0.1 to 10 mA step dropped VOUT to 0.03 to
       0.2 V. The error pulse (15 to 30 ns) outlasted the ring, which then sat
       high and stopped counting. On the release VOUT rose to within 2 mV of
       VIN, PHI_OUT never fired and PHI_ERR stayed high. Start-up from 0 V gave
       no defined edge, and the boost taps merged for pulses wider than a
       quarter of the ring.
     - high
     - The PPD, the ring and the boost detector are cleared on every rising
       CK, and the comparator outputs are held low during reset. A conversion
       still running when CK rises, or a missing edge, is an overrange that
       adds N_max in the known direction. The XSPICE models do the same.
     - The tdcrange bench at ss_cold and ff_cold. The startup bench. The
       release in loadstep. The agree window across the step.
     - The loop model holds the clear, overrange and missing-edge rules, and
       the loop study runs the step, the release and start-up with them. The
       timing cells krail_tdc (the document "Timing cells of the controller")
       clear the PPD, the ring and the boost detector while CK is high, and a
       ring that meets its own tail sets BUSY, which the logic takes as an
       overrange. The tdcrange bench on the extracted skew cell covers the
       errors from 0.5 to 35 ns and the missing edges at tt, ss_cold and
       ff_cold (counts within one of floor(|dt| / T_res) at tt and ss_cold, too few at ff_cold, where the extracted T_res is longer than the characterised one). The startup and agree benches of the macro
       are not built yet.
   * - The ripple is 2 to 4 times the budget, and the dither alone does not
       fix it
     - At 5 mA and ff_cold, C_L/g_ds is one to two periods and the limit cycle
       spans three or more codes. The review's models gave 17 to 49 mV
       peak-to-peak for the plain array, 12 to 24 mV with the half-step dither
       and 8 to 27 mV with the LSB cut by 40 %, against 10 mV.
     - high
     - The replica cuts the step to 2.1 mV per code per period, and the dead
       band of plus or minus V_res lets the loop park at one code. The review's
       model with the replica unit and a dead band parked at nine loads from
       4.6 to 5.4 mA. This is a model result only. The dither and the
       interleaved VTC pairs remain as fallbacks.
     - Behavioural ripple sweep from 4.6 to 5.4 mA in 0.05 mA steps at every
       corner, with comparator noise. Mixed ripple bench at ff_cold.
     - Loop study on the measured figures (the loop study at commit a025c8e0148b): the chosen measure holds
       3.8 mV at most over the sweep at seven corners, but VGL's kick at the
       MSB carry gives 10.5 mV at ss_cold (5.72 mA). The ripple bench is not
       built yet.
   * - Sign-off does not finish in 60 minutes on two cores
     - The limits gave 80 bench runs. At the review's measured costs (about
       10 s per microsecond of the mixed circuit and 18 s per period of the
       transistor circuit) they came to about 129 CPU-minutes, or about
       92 minutes of wall time on two cores with faults and decks. Noise at a
       0.2 ns step made the mixed circuit 8.7 times slower.
     - high
     - Four corners are signed off, and ff, 125 C runs outside CI. Noise takes
       one value per period. Short runs start from the predicted OVR code with
       windows of 2 x 1.5 us. Trim runs once and the IM3 fault is aimed at one
       point. A ledger test holds the measured cost against 60 minutes on two
       cores.
     - The CI ledger test, and a run of the CI script under
       ``taskset -c 0,1``. Both are recorded in the CI budget.
     - The ledger test runs in CI with the plan's allocations for the parts
       not built. The CI script ran in 111 s under ``taskset -c 0,1``. Bench
       costs can be measured only once the benches exist (steps 5 to 7).
   * - The clock cycle cannot hold the TDC conversion
     - The review's Yosys mapping of the counter ran at a 3.45 ns
       register-to-register period at ss_cold (VIN 1.0 V). Four boost pulses
       per turn then force a ring period of 13.8 ns, and the first conversion
       window of the plan left 14 ns, about one turn.
     - high
     - A conversion may run until CK rises 50 ns after release. N_max is the
       number of turns that fit at ss_cold. Boost may step the counter by four
       where the counter cannot count four tap edges. The code is applied at
       the rising CK.
     - Transistor-level run at ss_cold with OVR_CODE 40 codes below lock. The
       agree bench across the step.
     - The controller's logic takes counts until CK rises and loads the
       code on CK_ADD (document "Controller logic"). The sizing takes N_max
       from the measured crossings: at least 7 turns of the ring (2.51 ns at
       ss_cold, 2.76 ns at ss_hot, VIN 1.0 V) fit between the latest crossing
       of the VTC's schematic runs and the rising CK less the logic's count
       window, so N_max stays the loop's 4 (size.md of the build that landed
       the timing cells). The
       transistor-level run of the macro and the agree bench of the macro
       are not built yet.
   * - loadreg.delta can be negative and then fails its lone maximum
     - The loadreg row has only a maximum, and signoff fails a figure that
       meets a lone maximum by being negative. The review's model gave
       -3.3 mV at ff_cold.
     - high
     - The bench prints the absolute difference as loadreg.delta and the
       signed value under another name.
     - Unit test of the loadreg figures with the two loads in both orders.
       The loadreg bench at ff_cold.
     - Not built yet. Both land with the loadreg bench (step 7). The dead
       zone that sets the sign is now characterised: the least error that
       counts is 192 to 332 ps over the signed-off corners and both VIN ends,
       0.85 to 1.35 T_res (size.md of the build that landed the timing
       cells).
   * - The undershoot and boost-cut stretch rows are out of reach
     - The 100 ns edge of the 0.1 to 10 mA step draws 0.5 nC (0.5 V on 1 nF)
       before the first decision can act. An undershoot under 150 mV needs the
       array to follow the load within about 17 ns. The review's models gave
       0.7 to 0.78 V of undershoot and a boost cut of 0 to 30 %.
     - medium
     - None within a loop sampled at 10 MHz on 1 nF. Both rows are measured
       and printed as unmet, and the datasheet gives the analysis. A
       continuous-time droop comparator would change the architecture and
       needs a review of its own.
     - The loadstep bench over step phases at tt, ss_cold and ff_cold, with
       boost on and off.
     - Loop study (the loop study at commit a025c8e0148b): undershoot of 777 to 785 mV and a boost cut of
       about 1 % at seven corners with the 100 ns edge. The undershoot row
       would hold for edges of 10 us and the boost-cut row for edges of 5 us
       and longer. Both rows stay on the pending list until the loadstep bench
       measures them.
   * - The trim range shrinks at the top, and Eq. (1) misses at the trim ends
     - At a trim ratio of 1.125 and VIN = 1.0 V the mirror ran out of headroom
       near the top of the ramp. The review's probe gave a VOUT of 0.85 to
       0.88 V instead of 0.9 V.
     - medium
     - The trim range is sized from simulated ramps at ss_hot and
       VIN = 1.0 V (a ratio of about 0.86 to 1.25) and must span 0.7 to 0.9 V
       monotonically. The Eq. (1) proof is held at the mid code.
     - The trim bench at ss_hot (VIN 1.0 V) and tt, at both ends and the mid
       code.
     - The trim range is now taken from the balance points of the whole
       VTC at every signed-off corner at VIN 1.0 V (vtc_trim bench, rows
       vtc_trim_monotonic, vtc_trim_low, vtc_trim_high), and the balance
       point at the mid code against Eq. (1) is the row vtc_eq1 (see the
       third table). The closed-loop trim bench and the Eq. (1) proof on the
       closed loop are not built yet.
   * - The 500 kHz sleep mode cannot hold VOUT, and the iq bench cannot
       measure it
     - In the review's case at 500 kHz and 0.1 mA, code 0 dropped VOUT by
       200 mV per period and one LSB raised it by tens of millivolts. The iq
       windows were shorter than one 2 us period, and the charge change of the
       load capacitor was comparable to the 15 uA row.
     - medium
     - SLEEP hands the loop a bank of long-channel units and scales the ramp
       and comparator bias down by the clock ratio. The iq bench averages over
       whole limit cycles and subtracts the charge change of the load
       capacitor.
     - The iq bench at 500 kHz and 0.1 mA over at least 20 us, at ff_cold and
       tt.
     - Not built yet. iq bench (step 7), sleep mode (step 9).
   * - A wider IM3 mirror may not fail the dropout case
     - At ss_cold, VIN = 1.0 V and 10 mA the array is near full code, so a
       target raised by a wider mirror can leave VOUT inside the window and the
       planted fault would pass.
     - medium
     - The fault narrows the IM3 mirror by 10 %, which the review puts at a
       VOUT of about 0.72 V at every point.
     - The IM3 fault run against spec:vout_dropout.
     - Not built yet. IM3 fault with the closed-loop benches (step 6).

Three of these fixes are reopened by the second table. The overrange direction
of *The PPD and TDC have no defined behaviour for large errors* fails for a
collapsed output (*A collapsed output counts down and locks at code 0*). The
parking of *The ripple is 2 to 4 times the budget* needs an output conductance
that a replica following VOUT removes (*A replica that follows VOUT leaves no
code to park on*). The V_res rule of *Boost makes the loop oscillate at the
fast corner* cannot be met together with the output error budget (*No V_res
meets both the boost gain limit and the output budget*).

Cases found by reading the plan
-------------------------------

A second reading of the plan found six more cases. They were found by reading
the plan, and nothing was simulated to find them. Their figures are arithmetic
on the plan's own numbers, made in that reading. The arithmetic of *A replica
that follows VOUT leaves no code to park on*, *Preset starts hide the dead band
from the output rows*, *Boost is held off for a step that arrives while VOUT is
above VREF* and *No V_res meets both the boost gain limit and the output
budget* was worked again for this table as a calculation and gave the same
figures. The swing and pole figures of *The loop swings about 50 mV at 0.1 mA*
were not worked again.

Each case states the rule that the part must follow. The example in
parentheses is one way to meet the rule, not the only one. Every case is held
open on the project's pending list until the part that carries its rule is
built.

.. list-table:: Cases found by reading the plan (nothing simulated)
   :header-rows: 1
   :widths: 14 26 7 23 16 14

   * - Case
     - Failing case
     - Severity
     - Rule
     - Covering test or run
     - Status
   * - A collapsed output counts down and locks at code 0
     - At start-up (code 0, VOUT = 0 V) and after the 0.1 to 10 mA step
       (VOUT at tens of millivolts) the NMOS comparator on VOUT stops below
       about 0.45 V. PHI_REF comes and PHI_OUT does not, which the plan's
       overrange rule reads as VOUT above the ramp's reach, so the counter
       counts down and sits at code 0. After a load release the same missing
       edge must count down, so one pattern of edges needs two directions.
     - high
     - The overrange direction for a missing PHI_OUT must follow the level of
       VOUT, up when VOUT has collapsed and down when it is above the ramp's
       reach. The PPD and its XSPICE model must tell the two apart (for
       example a coarse detector of VOUT below about 0.5 V that forces an
       overrange up).
     - The tdcrange bench with a collapsed VOUT. The startup bench from RSTN.
       The step and the release in loadstep.
     - Held in the loop study with the VTC's measured edge order (PHI_OUT
       first below 0.5 V, no low detector): start-up from code 0 at 0 V is
       inside 775 to 825 mV after 4.3 to 7.5 us (the loop study at commit a025c8e0148b). The PPD is not
       built yet and the case stays on the pending list.
   * - A replica that follows VOUT leaves no code to park on
     - With the replica drain on VOUT and 21 uA held by its amplifier, the
       settled unit current hardly depends on VOUT and the static g_ds is near
       zero. At 5 mA code 238 gives 4.998 mA, and the missing 2 uA moves VOUT
       by 0.2 mV per period out of the dead band. The swing is then at least
       2 V_res (10 to 16 mV) against 10 mV, while a 2 us ripple window sees
       only 4 mV of drift and passes.
     - high
     - The on units must keep enough static output conductance that the
       static step I_LSB/g_ds at the ripple load is smaller than 2 V_res (for
       example the replica drain held at 0.8 V, buffered from VREF). The
       ripple window must be long enough to show a slow drift across the dead
       band.
     - Test of the replica's unit current against VOUT. Loop study at 5 mA.
       The ripple bench with the longer window.
     - Held in the loop study: a replica following VOUT oscillates near the
       rails, one with its drain at 0.8 V parks. The replica is not built yet
       and the case stays on the pending list.
   * - The loop swings about 50 mV at 0.1 mA
     - At tt, 0.1 mA, V_res = 8 mV and no boost, one code is worth 2.1 mV per
       period and acts about 15 ns after the sample. From code 4 at zero error
       the swing grows until the counter clips at 0, to about +26/-24 mV,
       because the pole product of about 0.99 + 0.15 G exceeds 1 at G = 0.26.
       With the 13 mV mismatch allowance VOUT reaches 0.839 V. The loadreg
       bench reports only the mean, ripple runs only at 5 mA and the study
       sweeps only 4.6 to 5.4 mA.
     - high
     - The loop must be damped at light load, so that the minimum and maximum
       of VOUT at 0.1 mA, with the mismatch allowance, stay within 0.775 to
       0.825 V (for example a proportional term). The loop study must include
       0.1 mA, and a row of the project's own must hold the extremes of VOUT
       there.
     - Loop study at 0.1 mA. A closed-loop row on the minimum and maximum of
       VOUT at 0.1 mA.
     - Held in the loop study on the measured figures (the loop study at commit a025c8e0148b): 762.3 to
       847.9 mV without damping, 785.3 to 814.3 mV with one LSB per count for
       one period. The row is not built yet and the case stays on the pending
       list.
   * - Preset starts hide the dead band from the output rows
     - Short runs start at the code predicted for 0.8 V, so at 10 mA a sample
       whose VTC balance point lies within V_res = 8 mV of 0.8 V never changes
       code and reads 0.800 V. With a true offset sigma of 6 mV about 80 % of
       the samples read zero error and the measured 3 sigma is about 14 mV, a
       pass. In use VOUT can park on the far side of the band, 18 + 8 = 26 mV
       off, outside 25 mV. The corner rows never meet the band with the
       adverse sign, and 1.5 us Monte Carlo runs cannot hold the bench's 2 us
       average.
     - high
     - The output rows must measure the dead band with its adverse sign. The
       loadreg bench must let VOUT enter the band from above and from below
       (for example preset codes on both sides) and report the result further
       from 0.8 V. Every run, Monte Carlo included, must hold the full 2 us
       average, and the CI budget must carry that cost.
     - The loadreg bench from both sides at the corners and in Monte Carlo.
       The CI ledger test with the added runs.
     - Not built yet. Open on the pending list. Loadreg bench (step 6), CI
       budget.
   * - Boost is held off for a step that arrives while VOUT is above VREF
     - At 0.1 mA VOUT cycles about VREF, so about half of all steps arrive
       with UP recorded as down. The 10 mA step then flips UP, and the
       hold-off keeps BOOST off until recovery. With N_max = (50 - 36)/3.5 = 4
       turns, climbing 480 codes takes 120 periods (12 us) against 3 us with
       boost, and 16 us if one turn is lost, of the 20 us limit. A loadstep at
       one phase can pass with boost working and never show the slow case.
     - medium
     - A load step must receive boost whatever the sign of the error when it
       arrives, so the hold-off may start only on a true overshoot (for
       example UP changing sign between two consecutive conversions that both
       exceed V_tauD). The loadstep bench must start from both signs of the
       initial error and report the slower settling.
     - Loop study of steps from both signs. The loadstep bench from both
       signs.
     - Held in the loop study on the measured figures (the loop study at commit a025c8e0148b): 10.3 to
       11.7 us with the plan's hold-off for a step that arrives above the
       reference, 3.4 to 4.2 us from either sign with the hold-off started
       between two large errors. The loadstep bench is not built yet and the
       case stays on the pending list.
   * - No V_res meets both the boost gain limit and the output budget
     - The plan keeps V_res between 5 and 8 mV (the plan, sections Ripple and
       the limit cycle and Budgets). K_bst G below 1 with K_bst = 4 and
       2.1 mV per code needs V_res of at least 8.4 mV (K_bst G is 1.05 at
       8 mV and 1.68 at 5 mV). With V_res spread by plus or minus 20 %, that
       needs 10.5 mV nominal and up to 12.6 mV, and the output error is then
       12.6 + 4 + 13 = 29.6 mV against 25 mV.
     - high
     - One V_res must keep K_bst G below 1 for every measured count and stay
       within 5 to 8 mV over its spread, at every corner. With K_bst = 4 on
       measured counts no V_res does (for example K_bst = 2 for measured
       counts and 4 for overrange only, with V_res centred near 6.4 mV). The
       same arithmetic gives 5.1 to 7.7 mV, K_bst G of at most 0.82 and an
       output error of at most 24.7 mV for that example.
     - Loop study at every corner with the V_res, G and N_max of the sizing.
       The tdcrange bench for the skew cell's T_res.
     - Sized: V_res = 6.4 mV, boost of 2 on measured counts and 4 on
       overrange. The skew cell holds V_res within 5.56 to 6.99 mV on its
       schematic at every signed-off corner at VIN 1.0 and 1.32 V and at the
       corner's own VIN (size.md of the build that landed the timing cells),
       and the tdcrange bench measures it on the extracted cell
       (4.26 mV at tt and 4.27 mV at ss_cold, below the window; not read at ff_cold). The controller boosts measured counts by 4, and the loop
       study on the measured figures settles with it at every corner,
       ff_cold included, where V_res is 4.7 mV and the sizing's K_bst G is
       1.06 (the loop study at commit a025c8e0148b).

Cases found on the VTC schematic
--------------------------------

A check of the first VTC netlist at crossings that its sizing did not run
found the first three cases below. The redesign of the comparators and the
end-to-end sizing found the others. The figures of the status column come from
one cold run of ``krail size dldo`` on the schematic and from the sign-off
benches on the extracted cell, as the document "Voltage-to-time converter"
gives them.

.. list-table:: Cases found on the VTC schematic
   :header-rows: 1
   :widths: 14 26 7 23 16 14

   * - Case
     - Failing case
     - Severity
     - Rule
     - Covering test or run
     - Status
   * - The comparators change the time gain that the loop sees
     - With a diode-loaded NMOS pair, the end-to-end time gain at the mid
       code spread from about 17 ps/mV (ff, 125 C, VIN 1.0 V) to 86 ps/mV
       (ss, -40 C, VIN 1.0 V), against 31 to 50 ps/mV from the ramps, so a
       fixed T_res gives V_res of about 3 to 15 mV. The pair fell into triode
       at the top of the level range, where its drains sit one PMOS gate
       voltage under VIN.
     - high
     - The end-to-end time gain must stay within 20 % of the ramp's own C/I
       over levels of 0.7 to 0.9 V at VIN 1.0 and 1.32 V at every corner,
       and the sizing must take V_res from it (for example a folded cascode
       that keeps the pair saturated).
     - The vtc_gain bench at every signed-off corner at VIN 1.0 and 1.32 V,
       rows vtc_gain_low and vtc_gain_high; the same deck in
       ``krail size dldo``.
     - Folded-cascode comparators: within 9 % at VIN 1.32 V at every corner
       on the schematic. At VIN 1.0 V within 20 % up to about 0.85 V; the
       step from 0.875 to 0.9 V reaches 1.56 to 2.11 of C/I because the ramp
       itself slows there (the fourth case). vtc_gain_high stays on the
       pending list.
   * - The top trim codes have no balance point at VIN 1.0 V
     - At trim code 31 and VIN 1.0 V, PHI_OUT led PHI_REF for every VOUT up
       to VIN at ff, 125 C, and it never fired above about 0.86 V at ss,
       -40 C.
     - high
     - A balance point must exist at every trim code at every corner at
       VIN 1.0 V, rising with the code and spanning 0.7 to 0.9 V.
     - The vtc_trim bench at every signed-off corner at VIN 1.0 V, rows
       vtc_trim_monotonic, vtc_trim_low and vtc_trim_high; the same deck in
       ``krail size dldo``.
     - Met on the schematic at every signed-off corner and on the extracted
       cell at tt, ss_hot and ff_cold and at the four crossings. At ss_cold
       the extracted balance point falls 3.2 mV from code 15 to 16, because
       the pass gate from PB to a leg's gate barely conducts there;
       vtc_trim_monotonic stays on the pending list.
   * - A collapsed VOUT fires PHI_OUT first
     - The loop model assumed that the comparator on VOUT stops below 0.45 V,
       so that a collapsed output gives no PHI_OUT. The first netlist fired
       PHI_OUT at once at 0 V at every corner tried.
     - medium
     - The overrange direction of a missing or leading edge must follow the
       measured edge order, and a low detector is built only if some corner
       shows a missing or late PHI_OUT between 0 and 0.5 V.
     - The vtc_gain bench with VOUT at 0 to 0.5 V, row vtc_collapse.
     - PHI_OUT leads at every level at every signed-off corner at both VIN
       values, on the schematic and on the extracted cell, and at the four
       crossings, so no low detector is built. The loop model still carries
       its 0.45 V floor until the loop study is run again.
   * - The ramp slows at the top of the level range at VIN 1.0 V
     - With 0.1 V across them the mirror units leave saturation, their
       current falls by 6 to 14 % and their channel charge moves onto the
       ramp node, so the local slope of the ramp at 0.9 V is 40 to 60 % of
       its slope at 0.8 V at the slow and hot corners.
     - medium
     - The time gain near the operating point (0.8 V) must hold, and the
       loss at the top must be measured and printed, not hidden in a fit.
     - vtc_gain steps from 0.825 to 0.9 V at VIN 1.0 V.
     - Measured and printed as a miss; see the first case.
   * - The ramp's C/I moves with VIN
     - The ramp's own C/I at VREF is 30.3 ps/mV at VIN 1.0 V and 25.8 ps/mV
       at 1.32 V at tt, so V_res at the loop's T_res of 267 ps moves from 6.6
       to 11.6 mV over the signed-off corners and both VIN values, against
       the window of 5.1 to 7.7 mV.
     - high
     - T_res must track the ramp's C/I over VIN as well as over the corners,
       or the ramp's current must be made independent of VIN.
     - The tdcrange bench for T_res against the ramp at VIN 1.0 and 1.32 V;
       V_res in size.json at both VIN values.
     - The skew cell's T_res falls with VIN, because its ramp node first
       shares its charge with the sink's drain by a fraction of VIN, and
       V_res stays within the window at both VIN values on the schematic
       (5.56 to 6.99 mV). size.json carries V_res at both VIN values, and the
       tdcrange bench measures it on the extracted cell at tt, ss_cold and
       ff_cold (4.26 mV at tt and 4.27 mV at ss_cold, below the window; not read at ff_cold).
   * - The output error under mismatch exceeds its budget
     - The kit's coefficients predict 13.9 mV at 3 sigma (11.2 mV from the
       comparators, 7.5 mV from the mirror ratio, 3.4 mV from the
       capacitors) against 13 mV. The folded cascode adds the NMOS mirror and
       the fold sources to the pair, and the mirror is the largest part.
     - high
     - The balance point at the mid code must stay within 13 mV of 0.8 V at
       3 sigma over 40 mismatch samples.
     - The vtc_mc bench, row vtc_mismatch, 40 samples at tt.
     - Sign-off run: 3 sigma of 22 mV about a mean of 803.8 mV. Not met;
       vtc_mismatch stays on the pending list.

Findings of the second review
-----------------------------

The second reading of the review, made after the loop study, found five more
faults in the plan. The three below concern the VGL replica and are covered
by its runs. Their failing cases are the review's probes; the status column
gives the project's own runs, as the document "VGL replica" records them.
Findings 13 (the count pulses and the code register) and 14 (the bench
budget) belong to the controller and the closed-loop benches.

.. list-table:: Findings of the second review that the replica covers
   :header-rows: 1
   :widths: 14 26 7 23 16 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - The replica's amplifier cannot pull VGL to VSS
     - A five-transistor OTA with an NMOS pair cannot pull its output below
       the pair's tail node. In the review's probe VGL stopped 0.09 to 0.23 V
       above VSS at VIN = 1.0 V, the LSB at 0.775 V carried 16 to 19 uA and
       the full array 8.1 to 9.6 mA, so vout_heavy and vout_dropout fail at
       every corner at VIN = 1.0 V.
     - high
     - A symmetric OTA whose pull-down is an NMOS common-source stage, with
       cross-coupled loads beside the diodes so that the tail current is
       steered fully once the replica's drain falls under VREF.
     - The vgl bench on the extracted cell and array, every bit on, VOUT at
       0.775 V, VIN 1.0 V: rows vgl_full_scale and vgl_rail. The sizing's
       check of VGL at ss_cold and ss_hot.
     - Met. Sign-off run: VGL 5.1 and 14.1 mV above VSS at ss_cold and ss_hot,
       and the array carries 11.0 to 12.9 mA at VIN 1.0 V.
   * - The replica's mismatch takes the full-scale margin
     - One LSB device as the replica moves all 511 units together by about
       4 % at one sigma. At 10.67 mA of full scale about 3 of 40 samples fall
       under 10 mA and their output collapses, so vout_mc_heavy fails.
     - high
     - I_target is the least sink with which the full scale at minus 3 sigma
       of the replica and its mirror carries 10 mA plus the wiring drop at
       every corner of the grid, with K_bst G under 1 at the lowest V_res.
     - The sizing at 45 corners; a 40-sample mismatch run at tt of the
       extracted array and cell at 0.775 V, row vgl_mismatch (10.5 mA at
       minus 3 sigma).
     - Met. Sizing: 21 sink units, I_target 23.7 to 25.0 uA, lowest floor
       10.74 mA, K_bst G 0.975. Extracted cells: 10.55 mA at minus 3
       sigma, a small margin.
   * - The VGL kick at the MSB carry is outside the model
     - At ff_cold the code crosses 256 near 5.38 mA, inside the ripple sweep.
       The MSB's 91 fC on 2.5 pF lift VGL by 36 mV, the 256 on units lose
       0.87 mA for about 18 ns, and the output dips about 7.8 mV, which with
       the model's 5.8 mV exceeds the 10 mV row.
     - high
     - The decoupling and the amplifier are sized against a run of the MSB
       switched from the cell, and the dip is measured beside a copy fed from
       VGL held before the edge.
     - The sizing's dip runs at the four signed-off corners; the vgl_msb
       bench at ff_cold on the extracted cells, row vgl_msb_dip (stretch
       until met); the ripple bench at 5.35 and 5.4 mA with krail_vgl, which
       is not built yet.
     - Not met. With 85 units the sizing's kick is 7.6 mV, and the dip is
       3.96 mV at ff_cold on the extracted cells; the sizing gives 3.4 to
       14.6 mV over the signed-off corners.
       The dip is set by the loop's recovery and not by the decoupling. The
       loop model carries the measured kick of the units switched on, and the
       ripple at the carry is 5.9 mV at ff_cold and 10.5 mV at ss_cold
       (the loop study at commit a025c8e0148b). Held on the pending list.

Findings of the second review that the controller covers
--------------------------------------------------------

Finding 13 concerns the controller's logic. Its failing case is the review's
reading of the timing; the status column gives the project's own runs, as
the document "Controller logic" records them.

.. list-table:: Findings of the second review that the controller covers
   :header-rows: 1
   :widths: 14 26 7 23 16 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - Count pulses arrive while the code is being taken
     - The extracted VTC crosses 0.8 V at 39.7 ns at ss_cold. A two-count
       error then puts the second count about 3.5 ns before CK rises, inside
       the counter's register-to-register time, so the code register can
       take a counter in mid-carry (all ten bits move at the 511 to 512
       half-count carry). An overrange, known only at the rising CK, cannot
       reach the array at the same edge.
     - high
     - The turn count is a thermometer taken whole or not at all at the
       rising CK. The counter and the code are loaded together on CK_ADD,
       a delayed CK, from a sum that settles after the rising CK. The d_cosim
       model runs the same Verilog, so it carries the same pipeline.
     - The RTL testbench's cases carry_255_256, carry_511_512 and the
       overrange cases. OpenSTA of the mapped logic, scaled to ss_cold at
       VIN 1.0 V by transistor-level runs of its worst paths. The agree bench
       of the d_cosim model against the mapped logic at transistor level at
       tt and ss_cold.
     - Met in the logic and the timing cells. The sum needs CK_ADD 8.22 ns
       after CK at ss_cold and 7.51 ns at ss_hot, and the chain of 19 delay
       gates gives 9.62 and 11.65 ns; the turn counter needs 0.68 ns against
       a ring of 1.06 ns or more (size.md of the build that landed the timing
       cells). The agree bench found no disagreement in 17 periods at tt and
       at ss_cold (outside CI). The tdcrange bench takes the late cases, whose
       second count lands from about 6 ns before CK rises to just after it,
       with a thermometer at transistor level and one without delay
       (they agree at tt, ss_cold and ff_cold). The loop study applies each
       code at the corner's CK_ADD delay after CK rises, 4.6 to 11.7 ns over
       its seven corners, and counts only the turns that fit before CK rises
       (the loop study at commit a025c8e0148b).

Cases found on the replica
--------------------------

The runs of the replica found two more cases. Their figures come from the
sizing's runs and the vgl_msb bench.

.. list-table:: Cases found on the replica
   :header-rows: 1
   :widths: 14 26 7 23 16 14

   * - Case
     - Failing case
     - Severity
     - Rule
     - Covering test or run
     - Status
   * - The array's carry loses more charge than VGL's kick
     - At the 255 to 256 carry the low bits turn off within a fraction of a
       nanosecond, while the MSB's 32 units turn on through a 1 um driver in
       about 2 ns. For that time almost no unit is on, and the array loses
       12 pC at ff_cold on the schematic, 12 mV on 1 nF.
     - high
     - The drivers must switch every bit in about the same time, for example
       with a driver that grows with the bit's gate load.
     - The vgl_msb bench prints carry_dip on the extracted array.
     - Fixed with driver units, one for each 10 um of pass gate (12 on the
       MSB): 1.75 mV at ff_cold on the extracted array, against 13.1 mV with
       one driver per bit. The carry with VGL from krail_vgl is 6.9 and
       7.8 mV at ff_cold and up to 20.5 mV at ss_cold (benches/carry.sp,
       outside sign-off). Held on the pending list with the replica.
   * - The replica's loop is weak where it works in triode
     - At VIN = 1.0 V the replica's drain-source voltage is 0.2 V, its g_m
       over g_ds is low, and so is the loop's transconductance. The MSB's
       dip was 11 to 12 mV at tt and fs with VIN = 1.0 V (one driver unit
       per bit), and VGL recovers in 210 to 370 ns at ss_cold and ss_hot,
       where it rests on VSS.
     - medium
     - The dip must be held under 1 mV at every corner and VIN, or the ripple
       study must carry VGL's response as measured.
     - The sizing's dip runs; the loop study again with VGL's response.
     - Not met. Held on the pending list with the MSB's dip.


Cases found on the skew cell
----------------------------

The tdcrange bench on the extracted skew cell found the case below. Its
figures come from ``signoff sim signoff/dldo.toml tdcrange`` on the tree that
landed the timing cells.

.. list-table:: Cases found on the skew cell
   :header-rows: 1
   :widths: 14 26 7 23 16 14

   * - Case
     - Failing case
     - Severity
     - Rule
     - Covering test or run
     - Status
   * - The sink's drain takes the ramp node's charge
     - When IN rises, the ramp node x (the MIM, about 9 fF of wiring and the
       detector's gate) meets the sink's drain s, which sits at VSS while IN
       is low and carries the drains of every sink unit and about 30 fF of
       wiring. The schematic's devices carry no drain area, so the first
       sizing saw little of this charge sharing: its detector spread V_res
       1.33 times over the nine points and met the window everywhere. With
       the drawn cell's diffusion and wiring in the sizing's runs the same
       detector spreads V_res 1.68 times, and at 32 sink units it falls
       outside the window at ff_cold (4.72 mV) and at ss_cold and ss_hot with
       VIN 1.32 V (5.01 and 7.95 mV). On the extracted cell the tdcrange
       bench reads a shrink of 122 ps at tt and 165 ps at ss_cold, V_res of 4.26 and 4.27 mV, and at ff_cold too few turns.
     - high
     - The node that the sink discharges must carry the MIM and not the
       sink. With a 1 uA reference and a matched diode the sink works near
       0.5 uA per um of width, and the charge that lifts its drain into
       saturation moves x by a large part of the detector's swing; about
       5 uA per um is needed, which takes a reference near 100 uA at the same
       matching, or a sink that is steered and never idles at VSS, at a
       static current of the order of the slow edge's.
     - The sizing's V_res window with the drawn cell's diffusion and wiring;
       tdcrange_vres and the count rows at tt, ss_cold and ff_cold.
     - Not met. Three designs were run: the detector and sink grid on the
       schematic (1.24 to 1.33 spread), the closed-ring sizing on the
       schematic (5.30 to 7.32 mV), and the sizing with the drawn cell's
       parasitics (4.72 to 7.95 mV). The rows stay on the pending list with
       their figures.
   * - Documents claimed more than held
     - Turns after the drawn VTC's crossing, the boost threshold, the
       quiescent total and the Monte Carlo and trim lines overstated, and
       VREF's source was open.
     - medium
     - Documents state what the runs show.
     - The documents.
     - Corrected.
