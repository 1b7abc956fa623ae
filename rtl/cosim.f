// -----------------------------------------------------------------------------
// cosim.f: controller sources for Icarus under ngspice's d_cosim
// -----------------------------------------------------------------------------
// d_cosim steps Icarus in units of the simulation precision, and Icarus
// defaults to 1 s without a timescale.
+timescale+1ns/1ps
rtl/ilmara_control.sv
