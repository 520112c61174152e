# Horam controller constraints

source /opt/signoff/sdc.tcl

# Clock the controller at 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Name the port groups
set macro_pins [get_ports {mem_cs mem_we mem_a[*] mem_d[*]}]
set tile_inputs [get_ports {rst_n sleep req we addr[*] wdata[*]}]
set tile_outputs [get_ports {ready rdata[*] rvalid}]

# Drive and load the ports
# mem_pd carries the header gate and the 32 word-line and Q clamps, about
# 0.55 pF from the architecture's wake budget. The other macro pins and the
# tile's outputs are taken at 20 fF, an estimate for a few gates and their
# wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.55 [get_ports mem_pd]
set_load 0.02 $macro_pins
set_load 0.02 $tile_outputs

# Give PD the slew of a strength-4 driver
# The wake budget assumes PD from a kit driver of strength 4 or more, as
# the benches drive it through sg13g2_inv_4. Into 0.55 pF at the slow
# corner the Liberty gives sg13g2_buf_4 about 0.87 ns rising and
# sg13g2_buf_2 about 1.77 ns, so 1.0 ns passes the first with its wire and
# refuses the second.
set_max_transition 1.0 [get_ports mem_pd]

set outside [at_mean_arrival clk]

# Time the access pins at the macro
# They leave the controller at the falling edge and the macro takes them at
# the next rising edge, so setup is judged over half a cycle. The macro's
# setup is not measured, and 1.0 ns is an estimate, twice the read-access
# budget's 0.5 ns for the predecoder and word-line driver. The macro needs
# them held while CLK is high, a hold of the whole 5 ns high phase, written
# as a minimum output delay of -5.0 ns.
set_output_delay {*}$outside -max 1.0 $macro_pins
set_output_delay {*}$outside -min -5.0 $macro_pins

# Time PD from the rising edge
# PD falls at a rising edge and the wake budget gives the header the whole
# cycle. Bounding it to the first half cycle keeps it ahead of the falling
# edge that drives the first access.
set_output_delay {*}$outside -max 5.0 [get_ports mem_pd]
set_output_delay {*}$outside -min 0.0 [get_ports mem_pd]

# Time Q from the access edge
# Q is valid t_acc after the rising edge of the access, and the
# specification's read-access limit is 6 ns. It is captured at the next
# rising edge. A read in the capture cycle moves Q no sooner than its first
# bit leaves its old rail: 1.05 ns after CLK at the macro pin on the macro
# extracted in one piece at ff, 1.32 V, 0 C, without mismatch (t_first_ns of
# the macro's access bench at fast, commit 0444bbb; the slowest bit settles
# at 1.26 ns). 1.0 ns leaves 51 ps for CLK to reach the macro ahead of the
# controller's clock.
set_input_delay {*}$outside -max 6.0 [get_ports {mem_q[*]}]
set_input_delay {*}$outside -min 1.0 [get_ports {mem_q[*]}]

# Time the tile side
# The tile's own timing is not known here, so 20% of the period is given
# to each side, as an estimate.
set_input_delay {*}$outside -max 2.0 $tile_inputs
set_input_delay {*}$outside -min 0.0 $tile_inputs
set_output_delay {*}$outside -max 2.0 $tile_outputs
set_output_delay {*}$outside -min 0.0 $tile_outputs
