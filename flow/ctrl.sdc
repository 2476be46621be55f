# ctrl timing constraints (ns)

# Time the ring clock at 500 ns, faster than its fastest corner (1.6 MHz, 625 ns) with margin.
create_clock -name clk -period 500 [get_ports clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Make cmp and rdy false paths. They are asynchronous and reach the chain only through its
# clear, and release is safe on any edge: the first stage has D tied high and the others
# load the zeros behind it.
set_false_path -from [get_ports {cmp rdy}]

# output to outbuf
set_output_delay 50 -clock clk [get_ports pg]
set_load 0.01 [get_ports pg]
