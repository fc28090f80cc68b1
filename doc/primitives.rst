opafusekit primitives
=====================

The block is built from five layout primitives. Each is a laygo2 generator in
``opafusekit/primitives/`` that draws into the caller's design, and each has a
fixed test cell that signoff judges by DRC, LVS and extraction.

Device rows
-----------

The device array, the mirror and the diff pair share one row generator
(``array.row``). It places identical PCell devices side by side on the
placement grid, with tied-off dummies at both ends, and wires them as follows:

- every source stripe drops to one Metal1 source bar below the active;
- with one gate net the gate contacts meet on a Metal1 gate bar above the
  poly, and with several each device gets its own Metal1 pad for the caller to
  route;
- each drain net gets a Metal2 track across the active, 500 nm apart, with a
  Via1 on every drain stripe of that net. Two drain nets need fingers of at
  least 0.79 um, and the generator refuses narrower ones;
- dummies tie gate, drain and source into the source bar.

The source and gate bars are 290 nm tall so that a Via1 pad fits inside them.
A gate pad on a single-finger device is drawn 320 nm long to meet the Metal1
minimum area (M1.d).

Each row gets a ptap1 (or ntap1 for PMOS) at both ends, because LU.b allows at
most 20 um from any N+ active to a substrate tie, and a single tie at one end
of the 1:4 mirror failed that rule. The two ties meet on a Metal1 rail under
the source bar (port B), or on the source bar itself where the source is the
bulk, as in the diff pair's tail. A PMOS row gets one N-well over the whole
row and its ties, and a thick-oxide row one ThickGateOx region.

Common-centroid order
~~~~~~~~~~~~~~~~~~~~~

Matched devices are split into equal units, and the units of both sides are
placed in one row in a palindromic order, so that the centroid of each side is
the middle of the row. Each half spreads the sides evenly, and a side with an
odd number of units takes the middle. For example a 1:4 mirror is placed as
OUT OUT IN OUT OUT and a pair of two units a side as A B B A. When both sides
have an odd count (1:3, or a pair of three units a side) no such order exists
in one row, so the generator refuses it and asks for doubled counts.

Mirror
------

``mirror.generate`` draws a ratioed mirror from a device, a unit W, L and
finger count, a ratio of input to output units and a number of dummies. The IN
track lies above the OUT track, and a Metal2 strap from each input drain up to
the gate bar makes the input diode-connected without crossing OUT.

.. list-table:: Mirror ports
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Net
   * - IN
     - Metal2
     - input drain, tied to every gate
   * - OUT
     - Metal2
     - output drain
   * - S
     - Metal1
     - source bar
   * - B
     - Metal1
     - rail joining the bulk ties

The test cell prim_mirror is a 1:4 sg13_lv_nmos mirror of units W = 2 um in 2
fingers, L = 1 um, with one dummy at each end. prim_mirror_lvp is a 1:1 mirror
on sg13_lv_pmos in the same unit size, placed as IN OUT OUT IN, which is the
kind of load the reference amplifier needs.

Diff pair
---------

``diffpair.generate`` draws a pair of an even number of units a side in
common-centroid order. The drains of both sides run on Metal2 tracks of equal
length with the same number of vias. The gates reach two Metal2 tracks above
the row (INP on the lower one, INN on the upper one) through Metal1 stubs, so
the INN stubs are 500 nm longer than the INP stubs. An optional tail is a
second row of the same device type, centred under the pair, whose drains rise
on Metal2 to the pair's source bar (TAIL). Its gate bar is VB and its source
bar, tied to both bulk ties, is VSS. Without a tail the pair has the ports S
and B of a single row.

.. list-table:: Diff pair ports (with a tail)
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Net
   * - INP, INN
     - Metal2
     - gates of the two sides
   * - DP, DN
     - Metal2
     - drains of the INP side and of the INN side
   * - TAIL
     - Metal1
     - common source of the pair and drain of the tail
   * - VB
     - Metal1
     - tail gate
   * - VSS
     - Metal1
     - tail source and bulk

The test cell prim_diffpair is an sg13_lv_nmos pair of two units a side (W =
2 um in 2 fingers, L = 0.5 um) over a tail of four units (W = 2 um in 2
fingers, L = 1 um), with one dummy at each end of both rows.

Guard ring
----------

``guardring.draw`` puts a closed ring of tap diffusion around a box or a
placed instance at a given spacing and returns the ring's outer edge, so that
a second ring can go around the first. The ring is one closed band of Activ
0.30 um wide (a 0.16 um contact with 0.07 um of Activ each side), covered by a
Metal1 band of the same shape, with one row of contacts round all four sides
and in each corner at a pitch of at least 0.34 um. A ptap ring gets a pSD band
that encloses the Activ by 0.03 um (pSD.c1), and an ntap ring an N-well band
that encloses it by 0.24 um (NW.e). The net is a pin on the ring's left side.
Routing crosses a ring on Metal2 or above, so the ring stays closed.

The least spacing assumes that any kit device, an ntap1 PCell with its buried
layer included, may sit at the edge of the enclosed box.

.. list-table:: Least spacing from the enclosed box to the ring
   :header-rows: 1
   :widths: 15 15 70

   * - Ring
     - Spacing
     - Rule that sets it
   * - ptap
     - 0.50 um
     - NBL.f (buried layer to unrelated P+ active)
   * - ntap
     - 2.44 um
     - NW.e (0.24 um) plus NBL.d (2.2 um of PWell between buried layer and
       N-well)

The test cell prim_guardring is one sg13_lv_nmos (W = 2 um in 2 fingers,
L = 0.13 um) drawn by the row generator, in a ptap ring on VSS inside an ntap
ring on VDD, both at their least spacing. D, G and S leave on Metal2 across
both rings. Note that LVS judges the VDD ring only as its own labelled net,
because nothing else sits on VDD, so the ring's tie to VDD is shown by the
generator's own tests (a closed Activ and Metal1 band with contacts on every
side), not by LVS.

Strap
-----

``strap.draw`` sizes a run for a current from the maximum current densities of
the SG13G2 process specification. The run goes from port A on its first metal
to port B on its last, one segment a metal, each segment sized for the whole
current, and a via array sized for the whole current where the run changes
metal. The length is shared equally among the segments.

.. list-table:: Current densities used
   :header-rows: 1
   :widths: 30 70

   * - Layer
     - Limit
   * - Metal1
     - 0.36 mA up to 0.36 um wide, 1 mA/um above
   * - Metal2 to Metal4
     - 0.6 mA up to 0.3 um wide, 2 mA/um above
   * - Contact
     - 0.3 mA a cut
   * - Via1 to Via3
     - 0.4 mA a cut

Widths round up to the 5 nm grid and never fall below the layer's minimum
width, and cut counts round up. At 10 mA, for example, Metal1 is 10 um wide,
Metal2 and Metal3 are 5 um wide, and each via array has 25 cuts.

The test cell prim_strap carries 10 mA over 21 um on Metal1, Metal2 and
Metal3. LVS refuses a cell with no device, so the run starts at a minimum rsil
(0.5 um by 0.5 um) that stands for the load at its Metal1 end, with a ptap
beside it that ties the resistor's body to VSS. Port A is the resistor's far
head and port B is the Metal3 end of the run.

Test cells
----------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Area
     - Contents
   * - prim_array
     - 36.158 um²
     - four sg13_lv_nmos, W = 2 um in 2 fingers, L = 0.13 um, one dummy each
       end
   * - prim_mirror
     - 76.781 um²
     - 1:4 sg13_lv_nmos mirror
   * - prim_mirror_lvp
     - 73.360 um²
     - 1:1 sg13_lv_pmos mirror
   * - prim_diffpair
     - 140.400 um²
     - sg13_lv_nmos pair with its tail
   * - prim_guardring
     - 99.922 um²
     - one sg13_lv_nmos in a double ring
   * - prim_strap
     - 277.250 um²
     - 10 mA strap behind an rsil load

The areas are the bounding boxes that ``make`` (``signoff run
signoff/otp64.toml``) printed at commit 3fc7134 (2026-12-21).

Mirror ratio and pair offset
----------------------------

The study ``python3 studies/primitives.py`` (part of ``make studies``)
extracts prim_mirror and prim_diffpair with ``signoff extract`` and simulates
the extracted netlists at tt and 27 C. Magic writes every finger as a device of
its own (W = 1 um), so each finger draws its own mismatch. Mismatch samples use
the kit's ``mos_tt_mismatch`` library with fixed seeds 1 to N, one ngspice run
a sample.

The mirror is fed 20 uA, and its output is held at the input's voltage, so
both sides see the same VDS. The pair's drains are held at 1.0 V, INN at 0.8 V
and VB at 0.6 V, and the offset is INP minus INN where both drain currents are
equal, found on a DC sweep of INP in 0.1 mV steps.

.. list-table:: Results at tt, 27 C
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Simulated, 40 samples
     - Simulated, 400 samples
     - Hand estimate
   * - mirror ratio, no mismatch (one run)
     - 3.999995
     -
     - 4 (drawn)
   * - mirror ratio, sigma
     - 2.99 % (mean 4.0081)
     - 2.53 % (mean 4.0074)
     - 2.46 %
   * - pair offset, mean
     - -0.640 mV
     - -0.042 mV
     - 0
   * - pair offset, sigma
     - 4.638 mV
     - 3.867 mV
     - 3.9 mV
   * - pair offset, largest magnitude
     - -13.047 mV
     - -13.047 mV
     -

The hand estimates take the kit's threshold mismatch of 3.9 mV for a device of
1 um² (sg13g2_lv_nmos_delvto_mm, divided by the root of each device's W L) and
its mobility mismatch of 0.5 % for 1 um² (sg13g2_lv_nmos_factuo_mm).

- Mirror: the input has two fingers of 1 um² (2.76 mV) and the output eight
  (1.38 mV), so the threshold difference has a sigma of 3.08 mV. With the input's
  gm/I of 7.88 /V, taken by the study from a second operating point at 1 %
  more current, that is 2.43 % of ratio, and with the mobility terms (0.35 % and
  0.18 %) 2.46 %.
- Pair: each side has four fingers of 0.5 um², so each side's threshold has a
  sigma of 5.52 mV / 2 = 2.76 mV and the difference 3.90 mV. The mobility and
  size terms add less than 0.4 mV in quadrature.

The 400-sample figures agree with both estimates within 3 %. The 40-sample
sigmas lie about 20 % above them, which is within the spread of a 40-sample
estimate (its standard error is about 11 %). Note that the two studies draw
from the same seeds, so their 40-sample figures do not scatter independently.
The sense and scale of both measurements are checked in the tests on
stand-in netlists: a 1:2 mirror reads a ratio of 2, and a pair with 5 mV added
to its INP gate reads an offset of -5 mV.

These figures come from ``python3 studies/primitives.py`` and ``python3
studies/primitives.py --samples 400`` at commit 3fc7134 (2026-12-21). They
gate nothing.
