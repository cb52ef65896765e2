.. ------------------------------------------------------------------
.. failures.rst: design failures met, their causes and fixes
.. ------------------------------------------------------------------

===============
Design failures
===============

Each failure met while the lane was designed is kept here with its cause
and its fix. Figures are from the schematic at the corner named.

1 Front end
===========

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - An idle CTLE tail saw about 1.9 V across its lv NMOS at fast.
     - With its slice steered away, a pair's emitters float near one Vbe
       below its base, high above the tail.
     - An hv NMOS cascode, its gate at 0.6 vcc from an rppd divider, sits
       over every lv tail. The idle tail now sees 1.02 V at most (fast).
   * - hv NMOS tails left no room for the steering PMOS at vdd = 1.14 V.
     - An hv NMOS needs 0.93 to 0.99 V of gate drive at 5 uA/um.
     - lv tails under the hv cascode.
   * - The CTLE tails ran 12 % high, with the output common mode at
       vcc - 0.169 V.
     - The tails sit at a higher Vds than their mirror diodes.
     - The steering reference was cut to 9/20 of nbias's copy, for
       vcc - 0.155 V.
   * - The first CTLE sizing gave -7.4 dB of DC gain.
     - 1.5 kOhm emitter legs over-degenerated the pairs for 0.06 dB of
       compression.
     - 845 Ohm legs (weight 1) give -3.5 dB of DC gain and 0.39 dB of
       compression at 750 mVppd (typical).
