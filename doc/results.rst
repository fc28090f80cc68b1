Results record
==============

Each section is one recorded run, with the commit it ran at. The design notes
quote only the current figures.

Whole run at af45ddd
--------------------

The first run on the drawn column, before the trip bench searched the band of
the trip and measured the current through the link itself.

These figures came from ``signoff run signoff/otp64.toml`` at commit af45ddd
(2026-12-22), on otp_column as extracted by signoff (capacitance only).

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
     - 6.11
     - 42.2
     - 45.7
     - 0
     - 62.9
     - 58.1
   * - ss_cold
     - 3.79
     - 43.1
     - 19.9
     - 0
     - 62.7
     - 76.7
   * - ss_hot
     - 5.04
     - 45.3
     - 26.7
     - 0
     - 69.1
     - 81.1
   * - ff_cold
     - 5.68
     - 38.0
     - 83.1
     - 0
     - 56.7
     - 43.0
   * - ff_hot
     - 5.83
     - 39.0
     - 75.8
     - 0
     - 64.3
     - 84.2
   * - sf
     - 5.95
     - 42.2
     - 51.0
     - 0
     - 63.5
     - 57.3
   * - fs
     - 6.28
     - 42.0
     - 40.7
     - 0
     - 62.2
     - 58.7

Under mismatch (40 samples at tt, same run) the normal trip lies between 5.57
and 6.53 kOhm (sigma 0.21 kOhm) and the verify trip between 40.4 and 44.6 kOhm
(sigma 1.05 kOhm), inside the 10 % margins of both windows. In the same run
signoff planted undersized_pulldown, drew the patched generator, extracted it
and ran normal_read_blown, which failed at every corner with normal trips of
73.1 to 96.4 kOhm.


Whole run at 4a668cb
--------------------

CI on a fresh clone with an empty HOME, ``CI=true taskset -c 0,1 bash .ci/run``,
while a second clone's CI ran on two other cores of the same machine. It passed
in 2648 s with the verdict SIGNOFF OPEN. pytest took 429 s (917 passed, 3
expected failures), the spec check 1759 s and the faults check 354 s. The 48
runs of the trip bench (seven corners, 40 samples and the SOA run) took 1273 s
in all, so the 47 that gate the trip rows came to about 20.6 core-minutes, just
over the 20 that the bench is budgeted. Its fine search is what costs, and it
runs only on the last steps of each search. The 47 runs of the bench before
the band search took 806 s in all (about 13.4 core-minutes) in a whole
``signoff run`` at e242992 on eight loaded cores, which is not the same
machine load, so the two figures compare only roughly.

The trip and loop figures of this run are the current ones in the design
notes. The own rows rowdrv_lv_overstress (16 devices) and sldrv_lv_overstress
(28 devices) failed and stand pending, with every other row met.
