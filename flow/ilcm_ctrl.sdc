#------------------------------------------------------------------------------
# ilcm_ctrl.sdc  Clocks, port budgets and loads of ilcm_ctrl
#------------------------------------------------------------------------------
current_design ilcm_ctrl

#------------------------------------------------------------------------------
# Clocks
#------------------------------------------------------------------------------
set ref_period 8.0
set cnt_period 32.0

create_clock -name clk -period $ref_period [get_ports clk]
create_clock -name cnt -period $cnt_period [get_ports cnt]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# clk and cnt are asynchronous, and every crossing is synchronised in the RTL:
# cnt into the clk domain through cnt_sync (three registers), the watchdog's
# Gray count of clk edges through gray_meta_q and gray_sync_q, and ref_lost back
# through ref_lost_sync. Each crossing keeps a bound of one clk period on its
# data path, so the Gray bits cannot skew by a whole period, and has no hold check.
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks clk] -to [get_clocks cnt]
set_max_delay -ignore_clock_latency $ref_period -from [get_clocks cnt] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cnt]
set_false_path -hold -from [get_clocks cnt] -to [get_clocks clk]

#------------------------------------------------------------------------------
# Drivers and limits
#------------------------------------------------------------------------------
set data_inputs [list early rst_n reg_write reg_address[*] reg_write_data[*]]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports $data_inputs]
set_max_fanout 8 [current_design]

#------------------------------------------------------------------------------
# Detector input
#------------------------------------------------------------------------------
# early comes from the bbpd latch, which resolves after refd rises. refd follows
# ref's rising edge by 1.01 ns (code 0, fast) to 2.48 ns (code 1023, slow), and
# the latch adds up to 0.5 ns.
set_input_delay -clock clk -max 3.0 [get_ports early]
set_input_delay -clock clk -min 1.0 [get_ports early]

#------------------------------------------------------------------------------
# Register port and reset
#------------------------------------------------------------------------------
# The host drives the register port from its own flops on ref. rst_n is
# released by the same host, so its recovery and removal are timed here too.
set host_ports [get_ports [list rst_n reg_write reg_address[*] reg_write_data[*]]]

set_input_delay -clock clk -max 2.0 $host_ports
set_input_delay -clock clk -min 0.5 $host_ports

set_output_delay -clock clk -max 2.0 [get_ports reg_read_data[*]]
set_output_delay -clock clk -min 0.0 [get_ports reg_read_data[*]]

#------------------------------------------------------------------------------
# Analog controls
#------------------------------------------------------------------------------
set analog_ports [get_ports [list band[*] dac[*] wcode[*] inj_en slip div_rst en lock cal_fail]]

set_output_delay -clock clk -max 2.0 $analog_ports
set_output_delay -clock clk -min 0.0 $analog_ports
set_load 0.010 $analog_ports
set_load 0.010 [get_ports reg_read_data[*]]

# dtc is launched on the falling edge and must settle in the DTC's lines 1 ns
# before the next rising edge. It must also hold until the rising edge has left
# the DTC, 2.48 ns after ref at code 1023 and the slow corner, so its hold
# budget is a negative output delay.
set_output_delay -clock clk -max  1.0 [get_ports dtc[*]]
set_output_delay -clock clk -min -2.5 [get_ports dtc[*]]

# Each dtc line drives one slice inverter per unit load, about 0.5 fF a slice:
# 2^i slices on dtc[i] up to dtc[8], and 512 on dtc[9] (bit9a and bit9b).
for {set bit 0} {$bit < 9} {incr bit} {
    set_load [expr {0.0005 * (1 << $bit)}] [get_ports dtc[$bit]]
}
set_load 0.256 [get_ports dtc[9]]
