otp64 design notes
==================

The block
---------

otp64 stores 64 trim bits for a duty-cycled biopotential front-end. When the
chip wakes it raises EN, and the block reads all 64 fuses into a latch bank,
raises DONE and powers its read path down. Until the next wake only the latches
leak. The fuses are programmed once, one bit per strobe, with PGM high and
VDDHV present. A verify load (VERIFY high when EN rises) reads against a higher
reference resistor, so that a poorly blown link reads 1 and can be rejected.

.. list-table:: Ports
   :header-rows: 1
   :widths: 14 8 10 68

   * - Port
     - Dir
     - Domain
     - Function
   * - VDDLV, VDDHV, VSS
     - supply
     -
     - read path, logic and latches on VDDLV, program supply and HV drivers on
       VDDHV
   * - EN
     - in
     - VDDLV
     - a rising edge starts a load, low resets the sequencer and DONE
   * - VERIFY
     - in
     - VDDLV
     - a load started while VERIFY is high uses the verify reference
   * - DONE
     - out
     - VDDLV
     - high once all 64 latches hold data, low while EN is low or PGM is high
   * - Q[63:0]
     - out
     - VDDLV
     - trim bits, Q[8r+c] for row r and column c, 1 for an intact link
   * - PGM
     - in
     - VDDLV
     - program mode, which the sequencer treats as EN low
   * - A[5:0]
     - in
     - VDDLV
     - program address, A[5:3] row and A[2:0] column
   * - DIN
     - in
     - VDDLV
     - 0 blows the addressed link, 1 leaves it
   * - PSTB
     - in
     - VDDLV
     - program strobe, link current flows only while PSTB and PGM are high and
       DIN is low

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - Min
     - Typ
     - Max
     - Reads
   * - VDDLV
     - 1.08 V
     - 1.20 V
     - 1.32 V
     -
   * - VDDHV
     - 2.97 V
     - 3.30 V
     - 3.30 V
     -
   * - junction temperature
     - -40 C
     - 27 C
     - 125 C
     -
   * - blown link, normal read
     - 30 kOhm
     -
     -
     - 0
   * - intact link, normal read
     -
     -
     - 1 kOhm
     - 1
   * - blown link, verify read
     - 61 kOhm
     -
     -
     - 0
   * - intact link, verify read
     -
     -
     - 30 kOhm
     - 1

The supplies may come up in either order and with any ramp. VDDHV tops out at
3.30 V because the process allows no more than 3.3 V across an hv gate, and no
sg13_lv gate may see more than 1.65 V. The corners and rows of the
specification are locked and are not repeated here.

The bit cell
------------

Each bit is the PMOS-diode eFuse cell of Design of a PMOS-diode type eFuse OTP
memory IP (Sections 1 and 2). A thick-oxide PMOS (sg13_hv_pmos) sits in the
N-well of its row, and an rsil poly link runs from the source line SL to the
PMOS source. The junction between the PMOS source and the N-well is the program
selector, so the cell needs no deep N-well and no extra mask.

To program a bit, the selected column's SL is driven to VPGM (which is VDDHV in
program mode) and the selected row's well line WWLb to 0. The program current
then flows from SL through the link and the forward-biased source junction into
the well, and the link blows. Every other cell sees zero or reverse bias. To
read, SL and all wells sit at VPGM (now VDDLV), and RWLb of the selected row
falls, so the PMOS connects the link to the bit line BL. An intact link pulls
BL up and reads 1.

.. list-table:: Bias table
   :header-rows: 1
   :widths: 16 12 7 12 10 12 10 21

   * - Mode
     - SL, selected
     - SL, other
     - RWLb, selected row
     - RWLb, other rows
     - WWLb, selected row
     - WWLb, other rows
     - BL
   * - program, DIN = 0
     - VPGM = VDDHV
     - 0
     - VPGM
     - VPGM
     - 0
     - VPGM
     - floating, isolated from the lv periphery
   * - program, DIN = 1
     - 0
     - 0
     - VPGM
     - VPGM
     - 0
     - VPGM
     - floating, isolated from the lv periphery
   * - normal or verify read
     - VPGM = VDDLV
     - VPGM = VDDLV
     - 0 during evaluate
     - VPGM
     - VPGM
     - VPGM
     - precharged, then pulled down
   * - standby
     - 0
     - 0
     - VPGM
     - VPGM
     - VPGM
     - VPGM
     - not driven

Note that the cell is also a lateral PNP (source as emitter, N-well as base,
drain as collector), and the kit's MOS model does not contain it. In program
mode the floating BL is charged toward SL and can rise well above VDDLV. Each
BL therefore reaches its sg13_lv periphery only through an hv NMOS pass device,
whose gate is at VDDHV in a read and at 0 in program mode.

The cell as drawn
~~~~~~~~~~~~~~~~~

otp_bitcell is drawn by ``opafusekit/otp/bitcell.py`` as the array's tile. Its
bounding box is the array pitch, 5.62 um by 5.24 um, and tiles abut in rows and
columns without mirroring. The N-well runs the full width of the tile, so the
wells of one row join into one well on that row's WWLb, and each tile leaves
2 um of PWell between its well and the next row's (NW.b1 asks for 1.8 um).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Drawn
   * - PMOS
     - sg13_hv_pmos, W = 4 um in 2 fingers of 2 um, L = 0.5 um
   * - link
     - rsil body W = 0.5 um, L = 1.5 um, lying in the PWell gap below the well,
       from SL to the PMOS source
   * - link heads
     - GatPoly widened to 0.64 um, each with the PCell's contact bar and 2 by 2
       contacts beyond it, inside EXTBlock
   * - N-well tie
     - ntap1, 1.5 um by 1.56 um, 16 contacts, beside the PMOS in the same well
   * - substrate tie
     - ptap1, 0.3 um by 1 um, beside the link

.. list-table:: Lines of otp_bitcell
   :header-rows: 1
   :widths: 12 12 14 62

   * - Port
     - Layer
     - Direction
     - Drawn
   * - SL
     - Metal3
     - vertical
     - 5 um wide, the full tile height, joined to the link head by 3 by 3 Via1
       and Via2
   * - BL
     - Metal2
     - vertical
     - 0.2 um wide, on the drain stripe
   * - RWLB
     - Metal1
     - horizontal
     - 0.26 um wide, on the poly strap over the gates
   * - WWLB
     - Metal4
     - horizontal
     - 5 um wide, joined to the N-well tie by 3 by 3 Via1 and three short
       Metal3 pads beside SL with 2 Via2 and 2 Via3 each
   * - VSS
     - Metal1
     - none
     - the ptap1 only, so that a lone tile has its substrate on a port

SL and WWLb carry the program current, so each is 5 um wide, which is 10 mA at
2 mA/um (SG13G2 process specification, maximum current densities). They cross
in every tile, so they lie on Metal3 and Metal4, and WWLb reaches its tie
through SL's layer in three Metal3 pads at the right edge of the tile. Each pad
is 0.74 um long, because a run beside the 5 um line of at most 1 um keeps the
space at 0.21 um (Mn.b) where a longer one needs 0.24 um (Mn.e). This pass
sets the tile width: 5 um of SL, 0.21 um to the pads, 0.2 um of pad and 0.21 um
to the next tile's SL. The tile height is 5 um of WWLb and the 0.24 um between
two rows' lines. Mirrored columns would share the pads and save about 0.1 um,
but the two tiles' vias would then lie 10 nm apart.

The link body is the narrowest part of the program path. Its heads are widened
so that each holds at least four contacts, and RES and the resistor's other
markers stay on the body, so the extracted device is the body alone. After
``signoff extract signoff/otp64.toml otp_bitcell`` at commit 9407f68
(2026-12-21) the link reads ``rsil l=1.5u w=0.5u``, the values of the
schematic. Note that the signoff LVS does not compare resistor bodies, so this
was read from the extracted netlist. The contacts of a head still carry far
more than their rating at 10 mA (0.3 mA each in the process specification), and
the program pulse is short. The kit's rsil model adds a fixed end resistance
per head, so the heads count as part of the link below.

The generator refuses an L below 0.5 um, because the gate sees VPGM in program
mode, and an odd finger count, so that the source lies on both outer stripes.
The source stripes meet in a Metal1 bar below the active, which joins the left
head of the link. W stays a parameter, because the trip Monte Carlo sets it
(the replica cancels the mean of the PMOS but not its mismatch). A wider PMOS
makes the tile taller or wider as its well and tie need. To see how much, the
tile and the array were drawn with other widths in a scratch copy whose
``opafusekit/cells.py`` was edited (not committed), at commit a5f076e, and run
through ``signoff run signoff/otp64.toml --only drc``. Each was DRC clean as a
tile and as an array. Only W = 4 um is signed off.

.. list-table:: Tile area against PMOS width (scratch runs at a5f076e)
   :header-rows: 1
   :widths: 40 30

   * - PMOS
     - Tile area
   * - W = 4 um, 2 fingers of 2 um (signed off)
     - 29.449 um²
   * - W = 8 um, 4 fingers of 2 um
     - 35.894 um²
   * - W = 8 um, 2 fingers of 4 um
     - 39.565 um²
   * - W = 12 um, 4 fingers of 3 um
     - 41.374 um²

The tie is an ntap1 1.5 um wide (an ntap1 below 1 um fails NBL.a) and 1.56 um
tall. Its PCell draws a buried layer 0.24 um around its active, and the buried
layers of two rows must keep 3.2 um of PWell between them (NBL.c), which sets
that height. The tile draws one N-well and one ThickGateOx over the whole tile
width, so that they join across the row.

The cell area is printed by the stretch row cell_area when signoff runs on
otp_bitcell, against the cell of the source paper. ``signoff run
signoff/otp64.toml --only drc,lvs,pex`` at commit 9407f68 (2026-12-21) printed
29.449 um² against at most 14.63 um², so the row is unmet. Our own target was
29 um², which the pass of WWLb through SL's layer misses by 0.45 um². A
stretch row gates nothing, so it cannot stand on the pending list.

The array
~~~~~~~~~

otp_array (``opafusekit/otp/array.py``) places 64 otp_bitcell tiles in 8 rows
and 8 columns, as instances of one sub-cell named otp_bitcell, and draws a
closed ptap ring on VSS 1 um outside them with the guard ring primitive. The
exporter writes every sub-cell once as a named cell and leaves the text of its
ports out, because Magic would join every copy of a sub-cell's label into one
net when it flattens. Its schematic ``netlists/otp_array.spice`` is written by
``netlists/otp_array.py``.

.. list-table:: Ports of otp_array
   :header-rows: 1
   :widths: 18 12 18 52

   * - Port
     - Layer
     - Side
     - Connects to
   * - SL[7:0]
     - Metal3
     - top
     - column c's SL, 5 um wide across the ring
   * - BL[7:0]
     - Metal2
     - bottom
     - column c's BL
   * - RWLB[7:0]
     - Metal2
     - left
     - row r's RWLb, through a Via1 between the tiles and the ring
   * - WWLB[7:0]
     - Metal4
     - left
     - row r's WWLb, 5 um wide across the ring
   * - VSS
     - Metal1
     - left
     - the ptap ring, and through the substrate every tile's ptap1

Every line crosses the ring on Metal2 or above. Row 0 is at the bottom and
column 0 at the left. ``signoff run signoff/otp64.toml --only drc,lvs,pex`` at
commit 9407f68 (2026-12-21) printed an array area of 2193.3 um², which is the
bounding box of 48.12 um by 45.58 um with the 0.5 um port stubs outside the
ring. The tiles alone cover 44.96 um by 41.92 um (1884.7 um²), and the ring
with its implant adds 1.33 um on each side.

The program path
~~~~~~~~~~~~~~~~

The program current of the corner cell farthest from both drivers (row 0,
column 7) runs from the SL[7] pin down the whole column, through the link and
the junction, and along row 0 to the WWLB[0] pin. The table gives its wiring
resistance, worked out by hand from the drawn geometry with the sheet and via
resistances of the SG13G2 process specification (resistances, line width
deltas and temperature coefficients, and contact and via resistances). The link
with its heads, the source junction and the N-well between the junction and
the tie are left out.

.. list-table:: Wiring of the corner cell's program path
   :header-rows: 1
   :widths: 40 30 15 15

   * - Piece
     - Geometry
     - Typical
     - Maximum
   * - SL on Metal3, pin to row 0
     - 42.55 um by 5 um, 8.51 squares
     - 0.75 Ohm
     - 0.88 Ohm
   * - Via2 and Via1 at the SL head
     - 9 and 9 cuts
     - 2.0 Ohm
     - 4.4 Ohm
   * - Metal1 from the source head to the source stripes
     - strip, bar and stripes
     - 0.7 Ohm
     - 0.86 Ohm
   * - source contacts
     - 12 on two stripes
     - 1.4 Ohm
     - 1.8 Ohm
   * - N-well tie contacts
     - 16
     - 1.1 Ohm
     - 1.4 Ohm
   * - Via1 on the tie
     - 9
     - 1.0 Ohm
     - 2.2 Ohm
   * - Metal2 to the pads
     - 1.7 um by 2.7 um
     - 0.06 Ohm
     - 0.07 Ohm
   * - Via2 and Via3 in the pads
     - 6 and 6 cuts
     - 3.0 Ohm
     - 6.7 Ohm
   * - WWLb on Metal4, column 7 to the pin
     - 46.34 um by 5 um, 9.27 squares
     - 0.82 Ohm
     - 0.95 Ohm
   * - total
     -
     - 10.8 Ohm
     - 19.3 Ohm

The typical column uses 110 mOhm per square on Metal1, 88 mOhm per square on
Metal2 to Metal4, 17 Ohm per contact and 9 Ohm per via, and the maximum column
135 mOhm, 103 mOhm, 22 Ohm and 20 Ohm. At 10 mA this is 0.11 V typical and
0.19 V at the maximum values, 12 and 21 percent of the 0.9 V that the VDDHV
switch and the two drivers may drop. The metals rise by about 34 percent at
125 C (3500 ppm/K), which adds under 0.01 V. The cuts dominate, the lines
themselves are under 2 Ohm. The Metal1 figure takes the two source stripes as
sharing the current equally.

The kit's PSP model linearises the cell junction above its imax. In simulation
the program current therefore stays below what a real part draws, and the
stretch row program_current (program bench, figure program.link_current_ma, at
tt) is expected to print below 10 mA for that reason. The drivers are still
sized for 10 mA, and we add no parallel devices to get around the model. The
row is not measured yet, because the block and its program bench are not
built.

Read path
---------

Each column has a pull-down NMOS and a sense stage, all sg13_lv devices behind
the hv NMOS pass device. One reference generator serves all eight columns. Its
replica paths hold the same pass device and the same pull-down.
``netlists/otp_column.spice`` is one column (the eight cells of the array's
column, on one SL and one BL) with its periphery and the reference generator,
and the replica is its own cell, ``otp_replica``, so that the array's count of
bit cells leaves it out. signoff judges the column's rows on its extracted
layout (see "The column as drawn").

A plain divider does not work here. The thick-oxide gate is weak at 1.2 V, and
at the trip the PMOS source has already dropped by the voltage across the link,
so the PMOS behaves as a resistor that varies strongly over the corners. We
therefore bias the pull-down from a replica. The replica cell has the same hv
PMOS and link, with its gate at 0 and its well at VPGM. A reference rppd runs
from VPGM to the replica's link, the replica bit line passes through its own
pass device to the replica pull-down, and an amplifier sets the common
pull-down gate voltage VPD so that the replica bit line RBLI sits at VM, the
threshold of the sense stage's preamp. VM comes from a self-biased copy of the
preamp (input tied to output, clock devices on). A column whose link equals
the reference then sits at VM too, so the trip follows the reference resistor
and not the PMOS.

The reference is a string of eight equal rppd units, 4 um by 20.4 um, which
come to 1.34 kOhm each at tt by hand from the kit's sheet resistance. Four
replica paths (cell, pass device and pull-down) share the string in parallel,
so each path sees four times its resistance. In verify read all eight units are
in series and stand for 42.9 kOhm of link at tt. In normal read an hv PMOS
switch (40 um, gate on VERIFY, well on VPGM) shorts seven of them. The switch
sees VPGM, which is VDDHV in program mode, so it is a thick-oxide device. Its
on-resistance adds to the normal reference and varies with the corner, which
the wide normal window takes easily.

.. list-table:: Trip targets
   :header-rows: 1
   :widths: 30 35 35

   * - Mode
     - Reference, as a link
     - Trip window
   * - normal read
     - one unit and the switch, four times over, about 7 kOhm
     - 1 to 30 kOhm
   * - verify read
     - eight units, four times over, 42.9 kOhm at tt
     - 30 to 61 kOhm

The amplifier has an NMOS input pair (VM is near 0.5 V at ss and -40 C, too
low for a PMOS pair) with a PMOS mirror load. Its output X drives a 16 um PMOS
into four diode-connected NMOS, so that VPD is a low-impedance node that drives
the 12 pull-down gates of the block (eight columns and four replica paths). The
dominant pole is placed at X with an 18 um by 5 um PMOS gate capacitor, and an
rppd of 1 um by 10 um (2.65 kOhm at tt by hand) in series with it puts a zero
near the crossover of the fastest corner (ff and -40 C), where the phase margin
would otherwise be lowest. The
replica bit line is a high-impedance node with a large gain from VPD (finding
N5), so a 10 kOhm rppd joins RBLI to VM and holds its pole well above the
crossover. The amplifier, its bias (an rppd into a diode NMOS) and the VM copy
are powered only while REFEN is high. With REFEN low X is pulled to VDDLV and
VPD to 0, so every pull-down is off.

The rppd on RBLI is why there are four replica paths. The loop holds RBLI at VM
only to within the amplifier's offset, and the rppd then carries that offset
over its resistance. This current is taken from the replica's own and moves
every column's trip. With one path and 20 kOhm it was the largest single cause
of the spread at ss and -40 C (see "Mismatch at the extreme corners"). Four
paths carry four times the current into the same node, so the offset's share
is a quarter as large at the same resistance and half as large at 10 kOhm, and
they also average the mismatch of four replica PMOS and four replica
pull-downs. The pull-downs are 2 um by 4 um, long enough that their current
mismatch is about half that of the 2 um by 2 um devices they replace, and short
enough that VPD, with 12 such gates, keeps its pole above the crossover.

The sense stage decides in two steps. The preamp is an inverter on BLI, with
its clock devices next to its output SA. During precharge (PRE_B low) a
transmission gate shorts its input to its output, so BLI, and BL through the
pass device, settle at the preamp's own threshold with the pull-down already
on. Once RWLb has fallen and PRE_B rises, BLI moves from there by the
difference between the cell's current and the pull-down's, and the preamp
amplifies that move at SA. When SEN rises the preamp turns off and an inverter
from SB back to SA closes a latch with SB's inverter, which has the preamp's
input devices, so that its threshold lies near the preamp's. The latch drives
SA and SB to the rails within a fraction of a nanosecond, and Q is SB through
two inverters, 1 for an intact link.

A small NOR latch (AMP) keeps the preamp off and the sense latch closed from
SEN rising until the next precharge, so Q holds through the latch phase while
BL goes on moving. A first version turned the preamp back on when SEN fell and
kept Q in a separate hold latch behind a clocked inverter. SA and SB then
followed the bit line again during the latch phase, and in reads near the trip
the trip bench saw Q flip after sense at its 0.2 ns step, which a finer step
did not show but a real disturbance could.

The read decision is therefore taken when SEN rises, from the level that BLI
has reached by the end of evaluate, and the sense phase adds no evaluate time.
Because BLI starts each evaluate near the balance point, a link near the trip
moves it only a little, and the trip lies close to the static balance, where a
link equal to the reference holds BLI at VM. The read path as first built
precharged BL to VDDLV, so a link near the trip discharged BL only slowly
toward VM, and the trip depended on the evaluate length and grew with every
current error at the slow corners.

The trip still depends a little on the phase length. While the preamp is
shorted it supplies the pull-down's current, so BLI starts each evaluate
somewhat below the preamp's threshold and moves toward its static level, the
more so the longer the evaluate. At tt the trip bench with the evaluate set to
100 ns in normal read and 400 ns in verify read gave static trips of 7.36 kOhm
and 42.4 kOhm, against 6.93 kOhm and 42.2 kOhm with the shortest evaluates of
5 ns and 25 ns (``signoff sim signoff/otp64.toml trip --corner tt --samples 0``
on a scratch copy of d787a8b with EVALUATE changed in ``benches/column.py``,
2026-12-22). The DC balance in ``tests/test_figures.py`` gives 7.35 kOhm in
normal read.

One cost of the precharge to the threshold is the peak read current. When
RWLb falls, BL sits near VM and not at VDDLV, so an intact cell conducts its
saturation current for a short time, until BL has risen. The
trip bench reads this as trip.peak_link_current_ua, 87.6 uA at ff and -40 C
against the limit of 100 uA. The settled current through an intact link is the
pull-down's, since BL then sits near VDDLV.

.. list-table:: Ports of otp_column
   :header-rows: 1
   :widths: 18 8 10 64

   * - Port
     - Dir
     - Domain
     - Function
   * - SL
     - in
     - VPGM
     - source line of the column, at VPGM in a read
   * - VPGM
     - supply
     -
     - top of the reference string, well of the replica and of the verify
       switch
   * - RWLB[7:0]
     - in
     - VPGM
     - read word lines, low for the selected row from the start of evaluate
   * - WWLB[7:0]
     - in
     - VPGM
     - row wells, at VPGM in a read
   * - PASS
     - in
     - VDDHV
     - gates of the column and replica pass devices, VDDHV in a read and 0 in
       program mode
   * - PRE_B
     - in
     - VDDLV
     - precharge, active low: shorts the preamp's input to its output, which
       sets BLI, and BL through the pass device, to the preamp's threshold
   * - SEN
     - in
     - VDDLV
     - sense phase: the latch decides when SEN rises, and Q holds from then
       until PRE_B falls
   * - REFEN
     - in
     - VDDLV
     - powers the amplifier, its bias and the VM copy
   * - VERIFY
     - in
     - VDDLV
     - high selects the verify reference
   * - Q
     - out
     - VDDLV
     - read bit, 1 for an intact link
   * - VPD
     - out
     - VDDLV
     - pull-down gate voltage, for the other seven columns of the block
   * - VDDLV, VSS
     - supply
     -
     - lv supply and ground

A read goes through four phases of the sequencer. The row is selected only
after precharge: RWLb falls at the start of evaluate and rises before the next
precharge. With RWLb low and BL still at 0, an intact cell at ff would carry
more than the read current limit. Two details of the edges matter, and both
were found in sizing runs on an earlier version of the column at ff and
-40 C. RWLb must take at least 1 ns to fall, because a faster edge pushes the
gate's displacement current through the link (a 0.1 ns edge gave a spike of
104 uA). And the precharge must let go of BL only after RWLb has fallen, so
that BL does not start its evaluate from wherever the pull-down has taken it
before the cell conducts.

Near the trip the bit line moves only by the small difference between the
pull-down current and the cell current, and in verify read the replica current
is only a few microamperes. A verify read therefore keeps a longer evaluate
than a normal read. The sequencer built later must meet these numbers at every
corner, and the trip bench uses them as they stand here.

.. list-table:: Read sequence (shortest at any corner)
   :header-rows: 1
   :widths: 22 28 50

   * - Phase
     - Length
     - Signals
   * - precharge
     - 1 phase, 5 ns
     - PRE_B low, BLI and BL at the preamp's threshold, RWLb high, SEN low
   * - evaluate, normal read
     - 1 phase, 5 ns
     - RWLb falls over 1 ns at the start, then PRE_B rises
   * - evaluate, verify read
     - 5 phases, 25 ns
     - as in normal read
   * - sense
     - 1 phase, 5 ns
     - SEN high, the preamp off, the latch regenerates and drives Q
   * - latch
     - 1 phase
     - SEN low, Q held by the sense latch, the row's latches take Q

The shortest phase at any corner is 5 ns, against about 7 ns at tt. A verify
load then takes 64 phases, the row driver's eight delays from RSEL to RWLR and
the reference's settling, which the load time row must cover at the slowest
corner.

The drawn row driver does not fit this table. RWLR crosses 10 percent up to
25.2 ns after RSEL rises on the extracted otp_rowdrv at ss_cold, so evaluate
must last until PRE_B has risen on RWLR. The figure is the slowest of the
eight reads in ``signoff sim signoff/otp64.toml rowdrv --corner ss_cold`` at
b833d75, read from that run's waveforms from RSEL's 50 percent point. The trip
bench's 1 ns RWLb edge at the start of evaluate is not the drawn driver's.

The column as drawn
~~~~~~~~~~~~~~~~~~~

``opafusekit/otp/column.py`` draws otp_column from the primitives, the bit-cell
tile and routing alone. The eight cells are the array's own tiles, drawn by
the array generator as one column of eight (sub-cell otp_column_tiles) in its
ptap ring, so BL has the same tiles, wiring and pitch as a column of
otp_array. Beside them stand the four replica cells, the same tile under the
name otp_replica in a stack of four with its own ring (otp_replica_stack), and
the eight reference units side by side, joined head to head in a serpentine
from RS to VPGM. The replicas' gates (RWLb) are strapped to their ring and
their wells (WWLb) to a Metal4 strap on VPGM.

Below them the periphery sits in one ptap ring on VSS. It has two tiers of
parts on either side of a routing channel. The upper tier holds the sense
PMOS, the two pass devices directly under BL and RBL, the reference's PMOS and
the verify switch. The lower tier holds the sense NMOS, the column pull-down
under the pass device, the replica pull-downs and the diodes next to it, the
amplifier and the reference's other NMOS and resistors. Each MOS is a row of
the device array primitive with one dummy at each end, except the verify
switch and the compensation capacitor, which are a switch and a capacitor and
have none. The amplifier's input pair and tail are the diff pair primitive
(two units of 2 um a side, ABBA), its load is the mirror primitive (two units
of 1 um a side), and the four replica pull-downs and the four diodes are each
one row. A well tie follows every third PMOS row and a substrate tie every
third NMOS row, because LU.a and LU.b allow 20 um to the nearest tie. The
reference's parts sit together next to the replica pass devices, so that RBLI,
X and VM stay short, and the sense devices on BLI sit next to the column's
pass device.

The wiring is a channel of Metal4 tracks between the tiers
(``opafusekit/tech/channel.py``). Every terminal of a part (a row's source
bar, gate bar or drain track, a resistor head, a primitive's port) gets a
column of its own, at least one track pitch (0.5 um) from every other column,
and a Metal3 drop with its vias to its net's track. Nets whose columns do not
overlap share a track. Because no two columns come closer than a pitch, no
drop or via pad can touch another, and the layout is correct by construction
once each terminal's Metal2 pad keeps its space to the drain track of its own
row. That holds from fingers of 0.5 um. The lines from the tiles, replicas and
string (BL, RBL, RA, VPGM and VSS of the two upper rings) come down in columns
of their own. BL and RBL reach their pass devices' sources on Metal3 over the
drain track. The supply tracks (VDDLV, VSS and VPGM) are 0.5 um wide, sized by
the strap primitive's rule for 1 mA on Metal4, and keep 0.24 um from their
neighbours (M4.e). In its operating point at ff and -40 C in a normal read the
column alone draws 0.35 mA from VDDLV and 0.13 mA from VPGM and returns 0.48 mA
to VSS (an ngspice operating point of the extracted column at 741e534 with the
trip bench's sources and without its load copies). The other tracks are one
via pad wide. The pass devices have their sources on BL and RBL, and the
transmission gate its source on SA, so that their dummies sit there and not
on BLI and RBLI.

Drawing the column changed the schematic in a few places, so that both say the
same. The logic NMOS of 0.3 um became 0.5 um, the bias resistor of 100 um
became five units of 20 um in series, the output PMOS and the compensation
capacitor are drawn in four fingers, and after extraction the compensation
capacitor grew from 14 um to 18 um and its series rppd from 7.9 um to 10 um
(see "Results after extraction").

In ``signoff run signoff/otp64.toml`` at af45ddd (2026-12-22) otp_column was
clean in DRC and LVS, 258 um by 86 um (22194 um2), with 776 fF of extracted
wiring capacitance. Most of the width is the periphery's single line of rows.
The column periphery is not yet on the array's pitch of 5.62 um, so the block
will either fan its bit lines out to eight such peripheries or draw a narrower
one, and the bit line's wiring will change with that choice.

The trip bench
~~~~~~~~~~~~~~

``benches/trip.py`` runs once per corner and sample, in one ngspice process
that it drives command by command (``ngspice -p``), so that the mismatch
sample stays fixed over the whole search. The reference is enabled in the
operating point of every transient, so it is settled at the start of each
read. Every one of these operating points needs gmin stepping, because of the
reference's high-gain loop and the latches, and on the extracted column that
cost as much as the read itself. The bench therefore finds the operating point
once in a first ngspice process and starts the search's process with a
``.nodeset`` of every node at that point, so that each later operating point
converges in a few Newton steps. ``tests/test_figures.py`` checks on the
schematic at tt that VPD, RBLI, VM and X land within 1 uV of the point found
without the nodeset, and every other node within 1 mV (only KN, between two
devices that are off, moved by more than a microvolt, 0.1 mV). The selected cell is in row 7, the row farthest from the periphery, and
the other seven links are intact.

The bench finds the selected link as the rsil between SL and the source of the
hv PMOS gated by RWLB[7], by its nets, and sets its resistance by altering
that instance's length (``alter @n.xdut.x7.xrl.nr1[l]`` on the schematic, and
``alter @n.xdut.x<N>.nr1[l]`` on the flat extracted column). The
mapping from resistance to length is made in each run by two DC measurements of
the link itself (at 200 um and 4000 um, with the cell selected) and checked at
30 kOhm by a third. The third point uses the same measurement as the first two,
so it shows only that the resistance is linear in the length. The hand value
from the kit's sheet resistance is compared in the bench's tests instead
(2227 um for 30 kOhm at tt against 2186 um by hand).

Before it simulates, the bench refuses a column in which any row's cell is not
wired as the bit cell (SL to the link, the link to the source of an hv PMOS
gated by that row's RWLb, in that row's well, with its drain on BL), or in
which a MOS has its gate on its own source or bulk, which holds it off (a
dummy, with drain, gate and source on one net, passes). The loop bench does
the same. The trip bench selects row 7 only, and in a read every other row's
lines sit at VPGM, so a miswired cell in rows 0 to 6 could never show in a
read. A random fault draw on the column's schematic (seed 446476152, eight
single changes, both benches at all seven corners) left three changes that
passed every row: row 5's cell with SL and RWLB swapped, row 0's cell with SL
and BL swapped, and the hold latch's clock PMOS gated by VDDLV. They stand as
``tests/faults/row5_sl_rwlb.patch``, ``row0_sl_bl.patch`` and
``hold_clock.patch``, the last carried over to the clock PMOS of the sense
latch, because the hold latch is gone. ``tests/test_benches.py`` applies each
to a copy of the schematic and expects these checks, and the trip bench, to
refuse it.

Each read starts from BL at 0. The bench first reads fixed points on both sides
of each window and counts wrong bits as trip.read_errors. Then it finds the
trip in two stages. A coarse bisection in log(R) from the window edges, at
ngspice's default tolerances and a largest step of 0.5 ns, brackets the trip
to 2 %. A trip outside the window is searched for outward, by doubling or
halving, and printed as it is. If a read is still 1 with the link at 1 TOhm,
which stands for an open link, the trip is printed as inf and fails its row.

The fine stage searches a bracket of 3 % around the coarse trip at tight
tolerances (RELTOL 1e-5, VNTOL 1e-8, ABSTOL 1e-14) and a largest step of
0.2 ns. Near the trip the bit line is discharged by a small difference
current, and at the default tolerances the trip depends on the integration.
At ss_cold the normal trip read 3795 Ohm at the default tolerances and a 0.2 ns
step, 3677 Ohm at a 0.05 ns step and 3898 Ohm with RELTOL 1e-4, while RELTOL
1e-5 gave 3832 Ohm and 1e-6 gave 3810 Ohm (runs of the bench's search on the
extracted column at e242992's layout). The fine stage's bracket ends are read
only when a bisection ends against one, and a bisection that finds its end on
the wrong side moves on by the bracket's ratio.

A read is undecided when Q lies more than 10 % of VDDLV away from a rail as the
sense phase ends, because the latch bank takes Q as it stands, or when Q moves
by more than that before the read ends. Close to the trip a latch can start
nearly balanced and resolve late, which is the circuit and not the simulator.
The fine stage therefore searches the band in which a read can go either way:
one bisection finds the edge of the reads that return 1, another the edge of
the reads that return 0, both to 0.2 %, and they share every read. The bench
prints both edges under the same figure, the lower first, so that the row with
a minimum (normal_read_intact, verify_read_intact) is judged on the lower edge
and the row with a maximum on the upper one. Every read of the fine stage that
is undecided, or on the wrong side, more than 0.1 % away from the middle of the
band counts in trip.read_errors, as the rule for the sense stage says.

A bisection that reads a 0 moves below it for good. A pocket of wrong reads
below the trip that no read lands in is never seen, and one that a read lands
in is taken as the trip. ``tests/test_benches.py`` keeps both cases as listed
misses.

.. list-table:: Fixed reads
   :header-rows: 1
   :widths: 30 35 35

   * - Mode
     - Must read 1
     - Must read 0
   * - normal read
     - link as drawn, 1 kOhm
     - 30 kOhm, 1 MOhm
   * - verify read
     - link as drawn, 30 kOhm
     - 61 kOhm, 1 MOhm

trip.peak_link_current_ua is the largest current through the selected link
over the whole sequence, in the reads with the link as drawn and at 1 kOhm. The
bench reads it from the link's own device (r3_cmc's ibody, taken in the
direction from SL toward the cell). It comes just after RWLb falls. On the
extracted column the link carries more than the source VSL supplies at that
moment, because the nets coupled to SL by wiring capacitance move too.
``tests/test_trip_extracted.py`` checks at tt that the link's peak equals the
source's current plus the sum of each coupling capacitor times the slope of its
far net, within 1.5 %.

The loop bench
~~~~~~~~~~~~~~

``benches/loop.py`` breaks the loop at the gates of the four replica
pull-downs, the devices gated by VPD with a drain on RBLI, and loads VPD with
seven copies of the column pull-down for the other columns. Every loop through
the amplifier passes this break (the path through the 10 kOhm rppd to VM enters
the amplifier at its other input, so a break at the amplifier's input would
miss it). The bench reads the return ratio by double injection, a voltage
source in series at the break and a current source into VPD, each in its own
AC sweep, which is exact at any break. A voltage injection alone read the phase
margin about 6 degrees high at tt once four gates hung on the break. It reports
the least phase margin over the falling unity crossings in each mode, and the
time from REFEN rising until VPD stays within 1 mV of its operating point,
starting with the reference off. The settling run is 300 ns long with a
largest step of 0.2 ns. ``tests/test_figures.py`` repeats it at a tenth of
that step at tt and expects the same time within 1 ns. ``tests/test_figures.py`` breaks the same
loop at X instead and compares the margin and the crossover.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from ``signoff sim signoff/otp64.toml trip`` and the same
with ``loop`` at commit d787a8b (2026-12-22), on the schematic of otp_column.

.. list-table:: Trip bench and loop bench over the corners
   :header-rows: 1
   :widths: 12 14 14 14 12 14 14

   * - Corner
     - Normal trip (kOhm)
     - Verify trip (kOhm)
     - Peak link current (uA)
     - Read errors
     - Phase margin (deg)
     - VPD settling (ns)
   * - tt
     - 6.93
     - 42.2
     - 49.1
     - 0
     - 61.0
     - 43.9
   * - ss_cold
     - 6.89
     - 44.8
     - 22.0
     - 0
     - 60.5
     - 54.9
   * - ss_hot
     - 7.51
     - 46.6
     - 29.2
     - 0
     - 67.4
     - 61.5
   * - ff_cold
     - 5.95
     - 38.0
     - 87.6
     - 0
     - 55.8
     - 31.7
   * - ff_hot
     - 6.49
     - 39.0
     - 79.5
     - 0
     - 62.2
     - 63.5
   * - sf
     - 6.84
     - 42.4
     - 54.7
     - 0
     - 61.8
     - 42.9
   * - fs
     - 7.07
     - 42.2
     - 43.8
     - 0
     - 60.2
     - 44.6

Under mismatch (40 fixed-seed samples at tt, same run) the normal trip lies
between 6.49 and 7.46 kOhm (sigma 0.22 kOhm) and the verify trip between 40.1
and 45.1 kOhm (sigma 1.16 kOhm). Every value keeps 10 % of margin on both sides
of each window, that is 1.1 to 27 kOhm in normal read and 33 to 54.9 kOhm in
verify read. The phase margin and the settling time are the lesser and the
later of the two modes. At ff and 125 C and at ss and 125 C the settling
(63.5 ns and 61.5 ns) is longer than the 60 ns that a wait of 12 shortest
phases allows, which matters once loop_settle is tightened to that wait
(finding D5).

Mismatch at the extreme corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff draws the 40 mismatch samples at tt only, so the same 40 fixed-seed
samples are also run at the four extreme corners outside CI. On the first read
path (code of 3ffe8ad, ``signoff sim signoff/otp64.toml trip --corner CORNER
--samples 40``) they did not hold. At ss and -40 C the verify trip spread from
41.0 to 63.2 kOhm over 39 samples (sigma 5.5 kOhm), samples 5 and 29 tripped
above 61 kOhm, and sample 24 stopped because a verify read at 43.0 kOhm left Q
at 0.47 V. At ss and 125 C two samples lay above the 54.9 kOhm margin. The
fast corners and tt held.

To find the cause we ran the 40 samples at ss and -40 C with mismatch left on
in one group of devices and turned off in all others (``mm_ok=0`` on the
instance, which the kit's models read), with ``python3
studies/mismatch_groups.py ss_cold`` in a worktree of 3ffe8ad with the study
copied in. A further run on a
scratch copy of 3ffe8ad with the evaluate set to 100 ns and 400 ns in
``benches/column.py`` gives the trip without the dynamic error of the short
evaluate.

.. list-table:: Verify trip at ss and -40 C with mismatch in one group, 40 samples (first read path, 3ffe8ad)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Mismatch on in
     - Verify trip (kOhm)
     - Mean (kOhm)
     - Sigma (kOhm)
   * - every device, 39 samples (sample 24 stopped)
     - 41.0 to 63.2
     -
     - 5.5
   * - every device, evaluate of 400 ns
     - 36.1 to 52.4
     - 43.9
     - 4.17
   * - pull-downs
     - 43.6 to 55.7
     - 49.5
     - 3.09
   * - cell and replica PMOS, pass devices
     - 48.5 to 53.3
     - 50.3
     - 1.17
   * - amplifier, its bias and output
     - 44.8 to 58.5
     - 51.4
     - 3.37
   * - sense stage and VM copy
     - 50.1 to 50.7
     - 50.3
     - 0.16
   * - resistors
     - 50.1 to 50.4
     - 50.4
     - 0.09

The first row is the run at 3ffe8ad quoted above. The precharge PMOS of the
first read path is in no group, so its mismatch was off in every run but the
first two. The study took 80 core-minutes (4806 s user).

Three causes stood out. The column pull-down against the replica's (2 um by
2 um, in weak inversion at ss and -40 C) and the amplifier's offset were each
worth about 3 kOhm of sigma. The offset acts through the 20 kOhm rppd on RBLI,
which carries it as a current that is taken from the replica's 3.4 uA (about
4 % for 3 mV). The cell PMOS against the replica's came next, and the sense
stage and the resistors were small. The short evaluate then added its own
error on top. With BL precharged to VDDLV and the cell and pull-down currents
close together, BL fell toward VM only slowly. Without mismatch the verify
trip at ss and -40 C was 50.1 kOhm, while a DC sweep of the link on the same
schematic held BLI at VM at 43.4 kOhm, and the difference moved with each
current error. A
read near that trip also left BL near VM when sense began, and the clocked
inverter, which was still evaluating, could leave Q between the rails.

The read path changed in four ways, all described above. The bit line is
precharged to the preamp's threshold, so the trip follows the static balance,
and a latch decides when SEN rises. The pull-downs are 2 um by 4 um. Four
replica paths share the reference string and the 10 kOhm rppd on RBLI, so the
offset's current is half as large a share. The reference units are 3 % longer,
which centres the verify trips between ff and -40 C and ss and 125 C. The same
study on the new read path (``python3 studies/mismatch_groups.py ss_cold`` at
commit d787a8b) gives the groups' share now.

.. list-table:: Verify trip at ss and -40 C with mismatch in one group, 40 samples (d787a8b)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Mismatch on in
     - Verify trip (kOhm)
     - Mean (kOhm)
     - Sigma (kOhm)
   * - every device (``studies/corner_mc.py``)
     - 41.0 to 50.4
     - 44.9
     - 2.18
   * - pull-downs
     - 42.7 to 46.9
     - 44.8
     - 1.06
   * - cell and replica PMOS, pass devices
     - 43.4 to 46.9
     - 44.9
     - 0.81
   * - amplifier, its bias and output
     - 42.4 to 47.9
     - 45.3
     - 1.35
   * - sense stage and VM copy
     - 44.6 to 45.1
     - 44.9
     - 0.13
   * - resistors
     - 44.8 to 45.1
     - 44.9
     - 0.04

The amplifier's offset is still the largest share, followed by the
pull-downs and the cell PMOS. The normal trip's sigma is at most 0.27 kOhm in
any group. The study took 137 core-minutes (8191 s user, 1122 s on eight
cores, with other runs sharing the machine).

``python3 studies/corner_mc.py`` (run by ``make studies``) runs the 40 samples
at tt and the four extreme corners through ``signoff sim signoff/otp64.toml
trip --corner CORNER --samples 40`` and fails unless every sample of every trip
keeps 10 % of margin inside its window, the mean keeps three sigma to both
edges of the window, and no fixed read is wrong. At commit d787a8b
(2026-12-22) every corner holds.

.. list-table:: Trip under mismatch, 40 samples at each corner (d787a8b)
   :header-rows: 1
   :widths: 12 10 13 13 12 12 14 14

   * - Corner
     - Mode
     - Least (kOhm)
     - Greatest (kOhm)
     - Mean (kOhm)
     - Sigma (kOhm)
     - Samples outside margin
     - Sigmas to the edges
   * - tt
     - normal
     - 6.49
     - 7.46
     - 6.96
     - 0.22
     - 0
     - 26.7 and 103
   * - tt
     - verify
     - 40.1
     - 45.1
     - 42.3
     - 1.16
     - 0
     - 10.6 and 16.1
   * - ss_cold
     - normal
     - 6.07
     - 7.92
     - 6.91
     - 0.46
     - 0
     - 13.0 and 50.7
   * - ss_cold
     - verify
     - 41.0
     - 50.4
     - 44.9
     - 2.18
     - 0
     - 6.8 and 7.4
   * - ss_hot
     - normal
     - 6.80
     - 8.24
     - 7.49
     - 0.33
     - 0
     - 19.9 and 68.9
   * - ss_hot
     - verify
     - 44.1
     - 50.4
     - 46.7
     - 1.50
     - 0
     - 11.2 and 9.5
   * - ff_cold
     - normal
     - 5.64
     - 6.28
     - 5.94
     - 0.15
     - 0
     - 33.6 and 164
   * - ff_cold
     - verify
     - 36.3
     - 39.9
     - 38.0
     - 0.88
     - 0
     - 9.1 and 26.2
   * - ff_hot
     - normal
     - 6.15
     - 6.84
     - 6.50
     - 0.16
     - 0
     - 34.6 and 148
   * - ff_hot
     - verify
     - 37.8
     - 40.8
     - 39.2
     - 0.72
     - 0
     - 12.7 and 30.4

The windows with margin are 1.1 to 27 kOhm in normal read and 33 to 54.9 kOhm
in verify read. The least verify margins are 3.3 kOhm at ff and -40 C (36.3
kOhm) and 4.5 kOhm at ss and -40 C and at ss and 125 C (50.4 kOhm). No fixed
read was wrong and no read left Q between the rails. The study took 70
core-minutes (4177 s user, 565 s on eight cores).

The sense stage must decide for every link more than 0.1 % from the trip.
``python3 studies/sense_step.py ss_cold`` (also run by ``make studies``) finds
both trips at ss and -40 C to 0.01 % with the trip bench's own reads, then
steps the link from 1 % below to 1 % above each trip in steps of 0.05 % and
reads Q when the sense phase ends. At commit 22bbf77 (2026-12-22) the trips
were 6.898 kOhm (normal read) and 44.833 kOhm (verify read), and at each of the
41 steps of each mode Q lay at a rail (1.080 V or 0.000 V as printed), turning
between -0.05 % and +0.00 % in normal read and between +0.00 % and +0.05 % in
verify read. The study fails if Q is wrong or more than 10 % from a rail at any
step more than 0.1 % from the trip. It took 3.1 core-minutes.


The cell PMOS width was chosen from 40 samples at tt on the first read path
(code of 75f4120), before the changes above. The replica cancels the mean of
the cell PMOS but not its mismatch against the replica's, so a narrower PMOS
spreads the trip more. We ran the mismatch rows at three widths, with the
replica's PMOS always equal to the cell's. Each row below is ``signoff sim
signoff/otp64.toml trip --corner tt`` on a scratch copy with the width changed
in both netlists (2026-12-21, code of 75f4120 with the bench fix of the next
commit for the 8 um run), except 4 um.

.. list-table:: Trip under mismatch against cell PMOS width (40 samples, tt, first read path)
   :header-rows: 1
   :widths: 22 26 26 26

   * - Cell PMOS
     - Normal trip (kOhm)
     - Verify trip (kOhm)
     - Verify sigma (kOhm)
   * - 2 um, 2 fingers
     - 7.22 to 10.47
     - 36.1 to 48.7
     - 3.19
   * - 4 um, 2 fingers
     - 7.26 to 8.93
     - 38.2 to 47.9
     - 2.52
   * - 8 um, 4 fingers
     - 7.46 to 8.52
     - 40.1 to 48.2
     - 2.17

All three kept every sample at tt inside 33 to 54.9 kOhm in verify read and 1.1
to 27 kOhm in normal read. The cell keeps W = 4 um, the smallest width that the
opafusekit architecture gives the bit cell (4 to 12 um). The mismatch runs would
allow 2 um, but the source junction would then carry the program current at
twice the density, and the tile would not shrink, because its size is set by
the 5 um SL and WWLb lines. The 2 um and 8 um cells were not drawn.

The 47 runs of the trip bench (seven corners and 40 samples) took 13.5
core-minutes on the schematic (803 s user and 9 s system, 109 s on eight
cores, ``/usr/bin/time signoff sim signoff/otp64.toml trip`` at d787a8b), and
the seven runs of the loop bench 3.7 core-minutes (218 s user, the same
command with ``loop``). The budgets are 30 and 5 core-minutes on the extracted
column, where the figures are given in "Results after extraction". The first read path took 9.4 and 1.3 core-minutes. The
sense stage's fast edges, the four replica paths and the longer pull-downs add
devices and time steps to the trip bench, and the search reads' step of 0.2 ns
takes most of that back. The loop bench runs two AC sweeps a mode for the
double injection.

Results after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from the whole ``signoff run signoff/otp64.toml`` that CI
ran on a fresh clone at 4a668cb (2026-12-22, under ``taskset -c 0,1``), on
otp_column as extracted by signoff (capacitance only). Each trip's band had
equal edges at every corner, so the table gives one value.

.. list-table:: Trip bench and loop bench over the corners, extracted column
   :header-rows: 1
   :widths: 12 14 14 14 12 14 14

   * - Corner
     - Normal trip (kOhm)
     - Verify trip (kOhm)
     - Peak link current (uA)
     - Read errors
     - Phase margin (deg)
     - VPD settling (ns)
   * - tt
     - 6.13
     - 42.3
     - 48.0
     - 0
     - 62.9
     - 58.1
   * - ss_cold
     - 3.84
     - 43.3
     - 21.0
     - 0
     - 62.7
     - 76.7
   * - ss_hot
     - 4.97
     - 45.3
     - 28.2
     - 0
     - 69.1
     - 81.1
   * - ff_cold
     - 5.72
     - 38.1
     - 86.6
     - 0
     - 56.7
     - 43.0
   * - ff_hot
     - 5.84
     - 39.0
     - 79.0
     - 0
     - 64.3
     - 84.2
   * - sf
     - 5.97
     - 42.3
     - 53.8
     - 0
     - 63.5
     - 57.3
   * - fs
     - 6.28
     - 42.1
     - 42.6
     - 0
     - 62.2
     - 58.7

Under mismatch (40 samples at tt, same run) the normal trip lies between 5.61
and 6.54 kOhm and the verify trip between 40.4 and 44.8 kOhm, with no read
error. The peak link current at ff_cold, 86.6 uA, is the current through the
link. The source VSL supplied 83.1 uA at its own peak in the run at e242992,
and 45.7 uA at tt against the link's 48.0 uA. In the same run signoff planted
undersized_pulldown, which failed normal_read_blown at every corner (74.3 to
99.1 kOhm), and verify_string, which failed verify_read_centre at 39.7 kOhm.
Earlier runs are in the results record.

.. list-table:: Worst value of each row on the schematic and after extraction
   :header-rows: 1
   :widths: 30 14 20 20

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - normal_read_blown (kOhm)
     - at most 30
     - 7.41 (ss_hot)
     - 6.28 (fs)
   * - normal_read_intact (kOhm)
     - at least 1
     - 5.95 (ff_cold)
     - 3.79 (ss_cold)
   * - verify_read_blown (kOhm)
     - at most 61
     - 46.4 (ss_hot)
     - 45.3 (ss_hot)
   * - verify_read_intact (kOhm)
     - at least 30
     - 38.0 (ff_cold)
     - 38.0 (ff_cold)
   * - read_current (uA)
     - at most 100
     - 87.6 (ff_cold)
     - 83.1 (ff_cold)
   * - normal_read_blown_mc (kOhm)
     - at most 30
     - 7.41
     - 6.53
   * - normal_read_intact_mc (kOhm)
     - at least 1
     - 6.45
     - 5.57
   * - verify_read_blown_mc (kOhm)
     - at most 61
     - 45.1
     - 44.6
   * - verify_read_intact_mc (kOhm)
     - at least 30
     - 40.1
     - 40.4
   * - read_errors
     - 0
     - 0
     - 0
   * - loop_phase_margin (deg)
     - at least 45
     - 64.7 (ff_cold)
     - 56.7 (ff_cold)
   * - loop_settle (ns)
     - at most 100
     - 84.0 (ff_hot)
     - 84.2 (ff_hot)

The schematic column comes from ``signoff sim signoff/otp64.toml trip
--schematic`` and the same with ``loop`` at 741e534, whose schematic is that of
af45ddd, and the extracted column from the whole run at af45ddd (2026-12-22). Both views carry the compensation of
18 um and 10 um, so the schematic figures here differ from the earlier table,
which was run before the column was drawn. The verify trip hardly moves,
because the replica paths carry the same pass devices, pull-downs and wiring
style as the column. The normal trip falls by up to 3.1 kOhm, and the phase
margin by 8 degrees.

The same 40 samples at tt and the four extreme corners (``python3
studies/corner_mc.py`` at 29de18f, 2026-12-22, 140 core-minutes on six cores)
held on the extracted column as well. No sample lies outside the 10 % margins
and every mean lies at least 6.1 sigma from both edges of its window.

.. list-table:: Trip under mismatch on the extracted column (40 samples at each corner)
   :header-rows: 1
   :widths: 14 12 16 16 14 14 14

   * - Corner
     - Mode
     - Least (kOhm)
     - Greatest (kOhm)
     - Mean (kOhm)
     - Sigma (kOhm)
     - Read errors
   * - tt
     - normal
     - 5.57
     - 6.53
     - 6.10
     - 0.20
     - 0
   * - tt
     - verify
     - 40.4
     - 44.6
     - 42.2
     - 1.05
     - 0
   * - ss_cold
     - normal
     - 2.83
     - 4.38
     - 3.70
     - 0.34
     - 0
   * - ss_cold
     - verify
     - 39.3
     - 47.1
     - 42.9
     - 2.13
     - 0
   * - ss_hot
     - normal
     - 4.30
     - 5.61
     - 5.08
     - 0.28
     - 0
   * - ss_hot
     - verify
     - 43.1
     - 48.2
     - 45.5
     - 1.27
     - 0
   * - ff_cold
     - normal
     - 5.39
     - 5.99
     - 5.68
     - 0.14
     - 0
   * - ff_cold
     - verify
     - 36.5
     - 40.1
     - 38.0
     - 0.83
     - 0
   * - ff_hot
     - normal
     - 5.50
     - 6.15
     - 5.86
     - 0.15
     - 0
   * - ff_hot
     - verify
     - 38.0
     - 40.6
     - 39.1
     - 0.68
     - 0

The normal trip fell most at ss and -40 C, from 6.9 kOhm on the schematic to
3.8 kOhm. The extracted BLI and BL carry 29 fF and 13 fF of wiring, and the
dummies of the rows on BLI add their junctions. BLI starts each evaluate
somewhat below the preamp's threshold (see the read path above), and with the
added capacitance it climbs back more slowly, so in a 5 ns evaluate at the
slowest corner only a link well below the reference brings it over the
threshold in time. We did not separate these causes by simulation. The
window's lower margin (1.1 kOhm) is still more than three times away.

The first drawing of the column did not hold the loop rows. Its tiers
alternated the sense and reference parts, so RBLI, VPD, X and VM ran across
most of the channel and carried 106 fF, 133 fF, 49 fF and 57 fF of wiring. The
phase margin fell to 39.4 degrees at ff and -40 C, and VPD settled in 98.7 ns
at ss and 125 C (``signoff sim signoff/otp64.toml loop`` on that uncommitted
version, 2026-12-22). With the reference's parts placed together next to the
replica pass devices those nets came to 56 fF, 100 fF, 43 fF and 23 fF, and the
margin at ff and -40 C to 42.2 degrees. We then swept the compensation on the
extracted netlist itself, with the capacitor's finger width and the series
rppd's length edited in scratch copies of ``build/extracted/otp_column.spice``
and ``benches/loop.py`` run on each, at the corners that bound the margin and
the settling.

.. list-table:: Compensation on the extracted column (phase margin in deg, settling in ns)
   :header-rows: 1
   :widths: 18 12 12 12 12 12 12 10

   * - Capacitor, rppd
     - ff_cold margin
     - ff_cold settling
     - ss_hot margin
     - ss_hot settling
     - tt margin
     - tt settling
     -
   * - 14 um, 7.9 um
     - 42.2
     - 50.8
     - 60.0
     - 92.9
     - 50.3
     - 68.3
     -
   * - 14 um, 12 um
     - 45.2
     - 40.5
     - 63.3
     - 89.1
     - 55.5
     - 53.6
     -
   * - 14 um, 16 um
     - 38.0
     - 42.6
     - 66.3
     - 82.0
     - 59.5
     - 48.8
     -
   * - 18 um, 7.9 um
     - 53.2
     - 44.1
     - 67.0
     - 81.4
     - 59.5
     - 61.8
     -
   * - 18 um, 10 um
     - 56.4
     - 43.0
     - 68.8
     - 80.7
     - 62.6
     - 58.1
     - chosen
   * - 18 um, 12 um
     - 53.4
     - 42.3
     - 70.6
     - 80.5
     - 65.3
     - 54.9
     -
   * - 18 um, 16 um
     - 42.8
     - 47.7
     - 73.9
     - 83.8
     - 69.8
     - 55.7
     -
   * - 22 um, 12 um
     - 59.2
     - 53.6
     - 75.9
     - 97.9
     - 72.9
     - 64.8
     -

A larger capacitor lowers the crossover below the poles that the wiring added
at RBLI and VPD, and the rppd's zero helps only while it sits near the
crossover of the fast corner. Too long an rppd moves the zero below the
crossover at ff and -40 C, and the margin falls again. 22 um gives the most
margin but settles in 97.9 ns at ss and 125 C, against the row's 100 ns. The
chosen 18 um and 10 um give the largest margin at ff and -40 C with settling
near the least. The settling of 84.2 ns at ff and 125 C and 81.1 ns at ss and
125 C is still above the 60 ns that the sequencer's wait will ask for
(finding D5).

.. list-table:: Trip at the resistor and transistor crossings, extracted column
   :header-rows: 1
   :widths: 16 10 12 10 10 14 14 14

   * - Crossing
     - MOS
     - Resistors and capacitors
     - Temperature (C)
     - VDDLV (V)
     - Normal trip (kOhm)
     - Verify trip (kOhm)
     - Peak link current (uA)
   * - ss_hot_bcs
     - ss
     - bcs
     - 125
     - 1.08
     - 4.21
     - 37.1
     - 26.8
   * - ff_cold_wcs
     - ff
     - wcs
     - -40
     - 1.32
     - 6.66
     - 46.4
     - 82.9
   * - tt_wcs
     - tt
     - wcs
     - 27
     - 1.20
     - 6.53
     - 46.4
     - 45.6
   * - tt_bcs
     - tt
     - bcs
     - 27
     - 1.20
     - 5.61
     - 38.0
     - 45.7

On the extracted column the 47 runs of the trip bench took 28.9 core-minutes
(1719 s user and 14 s system, 236 s on eight loaded cores) and the seven runs
of the loop bench 3.4 core-minutes (202 s user and 2 s system), against
budgets of 30 and 5 (``/usr/bin/time signoff sim signoff/otp64.toml trip``
and the same with ``loop``, at 741e534). A single trip run alone on the
machine took 29 s, which puts the 47 runs near 23 core-minutes when the cores
are not shared. Before the nodeset a run took 51 s, and before the shorter
settling run a loop run took 82 s. The same trip command with ``--schematic``
took 10.6 core-minutes. CI on a fresh clone passed in 716 s on eight cores at
c55ab8b and in 1704 s under ``taskset -c 0,1`` at 65d5dda, against the budget
of 60 minutes on two cores.

The trip bench was also run outside CI where the resistor corner crosses the
transistor corner, with the capacitor corner following the resistor corner and
VDDHV at 2.97 V for ss and 3.30 V otherwise (``python3 studies/crossings.py``
at 741e534, 2026-12-22, 135 s on eight cores). Every crossing holds both windows
with their 10 % margins, the peak current limit and zero read errors. The
verify trip follows the resistor corner, 37.1 to 38.0 kOhm with bcs resistors
and 46.4 kOhm with wcs, as a reference made of rppd should. The study writes
its own configuration with these corners (``build/studies/crossings/``), so
the locked corners are untouched.

The bit line's capacitance was taken apart at tt in a read (BL held at 0.6 V
by an AC source, every cell and the pass device off) by ``python3
studies/bitline.py`` at 741e534. The extracted column has 13.3 fF of wiring on
BL, and the AC probe reads 31.3 fF in all, so the devices add 18.0 fF. By hand,
the junctions on BL at 0.6 V of reverse bias (the eight cells' drains in their
wells at 1.2 V and the pass device's source with its two dummies, each with
its drawn area, STI edge and gate edge and the junction coefficients of
``sg13g2_moshv_parm.lib``) come to 14.3 fF. The rest of the devices' share is
mostly the gate overlap of the eight cells, which the hand figure leaves out.
The wire by hand, a Metal2 line 0.2 um wide and about 54 um long under the
SL's Metal3 and over the well, with Magic's coefficients for SG13G2 (67 and
18 aF/um2 of area, 37 and 35 aF/um of fringe on each edge), comes to about
8.7 fF against the 13.3 fF extracted, which also holds the line's coupling to
the RWLb and WWLb lines that cross it and to the cells' drain metal below.

Supplies and mode changes
-------------------------

VPGM is switched between VDDHV and VDDLV by two thick-oxide PMOS switches. The
VDDLV-side switch has its N-well on VPGM, which is the higher terminal in both
modes. The VDDHV-side switch has its N-well on the higher of VDDHV and VPGM, so
no p+ junction forward-biases when VDDLV comes up first. A detector in the
VDDHV domain holds every level shifter and the VDDHV-side switch in standby
until VDDLV is valid, because cross-coupled shifters settle at random without
their input supply.

Modes change in a fixed order. On entry to program mode the read path turns
off, the VDDLV switch opens, the VDDHV switch closes, and only then is the
program decode enabled. Leaving program mode reverses the order. PGM high
clears the sequencer and DONE, as EN low does.

When these parts are built, they must also meet the following rules.

* The detector only watches VDDLV, and after DONE the header removes VDDLV from
  the decode that drives the level shifters. Every signal that leaves the gated
  domain, the latch enables included, must therefore be clamped to its standby
  level by always-on logic whenever the header is off or the gated rail is not
  yet valid. The level shifters must hold their standby levels when VDDHV is
  switched off and on again in standby. An SL high meeting a WWLb low after such
  a cycle would blow an intact link.
* The gate driver of the VDDHV-side switch must be supplied from the same rail
  as its well (the higher of VDDHV and VPGM) and must default to off when
  VDDHV is absent. Otherwise, with VDDLV up and VDDHV at 0 V, VPGM acts as the
  source of that PMOS, its gate sits near 0 V, and it feeds VDDLV into the dead
  supply. The well blocks the junction but not the channel. A switch sized
  for the program path (W = 335 um at L = 0.5 um) passes 3.7 mA that way at tt
  and 27 C (``python3 studies/vpgm_backfeed.py``, commit of 2026-12-21).

The mode-change study is still to be run (pending as
otp64-study:mode_changes). It raises PGM in each of the four phases of a load
and drops EN during a load, with the load bench's netlist. No link may carry
more than the read current, DONE must stay low, and the next load must return
the pattern. The results will be entered here together with the run that made
them.

The switches and the detectors are later parts.

Drivers and decode
------------------

Two cells drive the array from VPGM. otp_rowdrv holds the eight RWLb and WWLb
drivers with the row decode, and otp_sldrv the eight SL drivers with the
column decode. Each output stage sits behind a level shifter, the shifter
behind an always-on clamp, and the clamp behind decode gates on the gated
rail VDDG. Wherever a gate sees VPGM or VDDHV the devices are sg13_hv at
L = 0.5 um (PMOS) and 0.6 um (NMOS).

.. list-table:: otp_rowdrv ports
   :header-rows: 1
   :widths: 20 10 15 55

   * - Port
     - Dir
     - Domain
     - Function
   * - RWLB[7:0]
     - out
     - VPGM
     - read word line of each row, low for the row ROW[2:0] while RSEL is
       high in a read, else at VPGM
   * - WWLB[7:0]
     - out
     - VPGM
     - N-well of each row, 0 for the row A[5:3] in program mode, else at VPGM;
       sinks the program current
   * - RWLR
     - out
     - VPGM
     - replica row line, falls on every RSEL in a read, after every RWLb
   * - A[5:3]
     - in
     - VDDLV
     - row address in program mode
   * - ROW[2:0], RSEL
     - in
     - VDDLV
     - row count and row strobe from the sequencer in a load
   * - PGM
     - in
     - VDDLV
     - program mode
   * - ISO
     - in
     - VDDLV
     - high while the header is off; forces every output to its standby level
   * - HOLD
     - in
     - VDDHV
     - high while VDDLV is not valid (from the VDDLV-valid detector); forces
       every shifter to its standby state
   * - VPGM, VDDG, VDDLV, VSS
     - supply
     -
     - driver rail, gated logic rail, always-on rail, ground

.. list-table:: otp_sldrv ports
   :header-rows: 1
   :widths: 20 10 15 55

   * - Port
     - Dir
     - Domain
     - Function
   * - SL[7:0]
     - out
     - VPGM
     - source line of each column, at VPGM in a read and for the column
       A[2:0] while PGM and PSTB are high and DIN is low, else 0; sources the
       program current
   * - A[2:0]
     - in
     - VDDLV
     - column address in program mode
   * - PGM, PSTB, DIN
     - in
     - VDDLV
     - program mode, program strobe, data (0 blows the addressed link)
   * - ISO, HOLD
     - in
     - VDDLV, VDDHV
     - as for otp_rowdrv; both force every SL to 0
   * - VPGM, VDDG, VDDLV, VSS
     - supply
     -
     - as for otp_rowdrv

The row decode takes its address from A[5:3] in program mode and from
ROW[2:0] in a load, through a multiplexer on VDDG. Each row has two NAND4
gates on VDDG, one for RWLb (the address and ER, which is RSEL with PGM low)
and one for WWLb (the address and PGM). The column decode has one NAND4 per
column (the address and EP, which is PGM and PSTB with DIN low), and a NAND2
with PGM that turns every column on in a read. With DIN = 1 the selected SL
stays at 0, so a word can be written by stepping the address and strobing
every bit.

Every signal that leaves VDDG passes an always-on clamp on VDDLV. The clamp
is a NOR2 with ISO (a NAND2 with ISOB in otp_sldrv) and an inverter, which
give the shifter both of its inputs. With ISO high both inputs are held at
their standby levels whatever VDDG does. The clamps use sg13_hv devices,
because an lv gate at ff and 27 C leaks about 0.19 nA per um of NMOS and
0.5 nA per um of PMOS, which would spend the drivers' standby budget in
eighteen gates. At 1.08 V the hv clamps are slow (about 4.5 ns per gate at ss
and -40 C with 1 um PMOS), so their PMOS are 3 um wide.

The level shifter (otp_shifter) is a cross-coupled pair of hv PMOS loads (0.5
um by 0.5 um) over hv NMOS inputs (12 um by 0.6 um). HOLD pulls OUT low through
a third hv NMOS, which forces the standby state while VDDLV is absent (finding
R3). A fourth hv NMOS pulls the input IN low at the same time, so HOLD also
wins over a clamp that still selects. With VDDLV up and a read selecting every
SL, HOLD at 3.3 V takes each SL to 0, which the SL driver's bench checks at
every corner (row sldrv_decode). The inputs see only VDDLV, so the shifter must
flip with 1.08 V on its NMOS gates against loads that see the whole VPGM. The
weakest crossing is sf devices at -40 C, as the review of the drivers in the
design review of the otp64 plan found, and the shifter is sized there. The PMOS
loads are not made weaker than that, because in a read VPGM is VDDLV and the
loads alone lift the deselected side.

.. list-table:: Level shifter at its weakest crossings (``python3 studies/shifter.py``,
   commit of 2026-12-22). Currents at half of VPGM; edges from ideal inputs to
   OUT at half of VPGM.
   :header-rows: 1

   * - Devices
     - Temperature
     - VDDLV
     - VPGM
     - Input NMOS
     - Load PMOS
     - Ratio
     - OUT rises
     - OUT falls
     - HOLD forces OUT low
   * - sf
     - -40 C
     - 1.08 V
     - 3.30 V
     - 275.9 uA
     - 114.7 uA
     - 2.41
     - 0.49 ns
     - 0.27 ns
     - 0.16 ns
   * - ss
     - -40 C
     - 1.08 V
     - 2.97 V
     - 230.8 uA
     - 70.9 uA
     - 3.25
     - 0.57 ns
     - 0.26 ns
     - 0.17 ns
   * - tt
     - 27 C
     - 1.20 V
     - 3.30 V
     - 432.0 uA
     - 89.2 uA
     - 4.84
     - 0.47 ns
     - 0.22 ns
     - 0.17 ns

The study fails when the ratio falls under 2 or an edge takes longer than
20 ns. The review's figure of 9.9 at the sf crossing is a width ratio for its
own assumed devices and is not comparable with the current ratio above. With
8 um inputs the ratio at sf and -40 C was 1.45, which still flipped in the same
study but left little for mismatch, so the inputs were widened to 12 um.

After the shifter, the RWLb path takes the shifter's falling side (OUTB),
which the strong input NMOS pulls down, through one inverter to the driver.
The driver's NMOS (1 um) sets the fall of RWLb, which must take at least 1 ns
at every corner (finding D1); its PMOS is 2 um. The WWLb path takes OUT
through two buffers (2 um and 16 um PMOS) to the driver, whose 160 um NMOS
sinks the program current. The SL path takes OUTB through two buffers to a
480 um PMOS that sources it. At ss and 125 C, 0.3 V at 10 mA needs about
111 um of hv NMOS and 333 um of hv PMOS, so both drivers keep about a third in
hand for the wiring.

The replica row repeats the RWLb chain of a slice with its address inputs tied
high, and drives twelve dummy cell gates (the cell's 4 um by 0.5 um PMOS, with
source, drain and well on VPGM) instead of eight cells and the line. RWLR
therefore falls on every RSEL, after the slowest real RWLb, and the sequencer
releases PRE_B when RWLR crosses 10 percent (finding D2).

Sequencer and latch bank
------------------------

An enable-gated ring oscillator clocks a counter through 8 rows of 4 phases
(precharge, evaluate, sense and latch). During its latch phase a row's latch
enable opens, and the sense outputs of the 8 columns are written into latches
8r to 8r+7. After row 7 DONE rises, the oscillator stops, the reference
generator turns off, and a header switch removes VDDLV from the sequencer, the
decode and the column periphery. The latch bank and the DONE holder stay
powered.

All 64 bits must be latched within 1 us of EN. The budget allows about 100 ns
for the reference to settle, 32 phases of about 7 ns at tt, and the row
driver's delay from RSEL to RWLR in each of the 8 rows (see the read sequence
under Read path). The row load_time judges the result at every corner.

Standby from all supplies must stay within 50 nA at 27 C. The budget is split
as below, and each line is checked with a short operating-point run at ff,
1.32 V and 27 C, because ff at the highest supply bounds the leakage of every
other corner at that temperature.

.. list-table:: Standby budget
   :header-rows: 1
   :widths: 70 30

   * - Part
     - Budget
   * - latch bank and DONE holder (64 latches, at most 0.3 nA each)
     - 20 nA
   * - header switch leakage of the gated sequencer, decode and periphery
     - 10 nA
   * - VPGM switches, level shifters, detector and HV drivers
     - 5 nA
   * - array
     - 5 nA
   * - margin
     - 10 nA

The kit latch (sg13g2_dlhq_1) and the kit flops leak far more at ff and 27 C
than at tt, and in this kit a longer lv NMOS leaks more, not less. The latches
are therefore built from sg13_hv devices on VDDLV or from stacked
minimum-length lv devices.

When these parts are built, they must also meet the following rules.

* An always-on VDDHV-valid signal in the VDDLV domain must hold the sequencer
  and DONE in reset. Without VDDHV the pass devices stay off, the latched values
  do not depend on the links, and DONE would mark them valid. If EN is already
  high when VDDHV becomes valid, the load starts then.
* The header must be on only during an unfinished load with EN high, or in
  program mode. EN goes low during every sleep, because a load starts on a
  rising edge, and a header driven from DONE would turn back on when DONE
  clears. With EN low, after DONE and after an aborted load, only the latch bank
  and the DONE holder may be powered.
* The latch enables leave the gated domain and are among the clamped signals
  of the previous section.
* VERIFY, as it stands when EN rises, must select the verify reference in
  otp64 for the whole load.

The sequencer and the latch bank are later parts.

Layout kit
----------

The generators run in ``klayout -zz`` with the SG13_dev PCell library on
KLAYOUT_PATH, and laygo2 comes from the project's Python 3.13 virtual
environment through KLAYOUT_PYTHONPATH. Each device is one PCell instance
wrapped in a laygo2 template, whose size and pins are read from the PCell
itself. Templates exist for sg13_hv_pmos, sg13_hv_nmos, sg13_lv_pmos,
sg13_lv_nmos, rsil, rppd, ntap1 and ptap1. Note that PCell parameters are
strings (for example '0.5u'). The templates refuse widths and lengths below the
kit minimum, MOS fingers off the 10 nm grid (the PCell would silently drop
their contacts) and an ntap1 narrower than 1 um.

Devices are placed on a 10 nm placement grid, and wires and vias on our routing
grids for Metal1 to Metal4 with a 500 nm track pitch. The exporter writes a
laygo2 design into a KLayout layout with its PCell instances, rectangles and
vias, and labels every port as a shape on its metal in the top cell.

.. list-table:: Primitives
   :header-rows: 1
   :widths: 22 48 30

   * - Primitive
     - What it draws
     - State
   * - device array with dummies
     - a row of identical devices on the placement grid, with tied-off dummy
       devices at both ends
     - drawn, test cell prim_array
   * - mirror
     - a ratioed current mirror in common-centroid placement
     - drawn, test cells prim_mirror and prim_mirror_lvp
   * - diff pair
     - a common-centroid differential pair
     - drawn, test cell prim_diffpair
   * - guard ring
     - a closed ptap or ntap ring with contacts and Metal1 around a region
     - drawn, test cell prim_guardring
   * - strap
     - a wide metal run with via arrays sized for a given current
     - drawn, test cell prim_strap

prim_array is four sg13_lv_nmos (W = 2 um in 2 fingers, L = 0.13 um) with one
dummy at each end. The dummies tie gate, drain and source into the source bar.
Two more test cells draw the same generator on thick-oxide devices, because the
bit-cell rows and the HV drivers will use it there: prim_array_hvp (two
sg13_hv_pmos of W = 4 um in 2 fingers, L = 0.5 um, one dummy at each end) and
prim_array_hvn (three sg13_hv_nmos of W = 2 um in 2 fingers, L = 0.6 um, no
dummies). The device pitch is a whole number of source and drain stripe
pitches, so every stripe lies on one Metal1 routing grid. On an hv row the
generator draws one ThickGateOx region over the whole row and its tie, and on a
PMOS row one N-well, because the deck sizes the layers of each PCell apart and
the gaps between devices would otherwise fail the TGO and NBL spacing rules.
Every row has a bulk tie at both ends, because LU.b allows at most 20 um from
N+ active to a substrate tie. The primitives' notes describe each generator,
its test cell and the study of the mirror ratio and the pair offset.

The block is built only from these primitives and routing. From top to bottom
the floorplan has the SL drivers and VPGM switches above the array, the row
drivers to its left, the column periphery and the reference generator below it,
and the sequencer and latch bank at the bottom. The array sits in a ptap ring
tied to VSS, which collects the holes that the program current injects into
the substrate through the vertical PNP of the cell. The HV drivers and the lv
periphery are separated by a double ring (ntap to VDDLV and ptap to VSS), as in
the latch-up guidelines of the SG13G2 layout rules (Section 7.2).

The kit's DRC deck does not run the latch-up rules by default, and the array
would pass LU.a and LU.b without its ring because every cell has its own tie.
Our latch-up check (``make latchup``, ``checks/latchup.py``) therefore finds
every instance of the cell otp_bitcell through the hierarchy and fails below
64. It cuts the bit cells' own boxes out of the layout, so that their ties do
not count, and then requires every group of touching bit cells to lie inside a
hole of one ptap ring (Activ and pSD outside NWell), with a contact on each of
its four sides and a Metal1 ring that closes as well, on a net that carries a
VSS label. A ring with a gap has no hole and fails. On failure it names the
missing guard ring and exits 1, and its message on a clean layout does not
contain those words, because signoff refuses a fault whose words also appear
on the clean copy. A missing or unreadable GDS fails. The double ring between
the HV drivers and the lv periphery will be checked when the drivers exist.

Note that any closed ptap ring on VSS around the bit cells passes, so on otp64
a ring around the whole block would also pass if the array's own ring were
removed. The check must then require the innermost ring to be the array's.

.. list-table:: Cells
   :header-rows: 1
   :widths: 25 45 30

   * - Cell
     - Contents
     - State
   * - prim_array, prim_mirror, prim_diffpair, prim_guardring, prim_strap
     - one fixed instance of each primitive
     - drawn
   * - prim_array_hvp, prim_array_hvn, prim_mirror_lvp
     - the device array on sg13_hv_pmos and on sg13_hv_nmos, and a mirror on
       sg13_lv_pmos
     - drawn
   * - otp_bitcell
     - one bit cell, drawn as the array's tile
     - drawn
   * - otp_array
     - the 8 by 8 tiles in their ptap ring
     - drawn
   * - otp_column, otp_replica
     - one column (8 cells, pass device, pull-down, sense stage) with the
       reference generator, and the replica cell
     - drawn
   * - otp64
     - the whole block
     - later part

Every schematic in ``netlists/`` is written apart from the layout. All are
written by hand except ``otp_array.spice``, which ``netlists/otp_array.py``
writes.

Benches
-------

Sign-off is ``signoff run signoff/otp64.toml``, which CI runs on what it has
just built. Only SIGNOFF PASS is signed off. Every row, cell and fault that is
not met yet stands on the pending list with its reason. The trip and loop
benches run on the extracted otp_column, and the rowdrv and sldrv benches on
the extracted drivers. The load, program and powerup benches are not built,
so their rows stand pending whole.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Bench
     - Cell
     - Figures
   * - trip
     - otp_column
     - trip.normal_kohm, trip.verify_kohm (each printed twice, the lower and
       upper edge of the band), trip.peak_link_current_ua, trip.read_errors
       (own row read_errors), trip.lv_overstress
   * - loop
     - otp_column
     - loop.phase_margin_deg, loop.settle_ns (own rows loop_phase_margin and
       loop_settle), loop.lv_overstress
   * - rowdrv, sldrv
     - otp_rowdrv, otp_sldrv
     - the drivers' own rows, and NAME.lv_overstress
   * - load
     - otp64
     - load.latched_ns, load.bit_errors, load.standby_na
   * - program
     - otp64
     - program.pattern_errors, program.link_current_ma, program.lv_peak_v
   * - powerup
     - otp64
     - powerup.link_peak_ua, powerup.hv_backfeed_ua

Each bench is a Python command that writes its own ngspice deck around
$SIGNOFF_NETLIST, runs one thread per ngspice process and exits non-zero when a
simulation fails. The link is a real rsil device in every netlist. A bench
sets the state of a link by altering the length of that rsil instance (for
example ``alter @n.xdut.X.nr1[l]``), and finds each link in the extracted
netlist by its two nets (the column's SL and the cell's source net), because
signoff renumbers devices. The resistance is set at the run's own corner and
temperature, so 30 kOhm means 30 kOhm in that run. One point of this mapping is
compared with a DC measurement of the altered link in the same run. The trip
and loop benches are described with the read path.

The load bench loads a fixed 64-bit pattern in which every row and every column
holds both values, with blown links at 30 kOhm and intact links at their drawn
value. The following loads are added, and every mismatch counts in
load.bit_errors.

* A load in which one row is all intact, which draws the most read current
  from VPGM (finding R2 of the design review of the otp64 plan).
* A load whose VDDHV arrives after EN. The pattern must come from the fuses.
* A load with VERIFY high, in which links at 30 kOhm must read 1 and links at
  61 kOhm must read 0.

The bench measures standby from all supplies after DONE with EN high, and again
after EN falls. load.standby_na is the larger of the two.

The program bench first strobes each of eight fixed addresses (one in each row
and each column) with DIN = 1, and any link that carries program current then
counts as a pattern error. It then strobes the same addresses with DIN = 0,
checks that only the addressed link carries current, and reads the pattern
back with those links at 61 kOhm. Because the model lacks the lateral PNP of the
cell, the bench adds the missing collector current as a bench-side source (a
fraction of the link current), so that program.lv_peak_v shows whether any lv
node of the column rises above 1.32 V. It also prints the drop across each of
the VDDHV switch, the SL driver and the WWLb driver.

The powerup bench ramps the supplies in both orders with every link intact and
reports the largest link current. It must also switch VDDHV off and on again
after DONE, with the block in standby. For powerup.hv_backfeed_ua it holds
VDDHV at 0 V with VDDLV up and measures the current from VDDLV into VDDHV. Our
own row powerup_disturb_supply limits that to 1 uA.

A few runs are made outside CI and recorded here with the run that made them:
the trip bench at the three crossings of resistor and transistor corners
(pending as otp64-study:crossings), the mode-change study (pending as
otp64-study:mode_changes), and a forced 10 mA DC run of the program path at ss
and 125 C.

Each planted fault is a patch whose first lines say that it is a deliberate
test bug, and the product has no switch for any of them. signoff plants each
in a copy of the project, builds it and expects the row named below to fail.

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Patch
     - Must fail
   * - undersized_pulldown
     - narrows the column pull-down about 6.7-fold against the replica, in the
       schematic and the generator
     - row normal_read_blown
   * - removed_guard_ring
     - removes the guard ring of the array
     - ``make latchup``
   * - verify_string
     - draws the last unit of the verify reference string at half its length,
       in the schematic and the generator (7.5 units in place of 8)
     - own row verify_read_centre

verify_string came out of a random fault draw. It passed every row, because the
verify trip falls by about 6 % at every corner and stays inside 30 to 61 kOhm
(39.7 kOhm at tt and 35.7 kOhm at ff_cold against 42.2 and 38.0 kOhm clean, in
``signoff sim signoff/otp64.toml trip`` on the patched layout at e242992). The
verify reference string sets the verify trip, centred at 43 kOhm, so the own
row verify_read_centre holds the trip at tt within 5 % of that centre (40.85 to
45.15 kOhm). A string a unit short, or one whose units are all drawn short,
fails it.

A fourth patch, ``tests/faults/lv_shifter.patch``, draws the shifter's HOLD
pull-down as a thin-oxide NMOS in both drivers. It is not yet entered as a
fault, because the drivers' own overstress rows do not pass on the clean cells
(below), and a fault must turn a passing row into a failing one.

Thin-oxide overstress
~~~~~~~~~~~~~~~~~~~~~

The kit's PSP models check their terminal voltages when the parameter SWSOA is
1 and print a warning for every evaluation over a limit (1.6 V on every pair for
sg13_lv devices). Each bench has an own row NAME_lv_overstress, judged in one
extra run at ff_hot (the highest supplies) with ``at = {swsoa = 1}``, in which
signoff writes ``.param swsoa=1`` after the model libraries. The bench first
checks the header and simulates one thin-oxide NMOS at 1.7 V, which must warn,
and then counts the sg13_lv devices over a limit as NAME.lv_overstress.

The models warn at Newton iterates too, where nodes of the column reached 37 V
in an operating point and Q reached 2.3 V in a read whose accepted waveform
peaks at 1.33 V. Warnings of an operating point that ngspice abandons for gmin
or source stepping are dropped, and so is a warning that the same device and
quantity did not repeat within 10 mV. Every warning left is then measured
again on the solved plots of the run, from the device's terminal nodes in
ngspice's expanded listing, and it counts only when the accepted points exceed
the limit as well.

Thick-oxide devices are rated 3.3 V by the SG13G2 process specification, while
the model's own limits for them are 3.0 V across the gate and drain and 1.6 V
on the junctions. They are listed on each run's standard error, with any value
over 3.3 V marked, and not counted.

The loop and trip benches have no thin-oxide device over its limit. The row
and SL drivers do, and both rows stand pending. In their walks HOLD swings
3.3 V in 0.1 ns, and its Metal3 spine runs beside a decode line of each driver:
the SL driver's C0 falls to -0.71 V when HOLD falls and rises to 1.60 V when it
rises, which puts about 2.0 V across the C0 pull-up and the decode devices that
C0 gates, and the row driver's ER falls to -0.57 V (values at accepted points,
``signoff sim signoff/otp64.toml loop rowdrv sldrv --corner ff_hot --at
swsoa=1`` at d426807: loop 0, rowdrv 16 and sldrv 28 devices). The same edges
take thick-oxide nodes above their rating, to 4.02 V in the row driver's
replica shifter and 3.67 V on the SL driver's shifter outputs. Part of it may
be the bench's ideal edge on HOLD, and the drivers' repair must settle which.
In a scratch copy of the benches with HOLD's edges at 1 ns in place of 0.1 ns
(the same command at 4a39adb, rowdrv and sldrv), neither driver had a
thin-oxide device over its limit, while thick-oxide nodes still reached
3.62 V in the row driver and 3.49 V in the SL driver. The coupling itself is
large: the SL driver's extracted HOLD spine has 30 fF to C0, whose own
capacitance is 108 fF, and 100 fF to ISOB.

Two checks of our own run today. ``make latchup`` runs ``checks/latchup.py``
on ``build/gds/otp_array.gds``, as described under the layout kit, and signoff's
faults check runs it on the copy with removed_guard_ring. ``checks/hv_length.py`` reads every netlist in
``netlists/`` and requires L >= 0.5 um on every sg13_hv_pmos and L >= 0.6 um on
every sg13_hv_nmos. It does not trace which gates see VPGM or VDDHV, so it
holds every hv NMOS to 0.6 um. ``make test`` runs it through its own tests.

CI must finish within 60 minutes on a 2-core machine, with at most 100
core-minutes of simulation, measured under ``taskset -c 0,1``. The timing is
recorded as each bench lands.
