# The chain of the issue "Views: CDL, LEF, Verilog with specify blocks, Liberty" (tests/cases/sta_chain.v): one
# clock for hd registers and SABL cells.
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports {a b c}]
set_output_delay 1.0 -clock clk [get_ports y]
set_load 0.005 [get_ports y]
