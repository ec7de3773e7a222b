Control vector hiding a node of the same name
=============================================

In the logic power bench, ``let seln1 = 0`` made ``find v(seln1)`` read the
new vector instead of the node, and the measurement failed as out of
interval.

Fix: result vectors of the control section carry a ``v_`` prefix.
