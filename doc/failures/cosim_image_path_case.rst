Co-simulation image lost in a checkout path with capitals
=========================================================

The ``wake`` and ``agc`` benches gave no figure when the project was cloned
into a folder whose path holds a capital letter. ngspice printed "Unable to
open input file" for the controller's image and then ran on with the
controller's outputs stuck at 0 V.

Cause
-----

ngspice folds the text of a ``.model`` line to lower case, and the wrapper
named the Icarus image in ``sim_args`` by its absolute path. A load failure
is only a warning, so nothing stopped the run.

Fix
---

The wrapper now names the image ``agc_ctrl.vvp``, relative to the run
folder, and every bench that co-simulates links it there from
``$ROOT/build/agc_ctrl/`` in its ``.control`` section before the first
analysis, when d_cosim loads it. The wrapper also drives a constant output,
``cosim_loaded``, through a bridge whose unknown level is 0 V, and
``benches/cosim_check.ngs`` ends the run with an error and no data unless that
node rose. ``tests/test_cosim_run.py`` runs the controller alone from a folder
named with capitals, and with its image missing, which must fail. The
``wake`` bench at tt_027C_1v80 gave the same release, settling error and gain
from a clone under ``/tmp/h2/Capital/Signalgain`` as from a lower-case path
(scratch runs of 2026-12-23).
