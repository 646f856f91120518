# Measure name shadowing a node

In the bring-up deck, `meas tran test_b1 find v(b1) at=600n` failed with "out of interval" although an earlier `find v(b1) at=400n` had worked. The earlier measure was itself named `b1`, and the scalar vector it created shadowed the node `b1` in every later `v(b1)`. The readout nodes are now called `dout_value` and `b1_value`, so no measure name matches a node name.
