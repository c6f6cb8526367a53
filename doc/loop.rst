Loop study
==========

The loop of the regulator is studied with a behavioural model of one clock
period at a time (``krail/models/loop.py``, with the controller's conversion
rules in ``krail/models/rules.py``). The model integrates the output node in
50 steps inside each period and decides one conversion per period, as the
controller does at the rising CK. It takes every figure from the loop section
of ``build/size.json``, at each study corner from that corner's own sizing
runs, and types none of its own. Boost multiplies measured and overrange
counts by 4 (K_bst = 4), as the specification asks.

``krail study loop`` runs the cases below and writes their tables and plots
into ``doc/loop``. Every figure in this document comes from one run,
``krail study loop --jobs 2`` at commit a025c8e0148b, on the size.json that
``krail size dldo`` wrote at that commit. The run took 226 s on two
cores. The study is numpy only and runs outside CI. With ``--quick`` it runs
shorter windows and 8 mismatch samples, for a first look.

The model
---------

Each period contains:

* the array's current, the code's units times the unit current at the present
  VOUT from the corner's measured curve, with the gate at krail_vgl's VGL (or
  at VSS for the measures that have no replica);
* the load sink, which follows the requested current down to 0.2 V and falls
  linearly to zero at 0 V, with load steps of linear edges (100 ns unless a
  case gives another) at any phase of the clock;
* the VTC, whose PHI_REF comes at the corner's measured crossing after CK
  falls and whose PHI_OUT lags it by the measured lag at the output level that
  the comparator sees, with one noise value per period at the comparator
  input; a collapsed output fires PHI_OUT first and counts up, and an output
  above the highest measured level gives no PHI_OUT and counts down;
* the PPD and the cyclic TDC, which give no count below the dead zone, then
  one count per T_res, and an overrange of N_max counts in the known direction
  when the pulse would still be circulating at the last turn that fits the
  count room;
* boost on errors beyond V_tauD with its hold-off, the counter's saturation at
  both ends, the dither bit and the proportional term;
* the new code at the corner's code delay after the rising CK;
* VGL's response to the units that switch on, from the corner's measured MSB
  kick (the charge that the switched units lose against a held VGL, and VGL's
  recovery), scaled by the units switched on and the units on; the units that
  switch off are charged from VIN and do not load VGL.

Inputs
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Key in size.json
     - Made by
   * - unit current against VOUT, gate at VSS and at VGL
     - loop.corners[].vout_v, i_vss_a, i_vgl_a
     - DC drain sweeps of one LSB in ``krail size dldo``, the gate at VSS and
       at the VGL that krail_vgl sets at the corner
   * - VGL, I_target and the LSB's g_m
     - loop.corners[].vgl_v, i_target_a, gm_lsb_s
     - the replica's runs at the same process, temperature and VIN
       (vgl.corners; the document "VGL replica", section Sizing)
   * - time gain, crossing of VREF, lag against the output level
     - loop.corners[].vtc
     - the VTC's gain deck on the schematic (vtc.end_to_end,
       vtc.study_end_to_end) at the corner's VIN, at tt interpolated between
       VIN 1.0 and 1.32 V (the document "Voltage-to-time converter", section
       Sizing)
   * - T_res, dead zone, tau_D, ring period, count room, code delay
     - loop.corners[].tdc
     - the timing cells at transistor level (tdc.corners, tdc.study_corners;
       the document "Timing cells of the controller", section
       Characterisation); V_res and V_tauD are the times over the time gain
   * - VGL's kick at the MSB
     - loop.corners[].kick
     - the MSB switched on VGL with the chosen decoupling (vgl.decoupling;
       the document "VGL replica", section Sizing)
   * - N_max, K_bst, K_overrange, comparator noise, the chosen measure
     - loop.n_max, k_boost, k_overrange, noise_v, measure
     - the loop's own sizing (``krail/loopsize.py``), with the reason for
       each in loop.sources
   * - load capacitor, ESR, clock, loads
     - conditions
     - the specification
   * - loop equations at 0.1, 5 and 10 mA
     - loop.corners[].loads
     - ``krail size dldo`` from the figures above
   * - mismatch of the VTC and of the replica's full scale
     - vtc.mismatch_3sigma_v.total, vgl.corners[].sigma at tt
     - the kit's mismatch coefficients at the sized operating points

The study corners are the four signed-off corners at their own VIN (tt,
ss_cold, ss_hot, ff_cold) and ff at 125 C with VIN 1.32 V, sf and fs at 27 C
with VIN 1.2 V. The generated table "Corner figures" gives the figures at
each one. Over the corners V_res is 4.7 to 7.5 mV, the dead zone 2.7 to 11.9 mV,
V_tauD 28.0 to 42.5 mV, the crossing 19.5 to 29.2 ns after CK falls and the code
delay 4.6 to 11.7 ns. The dead zone is wider than V_res at every corner but
ss_cold, so the first count needs more than one V_res of error there.

Measures and chosen values
--------------------------

The ripple cases compare the measures of the first study. The chosen one is
size.json's loop.measure.

.. list-table::
   :header-rows: 1

   * - Measure
     - Contents
   * - plain
     - gate at VSS, a count for every conversion (no dead band)
   * - replica
     - gate at krail_vgl's VGL, no dead band
   * - dead band
     - gate at VSS, the TDC's dead band
   * - replica and dead band
     - both
   * - half-step dither
     - gate at VSS, dead band, the dither bit
   * - interleaved VTC pairs
     - gate at VSS, dead band, two conversions per period
   * - replica following VOUT
     - every unit held at I_target whatever VOUT, dead band
   * - chosen
     - replica, dead band, dither bit and a proportional term of one LSB per
       count for one period, boost with the hold-off started only between two
       errors beyond V_tauD of opposite sign and ended after two conversions
       inside V_tauD

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - N_max
     - 4 counts
   * - Boost
     - measured and overrange counts times 4, by steps of the counter
   * - Comparator noise
     - 1 mV rms, one value per period
   * - Ripple measure
     - the chosen measure above

Ripple
------

The load was swept from 4.6 to 5.4 mA in 0.05 mA steps at every study corner,
with noise, over 100 us after 10 us of settling. The window is long enough
for the parked output to drift across the dead band where the code cannot
carry the load exactly. The worst ripple of the chosen loop over the sweep is
3.8 mV (ss_cold) against the 10 mV row, with a parked error of 4.9 mV
at most and a drift of the 5 us mean of 1.6 mV at most. At ff_cold the loop
parks without ripple at 5.35 and 5.40 mA (codes 214 and 216). At the loads
of the MSB carry (below) VGL's kick raises the worst to 10.5 mV (ss_cold,
5.72 mA), over the row's 10 mV, although the row itself is read at 5 mA.

At ff_cold the plain array rings at 438.4 mV, the replica alone at
31.6 mV and the half-step dither at 29.7 mV. Interleaved VTC
pairs double the gain per period and oscillate (1038.7 mV), and a replica
whose drain follows VOUT removes the static g_ds that parks the loop
(1033.1 mV). The replica with the dead band parks at 5 mA at every
corner, as the chosen measure does, but it rings at the lightest load
(below), which the proportional term damps, and at the MSB carry at ff_cold
(15.1 mV), which the dither bit and the proportional term bring to 5.9 mV.

MSB carry
---------

The code of 256 carries 5.46 to 6.40 mA over the corners with the chosen
measure. The loads that park the code at 255 to 256 in quarter LSBs were run
as above, with VGL's kick and without it. At the carry the 256 units of the
MSB switch on and take the whole measured kick, while the 255 units of the
lower bits switch off and are charged from VIN. Where the dead band parks the
code on one side of the carry nothing switches and the ripple is zero (tt,
ss_hot and the fast corners but ff_cold). At ss_cold the counter moves across
the carry and the chosen loop reaches 10.5 mV with the kick against 3.3 mV
without it, and at ff_cold 5.9 mV against 4.5 mV. The kick at ss_cold is
13.3 pC on 1 nF with a recovery time constant of 72 ns, because VGL rests on
VSS there and its pull-down recovers slowly, so the carry at the slow corners
is a miss of the loop as sized. A faster pull-down of VGL at the rail, the
route that the document "VGL replica" gives for its own dip row, is the
remedy. Without the replica the carry lies above 10 mA at tt and the fast
corners.

Lightest load
-------------

At 0.1 mA about four units carry the load, the output node is an
integrator, and the dead band lets the code rest while the output drifts.
With the chosen measure the output stays between 785.3 and 814.3 mV over
100 us at every corner (both ends at ff_hot, where the dead zone is widest),
inside the project's row of 775 to 825 mV. Without the proportional term it swings from
762.3 to 847.9 mV, and the replica and dead band alone from 765.4 to 843.3 mV.

Load step, release and start-up
-------------------------------

The 0.1 to 10 mA step of 100 ns edges was run at ten phases of the clock at
every corner, with the output started above and below the reference so that
the conversion before the step sees each sign. With boost the loop settles
within 10 mV in 3.4 to 4.6 us and without boost in 10.3 to 12.6 us,
against the 20 us row. The output collapses by 777.7 to 795.7 mV. The
peak-to-peak output over the last 6 us with boost is
0.6 mV at most.

After the release from 10 to 0.1 mA the output rises by 198.5 to 519.0 mV,
PHI_OUT is lost above the VTC's highest level and the overrange counts down.
The output is back inside 775 to 825 mV after 4.4 to 8.0 us, limited by
the 0.1 mA load that discharges the capacitor. Start-up from code 0 with
VOUT at 0 V counts up from PHI_OUT's lead at a collapsed output, is inside
the row after 4.3 to 7.5 us and ends at 798.5 to 806.9 mV. Both leave
the counter on a whole LSB (overrange steps are whole LSBs), so at 0.1 mA the
output then drifts across the dead band for tens of microseconds before the
dither bit balances the load; staying within 10 mV of the final mean takes
5.2 to 24.0 us after the release and 5.0 to 26.9 us after start-up.

Boost stability with K_bst = 4
------------------------------

At ff_cold the 1 to 5 mA and 0.1 to 10 mA steps over ten phases settle in
3.7 to 4.2 us with the chosen hold-off, with a tail of 0.6 mV at
most, and in 5.4 to 10.3 us with the plan's first hold-off, which holds boost
off after any change of sign. Ending the hold-off after one quiet conversion
instead of two gives 3.7 to 4.2 us. Disturbances of 40 to 100 mV of either
sign at 5 and 10 mA end with a tail of 1.5 mV at most and a final
error of 8.8 mV at most at every corner, inside the dead zone. Without noise the step from
either sign of the error settles in 3.4 to 4.2 us with the chosen hold-off
and in 10.3 to 11.7 us with the plan's at tt, ss_cold and ff_cold.

Cases with boost that did not settle within 20 us or kept a tail above 10 mV:
none. The sizing's equations put K_bst G at 1.06 at ff_cold, where V_res
is 4.7 mV, and the sizing lists it as a miss; the model's loop, whose TDC
rounds and gives no count below the dead zone of 5.4 mV, settles there in
every case above. K_bst = 4 is kept at every corner.

Edge time of the load step
--------------------------

The 100 ns edge draws 0.5 nC from the load capacitor during the edge, 0.5 V
on 1 nF, before the first decision, so the output collapses: at 100 ns the
undershoot is 776.7 to 784.5 mV and boost cuts it by 1 %. The step was run
with edges
from 10 ns to 10 us, boost on and off, at every corner and ten phases. Taking
the worst corner at each edge, the undershoot row (150 mV) holds for edges of
10 us and longer (the sweep crosses 150 mV near 5.8 us), and the
boost-cut row (40 %) holds at the edges of 5 and 10 us (crossing near 3 us;
at 2 us the cut is 12 to 33 % over the corners). Both stretch
rows are therefore out of reach at the specification's 100 ns edge, as the
plan's analysis of large signals expected.

Mismatch
--------

40 samples (seed 14) at tt draw the VTC's offset (sigma
4.6 mV, a third of vtc.mismatch_3sigma_v.total, the kit-coefficient
estimate) and the replica's full scale (sigma 4.67 %, the tt entry of
vgl.corners) together. Each sample runs the loadreg measure at 0.1 and 10 mA:
the code is forced 8 codes below the predicted one and released, and VOUT is
averaged over the last 10 us of 30 us, then the same from 8 codes above,
starting from the output that the first side left. Each
row takes the side further from 0.8 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean (mV)
     - Mean less and plus 3 sigma (mV)
     - Row
   * - vout_light (vout_mc_light)
     - 799.7
     - 781.2 to 818.2
     - 775 to 825 mV
   * - vout_heavy (vout_mc_heavy)
     - 800.6
     - 775.5 to 825.7
     - 775 to 825 mV
   * - delta (loadreg)
     - 10.7 at most
     - 11.0 at mean plus 3 sigma
     - 15 mV at most

vout_mc_heavy misses its upper limit by 0.7 mV in this draw, the other two
rows hold. The signed difference vout_heavy less vout_light lies from -6.4
to 10.7 mV. At 0.1 mA the output had not parked below V_res in
67 of 80 segments after 20 us (up to 24.0 mV
peak to peak over the 10 us average), because a forced code leaves the
counter on a whole LSB and the output drifts across the dead band as after
start-up. At 10 mA every segment parked. A bench that waits for the ripple
to fall below V_res before it averages will therefore wait for tens of
microseconds at 0.1 mA, or not at all. The VTC's sigma is the
kit-coefficient estimate; the extracted VTC read 22 mV at 3 sigma over 40
samples (the document "Voltage-to-time converter", section Mismatch), a sigma
of 7.3 mV against the 4.6 mV drawn here, which this draw does not cover.

UGF fit
-------

The model's response to a VREF step of three V_res (the VTC's offset moved in
one period, boost stays off) and to a load step that moves VOUT as far was
fitted at 5 mA by scaling the gain of the predicted loop of Eqs. (3) to (7)
without boost, with the corner's measured figures:

* tt: 575 kHz predicted, 24 kHz from the VREF step (-96 %), 97 kHz from the load step (-83 %) and 546 kHz unrounded (-5 %);
* ss_cold: 192 kHz predicted, 106 kHz from the VREF step (-45 %), 144 kHz from the load step (-25 %) and 144 kHz unrounded (-25 %);
* ff_cold: 781 kHz predicted, 469 kHz from the VREF step (-40 %), 508 kHz from the load step (-35 %) and 770 kHz unrounded (-1 %).

The fits to the VREF step miss the 25 % bound at all three corners, and
the fits to the load step at tt and ff_cold, which is a miss of this study.
The TDC gives no count below its dead zone (9.3, 2.7 and
5.4 mV at tt, ss_cold and ff_cold), so the rounded response comes
to rest inside the dead band, 6.7 and 3.1 mV short of the VREF step at tt
and ss_cold and 1.7 mV beyond it at ff_cold, and the least-squares fit over 8 us reads the
standing error as a slow loop. With the rounding taken out of the TDC and the
array the fit lies within 25 % of the prediction (ss_cold at the bound), so
Eqs. (3) to (7) describe the model's linear loop, and the rounded loop's
small-signal response is set by the dead zone and not by the equations.

Results
-------

.. include:: loop/tables.rst

.. figure:: loop/ripple.png

   Ripple against load at ff_cold for each measure.

.. figure:: loop/loadstep.png

   The 0.1 to 10 mA step at tt with and without boost.

.. figure:: loop/light.png

   0.1 mA at tt with and without the proportional term.

.. figure:: loop/edges.png

   Undershoot against the edge time of the 0.1 to 10 mA step at tt, ss_cold
   and ff_cold, with and without boost.
