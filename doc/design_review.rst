Design review findings
======================

Before any design work the opafusekit architecture went through one review,
the design review of the otp64 plan, which found the thirteen failure cases R1 to R13.
Each of them changed the opafusekit architecture. The table below gives the
severity from that review, the case, the change that answers it and what covers
it. Most of the cover comes with the column, the block and the benches, which
are later parts, so their rows stand on the pending list until then.

What exists now is the R8 cover (the corners, the bit cell generator and the
netlist length check), the R13 cover (the array in its ring, the latch-up check
and its planted fault), and the read path on schematic with its trip and loop
benches, which covers R1, R5, R9 and R11 there. Those rows stay open on the
pending list until the column's layout is extracted.

Findings R1 to R13
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - In a verify read the link sits on the source side of the PMOS, so at
       the trip the source has already dropped and the thick-oxide PMOS acts
       as a large resistor rather than a switch. The plain divider of the
       first architecture tripped below 30 kOhm at every corner, and no pull-down
       value or cell width could fix the spread.
     - The column pull-down is biased from a replica cell and a reference
       rppd. An amplifier holds the replica bit line at the threshold VM of
       the sense inverter, so the trip follows the reference resistor and not
       the PMOS.
     - Covered on the schematic. The trip bench on otp_column (rows
       normal_read_* and verify_read_* at the seven corners, the _mc rows
       over 40 samples) gave a verify trip of 37.1 to 50.1 kOhm over the
       corners and 38.2 to 47.9 kOhm under mismatch, and a normal trip of
       6.2 to 12.6 kOhm, in ``signoff run signoff/otp64.toml`` at 75f4120.
       The rows stay pending until the column's layout is extracted, and the
       crossings study outside CI is still to be run.
   * - R2
     - high
     - In a normal load the VDDLV-side VPGM switch had its N-well at VDDHV.
       The back bias left it far too weak for the read current of a row of
       intact cells, so VPGM collapsed and every intact bit read 0.
     - The N-well of that switch is on VPGM, which is the higher terminal in
       both modes.
     - Load bench, row load_pattern, with a pattern that holds a row of
       intact links, and the VPGM droop printed at ss_cold. Later part (load
       bench and block), pending.
   * - R3
     - high
     - At power-up with VDDLV first, the wells of the VPGM switches sat at 0 V
       and their p+ junctions forward-biased. With VDDHV first, the level
       shifters settled at random, and an SL high meeting a WWLb low could
       blow a link.
     - The VDDHV-side switch has its N-well on the higher of VDDHV and VPGM.
       A detector in the VDDHV domain holds the level shifters and that switch
       in standby until VDDLV is valid. Either supply order is allowed.
     - Powerup bench, row powerup_disturb, with the supplies ramped in both
       orders. Later part (powerup bench and block), pending.
   * - R4
     - high
     - In program mode the floating BL is the collector of the lateral PNP of
       the cell, which the kit's MOS model does not contain. BL can climb
       well above VDDLV onto sg13_lv gates and the N-well of the precharge
       PMOS, and no simulation would show it.
     - BL still floats, as in the bias table of Design of a PMOS-diode type
       eFuse OTP memory IP (Section 2), but it reaches the sg13_lv periphery
       only through an hv NMOS pass device that is off in program mode. A
       clamp to VSS was proposed and not taken, because it would change that
       bias table. The program bench adds the missing collector current as a
       bench-side source.
     - Program bench, row program_lv_voltage, with the collector source in
       place. Later part (program bench and block), pending.
   * - R5
     - medium
     - When RWLb falls while BL is still at 0 V, an intact cell at ff and
       -40 C carries far more than the 100 uA limit at the start of a row.
       The first estimate counted only the settled current.
     - RWLb falls only at the start of evaluate, after precharge. The bench
       measures the peak link current over the whole sequence, starting from
       BL at 0.
     - Covered on the schematic. The trip bench reads from BL at 0 and
       reports the largest current drawn from SL in the reads with the link
       as drawn and at 1 kOhm. Row read_current gave at most 38.3 uA (ff and
       -40 C) in the run at 75f4120. The bench's RWLb edge is 1 ns, and the
       precharge lets go of BL only after it, which the sequencer and the
       row drivers must keep (see the read sequence in the design notes).
   * - R6
     - medium
     - Standby at ff and 27 C. Kit latches and flops leak many times their
       typical value there, so the 64 latches alone would exceed the 50 nA
       limit. The budget split also summed to more than 50 nA, and a longer
       lv NMOS leaks more in this kit, not less.
     - The latches and the DONE holder are built from sg13_hv devices on
       VDDLV or from stacked minimum-length lv devices, at most 0.3 nA each.
       A header removes VDDLV from the sequencer, decode and periphery after
       DONE. The split keeps 10 nA of margin, and each line gets an
       operating-point run at ff, 1.32 V and 27 C.
     - Load bench, row standby_current at 27 C (the specification judges it
       at tt and ff_hot), and one operating-point run per budget line. Later
       part (load bench and block), pending.
   * - R7
     - medium
     - PGM rose in the middle of a load. The sequencer ran on, latched 0 for
       the remaining rows and raised DONE falsely. While the mode changed, a
       whole row could be forward-biased without PSTB.
     - PGM high clears the sequencer and DONE, as EN low does. Modes change
       in a fixed order (read path off, VDDLV switch open, VDDHV switch
       closed, then program decode) and the reverse order on the way back.
     - Mode-change study outside CI, with PGM rising in each of the four
       phases and EN falling during a load, recorded in the otp64 design
       notes. Later part, pending as otp64-study:mode_changes.
   * - R8
     - medium
     - In program mode the unselected cells have VPGM = 3.3 V across a
       thick-oxide gate drawn at L = 0.45 um, and the process allows 3.3 V
       only at L of 0.5 um (PMOS) or 0.6 um (NMOS). Corners at 3.63 V were
       above the rating.
     - The cell PMOS is at L = 0.5 um, and every hv NMOS whose gate sees VPGM
       or VDDHV is at 0.6 um. VDDHV is at most 3.30 V, and the corners were
       changed to match.
     - Exists now. The corners of the specification hold VDDHV at 3.30 V or
       less. The bit cell generator (opafusekit/otp/bitcell.py) refuses L
       below 0.5 um, and tests/test_layout.py checks that it does.
       checks/hv_length.py, run by tests/test_hv_length.py on its own cases
       and on every netlist in netlists/, holds every sg13_hv_pmos to
       L >= 0.5 um and every sg13_hv_nmos to L >= 0.6 um. That is stricter
       than the finding, because the check does not trace which gates see
       VPGM or VDDHV. The HV drivers come with a later part and fall under
       the same check when their netlists land.
   * - R9
     - medium
     - The fault undersized_pulldown. In the first architecture, shrinking a switch in
       a resistor leg could not push the normal trip past 30 kOhm at ss and
       125 C without also moving the nominal trip toward 30 kOhm.
     - With the replica-biased pull-down, the fault narrows the column
       pull-down about eightfold against the replica, which moved the normal
       trip well past 30 kOhm at every corner of the schematic sweep in the
       design review.
     - Covered on the schematic. ``tests/faults/undersized_pulldown.patch``
       narrows the column pull-down from 2 um to 0.25 um and leaves the
       replica's. signoff's faults check catches it on
       normal_read_blown/schematic (the normal trip becomes inf at five
       corners and about 400 kOhm at the ff corners).
   * - R10
     - medium
     - CI on a 2-core machine. The simulation time of the first architecture was
       counted on 8 cores and would run far past the CI budget on 2.
     - Simulation is budgeted at 100 core-minutes and CI at 60 minutes on
       2 cores, measured under ``taskset -c 0,1``. The stretch row
       program_current is judged at tt only.
     - CI timing under ``taskset -c 0,1``, recorded as each bench lands.
       With the trip and loop benches on the schematic, CI took 591 s under
       ``taskset -c 0,1`` at 60a9813 (the signoff spec check 319 s of it).
       The load, program and powerup benches are later parts. It has no
       entry on the pending list.
   * - R11
     - medium
     - signoff draws mismatch samples only at the typical corner, so a trip
       row with samples would never be judged at ss, ff, sf or fs.
     - Every trip row is written twice, once over the corners and once with
       40 samples.
     - Covered on the schematic. The pairs such as normal_read_blown and
       normal_read_blown_mc are both judged by the trip bench, the first at
       the seven corners and the second over 40 samples at tt.
   * - R12
     - medium
     - Program path at ss and 125 C. The kit model linearises the cell
       junction at high current, and drivers sized for the current it gives
       would hold a real part well below 10 mA. The VDDHV switch was also
       missing from the series path.
     - The VDDHV switch and both drivers are sized for at most 0.3 V each at
       10 mA at ss and 125 C, which is about 30 Ohm each.
     - The program bench prints each drop, and a forced 10 mA DC run at ss
       and 125 C is recorded. Both are later parts. The forced run has no
       entry on the pending list.
   * - R13
     - low
     - The fault removed_guard_ring. LU.a and LU.b pass without the array's
       ring because every cell has its own tie, so a distance rule cannot
       catch a missing ring.
     - The project's latch-up check finds the bit cells by cell name and
       requires a closed ptap ring tied to VSS around their union, and the
       double ring between the HV drivers and the lv periphery.
     - Covered for the array. The fault removed_guard_ring is caught by
       signoff's faults check, because ``make latchup`` fails and names the
       guard ring. ``tests/test_latchup.py`` runs the check on layouts written
       at test time (a closed ring, a gap, a Metal1 gap, an ntap ring, no VSS
       label, a cell outside, 63 cells, a bad group first and last, missing and
       garbled files). The double ring between the HV drivers and the lv
       periphery is a later part and is not checked yet.

Cases from the second review
----------------------------

A second review found six more cases by reading the opafusekit architecture and the specification. Nothing was
simulated in that review. None of the parts concerned is built, so nothing
could be simulated here either, and the column "Reading against the architecture" is
a reading of each case against its text. Section names in
parentheses refer to the opafusekit architecture. All six hold for the
architecture as written. Each rule is also given in the otp64 design notes under the part it
concerns, and every judging row is pending because its bench is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 16 32 26 22

   * - Case
     - Failing case
     - Reading against the architecture
     - Rule for the part
     - Judged by
   * - 1
     - The level shifters lose their input supply after DONE, and VDDHV is
       cycled in standby.
     - Holds. The header removes VDDLV from the decode that drives the level
       shifters, but VDDLV itself stays valid, so the detector (Supplies and
       mode changes) no longer holds them. When VDDHV returns, shifters with
       dead inputs settle at random, which is the hazard the architecture
       names itself. An SL high with a WWLb low then blows an intact link once the
       VDDHV switch closes, and it forward-biases a junction even with VPGM
       at VDDLV. The powerup bench only starts from an unpowered block.
     - Every signal that leaves the gated domain, the latch enables included,
       is clamped to its standby level by always-on logic whenever the header
       is off or the gated rail is not yet valid. The level shifters hold
       their standby levels through any VDDHV cycle.
     - Powerup bench, row powerup_disturb, which must add a VDDHV cycle after
       DONE.
   * - 2
     - The VDDHV-side switch conducts from VDDLV into an unpowered VDDHV.
     - Holds. With VDDLV up and VDDHV at 0 V, an allowed state, the VDDLV-side
       switch sets VPGM to VDDLV. The gate of the VDDHV-side PMOS comes from
       the unpowered VDDHV domain and sits near 0 V, so VPGM acts as its
       source and gives it the full VDDLV of gate drive. The well on the
       higher rail blocks the junction but not the channel, and the detector
       has no supply to hold the switch. No row of the specification
       measures current between the supplies. A one-device DC run shows the
       size of it (``python3 studies/vpgm_backfeed.py``, commit of
       2026-12-21). A sg13_hv_pmos sized for 0.3 V at 10 mA at ss and 125 C
       comes out at W = 335 um (L = 0.5 um), and with its source at 1.2 V,
       its gate and drain at 0 V at tt and 27 C it passes 3.7 mA into the
       dead VDDHV.
     - The gate driver of the VDDHV-side switch is supplied from the same
       rail as its well (the higher of VDDHV and VPGM), and it defaults to
       off when VDDHV is absent.
     - New row powerup_disturb_supply in the project's own sign-off
       configuration, figure powerup.hv_backfeed_ua, at most 1 uA, with VDDLV
       up and VDDHV held at 0 V.
   * - 3
     - A load without VDDHV raises DONE with data that does not come from the
       fuses.
     - Holds. The bit-line pass devices, and the one in the replica path,
       have their gates at VDDHV in a read (Bias table). With VDDHV at 0 V no
       cell current reaches the sense amplifiers and the reference loop is
       open. The sequencer runs on VDDLV, latches values that do not depend
       on the links and raises DONE. Nothing starts a new load when VDDHV
       arrives, so DONE marks false trim bits as valid.
     - An always-on VDDHV-valid signal in the VDDLV domain holds the
       sequencer and DONE in reset. If EN is already high when VDDHV becomes
       valid, the load starts then.
     - Load bench, row load_pattern, with a load whose VDDHV arrives after
       EN.
   * - 4
     - The header state with EN low is undefined, and standby is measured
       only with EN high.
     - Holds. The architecture turns the header off when a load completes, and EN low
       clears DONE and resets the sequencer (Ports), but it gives no header
       state for EN low. A header driven from DONE turns back on when DONE
       clears, and the gated domain then leaks through the whole sleep, which
       every wake needs because a load starts on a rising edge of EN. An
       aborted load ends in the same state. The standby measurement as described
       is taken with EN high only.
     - The header is on only during an unfinished load with EN high, or in
       program mode. With EN low, after DONE and after an aborted load, only
       the latch bank and the DONE holder are powered.
     - Row standby_current, where load.standby_na becomes the larger of the
       standby after DONE with EN high and with EN low.
   * - 5
     - The program bench never strobes with DIN high, so a block that ignores
       DIN passes.
     - Holds. The bench as described expects current in each of its eight
       addressed links and reads them back as blown, so every strobe has
       DIN = 0. A decode that ignores DIN passes program_pattern, and a user
       who writes a word bit by bit then blows every link, those with DIN = 1
       included.
     - With DIN = 1 the selected SL stays at 0 (Bias table), so the addressed
       link carries no program current.
     - Row program_pattern, where each of the eight addresses is first
       strobed with DIN = 1 and any program current counts as a pattern
       error.
   * - 6
     - No otp64 bench tells a verify load from a normal load.
     - Holds. The verify rows are judged on otp_column, where the trip bench
       selects the reference directly. The load bench uses normal read, and
       the program bench reads back links at 61 kOhm and intact links, which
       read the same with either reference. A block in which VERIFY does not
       reach the reference selection passes every planned row, and a poorly
       blown link of 30 kOhm would then pass a verify load.
     - VERIFY, as it stands when EN rises, selects the verify reference in
       otp64 for the whole load.
     - Row load_pattern, with a load with VERIFY high in which links at
       30 kOhm must read 1 and links at 61 kOhm must read 0.

Review of the next steps (N1 to N5)
-----------------------------------

A third review read the opafusekit architecture, the generators and the
signoff manual for faults between the array, the read path and the column
layout, with a few short simulations on the kit's models. Its five findings are
entered below. N2 belongs to the array, and N1, N3, N4 and N5 to the read path,
which was built on schematic first and is now judged on its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - high
     - A verify read at tt with a 7 ns evaluate leaves BL above VM for links
       well above 61 kOhm, because the replica current is only about 8 uA.
     - A verify evaluate of about four phase clocks. The trip bench evaluates
       for the shortest time that the sequencer gives in each mode at any
       corner, and the verify load must still finish within 1 us.
     - Rows verify_read_*, covered on the schematic. We give the sequencer a
       shortest phase of 5 ns at any corner, one phase of evaluate in normal
       read and five in verify read, and the trip bench evaluates for exactly
       that. With four phases a scratch run of the
       bench gave 53.5 kOhm at ss and -40 C, against 54.9 kOhm for 10 % of
       margin below 61 kOhm. Row load_time, which must hold the longer verify
       load, comes with the sequencer.
   * - N2
     - high
     - The exporter flattened every project cell, so ``make latchup`` found no
       cell named otp_bitcell and passed or failed for the wrong reason.
     - The exporter writes each project sub-cell once as a named cell. The
       replica will be its own cell. The check fails below 64 bit cells, and
       its message on a clean layout does not contain "guard ring".
     - Covered. ``test_array_keeps_64_bit_cells_by_name`` in
       ``tests/test_layout.py`` reads the exported otp_array and requires 64
       instances of otp_bitcell on the tile pitch, a tile box equal to the
       pitch and no port text inside the tile. The check's 63, 64 and 65 cell
       cases and its clean-message case are in ``tests/test_latchup.py``, and
       the fault removed_guard_ring is caught in signoff.
   * - N3
     - high
     - About 150 core-minutes of trip runs on the schematic alone, above the
       whole simulation budget of CI on two cores.
     - The reference settles once per run in the operating point, the window
       edges are the first brackets, and the trip bench has 30 core-minutes
       on the extracted column.
     - The trip bench settles the reference in each read's operating point
       and takes the fixed reads as the first brackets. Its 47 runs on the
       schematic took 9.4 core-minutes (``/usr/bin/time signoff sim
       signoff/otp64.toml trip`` at 750c430). On the extracted column every
       operating point fell back to gmin stepping and a run took 51 s, so
       the bench now seeds the search's operating points with a nodeset
       from the run's first one. The 47 runs on the extracted column then
       took 28.9 core-minutes (1719 s user and 14 s system, 236 s on eight
       loaded cores, ``/usr/bin/time signoff sim signoff/otp64.toml trip``
       at 741e534), against the budget of 30. CI on a fresh clone with an
       empty HOME passed in 716 s on eight cores at c55ab8b and in 1704 s
       under ``taskset -c 0,1`` at 65d5dda (spec 929 s and faults 434 s of
       it). Between the two commits the supply tracks were widened and a
       study's tests were added.
   * - N4
     - medium
     - A fault patch on the schematic alone, a shared pull-down width, or a
       trip clamped to its window would let undersized_pulldown pass.
     - Separate widths for the column and replica pull-downs, a patch in both
       schematic and generator, and a trip searched outward and never
       clamped.
     - Covered after extraction. The column and replica pull-downs are
       separate devices with their own widths, and the patch narrows only the
       column's, to 0.3 um, in the schematic and in ``opafusekit/otp/column.py``
       alike, so LVS still matches. The trip is searched outward and printed
       as found (``tests/test_benches.py`` holds trips above and below the
       window). In ``signoff run signoff/otp64.toml`` at af45ddd the planted
       copy failed normal_read_blown at every corner, with normal trips of
       73.1 to 96.4 kOhm on its extracted column.
   * - N5
     - high
     - A plain diff pair driving nine pull-down gates from a high-impedance
       output rings or oscillates, and a PMOS input pair has no headroom at
       ss and -40 C.
     - An NMOS input pair whose output current feeds a diode-connected NMOS
       mirrored to the pull-downs, with the dominant pole placed on purpose.
     - Covered after extraction. The loop bench breaks the loop at the
       replica pull-downs' gates and loads VPD with seven more pull-downs.
       On the extracted column the phase margin was at least 56.7 degrees
       and VPD settled within 84.2 ns over the seven corners and both modes
       (rows loop_phase_margin and loop_settle in ``signoff run
       signoff/otp64.toml`` at af45ddd), after the compensation capacitor
       grew from 14 um to 18 um and its rppd from 7.9 um to 10 um.

The read path under mismatch at the extreme corners (M1)
--------------------------------------------------------

After the read path was built on schematic, its 40 samples were also run at
the extreme corners, outside CI, because signoff draws samples at tt only. The
opafusekit architecture now carries both rules that this case broke, in "Read
path", and the pending row ``otp64-study:corner_mc`` stood for it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - At ss and -40 C the verify trip spread to 41.0 to 63.2 kOhm over 39 of
       the 40 samples (sigma 5.5 kOhm), two samples tripped above 61 kOhm,
       and in sample 24 a verify read at 43.0 kOhm left Q at 0.47 V
       (``signoff sim signoff/otp64.toml trip --corner ss_cold`` at 3ffe8ad).
     - The causes were the column against the replica pull-down, the
       amplifier's offset driven through the 20 kOhm rppd on RBLI into the
       replica's current, and the slow fall of a bit line precharged to
       VDDLV. The bit line is now precharged to the preamp's own threshold,
       a latch decides when SEN rises, the pull-downs are 2 um by 4 um, and
       four replica paths share the reference string.
     - ``studies/corner_mc.py`` (every sample at tt and the four extreme
       corners inside the windows with 10 % margin, mean and three sigma
       inside the windows), ``studies/sense_step.py`` (Q at a rail 0.05 %
       from the trip at ss and -40 C), ``studies/mismatch_groups.py`` (the
       causes before and after), and the trip bench, which fails a read that
       leaves Q between the rails when sense ends. The runs and their commits
       are in the design notes, "Mismatch at the extreme corners".

Survivors of a random fault draw (M2)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M2
     - high
     - A random fault draw on the column's schematic (seed 446476152) made
       eight single changes and ran the trip and loop benches at all seven
       corners. Three passed every row: row 5's cell with SL and RWLB
       swapped, row 0's cell with SL and BL swapped, and the hold latch's
       clock PMOS gated by VDDLV. The trip bench selects row 7 only, and LVS
       does not see a fault drawn into both layout and schematic.
     - Both benches check, before they simulate, that every row's cell is
       wired as the bit cell and that no MOS has its gate on its own source
       or bulk outside the dummies.
     - ``tests/faults/row5_sl_rwlb.patch``, ``row0_sl_bl.patch`` and
       ``hold_clock.patch`` (the clock PMOS of the sense latch, which
       replaced the hold latch), each applied to a copy and refused by the
       checks and by the trip bench in ``tests/test_benches.py``. The rows
       ``otp64-draw:*`` are not on the pending list.
