# Runs in the work folder of benches/logic_power.py, beside the linked Liberty file, the netlist and the VCD.

read_liberty sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog joniq_ctrl_netlist.v
link_design joniq_ctrl

create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name clk_div -period 10.0 [get_ports clk_div]
set_clock_groups -asynchronous -group clk -group clk_div

read_vcd -scope joniq_ctrl_activity_tb/dut activity.vcd
report_power
