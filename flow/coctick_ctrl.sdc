# coctick_ctrl constraints
# Times are in ps and loads in fF, the asap7 library's units.

current_design coctick_ctrl

# Clocks
# div_clk is timed at the fastest divider output over every corner: the
# dco bench's highest fmax, 17.35 GHz at ff and -40 C, over 16 is 922 ps.
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name div_clk -period 920 [get_ports div_clk]
set_clock_uncertainty 20 [all_clocks]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Unrelated clocks
# The divider runs from the ring, whose phase against ref_clk is free. The
# groups are declared with -allow_paths, so that every path between them is
# still timed unless one of the exceptions below names it: a crossing added
# later shows up as a violation instead of passing unseen.
set_clock_groups -asynchronous -allow_paths -group [get_clocks ref_clk] -group [get_clocks div_clk]

# Divider count into ref_clk
# The count crosses in Gray code, one bit a div_clk edge. Bound its data
# paths to half a div_clk period, so that the bits of one count reach the
# synchroniser within one period of each other with half left for the
# div_clk tree's skew. The synchroniser's hold against ref_clk has no meaning.
set gray_sync [get_cells -regexp {div_counter\.gray_meta.*}]
set_max_delay 460 -ignore_clock_latency -from [get_clocks div_clk] -to $gray_sync
set_false_path -hold -from [get_clocks div_clk] -to $gray_sync

# Divider flag into ref_clk
# One bit through a two-flop synchroniser.
set_false_path -from [get_clocks div_clk] -to [get_cells -regexp {compare\.seen_meta.*}]

# div_rst into the divider side
# div_rst clears the div_clk flops asynchronously. The divider holds
# div_clk still while div_rst is high and for 16 ring periods after it
# falls, so recovery and removal against div_clk can never be violated.
set_false_path -from [get_cells -regexp {compare\.div_rst.*}] -to [get_clocks div_clk]

# Compare settings into the divider side
# The gate flag and the divider width change only at a launch, while
# div_rst holds the divider flops cleared and div_clk still.
set_false_path -from [get_cells -regexp {compare\.(compare|div_width).*}] -to [get_clocks div_clk]

# Asynchronous reset
# rst_n asserts at once and is released through a synchroniser in each domain.
set_false_path -from [get_ports rst_n]

# Sampler sign
# The sampler releases early on the falling ref_clk edge, so it is timed
# from that edge. Its clock-to-output delay read 36 to 60 ps at the
# slow and fast crossings; 200 ps leaves margin for the wire and the
# reference buffer.
set_input_delay -clock ref_clk -clock_fall -max 200 [get_ports early]
set_input_delay -clock ref_clk -clock_fall -min 0 [get_ports early]

# APB inputs and outputs on ref_clk
set apb_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set apb_outputs [get_ports {prdata* pready pslverr status*}]
set_input_delay -clock ref_clk -max 1200 $apb_inputs
set_input_delay -clock ref_clk -min 0 $apb_inputs
set_output_delay -clock ref_clk -max 1200 $apb_outputs
set_output_delay -clock ref_clk -min 0 $apb_outputs

# PFD enables
# The PFD latches each enable while its own clock is low and holds it while
# the clock is high. An enable changes just after the rising edge that
# closes its latch, so it must settle 60 ps before the next rising edge and
# must not change within 30 ps after this one.
set_output_delay -clock ref_clk -max 60 [get_ports ref_en]
set_output_delay -clock ref_clk -min -30 [get_ports ref_en]
set_output_delay -clock div_clk -max 60 [get_ports div_en]
set_output_delay -clock div_clk -min -30 [get_ports div_en]

# Ring codes and divider controls
# The codes and controls settle within 1 ns of the ref_clk edge that sets
# them. ptrim steps on the falling edge in track and must settle 200 ps
# before the rising edge, where the PFD windows sit.
set ring_outputs [get_ports {band* therm* dith pen fdn m* div_rst}]
set_output_delay -clock ref_clk -max 3000 $ring_outputs
set_output_delay -clock ref_clk -min 0 $ring_outputs
set_output_delay -clock ref_clk -max 200 [get_ports ptrim*]
set_output_delay -clock ref_clk -min 0 [get_ports ptrim*]

# Drives and loads
# Each output drives one inverter of its block over a 1 fF wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]
