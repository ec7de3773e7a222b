Comparisons read as file redirection in ngspice scripts
=======================================================

In the first comparator offset bench a ``>`` or ``<`` inside a ``let`` was
taken as a file redirection, so the bench wrote files named like "0.9*vsup"
and printed the end of the search range as the offset. A later version lost
its vectors to ``destroy all``, which also removed the vectors made in the
transient plot.

Fix: comparisons are written with ``gt``, ``lt`` and ``&`` in parentheses,
and every vector of the bisection loop is made in the const plot before the
loop. The bench reads back a known offset of 1.3 mV within 3 uV and fails
without a figure when the search does not close.
