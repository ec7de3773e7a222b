Wide single fingers in the amplifiers
=====================================

The first cut of the amplifiers used single fingers of 48 to 90 um. The
kit's sg13_lv PMOS carries less current per width above about 16 um a
finger, and the NMOS current per square changes three to ten times between
1 and 10 um of width near threshold. The input pair needed 0.7 V of gate
drive and pushed the tail into triode.

Fix: fingers of at most 6 um, multiplied with ``m``, and one finger size for
every device that must match another.
