Logic power run stopped at a clock edge
=======================================

The fast corner of the logic power bench stopped with "timestep too small"
at node clk on the edge of tick 0, where most flip-flops switch at once, even
with gear integration, reltol of 1e-4 and a 0.2 ns step. The clock net had
only the 500 Ohm source and the pin capacitance.

Fix: the clock net carries the 50 fF wire load of a net across the block.
All three corners then finish.
