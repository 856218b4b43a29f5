trim_sar stepped twice on one clock edge
========================================

In the first trim bench run at tt, trim_sar returned code 17 after only five clock edges, with the code
jumping from 20 to 17 on one edge. The analog-to-digital bridges in front of trim_sar had a band between
in_low and in_high, and on a 5 ns edge ngspice sometimes placed a time point inside it. The bridge then gave
an unknown level, and Verilog counts both 0 to x and x to 1 as rising edges, so trim_sar saw two clock edges.

The trim bench's input bridges now switch at one threshold, half of DVDD. The logic itself was not changed.
The same run then steps one bit a clock edge and returns code 16.
