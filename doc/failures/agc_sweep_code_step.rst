Code sweep that skipped its last code
=====================================

The analog top's configuration runs only codes 0 and 255 of the ``agc_sweep``
deck, with ``code_step=255``. Its first ``signoff sim`` run at tt_027C_1v80 on
2026-12-24 printed ``gain_first_db`` but no ``gain_last_db``, although the
sweep file held the code 255 point.

Cause
-----

ngspice passes the ``.csparam`` step as 254.99999999999997, so the loop's code
reached 255 only within a few ulp and the test ``code = 255`` failed. A step
of 1 had hidden it.

Fix
---

Each code is rounded to a whole number as it is stepped. The same run then gave
-65.46 dB at code 255, and the whole-circuit ``agc_sweep`` bench at
tt_027C_1v80, with the default step of 1, still met its rows (25.27 dB at
code 0, -66.86 dB at code 255, every step rising).
