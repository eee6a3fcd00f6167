# The issue "Cells right whenever their inputs arrive" (tests/cases/window_chain3.v): one clock; PERIOD and
# HALF (ns) are filled in per run of the
# sweep (entwine.views.window_sweep). The inputs change as clk falls, as the simulation drives them;
# 40 ps 0-100 % ramps there are 24 ps 20-80 % transitions here.
create_clock -name clk -period PERIOD -waveform {0 HALF} [get_ports clk]
set_input_delay HALF -clock clk [get_ports {a b c}]
set_input_transition 0.024 [get_ports {clk a b c}]
set_load 0.005 [get_ports y]
# y itself is not constrained: the register's output leaves the test, and its delayed clock would make
# a port check at the next clk edge the binding one at short periods (a check of the test, not of SABL)
# Sign-off derates (the values of the issue "One sign-off spec", on cells and nets at every corner): the
# Liberty's NLDM arcs came 3-5 % short of this chain's stage delays in ngspice at ss (reports/timing.md,
# README).
set_timing_derate -late 1.05
set_timing_derate -early 0.95
