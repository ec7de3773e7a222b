Unknown outputs read in every cycle of a known design
======================================================

A first timing run of the whole logic in Icarus counted an unknown output
at every falling clock edge, although every output printed as 0 or 1.

Cause: Icarus 13 returns 1 from ``$isunknown`` on a concatenation that
holds a one-bit part, such as ``$isunknown({selp, BS})``, whatever the
values. A concatenation of vectors alone, or a wire assigned from the
concatenation, reads correctly.

Fix: the logic benches apply ``$isunknown`` to a wire that gathers the
outputs, and look at single bits only once that wire reads unknown. The
benches print the count as ``unknown_outputs``, and a known design now
gives 0 in every case.
