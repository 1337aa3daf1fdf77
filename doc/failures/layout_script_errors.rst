Layout scripts that failed without failing the build
====================================================

While the macro was assembled, LVS of the analog top reported EN open: the
label on the channel wire sat at 187.8 um instead of 150 um, and the wire from
the bias generator's EN pad ended unjoined. Later a change to ``dcoc.tcl``
that stopped Magic with "can't read gate_y(VSS)" still left ``make`` passing,
and the extraction that followed read the old block.

Cause
-----

The top script reused the variable ``start`` as the loop variable of the
shield lines, so every logic wire drawn after them began at the output
column. Magic exits with status 0 after a Tcl error in a script, and the
rule only tested that the GDS was there, which the earlier build had left.

Fix
---

The shield loop has its own variable, and LVS of ``signoff/signalgain_analog.toml``
matches. Each layout rule now deletes its GDS (and the macro rule its GDS and
LEF) before it runs Magic, so a script that stops early leaves no file and
the rule fails.
