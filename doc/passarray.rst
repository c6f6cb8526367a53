Pass array
==========

krail_passarray is the binary-weighted PMOS pass array of the regulator with
its dither unit and their gate drivers. Each bit is a set of sg13_lv_pmos
devices between VIN and VOUT whose gates are driven by an inverter that
switches between VIN (off) and VGL (on), built from one or more driver units
in parallel. A bit is on when its input ``D[n]`` is high. The dither unit is
one more finger of one LSB with a driver of its own, switched by
``D_DITHER``, which the fractional bit of the counter will drive. It lies
outside the 511 LSB of the nine bits. The lsb bench ties VGL to VSS, and the
carry bench feeds it from krail_vgl.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Description
   * - VIN
     - supply
     - TopMetal2
     - input supply, sources and n-well of the pass devices, driver supply
   * - VOUT
     - output
     - TopMetal2
     - drains of the pass devices
   * - VSS
     - supply
     - Metal1
     - substrate tie of the drivers
   * - VGL
     - input
     - Metal1
     - gate-low rail, the source of each driver NMOS
   * - D[8:0]
     - input
     - Metal2
     - bit inputs, high turns the bit on
   * - D_DITHER
     - input
     - Metal2
     - dither input, high turns the dither unit on

The subcircuit's ports are in the order ``VIN VOUT VSS VGL D[8] D[7] D[6]
D[5] D[4] D[3] D[2] D[1] D[0] D_DITHER``.

Sizing
------

``krail size dldo`` picks the LSB width from operating-point sweeps of one
device with its gate at VSS. The lower bound is the narrowest width with which
the full array (511 LSB) carries 10 mA at VIN = 1.0 V and VOUT = 0.775 V in
every corner with a slow PMOS (ss and fs), after the wiring drop that the
tiler estimates. The upper bound is the widest width with which the array with
its MSB halved (383 LSB) still cannot carry 10 mA at ss, -40 C. The pick is
the centre of the window rounded up to the 20 nm grid, because the full-array
side loses current later to extraction and mismatch that the sweep cannot see.
In the CI run recorded in the CI budget the window was 0.386 to 0.476 um and
the pick was W = 0.44 um.

Bits 0 to 2 are single fingers of W, 2 W and 4 W. Bits 3 to 8 are built from
1 to 32 units of 8 W (3.52 um), one finger each. The dither unit is a single
finger of W, taken from ``pass.lsb_width_um`` of size.json. Every device has
L = 0.13 um. The sizing counts the nine bits alone, so the full array is
511 LSB and the dither unit adds one LSB above it.

Drivers
-------

A driver unit is an inverter of an NMOS of 1 um, with its source on VGL, and a
PMOS of 2 um, with its source on VIN, both of L = 0.13 um. Each bit repeats the
unit once for every 10 um of pass gate that it switches, or part of it
(``GATE_PER_DRIVER_UM`` in ``krail/cells/passarray.py``), so the gate of
every bit moves at about the same rate. The sizing writes the counts to
size.json under ``driver.units_per_bit`` and ``driver.dither_units``, and the
netlister and the tiler read them from there and refuse a size.json without
them. The netlist repeats the two devices of a unit as ``xdn{bit}_{k}`` and
``xdp{bit}_{k}``, without ``m=``.

.. list-table::
   :header-rows: 1

   * - Bit
     - Pass gate (um)
     - Driver units
   * - 0 to 4
     - 0.44 to 7.04
     - 1
   * - 5
     - 14.08
     - 2
   * - 6
     - 28.16
     - 3
   * - 7
     - 56.32
     - 6
   * - 8
     - 112.64
     - 12
   * - dither
     - 0.44
     - 1

The array has 29 driver units, which fill a row no wider than the cell.
Fewer units leave the array's own glitch larger, and more widen the
cell; see Carry below. The replica's sizing drives its copy of the MSB
with the MSB's driver units as well.

Layout
------

The devices sit in slots of 1.10 um by 7.90 um, three rows of 23 columns,
with a ring of dummy units (gate, source and drain at VIN) around them and an
n-well tie ring at VIN around all. The centre slot holds the one unit of
bit 3, the fine fingers of bits 1 and 2 sit beside it, the finger of bit 0
below it and the dither finger above it, in the slot mirrored from bit 0. The
other slots are filled in point-symmetric pairs about the centre, with bits 4
to 8 interleaved, so the centroid of each bit lies within one slot pitch of
the centre of the array. The one pair left over holds dummies.

Each device has its gate contact above the channel. A short Metal1 stub takes
the gate to a Metal2 track of its bit in the channel above the row, and the
tracks run left to one Metal3 line per bit, which drops to the first driver
unit of the bit in the row below. The dither unit has its own track in the top
row, and its first driver unit sits right of that of bit 8, with its
``D_DITHER`` pin on Metal2 at the bottom edge beside the ``D[n]`` pins.

Sources and drains rise through Metal2 to Metal3 columns that run the full
height of the array (VIN on the left of each slot, VOUT on the right). Straps
on Metal4, Metal5 and TopMetal1 alternate between VIN and VOUT across the
array and join TopMetal1 spines, VIN on the left and VOUT on the right.
TopMetal2 covers both spines and carries the pins.

The driver row holds the first unit of each bit and of the dither unit under
its Metal3 line, then the further units of bits 5 to 8 side by side, bit by
bit, running on under the guard ring. The units abut, so the VSS, VGL and VIN
rails on Metal1 run through the row. The inputs of a bit's units are joined by
a Metal3 track of the bit low in the row, through Via2 onto each input, and
their outputs by a Metal4 track of the bit above the NMOS, through Via3 onto
each output. The tracks of different bits lie at different heights, so each
may pass over the units of other bits. One ``D[n]`` pin stays on the first
unit of each bit.

The tiler estimates the series resistance of the VIN and VOUT wiring from the
same geometry, dither unit and its driver included, with the high-resistance
values of the kit's extraction deck. The estimate is 0.64 ohm, or 6.4 mV at
10 mA, which the sizing adds to the dropout case. The wiring test of the test
suite simulates the array with every bit on and the dither unit off at ss,
125 C, VIN = 1.0 V and VOUT = 0.775 V from the schematic and from Magic's
extracted netlist, converts the lost current into an effective resistance and
holds the estimate within 25 % of it. A run of that comparison on the array
with the dither unit gave 11.63 mA from the schematic, 11.35 mA after
extraction and an effective resistance of 0.72 ohm, as the run before it did,
against an estimate of 0.639 ohm. The drop is larger than
the 5 mV that the plan expected, because the single column of Via3 and Via4 at
each strap crossing and the Via1 and Via2 stacks of each device are each about
20 ohm per cut.

LSB bench
---------

The lsb bench drives ``D[8:0]`` and ``D_DITHER`` of the extracted array with
VGL at VSS and VOUT held at 0.8 V, in one DC sweep of 20 steps: code 0, each
bit alone, for each bit the code of all bits below it, and the dither unit
alone. ``D_DITHER`` is held low in every other step. It prints the LSB
current, the ratio of each bit to the LSB and the differential nonlinearity of
every carry from code 2^n - 1 to 2^n. Those carries are the worst steps of a
binary array, and measuring both codes of each carry directly keeps the wiring
drop of the large currents on both sides of the step. The array is monotonic
when the lowest of them stays above -1 LSB.

The bench also prints the current of the dither unit alone less code 0
(``i_dither``) and its ratio to the current of bit 0 (``ratio_dither``).

Three rows of the project's own hold the bench at every signed-off corner. The
row lsb_drive holds the LSB current at 21 uA or more, the current that the
VGL replica will set, lsb_monotonic holds the carries and lsb_dither holds
the dither unit within 0.9 to 1.1 of bit 0. ``krail proof lsb``
reads the LSB currents of lsb_drive from signoff's values.csv and compares
them with the LSB current that size.json predicts for each corner. The proof
holds when every error is within 10 %. One run of that comparison after
``signoff run`` gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Measured (uA)
     - Predicted (uA)
     - Error (%)
   * - ff_cold
     - 120.45
     - 121.96
     - -1.24
   * - tt
     - 64.30
     - 64.86
     - -0.85
   * - ss_cold
     - 22.74
     - 22.88
     - -0.62
   * - ss_hot
     - 22.00
     - 22.13
     - -0.59

At tt the worst carry of the extracted array was -0.28 LSB (bit 7), in a run
of the deck on the netlist of ``signoff extract``. In the runs of ``signoff sim
signoff/dldo.toml lsb`` on the extracted array that added the dither unit,
ratio_dither was 1.0001 at tt, ss_cold, ss_hot and ff_cold. The same runs on
the array with the driver units gave the same LSB currents as the table
above, ratio_dither of 1.0001 and worst carries of -0.28 (tt), -0.15
(ss_cold), -0.27 (ss_hot) and -0.30 LSB (ff_cold).

Carry
-----

At the carry from code 255 to 256 the low bits turn off while the MSB's 32
units turn on. With one driver unit per bit the low bits were off within a
fraction of a nanosecond while the MSB's gates took about 2 ns to fall through
the 1 um NMOS, and for that time almost no unit was on. Both carries lose
charge against the final current: on the way back, from 256 to 255, the MSB
turns off through its PMOS before bit 7 has turned on through its NMOS.

The figures below were taken with the array alone, VOUT held at 0.8 V, VGL
from an ideal source at the level that krail_vgl holds at the corner (0.5427 V
at ff_cold, 0.3447 V at tt, 0 V at ss_cold and ss_hot), and the code stepped
with edges of 0.2 ns, in ngspice with a step of 0.02 ns. The charge is the
largest shortfall of the integrated current against the current of the new
code within 40 ns of the step. Neither carry gained charge by more than
0.1 pC with either driver. The extracted array is the netlist of ``signoff
run signoff/dldo.toml --only drc,lvs,pex,lef``.

.. list-table:: Charge lost at ff_cold (pC), one unit per bit against the driver units above
   :header-rows: 1

   * - Carry
     - One unit, schematic
     - One unit, extracted
     - Units, schematic
     - Units, extracted
   * - 255 to 256
     - 12.15
     - 13.32
     - 1.61
     - 1.92
   * - 256 to 255
     - 4.18
     - 5.18
     - 1.51
     - 1.76
   * - 127 to 128
     - 3.22
     - 4.99
     - 0.81
     - 1.20
   * - 128 to 127
     - 1.20
     - 1.90
     - 0.71
     - 0.98
   * - 63 to 64
     - 0.89
     - 1.69
     - 0.41
     - 0.72
   * - 64 to 63
     - 0.38
     - 0.50
     - 0.30
     - 0.39

.. list-table:: Charge lost at the carry 255 to 256 and back at the other corners (pC), up and down
   :header-rows: 1

   * - Corner
     - One unit, schematic
     - One unit, extracted
     - Units, schematic
     - Units, extracted
   * - tt
     - 8.11, 2.52
     - 9.10, 3.29
     - 1.05, 0.97
     - 1.32, 1.19
   * - ss_cold
     - 4.37, 0.61
     - 5.06, 0.74
     - 0.39, 0.34
     - 0.57, 0.47
   * - ss_hot
     - 3.73, 0.20
     - 4.34, 0.24
     - 0.35, 0.30
     - 0.47, 0.39

What is left at ff_cold is the crossing itself: with every gate moving at the
same rate, the turning-on and the turning-off bits pass through their
thresholds together, and the sum of their currents sags in between. More
units only shorten the crossing. In the same schematic runs, 1, 2, 4 and 8
units on bits 5 to 8 (21 units in all) lost 2.09 and 1.95 pC at ff_cold,
1, 2, 4, 8 and 16 units on bits 4 to 8 (36 units, wider than the cell) 1.37
and 1.33 pC, and a unit for each 3.52 um unit of the array (66 units) 1.00
and 0.98 pC.

The bench ``benches/carry.sp`` steps the extracted array from 255 to 256 at
0.2 us and back at 1.0 us with VGL from krail_vgl (VREF at 0.8 V, IBIAS of
1 uA from VIN) and VOUT held at 0.8 V. It prints the largest shortfall of the
integrated current against the current of the new code, over 1 nF, as
``carry_up_dip`` and ``carry_down_dip``, and the largest excess as
``carry_up_bump`` and ``carry_down_bump``, all in volts. Here the kick of the
switched gates' charge into VGL adds to the carry, and at ss_cold and ss_hot,
where VGL rests on VSS and recovers slowly, it is most of the figure. The runs
below were made with ``signoff sim`` and a configuration that includes
``signoff/dldo.toml`` and lists the bench, on the schematic (``--schematic``)
and on the netlists of the sign-off run above. An extracted run took about
6.5 minutes, so the bench is not part of sign-off; the vgl_msb bench of the
replica prints the carry of the extracted array with VGL held (carry_dip) at
ff_cold in every sign-off run.

.. list-table:: carry_up_dip and carry_down_dip (mV)
   :header-rows: 1

   * - Corner
     - One unit, schematic
     - One unit, extracted
     - Units, schematic
     - Units, extracted
   * - ff_cold
     - 14.77, 7.78
     - 16.97, 10.21
     - 5.18, 5.71
     - 6.88, 7.77
   * - tt
     - 11.69, 7.24
     - 13.75, 9.51
     - 5.81, 6.49
     - 7.73, 8.75
   * - ss_cold
     - 13.65, 13.05
     - 16.63, 17.07
     - 12.98, 14.98
     - 17.26, 20.51
   * - ss_hot
     - 13.91, 13.24
     - 15.76, 15.38
     - 13.43, 14.99
     - 15.83, 18.15

The bumps stayed below 0.05 mV in every run. At ss_cold and ss_hot the units
deliver the same charge to VGL faster, and the down carry loses 1.7 to
3.4 mV more than with one unit per bit, while the up carry stays within
0.7 mV of it. The replica's own sizing sees the same: with
the MSB's twelve driver units its worst dip at 55 decoupling units rose from
10.8 to 14.9 mV, and at the 85 units that it now picks it is 14.6 mV.

Planted faults and the guard-ring check
---------------------------------------

Three faults are planted by signoff in a copy of the project, each a patch
under ``tests/faults`` that the copy's ``make build`` turns into a layout.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch does
     - Caught by
   * - gate_short
     - bridges the Metal2 tracks of bits 7 and 8 in the middle row
     - lvs
   * - spacing_cut
     - cuts the slot pitch to 1.00 um, so adjacent Activ sits 0.19 um apart
     - drc (Act.b)
   * - guard_ring
     - leaves the tie ring out
     - the guard-ring check

The guard-ring check (``make check-guard``) reads the built GDS with KLayout,
as tiled or flattened. It finds the pass units and dummies by their gates
(GatPoly over Activ in pSD, on a poly that gates no NMOS, which leaves the
drivers out) and places the boundary of the slots from where the tiler puts a
gate in its slot: 0.485 um in from the left of the slot and 0.45 um up from its
bottom, at the slot pitch across and the row pitch of the gates up. It fails,
naming the cell and the place, unless one closed ring of n-well tie (Activ
outside pSD and inside NWell) encloses the slots with its inner edge nowhere
farther than the 0.60 um that the tiler promises from their boundary, at least
0.36 um wide at every point, corners included, and joined to a VIN label
through contacts, vias and metal, every join sharing area and the label lying
inside the metal. An open ring is named by its widest opening. A layout in
which it cannot place the slots (no pass devices, one row of them, devices off
the slot pitch) fails as well.

Sign-off
--------

krail_passarray passes drc, lvs, pex and lef in ``signoff run
signoff/dldo.toml``. In the run with the driver units, LVS matched 125
devices (58 driver devices of 29 units, 63 units, 3 fingers and the dither
finger) and 14 ports, after signoff drops the shorted dummies, extraction found
569.9 fF of wiring (519.2 fF with one driver unit per bit), and the cell
measured 52.56 um by 49.42 um (2610 um2), as before.
