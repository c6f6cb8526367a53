VGL replica
===========

krail_vgl sets VGL, the gate-low rail of the pass array's drivers, so that an
on unit carries the same current I_target at every corner and VIN with its
drain at the nominal output. The cell holds one LSB device, the replica, with
its source on VIN and its drain on a current sink of I_target. An amplifier
compares the replica's drain with VREF and moves VGL, which is the replica's
gate and the rail of every driver, until the drain sits at VREF. Where the
replica cannot carry I_target even with its gate at VSS (the slow corners at
VIN = 1.0 V) the amplifier rests VGL on VSS and every on unit carries its full
drive, which the dropout case needs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VIN, VSS
     - supply
     - 1.0 to 1.32 V and ground
   * - VREF
     - input
     - 0.8 V, the level at which the replica's drain is held
   * - IBIAS
     - input
     - 1 uA sunk into an NMOS diode
   * - VGL
     - output
     - the gate-low rail of the array's drivers

Circuit
-------

The replica (xrep) is one LSB of the array, W = 0.44 um and L = 0.13 um. The
sink is a mirror of IBIAS in NMOS units of W = 2 um and L = 4 um, one unit as
the diode and sink_units units on the replica's drain. The long units keep
the mirror's error small, but the sink's drain sits at 0.8 V and the diode at
its own gate voltage, so each sink unit carries about 1.15 uA; the sizing
takes I_target from the simulated operating point and not from the ratio.

The amplifier is a symmetric OTA with an NMOS input pair (W = 1 um, L =
0.5 um) on a tail of two bias units, because both inputs sit at 0.8 V and a
PMOS pair has no headroom at VIN = 1.0 V. Each PMOS diode load (W = 2 um, L =
0.5 um) has a cross-coupled device of half its width beside it. The
cross-coupling steers the tail current harder when the replica's drain falls
below VREF, so that the output reaches VSS: with plain diode loads VGL rested
18 to 36 mV above VSS at the slow corners, with the cross-coupling 6 to 15 mV.
The pull-up is the drain-side load mirrored six times onto VGL. The pull-down
is the VREF-side load turned through an NMOS diode and mirrored six times onto
VGL, an NMOS common-source stage that pulls VGL to within millivolts of VSS
once the pull-up has no current left.

VGL carries the decoupling, PMOS units of W = 5 um and L = 4 um with the gate
on VGL and source, drain and well on VIN. The channel is inverted at every
VGL that the cell produces, so the capacitance does not fall away at low VGL
as that of an NMOS gate to VSS would. The decoupling is the dominant pole of
the amplifier's loop.

Sizing
------

``krail size dldo`` sizes the sink and the decoupling from runs of the cell's
schematic at the 45 corners of the grid (five processes, three temperatures,
three VIN), and writes them to size.json under vgl and to size.md. With the
chosen decoupling it also runs the MSB's kick at the loop study's corners
outside sign-off (ff_hot, sf and fs) at their own VIN, into
vgl.decoupling.study_corners, judged against the same dip and settling
limits.

Full scale at minus 3 sigma
   Each run holds the cell with VREF at 0.8 V and probe fingers of 1, 2, 4 and
   8 LSB with their gates on VGL and their drains from 0.7 to 0.9 V and at the
   lower output limit plus the array's wiring drop. The full scale is the 511
   LSB of the array at that drain. Sigma is the relative error of the current
   that the on units copy, from the replica device and the I_target mirror,
   with the kit's mismatch coefficients (sg13g2_moslv_mismatch.lib) and the
   g_m/I_D of each device at the operating point; it is 3.0 to 5.6 % over the
   grid. Where the amplifier holds VGL, the on units follow the replica's
   error, and the full scale at minus 3 sigma is the full scale times
   (1 - 3 sigma). Where VGL rests on VSS, the units keep their full drive.
   The sink is the least count with which this floor carries 10 mA at every
   corner and VGL rests within 20 mV of VSS at ss_cold and ss_hot.

Boost gain
   K_bst G = 4 (I_target/2) T / (C_L V_res) is taken with the largest
   I_target that the amplifier holds and with V_res 20 % under the loop
   study's 6.4 mV.

Decoupling
   A run switches the MSB (32 units of 3.52 um with the array's driver) on
   from VGL, beside a copy fed from VGL sampled and held before the edge. The
   charge that the copy gains over the real one, divided by the 1 nF load, is
   the output's dip, and VGL must come back within 0.5 mV inside one clock
   period. The loop gain of counts of 40, 55, 70, 85 and 100 units is run at
   all 45 corners (the loop is broken at the replica's gate), and the kick at
   the four signed-off corners for every count that reaches the phase margin
   below (for the most stable count when none does). The decoupling is the least count that
   meets the dip, the settling and a phase margin of 60 degrees on the
   schematic. Where no count meets the dip, the least count with that phase
   margin whose dip is within 10 % of the best is taken, and the miss is
   printed. The margin of 60 degrees on the schematic leaves room for the
   extracted loop, whose VGL overshot 32 % at ff_cold with 55 units (52.6
   degrees on the schematic).

The figures below are those of size.json from the sizing of the tree that
landed the replica and the array's driver units (sink 21 units, decoupling
85 units). The MSB's copy in the dip runs is driven by its twelve driver
units, as the array drives it.

.. list-table:: Sized replica at the signed-off corners
   :header-rows: 1

   * - Corner
     - VGL (mV)
     - Replica drain (mV)
     - I_target (uA)
     - Sigma (%)
     - Full scale (mA)
     - At minus 3 sigma (mA)
     - Supply (uA)
   * - tt
     - 344.7
     - 800.2
     - 24.38
     - 4.67
     - 12.82
     - 11.02
     - 32.6
   * - ss_cold
     - 6.1
     - 774.0
     - 24.03
     - 4.22
     - 11.91
     - 11.14
     - 29.0
   * - ss_hot
     - 15.2
     - 763.5
     - 23.73
     - 3.12
     - 11.03
     - 11.03
     - 29.4
   * - ff_cold
     - 542.9
     - 802.7
     - 24.96
     - 5.62
     - 13.26
     - 11.02
     - 33.6

The lowest floor of the grid is 10.74 mA at sf, 125 C, VIN 1.32 V. K_bst G is
0.975 with I_target of 24.96 uA at ff_cold and V_res of 5.12 mV; one more sink
unit would put it over 1. The supply of the cell is I_target, IBIAS and
3.9 to 7.7 uA for the amplifier, against the plan's 24 and 5 uA.

With 85 units the kick at the loop study's corners outside sign-off is
4.65 mV at ff_hot, 4.62 mV at sf and 5.14 mV at fs, each over the 1 mV
limit (the sizing of the tree that landed the measured loop section).

The kick runs switch the MSB 50 ns into the run and cap the solver's time
step at 1 ns. Against the earlier runs (switched at 200 ns, steps of at
most 0.1 ns) the dip and the settling moved by less than 0.3 % and VGL's
step by up to 2.8 % (at sf), in about a sixth of the time.

The kick of 40, 55 and 70 units in the table below comes from the same
sizing run. The sizing no longer runs it, because those counts miss the
phase margin.

.. list-table:: Decoupling runs (worst of the signed-off corners)
   :header-rows: 1

   * - Units
     - Dip (mV)
     - Dip at ff_cold (mV)
     - Settling (ns)
     - Least phase margin (deg)
   * - 40
     - 15.77 (ss_cold)
     - 5.10
     - 204 (ss_hot)
     - 44.5
   * - 55
     - 14.89 (ss_hot)
     - 4.20
     - 265 (ss_hot)
     - 52.6
   * - 70
     - 14.78 (ss_hot)
     - 3.70
     - 319 (ss_hot)
     - 57.9
   * - 85
     - 14.62 (ss_hot)
     - 3.41
     - 368 (ss_hot)
     - 61.6
   * - 100
     - 14.40 (ss_hot)
     - 3.21
     - 413 (ss_hot)
     - 64.2

The MSB's gates and drivers move 166 to 204 fC onto VGL. At ff_cold with 85
units the kick is 7.6 mV, 3 % under the charge over the decoupling's gate
capacitance (the hand calculation Q/C), because the amplifier takes some back
during the edge. The dip is set less by the kick than by how fast the loop takes the
charge back. It is about g_m Q / G, with g_m the transconductance of the on
units and G that of the loop, so more decoupling lowers the kick but slows
the recovery in proportion. At ss_cold and ss_hot VGL rests on VSS, the
pull-down works in triode and the recovery takes 210 to 370 ns, so the dip
is 13 to 15 mV there.

Layout
------

``krail tile vgl`` draws the cell with the project's analog tiler, from the
sizes in size.json, as one GDS, one netlist and one LEF. The amplifier and the
replica share the bottom row: the input pair between dummies, the pull-down,
the replica between two dummies of its own size on each side, as the array's
units sit among dummies, then the loads and the pull-up. The IBIAS diode, the
sink and the tail are matched about one centre in three rows. The decoupling
fills plain rows of at most twelve units. With 85 units the cell is 60.8 by
81.6 um (4958 um2), against the plan's 1500 um2 for the replica, because the
decoupling alone is 1700 um2 of gate and each unit needs its own contacts and
tracks in this tiler.

Benches
-------

The benches run on the extracted krail_vgl (parasitics "rc") and the
extracted krail_passarray at every signed-off corner, as rows of the
project's own.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Rows
   * - vgl
     - every bit of the array on, VGL from krail_vgl, VOUT held at 0.775 V, VIN
       at 1.0 V; and at tt over 40 mismatch samples at the corner's VIN
     - vgl_full_scale (10 mA at least), vgl_rail (20 mV at most at ss_cold
       and ss_hot), vgl_mismatch (10.5 mA at least at minus 3 sigma)
   * - vgl_lsb
     - bit 0 alone against code 0, VOUT from 0.7 to 0.9 V in 25 mV steps
     - vgl_lsb_tt and vgl_lsb_ff (within 10 % of the sized I_target at
       0.8 V)
   * - vgl_step
     - 100 fC pushed into VGL in 10 ns, about the MSB's gate charge
     - vgl_overshoot (the undershoot below VGL's level against the kick,
       25 % at most)
   * - vgl_msb
     - the MSB switched on from krail_vgl beside an array fed from VGL held
       before the edge, at ff_cold
     - vgl_msb_dip (1 mV at most, stretch until met); it also prints the dip
       of the carry itself (carry_dip)

A step of VREF was tried first for the overshoot. Its edge reaches VGL
through the input pair before the loop acts, and the figure moved from 66 to
18 % as the edge was slowed from 1 to 200 ns, so the charge kick is used.

Results
-------

The figures below come from the sign-off run of the CI script on a clean
clone at the commit that landed the array's driver units (extracted cells,
parasitics "rc" on the array and the replica); ``signoff sim`` of each bench
on the same tree gave the same figures.

.. list-table:: Sign-off figures
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - vgl_full_scale (mA, VIN 1.0 V)
     - 10 at least
     - 12.38
     - 11.84
     - 11.00
     - 12.89
   * - vgl_rail (mV, VIN 1.0 V)
     - 20 at most
     -
     - 5.1
     - 14.1
     -
   * - vgl_lsb_tt, vgl_lsb_ff (uA)
     - 10 % about 24.4 and 25.0
     - 24.41
     -
     -
     - 25.00
   * - vgl_overshoot (%)
     - 25 at most
     - 4.6
     - 0.0
     - 0.0
     - 16.5
   * - vgl_msb_dip (mV)
     - 1 at most, stretch
     -
     -
     -
     - 3.96

The mismatch row vgl_mismatch gave 10.55 mA at minus 3 sigma over 40
samples at tt (VIN 1.2 V), against 10.5 mA, with a sigma of 0.72 mA; the
sizing predicted 11.02 mA from the kit's coefficients. The margin is small,
and the 40-sample sigma itself can read some 18 % off. The kick of 100 fC lifts VGL by 4.6 to 5.4 mV
and VGL comes back within 0.5 mV in 45 and 54 ns at tt and ff_cold, and in
173 and 283 ns at ss_cold and ss_hot. At ff_cold the MSB's twelve driver units
lift VGL at the cells' common node by 34 mV for a few nanoseconds on the
extracted cells, because the charge now arrives faster than the rail's wiring
spreads it onto the decoupling, and the carry of the array itself, with VGL
held, loses 1.75 mV (carry_dip; 13.1 mV with one driver unit per bit). With VGL from the cell, the LSB falls from 25.9 to 22.2 uA at tt
and from 26.0 to 23.8 uA at ff_cold as VOUT goes from 0.7 to 0.9 V.

Crossings
---------

``krail study vgl`` runs the vgl bench once at the crossings that sign-off
does not run, on the extracted netlists of the last sign-off run. The run that
landed the replica gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - VIN (V)
     - Array current at 0.775 V (mA)
     - VGL (mV)
     - Replica drain (mV)
     - Supply (uA)
   * - ff, 125 C
     - 1.0
     - 12.44
     - 178.7
     - 797.4
     - 33.1
   * - ss, -40 C
     - 1.32
     - 13.01
     - 394.3
     - 799.4
     - 32.0

At both crossings the amplifier holds the replica's drain within 3 mV of
VREF and the array carries more than 12 mA.

Open items
----------

- The dip of the MSB's kick misses 1 mV at every signed-off corner, and VGL
  does not come back within one clock period at ss_cold and ss_hot. At tt
  and fs with VIN = 1.0 V, which sign-off does not run, the sizing's dip run
  gives 11 and 12 mV, because the replica works in triode there and the
  loop's gain is low. The runs above and the probes below show 1 mV out of
  reach for this amplifier within its current.
- The cell is over the plan's area for the replica.
- The array's own carry lost 13.1 mV at ff_cold with one driver unit per bit;
  with the driver units it loses 1.75 mV, and the kick into VGL is now the
  larger part (see the document of the pass array, Carry).

Probes of other amplifiers, run on the schematic while the cell was designed,
all at 85 units or less:

- six times the output ratio on a plain symmetric OTA with diode loads:
  VGL rested 18 mV (ss_cold) and 36 mV (ss_hot) above VSS;
- the pull-up mirror at half the pull-down's ratio: 11 and 22 mV, with the
  replica's drain up to 53 mV off VREF at ff, 125 C;
- a diode-loaded NMOS preamplifier ahead of a PMOS-input stage: 41 mV at
  ss_hot;
- twelve times the output ratio with 100 units: dip 1.7 pC at ff_cold, but a
  phase margin of 43 degrees;
- a tail of four units: VGL 21 mV above VSS at ss_hot;
- a clamp that pulls VGL to VSS once the pull-up has no current: the dip at
  ss_cold fell from 9.5 to 0.55 mV and at ss_hot to 0.78 mV, but VGL hung
  half-clamped at 10 mV for 460 ns at ss_hot, and the dip at tt and fs with
  VIN = 1.0 V, where the replica works in triode and the loop's gain is low,
  stayed at 9 to 12 mV. It was not kept.
