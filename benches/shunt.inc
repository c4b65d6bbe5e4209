* shunt to ground for the operating point
* The power-down ladder in pd_ctrl carries femtoamps at 1.8 V, 0 C, and Newton's method cannot
* solve its taps without a path to ground.  10 TOhm on every node is far below the running
* currents.  The crystal fixture keeps its inner nodes below a volt, so the shunt does not
* damp it (tests/test_crystal.py).
.option rshunt=1e13
