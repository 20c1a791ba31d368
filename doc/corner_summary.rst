Corner summary
==============

``checks/summary.tcl`` condenses the figures of one signoff run into a line for each row of
the specification and of the project. It reads the rows and corners of ``signoff/NAME.toml``,
those of the locked limits file that it includes first and then its own, and the values
that signoff wrote to ``build/signoff/NAME/spec/values.csv``, prints a table and writes the
same rows to ``build/summary/NAME.csv``. The datasheets print this table. The summary judges
nothing, and the verdict on each row stays signoff's.

::

    tclsh checks/summary.tcl implant-6m78 leaves
    make summary CONFIG=implant-6m78

For files outside the usual places, ``-limits FILE -values FILE -out FILE`` names all three.
CI prints the summary after each signoff run.

Columns
-------

=============  ===============================================================================
Column         Content
=============  ===============================================================================
row            the name of the specification row
figure         the bench figure that the row judges, as BENCH.NAME
unit           the row's unit, which every value of the row must carry
least          the smallest value over all corners, samples and points
least_at       where signoff measured it, as ``ss_cold``, ``tt sample 2`` or ``tt vdd=2.5``
greatest       the largest value, likewise
greatest_at    where signoff measured it
typical        the value at tt, or the mean of the values at tt where there are several
min, max       the row's limits, empty where the row has none
worse_at       the end nearer its limit, or further past it
margin         the distance of the worse end to its limit in the row's unit, negative when past
values         the number of values, 0 for a row that no bench measured
stretch        1 for a stretch row
=============  ===============================================================================

A row with only a lower limit has its worse end at the least value, and one with only an upper
limit at the greatest. A row with both takes whichever end has the smaller margin. A figure
that is not tied to a corner, such as the area, is its own typical value. A row that no bench
has measured is printed as not measured and written with empty values.

Failures
--------

The summary fails with a message that names the file where the limits file or the values file
is missing, where the values file is empty, lacks its final newline, has another header or a
line that does not hold five fields with a finite number, where a value carries another unit
than its row, and where the values name a row that the limits file lacks. The limits file is
read by ``engine/limits.tcl``.

Tests
-----

``tests/summary.test`` holds the picks to rows of each sense with unequal values at three
corners, written in both orders, to values just past each limit, and to mismatch samples at
two corners. The inputs are in ``tests/cases/summary``. A run of signoff whose values carry
samples and points, kept in ``tests/fixtures/summary/leaves_probe``, holds the least and
greatest values against the Least and Greatest columns of signoff's own table of that run.
The planted fault ``tests/faults/summary_minmax.patch`` swaps the comparisons that pick the
least and the greatest value, and the faults check of ``signoff/implant-6m78.toml`` requires
``tclsh tests/all.tcl -only summary.test`` to fail under it.
