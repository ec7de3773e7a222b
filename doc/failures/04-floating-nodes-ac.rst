Operating point of floating nodes in the stability bench
========================================================

In the sense-phase connection the summing nodes and the CDS gates have no
DC path. Resistors of 100 MOhm moved their levels by tens of mV through the
leakage at the fast corner, 1 MOhm loaded the 0.1 pF feedback capacitor at
crossover, and ideal chokes alone, or the Verilog-A sensor with the
comparator, stopped the operating point from converging.

Fix: 100 kOhm in series with 1 MH chokes hold the DC levels without loading
the loop above a few hertz, and the sensor is its linear RC network there.
