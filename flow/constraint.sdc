# rm_ctrl at 200 MHz, one state a cycle

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set macro_lines {}
set sense_enable [get_ports sae]
set sense_data {}
set user_inputs {}
set plain_outputs {}
foreach port [all_outputs] {
    set name [get_full_name $port]
    if {[regexp {^(wl_en|csel_n)(\[\d+\])?$|^(pre_n|p_th|n_th|range)$} $name]} {
        lappend macro_lines $port
    } elseif {$name ne "sae"} {
        lappend plain_outputs $port
    }
}
foreach port [all_inputs -no_clocks] {
    if {[regexp {^dout(\[\d+\])?$} [get_full_name $port]]} {
        lappend sense_data $port
    } else {
        lappend user_inputs $port
    }
}

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# SAE to DOUT loop through the column macro
#
# SAE leaves its flop on one edge and DOUT is sampled on the next. The clock to SAE path gets
# sae_budget, and the macro's SAE to DOUT delay for a 5 mV input follows it. The read bench delays
# SAE by the same budget, so the two together must leave DOUT valid 0.5 ns before the sampling
# edge. DOUT stays valid until PRE_N falls, and PRE_N is launched by the sampling edge itself, so
# hold counts on clock to PRE_N plus the macro's PRE_N to DOUT reset.
#
# sae_to_dout is the read bench's worst over tt, ss_cold, ff_hot and ss at 1.08 V and 85 C, on the
# extraction of rm_sa as drawn by layout/rm_sa.py. The last gives it: 3.27 ns from `signoff sim
# signoff/rhombus_mark.toml read --corner ss_cold --at vdd=1.08 --at temp=85`, where ss_cold itself
# gives about 3.0 ns. The read bench prints it at the three CI corners as read.sae_to_dout_ns.
# The read bench reads only 5 mV inputs. A read nearer its trip resolves later, and one within a
# fraction of a millivolt of it can miss the sampling edge and be taken as 0, which only moves the
# marking of a cell that close to +t or -t; this bound does not cover such reads.
set sae_budget 0.5
set sae_to_dout 3.32
set pre_n_to_dout_reset 0.2
set_output_delay {*}$outside -max [expr {$clk_period - $sae_budget}] $sense_enable
set_output_delay {*}$outside -min 0.0 $sense_enable
set_input_delay {*}$outside -max [expr {$sae_budget + $sae_to_dout}] $sense_data
set_input_delay {*}$outside -min $pre_n_to_dout_reset $sense_data

# other macro lines, settled within 1 ns of the edge
set_output_delay {*}$outside -max [expr {$clk_period - 1.0}] $macro_lines
set_output_delay {*}$outside -min 0.0 $macro_lines

# NVM, key and observation ports
set_output_delay {*}$outside -max 1.0 $plain_outputs
set_output_delay {*}$outside -min 0.0 $plain_outputs

# The user pins are quasi-static. The reset is asserted asynchronously, and its release is timed
# against clk as recovery and removal.
set_input_delay {*}$outside -max 1.0 $user_inputs
set_input_delay {*}$outside -min 0.0 $user_inputs
